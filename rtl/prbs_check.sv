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

  logic [30:0]     history, history_next;
  logic [15:0]     wrong;
  logic [1:0][3:0] half_errors;
  logic [4:0]      word_errors, low_sum;
  logic [3:0]      clean_words, bad_words;
  logic            pattern_last, seeded, counting, low_carry;
  logic            word_missed, word_seeded, word_resynced;

  // Kept as a net, so that synthesis forms the increment from the counter
  // alone and does not ripple the low bits' carry through it.
  (* keep *) logic [10:0] high_next;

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

  // Each pattern and mode is checked on its own and the results are chosen
  // after, so that no select lies inside the chain of predictions.
  logic [46:0] checked_long_locked, checked_long_free, checked_short_locked, checked_short_free;
  logic [30:0] history_received;

  assign checked_long_locked  = check(history, data, 1'b1, 1'b1);
  assign checked_long_free    = check(history, data, 1'b1, 1'b0);
  assign checked_short_locked = check(history, data, 1'b0, 1'b1);
  assign checked_short_free   = check(history, data, 1'b0, 1'b0);

  assign {history_next, wrong} = pattern ? (lock ? checked_long_locked  : checked_long_free)
                                         : (lock ? checked_short_locked : checked_short_free);
  assign history_received      = checked_long_free[46:16];

  // The error counter runs one word behind the misses, which are counted in
  // halves of a word before the register. The word's count is added to the
  // low five bits, and their carry selects the upper bits or their increment,
  // which is formed from the counter alone.
  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [2:0] low, high;
    low  = 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    high = 3'(bits[4]) + 3'(bits[5]) + 3'(bits[6]) + 3'(bits[7]);
    return {1'b0, low} + {1'b0, high};
  endfunction

  assign word_errors          = {1'b0, half_errors[0]} + {1'b0, half_errors[1]};
  assign {low_carry, low_sum} = {1'b0, error_count[4:0]} + {1'b0, word_errors};
  assign high_next            = error_count[15:5] + 11'd1;

  // An all-zero history predicts zeros for ever, which is no lock. It is
  // needed only out of lock, where the history is the bits received.
  assign seeded = pattern ? history_received != '0 : history_received[6:0] != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history        <= '0;
      pattern_last   <= 1'b0;
      word_missed    <= 1'b0;
      word_seeded    <= 1'b0;
      word_resynced  <= 1'b0;
      lock           <= 1'b0;
      clean_words    <= '0;
      bad_words      <= '0;
      half_errors    <= '0;
      counting       <= 1'b0;
      error_count    <= '0;
    end else begin
      history        <= history_next;
      pattern_last   <= pattern;

      // Lock, a word behind the words checked. The check of a word, the OR
      // of its misses and the lock's counters do not fit one word clock at
      // the slow corner, so the word's flags are registered first.
      word_missed    <= wrong != '0;
      word_seeded    <= seeded;
      word_resynced  <= restart || pattern != pattern_last;

      if (word_resynced) begin
        lock        <= 1'b0;
        clean_words <= '0;
        bad_words   <= '0;
      end else if (!lock) begin
        if (word_missed || !word_seeded) begin
          clean_words <= '0;
        end else if (clean_words == 4'(LOCK_WORDS - 1)) begin
          lock        <= 1'b1;
          clean_words <= '0;
          bad_words   <= '0;
        end else begin
          clean_words <= clean_words + 4'd1;
        end
      end else if (!word_missed) begin
        bad_words <= '0;
      end else if (bad_words == 4'(UNLOCK_WORDS - 1)) begin
        lock      <= 1'b0;
        bad_words <= '0;
      end else begin
        bad_words <= bad_words + 4'd1;
      end

      // Error counter, saturating, counting only in lock. A clear also drops
      // the word still waiting to be counted, so no error from before the
      // clear is counted after it.
      half_errors[0] <= ones(wrong[7:0]);
      half_errors[1] <= ones(wrong[15:8]);
      counting       <= lock && !restart && !clear;
      if (clear) begin
        error_count <= '0;
      end else if (counting) begin
        if (low_carry && &error_count[15:5]) error_count <= '1;
        else if (low_carry)                  error_count <= {high_next, low_sum};
        else                                 error_count <= {error_count[15:5], low_sum};
      end
    end
  end

endmodule
