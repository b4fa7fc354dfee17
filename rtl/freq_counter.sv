// Gated 20-bit edge counter in the prescaled clock domain.
module freq_counter (
  input  logic        count_clk,
  input  logic        rst_n,       // already synchronised to count_clk
  input  logic        gate,        // from the reference domain
  output logic [19:0] count,
  output logic        count_done   // the gate has closed and count holds the result
);

  logic gate_synced;
  logic gate_last;

  sync2 gate_sync (.clk(count_clk), .rst_n, .d(gate), .q(gate_synced));

  // COUNT
  // The edge at which the synchronised gate is first seen high is counted as well, so the result
  // is the number of edges in the window rather than one fewer.
  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) begin
      gate_last  <= 1'b0;
      count      <= '0;
      count_done <= 1'b0;
    end else begin
      gate_last <= gate_synced;
      if (gate_synced && !gate_last) begin
        count      <= 20'd1;
        count_done <= 1'b0;
      end else if (gate_synced) begin
        if (count != '1) count <= count + 20'd1;
      end else if (gate_last) begin
        count_done <= 1'b1;
      end
    end

endmodule
