`timescale 1ns/1ps

module reset_tb;

  logic         ref_clk    = 1'b0;
  logic         clk_in     = 1'b0;
  logic         rst_n;
  logic         start      = 1'b0;
  logic [19:0]  target     = 20'd1_000_000;
  logic         code_load  = 1'b0;
  logic [2:0]   band_set   = 3'd0;
  logic [4:0]   coarse_set = 5'd0;
  logic [7:0]   fine_set   = 8'd0;
  logic [3:0]   band;
  logic [15:0]  coarse;
  logic [127:0] fine;
  logic         busy;
  logic         done;
  logic         fail;

  trim_ctrl dut (.*);

  // CLOCKS
  always #50 ref_clk = ~ref_clk;  // 10 MHz
  always #1  clk_in  = ~clk_in;   // 500 MHz

  function automatic int unknown_bits(input logic [150:0] outputs);
    int count = 0;
    for (int i = 0; i < 151; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  int unknown = 0;

  // Reset held for 20 ref_clk cycles, released away from a ref_clk edge, and the outputs checked
  // once in reset and once 20 cycles after the release
  initial begin
    rst_n = 1'b0;
    #1000;
    unknown += unknown_bits({band, coarse, fine, busy, done, fail});

    #1020 rst_n = 1'b1;

    #2000;
    unknown += unknown_bits({band, coarse, fine, busy, done, fail});

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
