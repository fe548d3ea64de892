// -----------------------------------------------------------------------------
// rx_clock_buffer.sv  Kept clock buffer for a generated clock
// -----------------------------------------------------------------------------

module rx_clock_buffer (
  input  logic clk_in,
  output logic clk_out
);

  // The flow's clock-tree synthesis fails on a generated clock declared at a
  // divider flop's own output, so the clock is declared on this cell's X pin.
  // Synthesis must neither remove nor merge it.
`ifdef SYNTHESIS
  (* keep *) sky130_fd_sc_hd__clkbuf_4 buffer (.A(clk_in), .X(clk_out));
`else
  assign clk_out = clk_in;
`endif

endmodule
