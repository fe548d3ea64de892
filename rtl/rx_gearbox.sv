// -----------------------------------------------------------------------------
// rx_gearbox.sv  Half-words at 250 MHz to 16-bit words
// -----------------------------------------------------------------------------

module rx_gearbox (
  input  logic        clk_250,
  input  logic        rst_250_n,
  input  logic        rst_word_n,
  input  logic [7:0]  data,
  input  logic [7:0]  edges,
  output logic        clk_word,
  output logic [15:0] word_data,
  output logic [15:0] word_edges
);

  logic       divider;
  logic [7:0] first_data, first_edges;
  logic [15:0] joined_data, joined_edges;

  // clk_word is a generated clock, clk_250 divided by two in this flop and
  // declared at the output of the buffer after it.
  always_ff @(posedge clk_250 or negedge rst_250_n) begin
    if (!rst_250_n) divider <= 1'b0;
    else            divider <= ~divider;
  end

  rx_clock_buffer word_clock_buffer (.clk_in(divider), .clk_out(clk_word));

  // The first half arrives on the edge that raises clk_word and the word is
  // joined on the edge that lowers it, so nothing that clk_word samples
  // changes on its own rising edge.
  always_ff @(posedge clk_250 or negedge rst_250_n) begin
    if (!rst_250_n) begin
      first_data   <= '0;
      first_edges  <= '0;
      joined_data  <= '0;
      joined_edges <= '0;
    end else if (!divider) begin
      first_data   <= data;
      first_edges  <= edges;
    end else begin
      joined_data  <= {data, first_data};
      joined_edges <= {edges, first_edges};
    end
  end

  // Word register
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word_data  <= '0;
      word_edges <= '0;
    end else begin
      word_data  <= joined_data;
      word_edges <= joined_edges;
    end
  end

endmodule
