// Clamp of a binary bank code to its end code.
module code_clamp #(
  parameter int WIDTH    = 5,
  parameter int END_CODE = 16
) (
  input  logic [WIDTH-1:0] code,
  output logic [WIDTH-1:0] clamped,
  output logic             over     // code above the end code
);

  localparam logic [WIDTH-1:0] END_VALUE = WIDTH'(END_CODE);

  assign over    = code > END_VALUE;
  assign clamped = over ? END_VALUE : code;

endmodule
