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

  typedef struct packed {
    logic   whole;      // lines of the applied code after the update
    logic   moved;      // the slice takes the neighbouring code
    slice_t slice;
  } update_t;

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

  // Lines of every code + offset, as tables that a register indexes, so that
  // no adder or comparator lies between the register and the lines. Entry
  // code of a table is bits 18 * code + 17 to 18 * code.
  function automatic logic [64*18-1:0] lines_table(input logic [5:0] offset);
    logic [64*18-1:0] table_lines;
    for (int value = 0; value < 64; value++) table_lines[18*value +: 18] = lines_of(6'(value) + offset);
    return table_lines;
  endfunction

  // Lines after the first update of a boundary step from every code: the
  // sign moves first when its pair is empty, else the thermometer line does.
  function automatic logic [64*18-1:0] half_step_table(input logic [5:0] offset);
    logic [64*18-1:0] table_lines;
    logic [17:0]      from, to;
    logic             pair_empty;
    for (int value = 0; value < 64; value++) begin
      from       = lines_of(6'(value));
      to         = lines_of(6'(value) + offset);
      pair_empty = (from[16] ^ to[16]) ? &from[15:0] : ~|from[15:0];
      table_lines[18*value +: 18] = pair_empty ? {to[17:16], from[15:0]} : {from[17:16], to[15:0]};
    end
    return table_lines;
  endfunction

  localparam logic [64*18-1:0] LINES_AT       = lines_table(6'd0);
  localparam logic [64*18-1:0] LINES_TWO_UP   = lines_table(6'd2);
  localparam logic [64*18-1:0] LINES_TWO_DOWN = lines_table(6'd62);
  localparam logic [64*18-1:0] HALF_STEP_UP   = half_step_table(6'd1);
  localparam logic [64*18-1:0] HALF_STEP_DOWN = half_step_table(6'd63);

  // One update of a slice toward the neighbouring code. In every state
  // reachable from reset the update follows from whether the lines are whole
  // (no boundary step half done) and whether the step crosses a quadrant
  // boundary, so no compare of lines is needed.
  function automatic update_t advance(input slice_t now, input logic whole, input logic crossing,
                                      input logic [5:0] toward, input logic [17:0] lines_toward,
                                      input logic [17:0] lines_half, input logic [17:0] lines_applied);
    update_t next;
    next = {2'b10, now};
    if (whole != crossing) begin
      // A step inside a quadrant, or the second line of a boundary step
      next.moved = 1'b1;
      next.slice = {toward, lines_toward};
    end else if (whole) begin
      // Boundary step: the sign moves only while its pair is empty
      next.whole                          = 1'b0;
      {next.slice.sign, next.slice.therm} = lines_half;
    end else begin
      // Halfway through a boundary step with the target 32 codes away, the
      // shorter way can turn round. The lines go back to the applied code,
      // which is one line away.
      {next.slice.sign, next.slice.therm} = lines_applied;
    end
    return next;
  endfunction

  // Compare of the low five bits of target and code in groups of two bits,
  // as {below, equal} of bits 3:2 and of bits 1:0 and the bits themselves
  function automatic logic [5:0] compare_groups(input logic [4:0] target, input logic [4:0] code);
    logic [4:0] below, equal;
    below = ~target & code;
    equal = ~(target ^ code);
    return {below[3] | (equal[3] & below[2]), equal[3] & equal[2],
            below[1] | (equal[1] & below[0]), equal[1] & equal[0],
            below[4], equal[4]};
  endfunction

  // The shorter way from code to target is up, up on a tie: (target - code)
  // mod 64 is at most 32. half_differs is target[5] ^ code[5].
  function automatic logic goes_up(input logic half_differs, input logic [5:0] groups);
    logic below_30;
    below_30 = groups[5] | (groups[4] & groups[3]);
    return (half_differs == (groups[1] | (groups[0] & below_30)))
           || (groups[0] & groups[4] & groups[2]);
  endfunction

  localparam logic [17:0] RESET_I = 18'b00_0000000000000000;
  localparam logic [17:0] RESET_Q = 18'b01_1111111111111111;

  // ---------------------------------------------------------------------------
  // Updates
  // ---------------------------------------------------------------------------

  // Both neighbouring updates of a slice come from its own flops, and the
  // lines of its neighbouring codes are flops too, so that code_i only
  // chooses among the updates and no decode lies in the long path.
  slice_t      slice_i, slice_q, next_i, next_q;
  update_t     up_i, up_q, down_i, down_q;
  logic [17:0] lines_up_i, lines_up_q, lines_down_i, lines_down_q;
  logic        whole_i, whole_q;
  logic [5:0]  applied_q_base;

  // The compare groups and the selects are kept as nets. Synthesis otherwise
  // builds the compare as a ripple chain of majority gates and folds the
  // selects into deep gates with the updates, both on the longest paths from
  // code_i.
  (* keep *) logic [5:0] groups_i, groups_q;
  (* keep *) logic       settled_i, settled_q, rising_i, rising_q;

  assign slice_i  = {applied_i, sign_i, therm_i};
  assign slice_q  = {applied_q, sign_q, therm_q};

  assign up_i   = advance(slice_i, whole_i, applied_i[3:0] == 4'd15, applied_i + 6'd1, lines_up_i,
                          HALF_STEP_UP[18*applied_i +: 18], LINES_AT[18*applied_i +: 18]);
  assign down_i = advance(slice_i, whole_i, applied_i[3:0] == 4'd0, applied_i - 6'd1, lines_down_i,
                          HALF_STEP_DOWN[18*applied_i +: 18], LINES_AT[18*applied_i +: 18]);
  assign up_q   = advance(slice_q, whole_q, applied_q[3:0] == 4'd15, applied_q + 6'd1, lines_up_q,
                          HALF_STEP_UP[18*applied_q +: 18], LINES_AT[18*applied_q +: 18]);
  assign down_q = advance(slice_q, whole_q, applied_q[3:0] == 4'd0, applied_q - 6'd1, lines_down_q,
                          HALF_STEP_DOWN[18*applied_q +: 18], LINES_AT[18*applied_q +: 18]);

  // A slice whose lines equal its target's stays put, else it moves the
  // shorter way round, up on a tie. Its lines equal a code's lines only when
  // they are whole (no boundary step half done) and that code is the applied
  // one, because no reachable half-done state carries the lines of a code.
  // The whole flag and a compare of codes therefore stand for the compare of
  // lines, which is much longer from code_i.
  assign applied_q_base = applied_q - Q_OFFSET;
  assign groups_i       = compare_groups(code_i[4:0], applied_i[4:0]);
  assign groups_q       = compare_groups(code_i[4:0], applied_q_base[4:0]);

  assign settled_i = whole_i && applied_i == code_i;
  assign settled_q = whole_q && applied_q_base == code_i;
  assign rising_i  = goes_up(code_i[5] ^ applied_i[5], groups_i);
  assign rising_q  = goes_up(code_i[5] ^ applied_q_base[5], groups_q);

  assign next_i = settled_i ? slice_i : rising_i ? up_i.slice : down_i.slice;
  assign next_q = settled_q ? slice_q : rising_q ? up_q.slice : down_q.slice;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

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

  // Whole lines: one line of a boundary step leaves them half done, and the
  // next update of either kind makes them whole again.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      whole_i <= 1'b1;
      whole_q <= 1'b1;
    end else if (!freeze) begin
      if (!settled_i) whole_i <= rising_i ? up_i.whole : down_i.whole;
      if (!settled_q) whole_q <= rising_q ? up_q.whole : down_q.whole;
    end
  end

  // Neighbouring lines, which follow the applied codes
  localparam logic [17:0] UP_RESET_I   = lines_of(6'd1);
  localparam logic [17:0] DOWN_RESET_I = lines_of(6'd63);
  localparam logic [17:0] UP_RESET_Q   = lines_of(Q_OFFSET + 6'd1);
  localparam logic [17:0] DOWN_RESET_Q = lines_of(Q_OFFSET - 6'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lines_up_i   <= UP_RESET_I;
      lines_down_i <= DOWN_RESET_I;
      lines_up_q   <= UP_RESET_Q;
      lines_down_q <= DOWN_RESET_Q;
    end else if (!freeze) begin
      if (!settled_i && rising_i && up_i.moved) begin
        lines_up_i   <= LINES_TWO_UP[18*applied_i +: 18];
        lines_down_i <= LINES_AT[18*applied_i +: 18];
      end else if (!settled_i && !rising_i && down_i.moved) begin
        lines_up_i   <= LINES_AT[18*applied_i +: 18];
        lines_down_i <= LINES_TWO_DOWN[18*applied_i +: 18];
      end
      if (!settled_q && rising_q && up_q.moved) begin
        lines_up_q   <= LINES_TWO_UP[18*applied_q +: 18];
        lines_down_q <= LINES_AT[18*applied_q +: 18];
      end else if (!settled_q && !rising_q && down_q.moved) begin
        lines_up_q   <= LINES_AT[18*applied_q +: 18];
        lines_down_q <= LINES_TWO_DOWN[18*applied_q +: 18];
      end
    end
  end

endmodule
