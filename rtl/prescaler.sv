// Ripple divide-by-16 of the macro's output clock.
module prescaler (
  input  logic clk_in,
  input  logic rst_n,
  output logic clk_out
);

  logic [4:0] stage_clk;  // stage_clk[i] clocks stage i, stage_clk[4] is the output

  assign stage_clk[0] = clk_in;

  // STAGES
  // The inverter after each register is both the toggle feedback and the next stage's clock. It
  // is a module of its own so that synthesis cannot fold it into the next register's clock
  // polarity, and each generated clock can be declared on a gate rather than on a register
  // output. The release of rst_n is not synchronised here, because a release near a clk_in edge
  // only moves the phase of the divided clock.
  for (genvar i = 0; i < 4; i++) begin : gen_stage
    logic state;
    logic state_n;

    clock_inverter gate (.a(state), .y(state_n));

    always_ff @(posedge stage_clk[i] or negedge rst_n)
      if (!rst_n) state <= 1'b0;
      else        state <= state_n;

    assign stage_clk[i+1] = state_n;
  end

  assign clk_out = stage_clk[4];

endmodule
