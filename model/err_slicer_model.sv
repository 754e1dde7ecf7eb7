// Error slicer

`timescale 1ps/1fs

module err_slicer_model #(
  // An error slicer inside a lane is stepped by the sample clock rather than by its own tick
  parameter bit LINKED = 1'b0
) (
  input  logic       tick,
  input  logic       clk,
  input  real        inp,
  input  real        inn,
  input  real        offset,
  input  logic [7:0] threshold,
  output logic       q,
  output real        sampled
);

  import model_params::*;

  real level;

  initial load();

  // Threshold by code, referred to the summer output
  // A higher code raises the threshold, so q is high only while inp - inn exceeds it.
  always @(threshold) begin
    if ($realtime > 0.0 && $isunknown(threshold)) $fatal(1, "%m: threshold code is unknown at %t", $realtime);
    level = sign_magnitude(threshold, 8) * error_lsb;
  end

  // Check the code and the offset at each firing edge, where they are used
  // Both edges wake this check, since the slicer and the flops are woken by both anyway
  always @(posedge clk or negedge clk) if (clk) begin
    if ($isunknown(threshold)) $fatal(1, "%m: threshold code is unknown at %t", $realtime);
    if (offset > 0.2 || offset < -0.2) $fatal(1, "%m: error slicer offset %f V is outside +-0.2 V", offset);
  end

  // The core takes the threshold as an offset, so its own range check covers the whole code range.
  slicer_model #(.OFFSET_LIMIT(1.0), .LINKED(LINKED)) core (
    .tick(tick),
    .clk(clk),
    .inp(inp),
    .inn(inn),
    .offset(offset - level),
    .q(q),
    .sampled(sampled)
  );

endmodule
