// -----------------------------------------------------------------------------
// rx_seq.sv  Bring-up, idle and wake sequencer with freeze handshake
// -----------------------------------------------------------------------------

module rx_seq #(
  parameter int unsigned BRINGUP_SETTLE = 64,
  parameter int unsigned WAKE_SETTLE    = 16,
  parameter int unsigned STOP_CYCLES    = 4,
  parameter int unsigned HOLD_WORDS     = 5 - 2,   // loop latency less the synchroniser's two word clocks
  parameter int unsigned COARSE_WORDS   = 21,
  parameter int unsigned MEDIUM_WORDS   = 12,
  parameter int unsigned FINE_WORDS     = 15,
  parameter int unsigned CAL_START_WAIT = 16
) (
  // clk_ref side
  input  logic       clk_ref,
  input  logic       rst_ref_n,
  input  logic       restart,
  input  logic       idle_request,
  input  logic       recal_at_wake,
  input  logic       cal_busy,
  output logic       cal_start,
  output logic       en_bias,
  output logic       en_clk,
  output logic       div_rst,
  output logic       idle,
  output logic [3:0] state_code,
  output logic       handshake_timeout,
  output logic       settings_open,

  // clk_word side
  input  logic       clk_word,
  input  logic       rst_word_n,
  input  logic       freeze_ack,
  output logic       freeze,
  output logic       settings_load,
  output logic       acquire,
  output logic [1:0] acquire_step
);

  // clk_ref cycles that the freeze and its release wait for freeze_ack
  localparam int unsigned HANDSHAKE_WAIT = 64;

  typedef enum logic [3:0] {
    START     = 4'd0,
    BIAS      = 4'd1,
    CALIBRATE = 4'd2,
    CLOCKS    = 4'd3,
    RUN       = 4'd4,
    FREEZE    = 4'd5,
    CLOCK_OFF = 4'd6,
    IDLE      = 4'd7
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic       freeze_request, freeze_synced, freeze_reset_n, acknowledged;
  logic       acknowledge_seen, released, release_given_up;
  logic       restart_pending, busy_seen, calibrate_next;

  assign idle       = state == IDLE;
  assign state_code = state;

  // The release copy of the settings follows the registers only while the
  // word clock cannot take it.
  assign settings_open = state == START || state == BIAS || state == CALIBRATE
                         || state == CLOCKS || state == IDLE;

  // Handshake crossings. div_rst presets the freeze while the clocks are
  // held, so a wake after a freeze that timed out still starts frozen. It
  // rises and falls only while clk_word is stopped.
  assign freeze_reset_n = rst_word_n && !div_rst;

  rx_sync #(.RESET_VALUE(1'b1)) freeze_sync (
    .clk(clk_word), .rst_n(freeze_reset_n), .d(freeze_request), .q(freeze_synced));

  rx_sync #(.RESET_VALUE(1'b1)) ack_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(freeze_ack), .q(acknowledged));

  // Sequence
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state             <= START;
      count             <= '0;
      en_bias           <= 1'b0;
      en_clk            <= 1'b0;
      div_rst           <= 1'b1;
      freeze_request    <= 1'b1;
      cal_start         <= 1'b0;
      acknowledge_seen  <= 1'b0;
      released          <= 1'b0;
      release_given_up  <= 1'b0;
      handshake_timeout <= 1'b0;
      restart_pending   <= 1'b0;
      busy_seen         <= 1'b0;
      calibrate_next    <= 1'b1;
    end else begin
      if (restart) begin
        restart_pending   <= 1'b1;
        handshake_timeout <= 1'b0;
      end
      if (count != '0) count <= count - 7'd1;

      // Release: freeze_ack seen high and then low since the clocks started.
      // A low that was never preceded by a high is left over from a loop
      // whose clock stopped unfrozen.
      if (state == RUN || state == FREEZE) begin
        if (acknowledged)          acknowledge_seen <= 1'b1;
        else if (acknowledge_seen) released         <= 1'b1;
      end

      case (state)
        START: begin
          en_bias        <= 1'b1;
          calibrate_next <= 1'b1;
          count          <= 7'(BRINGUP_SETTLE - 1);
          state          <= BIAS;
        end

        BIAS: if (count == '0) begin
          if (calibrate_next) begin
            cal_start <= 1'b1;
            busy_seen <= 1'b0;
            count     <= 7'(CAL_START_WAIT - 1);
            state     <= CALIBRATE;
          end else begin
            en_clk  <= 1'b1;
            div_rst <= 1'b0;
            state   <= CLOCKS;
          end
        end

        // A search that never reports busy is given up after a short wait,
        // and its status bits tell the rest.
        CALIBRATE: begin
          if (cal_busy) busy_seen <= 1'b1;
          if ((busy_seen && !cal_busy) || (!busy_seen && !cal_busy && count == '0)) begin
            cal_start <= 1'b0;
            en_clk    <= 1'b1;
            div_rst   <= 1'b0;
            state     <= CLOCKS;
          end
        end

        // The whole word clocks that run frozen are counted on clk_word.
        CLOCKS: begin
          freeze_request   <= 1'b0;
          acknowledge_seen <= 1'b0;
          released         <= 1'b0;
          release_given_up <= 1'b0;
          count            <= 7'(HANDSHAKE_WAIT - 1);
          state            <= RUN;
        end

        // A release not acknowledged in time is given up, so that idle and
        // restart still work with no word clock.
        RUN: begin
          if (!released && !release_given_up && count == '0) begin
            release_given_up  <= 1'b1;
            handshake_timeout <= 1'b1;
          end
          if ((released || release_given_up) && (idle_request || restart_pending)) begin
            freeze_request <= 1'b1;
            count          <= 7'(HANDSHAKE_WAIT - 1);
            state          <= FREEZE;
          end
        end

        // Only an acknowledge after a seen release stops the clocks, so a
        // stale one cannot stop a running loop. Without it the clocks stop
        // at the time-out.
        FREEZE: if ((released && acknowledged) || count == '0) begin
          if (!(released && acknowledged)) handshake_timeout <= 1'b1;
          en_clk <= 1'b0;
          count  <= 7'(STOP_CYCLES - 1);
          state  <= CLOCK_OFF;
        end

        CLOCK_OFF: if (count == '0) begin
          div_rst <= 1'b1;
          if (restart_pending) begin
            restart_pending <= 1'b0;
            calibrate_next  <= 1'b1;
            count           <= 7'(BRINGUP_SETTLE - 1);
            state           <= BIAS;
          end else begin
            en_bias <= 1'b0;
            state   <= IDLE;
          end
        end

        IDLE: if (!idle_request || restart_pending) begin
          en_bias         <= 1'b1;
          calibrate_next  <= recal_at_wake || restart_pending;
          restart_pending <= 1'b0;
          count           <= 7'(WAKE_SETTLE - 1);
          state           <= BIAS;
        end

        default: state <= START;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Word-clock side
  // ---------------------------------------------------------------------------

  // Freeze release: the synchroniser passes it on the second word clock at
  // the earliest, and HOLD_WORDS more follow, so at least four whole word
  // clocks run frozen after the clocks start.
  logic [1:0] hold_left;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)          hold_left <= 2'(HOLD_WORDS);
    else if (freeze_synced)   hold_left <= 2'(HOLD_WORDS);
    else if (hold_left != '0) hold_left <= hold_left - 2'd1;
  end

  assign freeze = freeze_synced || hold_left != '0;

  // Settings load on the word clock after the synchronised freeze falls.
  // The release copy has been static since the request fell, and the hold
  // keeps the loop frozen for that word clock, so HOLD_WORDS must be 1 or more.
  logic freeze_synced_last;

  always_ff @(posedge clk_word or negedge freeze_reset_n) begin
    if (!freeze_reset_n) freeze_synced_last <= 1'b1;
    else                 freeze_synced_last <= freeze_synced;
  end

  assign settings_load = freeze_synced_last && !freeze_synced;

  // Acquire gears, counted in word clocks from the release
  localparam int unsigned ACQUIRE_WORDS = COARSE_WORDS + MEDIUM_WORDS + FINE_WORDS;

  logic [6:0] acquire_left;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)             acquire_left <= 7'(ACQUIRE_WORDS);
    else if (freeze)             acquire_left <= 7'(ACQUIRE_WORDS);
    else if (acquire_left != '0) acquire_left <= acquire_left - 7'd1;
  end

  assign acquire = acquire_left != '0;

  always_comb begin
    if (acquire_left > 7'(MEDIUM_WORDS + FINE_WORDS)) acquire_step = 2'd0;
    else if (acquire_left > 7'(FINE_WORDS))           acquire_step = 2'd1;
    else                                              acquire_step = 2'd2;
  end

endmodule
