// -----------------------------------------------------------------------------
// rx_regs.sv  APB register block and its word-clock crossings
// -----------------------------------------------------------------------------

module rx_regs (
  // APB on clk_ref
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  // Word addresses, and only the defined bits of each register
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,

  // Control and status on clk_ref
  output logic        restart,
  output logic        idle_request,
  output logic        recal_at_wake,
  output logic [7:0]  cal_settle,
  output logic [9:0]  cal_timeout,
  input  logic [4:0]  cal_trim,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        cal_timed_out,
  input  logic        idle,
  input  logic [3:0]  state_code,
  input  logic        handshake_timeout,
  input  logic        settings_open,
  output logic [4:0]  trim,

  // Loop settings and status on clk_word
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        settings_load,
  output logic [3:0]  kp_acq_shift,
  output logic [3:0]  kp_track_shift,
  output logic [3:0]  ki_shift,
  output logic [12:0] kp_acq_gain,
  output logic [12:0] kp_track_gain,
  output logic [12:0] ki_gain,
  output logic [5:0]  hop_threshold,
  output logic        override_enable,
  output logic [5:0]  override_code,
  output logic        pattern,
  output logic        clear_errors,
  input  logic [5:0]  code_i,
  input  logic [5:0]  applied_i,
  input  logic [5:0]  applied_q,
  input  logic signed [15:0] integral,
  input  logic        lock,
  input  logic        acquire,
  input  logic [15:0] error_count
);

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------

  localparam logic [5:0] CONTROL       = 6'h00;
  localparam logic [5:0] GAINS         = 6'h01;
  localparam logic [5:0] CODE_OVERRIDE = 6'h02;
  localparam logic [5:0] TRIM_OVERRIDE = 6'h03;
  localparam logic [5:0] CAL_TIMING    = 6'h04;
  localparam logic [5:0] STATUS        = 6'h05;
  localparam logic [5:0] ERRORS        = 6'h06;
  localparam logic [5:0] CODES         = 6'h07;
  localparam logic [5:0] INTEGRAL      = 6'h08;
  localparam logic [5:0] HOP           = 6'h09;

  typedef struct packed {
    logic [3:0] kp_acq_shift;
    logic [3:0] kp_track_shift;
    logic [3:0] ki_shift;
    logic [5:0] hop_threshold;
    logic       override_enable;
    logic [5:0] override_code;
    logic       pattern;
    logic       clear_toggle;
  } settings_t;

  typedef struct packed {
    logic [15:0] error_count;
    logic [5:0]  code_i;
    logic [5:0]  applied_i;
    logic [5:0]  applied_q;
    logic [15:0] integral;
    logic        lock;
    logic        acquire;
  } status_t;

  // kp_acq_shift 0, kp_track_shift 3, ki_shift 8, hop at 2 mismatches,
  // no override, PRBS7
  localparam settings_t SETTINGS_RESET = {4'd0, 4'd3, 4'd8, 6'd2, 1'b0, 6'd0, 1'b0, 1'b0};

  // The loop takes its gains decoded, one code shifted right, so that no
  // shift lies in its update path. A shift beyond 12 gives no gain.
  typedef struct packed {
    logic [12:0] kp_acq_gain;
    logic [12:0] kp_track_gain;
    logic [12:0] ki_gain;
  } gains_t;

  function automatic logic [12:0] one_code_shifted(input logic [3:0] shift);
    return shift > 4'd12 ? 13'd0 : 13'd4096 >> shift;
  endfunction

  function automatic gains_t gains_of(input logic [3:0] kp_acq, input logic [3:0] kp_track,
                                      input logic [3:0] ki);
    return {one_code_shifted(kp_acq), one_code_shifted(kp_track), one_code_shifted(ki)};
  endfunction

  settings_t  settings;
  logic       trim_override_enable;
  logic [4:0] trim_override;
  logic       write, setup;
  logic [5:0] index;

  assign index  = paddr[7:2];
  assign write  = psel && penable && pwrite;
  assign setup  = psel && !penable;
  assign pready = 1'b1;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      settings             <= SETTINGS_RESET;
      restart              <= 1'b0;
      idle_request         <= 1'b0;
      recal_at_wake        <= 1'b0;
      trim_override_enable <= 1'b0;
      trim_override        <= 5'd16;
      cal_settle           <= 8'd8;
      cal_timeout          <= 10'd1023;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (index)
          CONTROL: begin
            restart          <= pwdata[0];
            idle_request     <= pwdata[1];
            recal_at_wake    <= pwdata[2];
            settings.pattern <= pwdata[3];
            if (pwdata[4]) settings.clear_toggle <= ~settings.clear_toggle;
          end
          GAINS: begin
            settings.kp_acq_shift   <= pwdata[3:0];
            settings.kp_track_shift <= pwdata[7:4];
            settings.ki_shift       <= pwdata[11:8];
          end
          CODE_OVERRIDE: begin
            settings.override_code   <= pwdata[5:0];
            settings.override_enable <= pwdata[8];
          end
          TRIM_OVERRIDE: begin
            trim_override        <= pwdata[4:0];
            trim_override_enable <= pwdata[8];
          end
          CAL_TIMING: begin
            cal_settle  <= pwdata[7:0];
            cal_timeout <= pwdata[25:16];
          end
          HOP: settings.hop_threshold <= pwdata[5:0];
          default: ;
        endcase
      end
    end
  end

  // The search's own trim flops reach the lines unless overridden, so its
  // settle count is the replica's.
  assign trim = trim_override_enable ? trim_override : cal_trim;

  // ---------------------------------------------------------------------------
  // Settings into clk_word: release copy and toggle handshake
  // ---------------------------------------------------------------------------

  // Release copy, static from the cycle the freeze request falls until the
  // clocks are stopped again. The word side takes it with the release of
  // the freeze, so settings written while frozen reach the first update.
  settings_t settings_release;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)         settings_release <= SETTINGS_RESET;
    else if (settings_open) settings_release <= settings;
  end

  // The shadow changes only after the word side has taken the last copy, so
  // it is quiet whenever the word side samples it.
  settings_t settings_shadow, settings_word;
  gains_t    gains_word;

  // Icarus reads no member of a parameter, so the reset gains come from a wire
  /* verilator lint_off UNUSEDSIGNAL */
  settings_t settings_reset;
  /* verilator lint_on UNUSEDSIGNAL */

  assign settings_reset = SETTINGS_RESET;
  logic      settings_request, settings_acknowledge;
  logic      settings_request_word, settings_acknowledge_ref;

  rx_sync settings_request_sync (
    .clk(clk_word), .rst_n(rst_word_n), .d(settings_request), .q(settings_request_word));

  rx_sync settings_acknowledge_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(settings_acknowledge), .q(settings_acknowledge_ref));

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      settings_shadow  <= SETTINGS_RESET;
      settings_request <= 1'b0;
    end else if (settings_request == settings_acknowledge_ref) begin
      settings_shadow  <= settings;
      settings_request <= ~settings_request;
    end
  end

  // A transfer pending at the release carries an older copy, so the release
  // acknowledges it unread and the clk_ref side sends a fresh one.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      settings_word        <= SETTINGS_RESET;
      gains_word           <= gains_of(settings_reset.kp_acq_shift, settings_reset.kp_track_shift, settings_reset.ki_shift);
      settings_acknowledge <= 1'b0;
      clear_errors         <= 1'b0;
    end else if (settings_load) begin
      settings_word        <= settings_release;
      gains_word           <= gains_of(settings_release.kp_acq_shift, settings_release.kp_track_shift, settings_release.ki_shift);
      settings_acknowledge <= settings_request_word;
      clear_errors         <= settings_release.clear_toggle != settings_word.clear_toggle;
    end else if (settings_request_word != settings_acknowledge) begin
      settings_word        <= settings_shadow;
      gains_word           <= gains_of(settings_shadow.kp_acq_shift, settings_shadow.kp_track_shift, settings_shadow.ki_shift);
      settings_acknowledge <= settings_request_word;
      clear_errors         <= settings_shadow.clear_toggle != settings_word.clear_toggle;
    end else begin
      clear_errors         <= 1'b0;
    end
  end

  assign kp_acq_shift    = settings_word.kp_acq_shift;
  assign kp_track_shift  = settings_word.kp_track_shift;
  assign ki_shift        = settings_word.ki_shift;
  assign kp_acq_gain     = gains_word.kp_acq_gain;
  assign kp_track_gain   = gains_word.kp_track_gain;
  assign ki_gain         = gains_word.ki_gain;
  assign hop_threshold   = settings_word.hop_threshold;
  assign override_enable = settings_word.override_enable;
  assign override_code   = settings_word.override_code;
  assign pattern         = settings_word.pattern;

  // ---------------------------------------------------------------------------
  // Status into clk_ref: toggle handshake
  // ---------------------------------------------------------------------------

  status_t status_hold, status_ref;
  logic    status_request, status_acknowledge;
  logic    status_request_word, status_acknowledge_ref;

  rx_sync status_request_sync (
    .clk(clk_word), .rst_n(rst_word_n), .d(status_request), .q(status_request_word));

  rx_sync status_acknowledge_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(status_acknowledge), .q(status_acknowledge_ref));

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      status_hold        <= '0;
      status_acknowledge <= 1'b0;
    end else if (status_request_word != status_acknowledge) begin
      status_hold        <= {error_count, code_i, applied_i, applied_q, integral, lock, acquire};
      status_acknowledge <= status_request_word;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      status_ref     <= '0;
      status_request <= 1'b0;
    end else if (status_request == status_acknowledge_ref) begin
      status_ref     <= status_hold;
      status_request <= ~status_request;
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      prdata <= '0;
    end else if (setup && !pwrite) begin
      case (index)
        CONTROL:       prdata <= {28'd0, settings.pattern, recal_at_wake, idle_request, 1'b0};
        GAINS:         prdata <= {20'd0, settings.ki_shift, settings.kp_track_shift, settings.kp_acq_shift};
        CODE_OVERRIDE: prdata <= {23'd0, settings.override_enable, 2'd0, settings.override_code};
        TRIM_OVERRIDE: prdata <= {23'd0, trim_override_enable, 3'd0, trim_override};
        CAL_TIMING:    prdata <= {6'd0, cal_timeout, 8'd0, cal_settle};
        STATUS:        prdata <= {20'd0, state_code, 1'b0, handshake_timeout, status_ref.acquire, idle,
                                  status_ref.lock, cal_timed_out, cal_fail, cal_done};
        ERRORS:        prdata <= {16'd0, status_ref.error_count};
        CODES:         prdata <= {2'd0, status_ref.applied_q, 2'd0, status_ref.applied_i,
                                  3'd0, trim, 2'd0, status_ref.code_i};
        INTEGRAL:      prdata <= {{16{status_ref.integral[15]}}, status_ref.integral};
        HOP:           prdata <= {26'd0, settings.hop_threshold};
        default:       prdata <= '0;
      endcase
    end
  end

endmodule
