// Reset test of pll_ctrl
`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES   = 5000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        tap, vlo, vhi, standby, we;
  logic [1:0]  addr;
  logic [15:0] wdata;
  logic [15:0] rdata;
  logic        en_bias, en_vco, hold, div_rstb, pfd_rstb, lock, lol, cal_fail;
  logic [3:0]  band;

  logic [28:0] outputs, unknown;
  int          unknowns;

  pll_ctrl dut (.*);

  assign outputs = {rdata, en_bias, en_vco, hold, band, div_rstb, pfd_rstb, lock, lol, cal_fail};

  always #8.333 clk = ~clk;

  // The analog inputs and the write data are unknown throughout: the comparators and the
  // tap are not powered at reset, and wdata reaches only the write capture while we is low.
  initial begin
    rst_n   = 1'b0;
    tap     = 1'bx;
    vlo     = 1'bx;
    vhi     = 1'bx;
    wdata   = 'x;
    standby = 1'b0;
    we      = 1'b0;
    addr    = 2'd0;
    unknown = '0;

    repeat (RESET_CYCLES) @(posedge clk);
    #1 rst_n = 1'b1;

    // collect every output bit that is unknown at any edge, reading each register in turn
    repeat (RUN_CYCLES) begin
      @(negedge clk) addr = addr + 2'd1;
      @(posedge clk) #1;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
    end

    unknowns = 0;
    for (int i = 0; i < $bits(unknown); i++)
      unknowns += unknown[i];
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
