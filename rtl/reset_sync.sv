// Reset synchroniser

module reset_sync (
  input  logic clk,
  input  logic reset_in,
  output logic reset_out
);

  logic [1:0] stages;

  // Assert at once, release on the second clock edge
  always_ff @(posedge clk or posedge reset_in) begin
    if (reset_in) stages <= 2'b11;
    else stages <= {stages[0], 1'b0};
  end

  assign reset_out = stages[1];

endmodule
