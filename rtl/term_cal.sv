// -----------------------------------------------------------------------------
// term_cal.sv  Termination trim search on the replica comparator
// -----------------------------------------------------------------------------

module term_cal (
  input  logic       clk, rst_n,
  input  logic       start,              // rising edge starts a search
  input  logic [7:0] settle_cycles,      // clk cycles between a trim change and its strobe
  input  logic [9:0] timeout_cycles,     // whole-search limit
  input  logic       cal_hi,             // comparator: replica above rext, so the code must rise
  output logic       strobe,             // comparator clock
  output logic [4:0] trim,               // higher code, lower resistance
  output logic       busy, done, fail, timed_out);

  localparam logic [4:0] MID_CODE = 5'b10000;

  // strobe is high for two cycles, because the comparator's inputs need most
  // of 16 ns to settle after its capacitors are switched at the rising edge.
  // It decides on the falling edge, which is also the edge that leaves
  // STROBE. The two synchroniser flops take the decision on the next two
  // edges, and it is read on the edge after them.
  localparam logic [7:0] STROBE_HOLD = 8'd1;
  localparam logic [7:0] READ_WAIT   = 8'd2;

  typedef enum logic [1:0] {IDLE, SETTLE, STROBE, READ} state_t;

  state_t     state;
  logic [7:0] count;
  logic [9:0] remaining;    // cycles left before the time-out
  logic       expired;      // no cycle left
  logic [4:0] trial;        // bit under test, all zero for the final comparison
  logic       start_seen;
  logic       cal_hi_meta, cal_hi_sync;
  logic [4:0] kept;

  // ---------------------------------------------------------------------------
  // Comparator synchroniser
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_hi_meta <= 1'b0;
      cal_hi_sync <= 1'b0;
    end else begin
      cal_hi_meta <= cal_hi;
      cal_hi_sync <= cal_hi_meta;
    end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  // Code after the decision on the bit under test, with the next bit set
  assign kept = (cal_hi_sync ? trim : trim & ~trial) | (trial >> 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      remaining  <= '0;
      expired    <= 1'b0;
      trial      <= '0;
      start_seen <= 1'b0;
      strobe     <= 1'b0;
      trim       <= MID_CODE;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      timed_out  <= 1'b0;
    end else begin
      start_seen <= start;
      strobe     <= 1'b0;

      if (state == IDLE) begin
        if (start && !start_seen) begin
          state     <= SETTLE;
          count     <= settle_cycles;
          remaining <= timeout_cycles;
          expired   <= timeout_cycles == '0;
          trial     <= MID_CODE;
          trim      <= MID_CODE;
          busy      <= 1'b1;
          done      <= 1'b0;
          fail      <= 1'b0;
          timed_out <= 1'b0;
        end

      // Time-out keeps the bits decided so far and drops the one under test
      end else if (expired) begin
        state     <= IDLE;
        trim      <= trim & ~trial;
        busy      <= 1'b0;
        done      <= 1'b1;
        fail      <= 1'b1;
        timed_out <= 1'b1;

      end else begin
        // The time-out counts down from its setting taken at the start, and
        // its end is registered a cycle ahead, because a compare with the
        // setting would steer every register of the search and does not fit
        // the clock period at the slow corner.
        remaining <= remaining - 10'd1;
        expired   <= remaining == 10'd1;
        case (state)
          SETTLE:
            if (count <= 8'd1) begin
              state  <= STROBE;
              strobe <= 1'b1;
              count  <= STROBE_HOLD;
            end else
              count <= count - 8'd1;

          STROBE:
            if (count != 8'd0) begin
              strobe <= 1'b1;
              count  <= count - 8'd1;
            end else begin
              state <= READ;
              count <= READ_WAIT;
            end

          READ:
            if (count != 8'd0)
              count <= count - 8'd1;
            else if (trial != 5'd0) begin
              trim  <= kept;
              trial <= trial >> 1;
              state <= SETTLE;
              count <= settle_cycles;

            // Final comparison at the result: only a rail code that still
            // asks outward is a failure, and it is kept.
            end else begin
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
              fail  <= (trim == 5'd31 && cal_hi_sync) || (trim == 5'd0 && !cal_hi_sync);
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
