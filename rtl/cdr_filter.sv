// -----------------------------------------------------------------------------
// cdr_filter.sv  Proportional plus integral filter, phase and anti-lock hop
// -----------------------------------------------------------------------------

module cdr_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  early_count,
  input  logic [4:0]  late_count,
  input  logic [4:0]  mismatch_count,
  input  logic        acquire,
  input  logic [1:0]  acquire_step,
  input  logic [3:0]  kp_acq_shift,
  input  logic [3:0]  kp_track_shift,
  input  logic [3:0]  ki_shift,
  input  logic [5:0]  hop_threshold,
  input  logic        freeze,
  input  logic        override_enable,
  input  logic [5:0]  override_code,
  output logic [5:0]  code_i,
  output logic signed [15:0] integral,
  output logic        freeze_ack
);

  localparam int FRACTION = 12;
  localparam logic signed [17:0] INTEGRAL_LIMIT = 18'sd2047;
  localparam logic signed [17:0] DELTA_LIMIT    = 18'sd4095;
  localparam logic [17:0]        ONE_CODE       = 18'd1 << FRACTION;
  localparam logic [17:0]        HOP_STEP       = 18'd16 << FRACTION;
  localparam int                 HOP_WINDOW     = 8;
  localparam int                 HOP_HOLD       = 22;
  localparam logic signed [4:0]  HOP_NET_LIMIT  = 5'sd3;

  logic [17:0]        phase;
  logic signed [17:0] vote_step, integral_step, integral_sum, delta_sum;
  logic signed [15:0] integral_next;
  logic signed [17:0] delta;
  logic [4:0]         kp_shift;
  logic               vote_up, vote_down, early_vote, late_vote;
  logic signed [4:0]  window_net, net_total;
  logic [7:0]         window_sum, window_total;
  logic [2:0]         window_words;
  logic [4:0]         hold;
  logic               hop, holding, window_clear;

  assign early_vote = early_count > late_count;
  assign late_vote  = late_count > early_count;

  // Anti-lock hop: while acquiring, hop_threshold mismatches within one
  // window move the phase half a UI, unless the window's votes already pull
  // one way. The vote is then held while pi_code walks there and the words
  // sampled on the way leave the pipeline.
  assign holding      = hold != '0;
  assign window_total = window_sum + 8'(mismatch_count);
  assign net_total    = window_net + (early_vote ? 5'sd1 : late_vote ? -5'sd1 : 5'sd0);
  assign hop          = acquire && !holding && !freeze && !override_enable && hop_threshold != '0
                        && window_total >= 8'(hop_threshold)
                        && net_total <= HOP_NET_LIMIT && net_total >= -HOP_NET_LIMIT;
  assign window_clear = hop || holding || !acquire || window_words == 3'(HOP_WINDOW - 1);

  assign vote_up   = !hop && !holding && early_vote;
  assign vote_down = !hop && !holding && late_vote;

  // Acquire gears: each step halves the acquire gain
  assign kp_shift  = acquire ? 5'(kp_acq_shift) + 5'(acquire_step) : 5'(kp_track_shift);

  always_comb begin
    // Gains
    vote_step     = $signed(ONE_CODE >> kp_shift);
    integral_step = $signed(ONE_CODE >> ki_shift);
    if (vote_down) begin
      vote_step     = -vote_step;
      integral_step = -integral_step;
    end else if (!vote_up) begin
      vote_step     = '0;
      integral_step = '0;
    end

    // Integral path, held while acquiring so that a large pull-in does not
    // wind it up and the frequency learnt before idle is kept
    integral_sum = 18'(integral);
    if (!acquire) begin
      integral_sum = integral_sum + integral_step;
      if (integral_sum > INTEGRAL_LIMIT)       integral_sum = INTEGRAL_LIMIT;
      else if (integral_sum < -INTEGRAL_LIMIT) integral_sum = -INTEGRAL_LIMIT;
    end
    integral_next = 16'(integral_sum);

    // Phase step, under one code so the code moves at most one step
    delta_sum = vote_step + integral_sum;
    if (delta_sum > DELTA_LIMIT)       delta = DELTA_LIMIT;
    else if (delta_sum < -DELTA_LIMIT) delta = -DELTA_LIMIT;
    else                               delta = delta_sum;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= '0;
      integral     <= '0;
      freeze_ack   <= 1'b1;
      window_sum   <= '0;
      window_words <= '0;
      window_net   <= '0;
      hold         <= '0;
    end else begin
      freeze_ack <= freeze;
      if (!freeze) begin
        if (override_enable) begin
          phase        <= {override_code, {FRACTION{1'b0}}};
          window_sum   <= '0;
          window_words <= '0;
          window_net   <= '0;
          hold         <= '0;
        end else begin
          phase    <= phase + 18'(delta) + (hop ? HOP_STEP : 18'd0);
          integral <= integral_next;

          // Detector window and hold-off
          if (window_clear) begin
            window_sum   <= '0;
            window_words <= '0;
            window_net   <= '0;
          end else begin
            window_sum   <= window_total;
            window_words <= window_words + 3'd1;
            window_net   <= net_total;
          end
          if (hop)          hold <= 5'(HOP_HOLD);
          else if (holding) hold <= hold - 5'd1;
        end
      end
    end
  end

  assign code_i = phase[17:FRACTION];

endmodule
