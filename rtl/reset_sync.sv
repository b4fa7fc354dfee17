// Reset synchroniser with asynchronous assertion and synchronous release.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_synced_n
);

  logic first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_synced_n, first} <= 2'b00;
    else        {rst_synced_n, first} <= {first, 1'b1};

endmodule
