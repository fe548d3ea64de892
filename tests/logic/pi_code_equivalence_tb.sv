// -----------------------------------------------------------------------------
// pi_code_equivalence_tb.sv  pi_code against its first form, cycle for cycle
// -----------------------------------------------------------------------------

module pi_code_equivalence_tb;

  localparam int CYCLES = 20000;

  logic        clk, rst_n, freeze;
  logic [5:0]  code_i;
  logic [15:0] therm_i, therm_q, first_therm_i, first_therm_q;
  logic [1:0]  sign_i, sign_q, first_sign_i, first_sign_q;
  logic [5:0]  applied_i, applied_q, first_applied_i, first_applied_q;

  pi_code dut (.*);

  pi_code_first first (
    .clk       (clk),
    .rst_n     (rst_n),
    .freeze    (freeze),
    .code_i    (code_i),
    .therm_i   (first_therm_i),
    .sign_i    (first_sign_i),
    .therm_q   (first_therm_q),
    .sign_q    (first_sign_q),
    .applied_i (first_applied_i),
    .applied_q (first_applied_q));

  function automatic logic whole(input logic [5:0] code, input logic [17:0] lines);
    logic [4:0]  q_weight;
    logic [15:0] therm;
    q_weight = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
    for (int unit = 0; unit < 16; unit++) therm[unit] = 5'(unit) < q_weight;
    return lines == {code[5], code[5] ^ code[4], therm};
  endfunction

  initial clk = 1'b0;
  always #4 clk = ~clk;

  // Stimulus: code_i walks by single steps, holds, hops by half a turn or
  // jumps anywhere, and freeze comes and goes, so that every boundary step,
  // its turn round and a freeze halfway through a step are reached.
  int          seed = 20240611;
  int          mismatches = 0;
  int          compared = 0;
  int          halfway = 0;
  int          returns = 0;
  logic        was_halfway = 1'b0;
  logic [5:0]  was_applied;

  task automatic next_inputs();
    int unsigned draw;
    draw = $urandom % 100;
    if (draw < 45)      code_i <= code_i + 6'd1;
    else if (draw < 75) code_i <= code_i - 6'd1;
    else if (draw < 85) code_i <= code_i;
    else if (draw < 93) code_i <= code_i + 6'd32;
    else if (draw < 96) code_i <= code_i + 6'd16;
    else                code_i <= 6'($urandom);
    freeze <= ($urandom % 10) == 0;
  endtask

  always @(negedge clk) begin
    if (rst_n) begin
      if ({therm_i, sign_i, applied_i, therm_q, sign_q, applied_q} !==
          {first_therm_i, first_sign_i, first_applied_i, first_therm_q, first_sign_q, first_applied_q}) begin
        if (mismatches < 5)
          $display("mismatch at %0t: code_i %0d, I %0d/%0d, Q %0d/%0d", $time, code_i,
                   applied_i, first_applied_i, applied_q, first_applied_q);
        mismatches++;
      end
      compared++;

      // Coverage of the I slice: boundary steps left half done, and those
      // that went back to the applied code's lines
      if (was_halfway && whole(first_applied_i, {first_sign_i, first_therm_i}) && first_applied_i == was_applied)
        returns++;
      was_halfway = !whole(first_applied_i, {first_sign_i, first_therm_i});
      was_applied = first_applied_i;
      if (was_halfway) halfway++;
    end
  end

  initial begin
    void'($urandom(seed));
    rst_n  = 1'b0;
    freeze = 1'b0;
    code_i = 6'd0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (CYCLES) begin
      @(posedge clk);
      #1 next_inputs();
    end
    $display("pi_code_compared_cycles = %0d", compared);
    $display("pi_code_halfway_cycles = %0d", halfway);
    $display("pi_code_returns = %0d", returns);
    $display("pi_code_mismatches = %0d", mismatches);
    $finish;
  end

endmodule

// -----------------------------------------------------------------------------
// First form of pi_code, the reference of the comparison
// -----------------------------------------------------------------------------

module pi_code_first (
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
