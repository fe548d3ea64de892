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

  logic       last_data, last_edge;
  logic [4:0] early_sum, late_sum, mismatch_sum;

  // Bit k is voted on (data[k-1], edges[k-1], data[k]), and bit 0 on the
  // previous word's last data and edge samples. A pair with no transition
  // whose edge sample differs from it is a mismatch, which needs the data
  // samples near the crossings, so it marks the anti-lock point.
  always_comb begin
    logic previous, sample, current;
    early_sum    = '0;
    late_sum     = '0;
    mismatch_sum = '0;
    for (int k = 0; k < 16; k++) begin
      previous = (k == 0) ? last_data : data[k-1];
      sample   = (k == 0) ? last_edge : edges[k-1];
      current  = data[k];
      if (previous != current) begin
        if (sample == previous) early_sum = early_sum + 5'd1;
        else                    late_sum  = late_sum + 5'd1;
      end else if (sample != previous) begin
        mismatch_sum = mismatch_sum + 5'd1;
      end
    end
  end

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
      early_count    <= early_sum;
      late_count     <= late_sum;
      mismatch_count <= mismatch_sum;
    end
  end

endmodule
