// -----------------------------------------------------------------------------
// reset_tb.sv  Reset test of rx_logic with clocks running
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module reset_tb;

  logic        rst_n;
  logic        clk_250, clk_ref, cal_hi;
  logic [7:0]  data, edges;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;

  logic [4:0]  trim;
  logic [15:0] therm_i, therm_q;
  logic [1:0]  sign_i, sign_q;
  logic        en_bias, en_clk, div_rst, cal_strobe, pready;
  logic [31:0] prdata;

  rx_logic dut (.*);

  // Clocks from time zero, plesiochronous
  initial clk_250 = 1'b0;
  always #2000 clk_250 = ~clk_250;

  initial clk_ref = 1'b0;
  always #4001 clk_ref = ~clk_ref;

  // Line samples keep moving through reset
  always @(negedge clk_250) begin
    data  <= $urandom;
    edges <= $urandom;
  end

  localparam int OUTPUT_BITS = 5 + 16 + 2 + 16 + 2 + 4 + 32 + 1;

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    outputs = {trim, therm_i, sign_i, therm_q, sign_q, en_bias, en_clk, div_rst, cal_strobe,
               prdata, pready};
    count = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) count++;
    return count;
  endfunction

  int worst;

  // Power up with every flop unknown, then reset, then run
  initial begin
    rst_n   = 1'b1;
    cal_hi  = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = '0;
    pwdata  = '0;
    worst   = 0;

    #50000;
    $display("unknown output bits before reset = %0d", unknown_bits());
    rst_n = 1'b0;

    #1000;
    if (unknown_bits() > worst) worst = unknown_bits();
    $display("unknown output bits in reset = %0d", unknown_bits());

    #99000;
    rst_n = 1'b1;

    repeat (50) begin
      @(posedge clk_ref);
      #1;
      if (unknown_bits() > worst) worst = unknown_bits();
    end

    $display("reset_unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
