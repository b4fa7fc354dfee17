// Ripple divide-by-16 of the macro's output clock.
module prescaler (
  input  logic clk_in,
  input  logic rst_n,
  output logic clk_out
);

  logic [4:0] stage_clk;  // stage_clk[i] clocks stage i, stage_clk[4] is the output

  assign stage_clk[0] = clk_in;

  // STAGES
  // Each divided clock is taken from an inverter after its register, where the flow declares the
  // generated clock. The flow defines SKY130_CELLS to get a library cell there, because Yosys
  // would fold a plain inverter into the next register's clock polarity and leave the clock on a
  // register output. SYNTHESIS is not used for this, since read_slang defines it for any run.
  // The release of rst_n is not synchronised, since a release near a clk_in edge only moves the
  // phase of the divided clock.
  for (genvar i = 0; i < 4; i++) begin : g_stage
    logic state;

    always_ff @(posedge stage_clk[i] or negedge rst_n)
      if (!rst_n) state <= 1'b0;
      else        state <= ~state;

`ifdef SKY130_CELLS
    sky130_fd_sc_hd__clkinv_1 u_gate (.A(state), .Y(stage_clk[i+1]));
`else
    assign stage_clk[i+1] = ~state;
`endif
  end

  assign clk_out = stage_clk[4];

endmodule
