// Incomplete assignment

module latch_example (
  input  logic       enable,
  input  logic [3:0] value,
  output logic [3:0] held
);

  // Infers a latch, because held keeps its value while enable is low
  always_comb
    if (enable) held = value;

endmodule
