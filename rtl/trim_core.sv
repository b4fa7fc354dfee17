// Trim controller behind the prescaler, with the clockless fuse load path.
module trim_core #(
  parameter int WINDOW_CYCLES   = 320_000,
  parameter int SETTLE_CYCLES   = 32,
  parameter int WATCHDOG_CYCLES = 16
) (
  input  logic         ref_clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         count_clk,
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

  // RESETS
  logic rst_ref_n;
  logic rst_count_n;

  reset_sync ref_reset   (.clk(ref_clk),   .rst_n, .rst_synced_n(rst_ref_n));
  reset_sync count_reset (.clk(count_clk), .rst_n, .rst_synced_n(rst_count_n));

  // COUNTER
  logic        gate;
  logic [19:0] count;
  logic        count_done;

  freq_counter counter (
    .count_clk,
    .rst_n(rst_count_n),
    .gate,
    .count,
    .count_done
  );

  // LOAD FLAG
  // The flag is clocked by code_load itself, so a pulse with ref_clk stopped, or one shorter than
  // a ref_clk period, still selects the set inputs. Its clear is asynchronous because the
  // reference domain may have no clock when rst_n is asserted.
  logic load_flag;
  logic load_clear;
  logic flag_clear_n;

  assign flag_clear_n = rst_n && !load_clear;

  always_ff @(posedge code_load or negedge flag_clear_n)
    if (!flag_clear_n) load_flag <= 1'b0;
    else               load_flag <= 1'b1;

  // SYNCHRONISERS
  logic start_synced;
  logic load_req;
  logic code_load_synced;
  logic count_done_synced;

  sync2 start_sync     (.clk(ref_clk), .rst_n(rst_ref_n), .d(start),                   .q(start_synced));
  sync2 load_req_sync  (.clk(ref_clk), .rst_n(rst_ref_n), .d(code_load || load_flag), .q(load_req));
  sync2 code_load_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(code_load),               .q(code_load_synced));
  sync2 done_sync      (.clk(ref_clk), .rst_n(rst_ref_n), .d(count_done),              .q(count_done_synced));

  // SET INPUTS
  logic [2:0] band_load;
  logic [4:0] coarse_load;
  logic [7:0] fine_load;
  logic       band_over;
  logic       coarse_over;
  logic       fine_over;

  code_clamp #(.WIDTH(3), .END_CODE(4))   band_clamp   (.code(band_set),   .clamped(band_load),   .over(band_over));
  code_clamp #(.WIDTH(5), .END_CODE(16))  coarse_clamp (.code(coarse_set), .clamped(coarse_load), .over(coarse_over));
  code_clamp #(.WIDTH(8), .END_CODE(128)) fine_clamp   (.code(fine_set),   .clamped(fine_load),   .over(fine_over));

  // SEQUENCER
  logic [2:0] band_code;
  logic [4:0] coarse_code;
  logic [7:0] fine_code;

  trim_sequencer #(
    .WINDOW_CYCLES  (WINDOW_CYCLES),
    .SETTLE_CYCLES  (SETTLE_CYCLES),
    .WATCHDOG_CYCLES(WATCHDOG_CYCLES)
  ) sequencer (
    .ref_clk,
    .rst_n(rst_ref_n),
    .start_synced,
    .load_req,
    .code_load_synced,
    .count_done_synced,
    .count,
    .target,
    .band_load,
    .coarse_load,
    .fine_load,
    .load_over(band_over || coarse_over || fine_over),
    .gate,
    .load_clear,
    .band_code,
    .coarse_code,
    .fine_code,
    .busy,
    .done,
    .fail
  );

  // BANK OUTPUTS
  logic [3:0]   band_loaded;
  logic [15:0]  coarse_loaded;
  logic [127:0] fine_loaded;
  logic [3:0]   band_trimmed;
  logic [15:0]  coarse_trimmed;
  logic [127:0] fine_trimmed;
  logic         load_select;

  thermometer #(.WIDTH(3), .END_CODE(4))   band_set_decode   (.code(band_load),   .bits(band_loaded));
  thermometer #(.WIDTH(5), .END_CODE(16))  coarse_set_decode (.code(coarse_load), .bits(coarse_loaded));
  thermometer #(.WIDTH(8), .END_CODE(128)) fine_set_decode   (.code(fine_load),   .bits(fine_loaded));

  thermometer #(.WIDTH(3), .END_CODE(4))   band_decode   (.code(band_code),   .bits(band_trimmed));
  thermometer #(.WIDTH(5), .END_CODE(16))  coarse_decode (.code(coarse_code), .bits(coarse_trimmed));
  thermometer #(.WIDTH(8), .END_CODE(128)) fine_decode   (.code(fine_code),   .bits(fine_trimmed));

  assign load_select = code_load || load_flag;

  assign band   = load_select ? band_loaded   : band_trimmed;
  assign coarse = load_select ? coarse_loaded : coarse_trimmed;
  assign fine   = load_select ? fine_loaded   : fine_trimmed;

endmodule
