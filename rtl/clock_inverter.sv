// Inverter kept as its own cell so that a generated clock can be declared on its output.
(* keep_hierarchy *)
module clock_inverter (
  input  logic a,
  output logic y
);

  assign y = ~a;

endmodule
