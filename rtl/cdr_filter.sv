// -----------------------------------------------------------------------------
// cdr_filter.sv  Proportional plus integral loop filter and phase
// -----------------------------------------------------------------------------

module cdr_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  early_count,
  input  logic [4:0]  late_count,
  input  logic        acquire,
  input  logic [1:0]  acquire_step,
  input  logic [3:0]  kp_acq_shift,
  input  logic [3:0]  kp_track_shift,
  input  logic [3:0]  ki_shift,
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

  logic [17:0]        phase;
  logic signed [17:0] vote_step, integral_step, integral_sum, delta_sum;
  logic signed [15:0] integral_next;
  logic signed [17:0] delta;
  logic [4:0]         kp_shift;
  logic               vote_up, vote_down;

  assign vote_up   = early_count > late_count;
  assign vote_down = late_count > early_count;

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
      phase      <= '0;
      integral   <= '0;
      freeze_ack <= 1'b1;
    end else begin
      freeze_ack <= freeze;
      if (!freeze) begin
        if (override_enable) begin
          phase <= {override_code, {FRACTION{1'b0}}};
        end else begin
          phase    <= phase + 18'(delta);
          integral <= integral_next;
        end
      end
    end
  end

  assign code_i = phase[17:FRACTION];

endmodule
