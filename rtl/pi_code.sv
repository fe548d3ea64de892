// -----------------------------------------------------------------------------
// pi_code.sv  Interpolator lines of both slices, one line per update
// -----------------------------------------------------------------------------

module pi_code (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        freeze,
  input  logic [5:0]  code_i,
  output logic [15:0] therm_i,
  output logic [1:0]  sign_i,
  output logic [15:0] therm_q,
  output logic [1:0]  sign_q,
  output logic [5:0]  applied_i,
  output logic [5:0]  applied_q
);

  localparam logic [5:0] Q_OFFSET = 6'd16;

  typedef struct packed {
    logic [5:0]  code;
    logic [1:0]  sign;
    logic [15:0] therm;
  } slice_t;

  // Lines of a code: therm[j] steers unit j to the Q pair, sign[0] inverts
  // the I pair and sign[1] the Q pair.
  function automatic logic [17:0] lines_of(input logic [5:0] code);
    logic [4:0]  q_weight;
    logic [15:0] therm;
    logic [1:0]  sign;
    q_weight = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
    for (int unit = 0; unit < 16; unit++) therm[unit] = 5'(unit) < q_weight;
    sign[0] = code[5] ^ code[4];
    sign[1] = code[5];
    return {sign, therm};
  endfunction

  function automatic logic one_hot(input logic [15:0] value);
    return value != '0 && (value & (value - 16'd1)) == '0;
  endfunction

  // One update of a slice toward its target code.
  function automatic slice_t step(input slice_t now, input logic [5:0] target);
    slice_t      next;
    logic [5:0]  toward, distance;
    logic [17:0] goal, lines_toward, lines_applied;
    logic [15:0] therm_change;
    logic [1:0]  sign_change;
    logic        pair_empty;

    next = now;
    goal = lines_of(target);
    if ({now.sign, now.therm} != goal) begin
      // Shorter way round, up on a tie
      distance     = target - now.code;
      toward       = (distance <= 6'd32) ? now.code + 6'd1 : now.code - 6'd1;
      lines_toward = lines_of(toward);
      therm_change = now.therm ^ lines_toward[15:0];
      sign_change  = now.sign ^ lines_toward[17:16];
      pair_empty   = sign_change[0] ? &now.therm : ~|now.therm;

      if (therm_change == '0 && sign_change == '0) begin
        next.code = toward;
      end else if (one_hot(therm_change) && sign_change == '0) begin
        next.therm = lines_toward[15:0];
        next.code  = toward;
      end else if (therm_change == '0 && (sign_change == 2'b01 || sign_change == 2'b10) && pair_empty) begin
        next.sign = lines_toward[17:16];
        next.code = toward;
      end else if (one_hot(therm_change) && (sign_change == 2'b01 || sign_change == 2'b10)) begin
        // Boundary step: the sign moves only while its pair is empty
        if (pair_empty) next.sign  = lines_toward[17:16];
        else            next.therm = lines_toward[15:0];
      end else begin
        // Halfway through a boundary step with the target 32 codes away, the
        // shorter way can turn round. The lines go back to the applied code,
        // which is one line away.
        lines_applied = lines_of(now.code);
        next.sign     = lines_applied[17:16];
        next.therm    = lines_applied[15:0];
      end
    end
    return next;
  endfunction

  localparam logic [17:0] RESET_I = 18'b00_0000000000000000;
  localparam logic [17:0] RESET_Q = 18'b01_1111111111111111;

  slice_t slice_i, slice_q, next_i, next_q;

  assign slice_i = {applied_i, sign_i, therm_i};
  assign slice_q = {applied_q, sign_q, therm_q};
  assign next_i  = step(slice_i, code_i);
  assign next_q  = step(slice_q, code_i + Q_OFFSET);

  // Every line is its own flop and drives its port directly.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {sign_i, therm_i} <= RESET_I;
      {sign_q, therm_q} <= RESET_Q;
      applied_i         <= 6'd0;
      applied_q         <= Q_OFFSET;
    end else if (!freeze) begin
      {applied_i, sign_i, therm_i} <= next_i;
      {applied_q, sign_q, therm_q} <= next_q;
    end
  end

endmodule
