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
  input  logic [12:0] kp_acq_gain,
  input  logic [12:0] kp_track_gain,
  input  logic [12:0] ki_gain,
  input  logic [5:0]  hop_threshold,
  input  logic        freeze,
  input  logic        override_enable,
  input  logic [5:0]  override_code,
  output logic [5:0]  code_i,
  output logic signed [15:0] integral,
  output logic        freeze_ack
);

  localparam int                  FRACTION        = 12;
  localparam int                  WIDTH           = 6 + FRACTION;
  localparam int                  SUM             = FRACTION + 3;
  localparam logic signed [14:0]  INTEGRAL_LIMIT  = 15'sd2047;
  localparam logic [12:0]         DELTA_LIMIT     = 13'd4095;
  localparam int                  HOP_WINDOW      = 8;
  localparam logic signed [4:0]   HOP_NET_LIMIT   = 5'sd3;
  localparam int                  GEARS           = 5;
  localparam logic [5:0]          VOTE_MARGIN     = 6'd4;
  localparam logic [5:0]          INTEGRAL_MARGIN = 6'd5;
  localparam int                  TIE             = 0;
  localparam int                  HIGH            = 1;
  localparam int                  LOW             = 2;
  localparam int                  UP              = 3;
  localparam int                  DOWN            = UP + GEARS;
  localparam int                  INTEGRAL_UP     = DOWN + GEARS;
  localparam int                  INTEGRAL_DOWN   = INTEGRAL_UP + 1;
  localparam int                  THRESHOLD       = INTEGRAL_DOWN + 1;
  localparam int                  SUMS            = THRESHOLD + 1;
  localparam int                  LEVELS          = $clog2(SUM);

  // Loop latency, word clocks from the last sample of a word to the line
  // change that answers it. After a hop the vote is held while pi_code walks
  // 16 codes (17 updates, one quadrant boundary among them) and while the
  // words sampled on the way leave the pipeline.
  localparam int LATENCY_WORDS = 5;
  localparam int HOP_WALK      = 17;
  localparam int HOP_HOLD      = HOP_WALK + LATENCY_WORDS;

  logic [WIDTH-1:0]   phase, phase_next;
  logic [SUM-1:0]     fraction, integral_wide, integral_up, integral_down;
  logic [SUM-1:0]     sum_none, sum_high, sum_low;
  logic [SUM-1:0]     addend_a [SUMS];
  logic [SUM-1:0]     addend_b [SUMS];
  logic [SUM-1:0]     addend_c [SUMS];
  logic [SUM-1:0]     candidate [SUMS];
  logic               addend_carry [SUMS];
  logic [SUM-1:0]     sum_up [GEARS];
  logic [SUM-1:0]     sum_down [GEARS];
  logic [SUM-1:0]     threshold_sum;
  logic [5:0]         code_now, code_next, code_last;
  logic signed [15:0] integral_next;
  logic [12:0]        gain [GEARS];
  logic [GEARS-1:0]   gear, full_gain;
  logic               integral_negative, integral_positive, up_clamped, down_clamped;
  logic               early_vote, late_vote, early_strong, late_strong, early_step, late_step;
  logic               early_integral, late_integral;
  logic               take_up, take_down, take_hop, take_none;
  logic [GEARS-1:0]   margin_gear;
  logic signed [4:0]  window_net, net_total;
  logic [7:0]         window_sum, window_total;
  logic [2:0]         window_words;
  logic [4:0]         hold;
  logic               hop, holding, window_clear, net_small;

  // ---------------------------------------------------------------------------
  // Votes and anti-lock hop
  // ---------------------------------------------------------------------------

  assign early_vote   = early_count > late_count;
  assign late_vote    = late_count > early_count;
  assign early_strong = 6'(early_count) >= 6'(late_count) + VOTE_MARGIN;
  assign late_strong  = 6'(late_count) >= 6'(early_count) + VOTE_MARGIN;

  assign early_integral = 6'(early_count) >= 6'(late_count) + INTEGRAL_MARGIN;
  assign late_integral  = 6'(late_count) >= 6'(early_count) + INTEGRAL_MARGIN;

  // While acquiring, hop_threshold mismatches within one window move the
  // phase half a UI, unless the window's votes already pull one way. The
  // vote is then held for HOP_HOLD updates.
  assign holding       = hold != '0;
  assign window_total  = window_sum + 8'(mismatch_count);
  assign threshold_sum = candidate[THRESHOLD];
  assign net_small     = early_vote ? window_net <= HOP_NET_LIMIT - 5'sd1 && window_net >= -HOP_NET_LIMIT - 5'sd1
                       : late_vote  ? window_net <= HOP_NET_LIMIT + 5'sd1 && window_net >= -HOP_NET_LIMIT + 5'sd1
                       :              window_net <= HOP_NET_LIMIT && window_net >= -HOP_NET_LIMIT;
  assign net_total     = window_net + (early_vote ? 5'sd1 : late_vote ? -5'sd1 : 5'sd0);
  assign hop           = acquire && !holding && !freeze && !override_enable && hop_threshold != '0
                         && !threshold_sum[SUM-1] && net_small;
  assign window_clear  = hop || holding || !acquire || window_words == 3'(HOP_WINDOW - 1);

  // ---------------------------------------------------------------------------
  // Gains
  // ---------------------------------------------------------------------------

  // The gains come decoded from the settings registers. Each acquire gear
  // halves the gain of the one before, so the gears' gains are wires, and
  // the sums of every gear are formed in parallel for the gear to select.
  for (genvar g = 0; g < GEARS - 1; g++) begin : acquire_gains
    assign gain[g] = kp_acq_gain >> g;
  end
  assign gain[GEARS-1] = kp_track_gain;

  assign gear = acquire ? GEARS'(1) << acquire_step : GEARS'(1) << (GEARS - 1);

  // ---------------------------------------------------------------------------
  // Candidate sums
  // ---------------------------------------------------------------------------

  // The phase adds the proportional step and the integral from before this
  // update, while the integral takes its own step in parallel. A step of a
  // whole code is clamped to 4095 when the integral pulls the same way, so
  // the code moves at most one step an update. Each sum is formed on the
  // fraction alone, and its carry of -1, 0 or +1 picks the code from
  // code - 1, code and code + 1, all formed from the register.
  assign integral_wide     = SUM'(integral);
  assign integral_negative = integral[15];
  assign integral_positive = !integral[15] && integral != '0;
  assign fraction          = SUM'(phase[FRACTION-1:0]);

  // Phase sums for a tie and for a clamped whole-code step either way
  assign {addend_a[TIE], addend_b[TIE], addend_c[TIE], addend_carry[TIE]}    = {fraction, integral_wide, SUM'(0), 1'b0};
  assign {addend_a[HIGH], addend_b[HIGH], addend_c[HIGH], addend_carry[HIGH]} = {fraction, SUM'(DELTA_LIMIT), SUM'(0), 1'b0};
  assign {addend_a[LOW], addend_b[LOW], addend_c[LOW], addend_carry[LOW]}     = {fraction, ~SUM'(DELTA_LIMIT), SUM'(0), 1'b1};

  // Phase sums for each gear's step either way
  for (genvar g = 0; g < GEARS; g++) begin : gear_addends
    assign {addend_a[UP + g], addend_b[UP + g], addend_c[UP + g], addend_carry[UP + g]}
           = {fraction, integral_wide, SUM'(gain[g]), 1'b0};
    assign {addend_a[DOWN + g], addend_b[DOWN + g], addend_c[DOWN + g], addend_carry[DOWN + g]}
           = {fraction, integral_wide, ~SUM'(gain[g]), 1'b1};
  end

  // Integral sums, and the window's mismatches less the hop threshold
  assign {addend_a[INTEGRAL_UP], addend_b[INTEGRAL_UP], addend_c[INTEGRAL_UP], addend_carry[INTEGRAL_UP]}
         = {integral_wide, SUM'(ki_gain), SUM'(0), 1'b0};
  assign {addend_a[INTEGRAL_DOWN], addend_b[INTEGRAL_DOWN], addend_c[INTEGRAL_DOWN], addend_carry[INTEGRAL_DOWN]}
         = {integral_wide, ~SUM'(ki_gain), SUM'(0), 1'b1};
  assign {addend_a[THRESHOLD], addend_b[THRESHOLD], addend_c[THRESHOLD], addend_carry[THRESHOLD]}
         = {SUM'(window_sum), SUM'(mismatch_count), ~SUM'(hop_threshold), 1'b1};

  // Each sum is one carry-save level and a Kogge-Stone carry tree. The
  // levels are kept wires, so that technology mapping can neither share one
  // adder behind the selection nor fold the tree back into a carry chain.
  // The top level's propagate bits go unused.
  /* verilator lint_off UNUSEDSIGNAL */
  for (genvar n = 0; n < SUMS; n++) begin : sums
    (* keep *) logic [SUM-1:0] save_sum, save_carry;

    assign save_sum   = addend_a[n] ^ addend_b[n] ^ addend_c[n];
    assign save_carry = {(addend_a[n][SUM-2:0] & addend_b[n][SUM-2:0]) | (addend_a[n][SUM-2:0] & addend_c[n][SUM-2:0])
                         | (addend_b[n][SUM-2:0] & addend_c[n][SUM-2:0]), addend_carry[n]};

    for (genvar level = 0; level <= LEVELS; level++) begin : prefix
      (* keep *) logic [SUM-1:0] carry_generate, carry_propagate;
      if (level == 0) begin : bits
        assign carry_generate  = save_sum & save_carry;
        assign carry_propagate = save_sum ^ save_carry;
      end else begin : tree
        assign carry_generate  = prefix[level-1].carry_generate
                                 | (prefix[level-1].carry_propagate & (prefix[level-1].carry_generate << (1 << (level - 1))));
        assign carry_propagate = prefix[level-1].carry_propagate & (prefix[level-1].carry_propagate << (1 << (level - 1)));
      end
    end

    assign candidate[n] = prefix[0].carry_propagate ^ {prefix[LEVELS].carry_generate[SUM-2:0], 1'b0};
  end
  /* verilator lint_on UNUSEDSIGNAL */

  assign sum_none = candidate[TIE];
  assign sum_high = candidate[HIGH];
  assign sum_low  = candidate[LOW];
  for (genvar g = 0; g < GEARS; g++) begin : gear_sums
    assign sum_up[g]   = candidate[UP + g];
    assign sum_down[g] = candidate[DOWN + g];
  end

  assign code_now  = phase[WIDTH-1:FRACTION];
  assign code_next = code_now + 6'd1;
  assign code_last = code_now - 6'd1;

  function automatic logic [WIDTH-1:0] with_code(input logic [SUM-1:0] sum, input logic [5:0] code,
                                                 input logic [5:0] above, input logic [5:0] below);
    logic [5:0] chosen;
    chosen = sum[SUM-1] ? below : sum[FRACTION] ? above : code;
    return {chosen, sum[FRACTION-1:0]};
  endfunction

  assign integral_up   = candidate[INTEGRAL_UP];
  assign integral_down = candidate[INTEGRAL_DOWN];

  // ---------------------------------------------------------------------------
  // Selection by the gear, the vote and the hop
  // ---------------------------------------------------------------------------

  // A step under a whole code needs a vote of at least VOTE_MARGIN either
  // way, and an integral step one of INTEGRAL_MARGIN. A word of nearly
  // balanced votes then leaves the phase and the integral alone, which
  // holds the tracking dither down. A whole-code gain steps on any vote.
  assign margin_gear = ~full_gain;

  assign early_step = |(gear & margin_gear) ? early_strong : early_vote;
  assign late_step  = |(gear & margin_gear) ? late_strong : late_vote;

  assign take_hop  = hop;
  assign take_up   = !hop && !holding && early_step;
  assign take_down = !hop && !holding && late_step;
  assign take_none = !take_hop && !take_up && !take_down;

  always_comb begin
    full_gain = '0;
    for (int g = 0; g < GEARS; g++) full_gain[g] = gain[g][12];
  end

  assign up_clamped   = |(gear & full_gain) && !integral_negative;
  assign down_clamped = |(gear & full_gain) && !integral_positive;

  always_comb begin
    phase_next = ({WIDTH{take_none}} & with_code(sum_none, code_now, code_next, code_last))
               | ({WIDTH{take_hop}}  & with_code(sum_none, code_now + 6'd16, code_next + 6'd16, code_last + 6'd16))
               | ({WIDTH{take_up && up_clamped}}     & with_code(sum_high, code_now, code_next, code_last))
               | ({WIDTH{take_down && down_clamped}} & with_code(sum_low, code_now, code_next, code_last));
    for (int g = 0; g < GEARS; g++) begin
      phase_next = phase_next
                 | ({WIDTH{take_up && !up_clamped && gear[g]}}     & with_code(sum_up[g], code_now, code_next, code_last))
                 | ({WIDTH{take_down && !down_clamped && gear[g]}} & with_code(sum_down[g], code_now, code_next, code_last));
    end

    // Held while acquiring, so that a large pull-in does not wind it up and
    // the frequency learnt before idle is kept. A hop comes only while
    // acquiring, so it needs no term here.
    integral_next = integral;
    if (!acquire && !holding && early_integral)
      integral_next = $signed(integral_up) > INTEGRAL_LIMIT ? 16'(INTEGRAL_LIMIT) : 16'($signed(integral_up));
    else if (!acquire && !holding && late_integral)
      integral_next = $signed(integral_down) < -INTEGRAL_LIMIT ? 16'(-INTEGRAL_LIMIT) : 16'($signed(integral_down));
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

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
          phase    <= phase_next;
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

  assign code_i = phase[WIDTH-1:FRACTION];

endmodule
