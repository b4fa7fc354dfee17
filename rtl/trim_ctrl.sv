// Trim controller of the trimclock banks, counting the macro's clk_out against ref_clk.
module trim_ctrl #(
  parameter int WINDOW_CYCLES   = 320_000,
  parameter int SETTLE_CYCLES   = 32,
  parameter int WATCHDOG_CYCLES = 16
) (
  input  logic         ref_clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         clk_in,
  input  logic [19:0]  target,
  input  logic         code_load,
  input  logic [2:0]   band_set,
  input  logic [4:0]   coarse_set,
  input  logic [7:0]   fine_set,
  output logic [3:0]   band,
  output logic [15:0]  coarse,
  output logic [127:0] fine,
  output logic         busy,
  output logic         done,
  output logic         fail
);

  logic count_clk;

  prescaler u_prescaler (.clk_in, .rst_n, .clk_out(count_clk));

  trim_core #(
    .WINDOW_CYCLES  (WINDOW_CYCLES),
    .SETTLE_CYCLES  (SETTLE_CYCLES),
    .WATCHDOG_CYCLES(WATCHDOG_CYCLES)
  ) u_core (
    .ref_clk,
    .rst_n,
    .start,
    .count_clk,
    .target,
    .code_load,
    .band_set,
    .coarse_set,
    .fine_set,
    .band,
    .coarse,
    .fine,
    .busy,
    .done,
    .fail
  );

endmodule
