// -----------------------------------------------------------------------------
// prbs_check.sv  Self-synchronising PRBS7 and PRBS31 checker
// -----------------------------------------------------------------------------

module prbs_check #(
  parameter int unsigned LOCK_WORDS   = 8,
  parameter int unsigned UNLOCK_WORDS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic        pattern,       // 0 PRBS7, 1 PRBS31
  input  logic        restart,
  input  logic        clear,
  output logic        lock,
  output logic [15:0] error_count
);

  logic [30:0] history, history_next;
  logic [15:0] wrong;
  logic [4:0]  word_errors;
  logic [3:0]  clean_words, bad_words;
  logic        pattern_last, seeded;

  // history[0] is the newest bit. Out of lock each bit is predicted from the
  // bits received, so the checker finds its own state; in lock the history
  // runs on its own predictions, so one wrong bit counts once.
  function automatic logic [46:0] check(input logic [30:0] start, input logic [15:0] bits,
                                        input logic long, input logic free_running);
    logic [30:0] state;
    logic [15:0] miss;
    logic        predicted;
    state = start;
    for (int k = 0; k < 16; k++) begin
      predicted = long ? state[30] ^ state[27] : state[6] ^ state[5];
      miss[k]   = predicted ^ bits[k];
      state     = {state[29:0], free_running ? predicted : bits[k]};
    end
    return {state, miss};
  endfunction

  assign {history_next, wrong} = check(history, data, pattern, lock);

  always_comb begin
    word_errors = '0;
    for (int k = 0; k < 16; k++) word_errors = word_errors + 5'(wrong[k]);
  end

  // An all-zero history predicts zeros for ever, which is no lock.
  assign seeded = pattern ? history_next != '0 : history_next[6:0] != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history      <= '0;
      pattern_last <= 1'b0;
      lock         <= 1'b0;
      clean_words  <= '0;
      bad_words    <= '0;
      error_count  <= '0;
    end else begin
      history      <= history_next;
      pattern_last <= pattern;

      // Lock
      if (restart || pattern != pattern_last) begin
        lock        <= 1'b0;
        clean_words <= '0;
        bad_words   <= '0;
      end else if (!lock) begin
        if (word_errors != '0 || !seeded) begin
          clean_words <= '0;
        end else if (clean_words == 4'(LOCK_WORDS - 1)) begin
          lock        <= 1'b1;
          clean_words <= '0;
          bad_words   <= '0;
        end else begin
          clean_words <= clean_words + 4'd1;
        end
      end else if (word_errors == '0) begin
        bad_words <= '0;
      end else if (bad_words == 4'(UNLOCK_WORDS - 1)) begin
        lock      <= 1'b0;
        bad_words <= '0;
      end else begin
        bad_words <= bad_words + 4'd1;
      end

      // Error counter, saturating, counting only in lock
      if (clear) begin
        error_count <= '0;
      end else if (lock && !restart) begin
        if ({1'b0, error_count} + 17'(word_errors) > 17'hFFFF) error_count <= '1;
        else                                                  error_count <= error_count + 16'(word_errors);
      end
    end
  end

endmodule
