// Binary to thermometer decoder for one bank.
module thermometer #(
  parameter int WIDTH    = 5,
  parameter int END_CODE = 16
) (
  input  logic [WIDTH-1:0]    code,
  output logic [END_CODE-1:0] bits
);

  for (genvar i = 0; i < END_CODE; i++) begin : gen_bit
    assign bits[i] = code > WIDTH'(i);
  end

endmodule
