`timescale 1ns/1ps

module prescaler_tb;

  localparam int EDGES = 320;  // clk_in rising edges after the release of reset

  logic clk_in = 1'b0;
  logic rst_n;
  logic clk_out;

  prescaler dut (.clk_in, .rst_n, .clk_out);

  always #1 clk_in = ~clk_in;  // 500 MHz

  // EDGE COUNTS
  int input_edges  = 0;
  int output_edges = 0;
  int last_edge    = 0;
  int failures     = 0;

  always @(posedge clk_in)
    if (rst_n === 1'b1) input_edges++;

  // The first rising edge of clk_out must come 16 input edges after the release, like every other
  always @(posedge clk_out)
    if (rst_n === 1'b1) begin
      if (input_edges - last_edge != 16) begin
        failures++;
        $display("clk_out rose %0d clk_in edges after the previous one", input_edges - last_edge);
      end
      last_edge = input_edges;
      output_edges++;
    end

  // Reset released between two clk_in edges
  initial begin
    rst_n = 1'b0;
    #10.5 rst_n = 1'b1;

    repeat (EDGES) @(posedge clk_in);
    #0.5;

    if (output_edges != EDGES / 16) begin
      failures++;
      $display("clk_out rose %0d times in %0d clk_in edges", output_edges, EDGES);
    end
    if (clk_out !== 1'b0 && clk_out !== 1'b1) failures++;

    $display("prescaler_failures = %0d", failures);
    $finish;
  end

endmodule
