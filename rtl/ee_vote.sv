// -----------------------------------------------------------------------------
// ee_vote.sv  Alexander votes and anti-lock mismatches of a word
// -----------------------------------------------------------------------------

module ee_vote (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic [15:0] edges,
  output logic [4:0]  early_count,
  output logic [4:0]  late_count,
  output logic [4:0]  mismatch_count
);

  logic        last_data, last_edge;
  logic [15:0] previous, sample, transition, early, late, mismatch;

  // Ones in a word, summed as a tree of pairs to keep the adders shallow
  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [1:0] pairs   [8];
    logic [2:0] fours   [4];
    logic [3:0] eights  [2];
    for (int k = 0; k < 8; k++) pairs[k]  = {1'b0, bits[2*k]} + {1'b0, bits[2*k+1]};
    for (int k = 0; k < 4; k++) fours[k]  = {1'b0, pairs[2*k]} + {1'b0, pairs[2*k+1]};
    for (int k = 0; k < 2; k++) eights[k] = {1'b0, fours[2*k]} + {1'b0, fours[2*k+1]};
    return {1'b0, eights[0]} + {1'b0, eights[1]};
  endfunction

  // Bit k is voted on (data[k-1], edges[k-1], data[k]), and bit 0 on the
  // previous word's last data and edge samples. A pair with no transition
  // whose edge sample differs from it is a mismatch, which needs the data
  // samples near the crossings, so it marks the anti-lock point.
  assign previous   = {data[14:0], last_data};
  assign sample     = {edges[14:0], last_edge};
  assign transition = previous ^ data;
  assign early      = transition & ~(sample ^ previous);
  assign late       = transition & (sample ^ previous);
  assign mismatch   = ~transition & (sample ^ previous);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_data      <= 1'b0;
      last_edge      <= 1'b0;
      early_count    <= '0;
      late_count     <= '0;
      mismatch_count <= '0;
    end else begin
      last_data      <= data[15];
      last_edge      <= edges[15];
      early_count    <= ones(early);
      late_count     <= ones(late);
      mismatch_count <= ones(mismatch);
    end
  end

endmodule
