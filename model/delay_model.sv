// Delay by code table

`timescale 1ps/1fs

module delay_model #(
  parameter string TABLE = "dqs_delay",
  parameter int WIDTH = 7
) (
  input  logic             in,
  input  logic [WIDTH-1:0] code,
  output logic             out
);

  import model_params::*;

  real last_due;

  initial begin
    load();
    if (!(TABLE == "dqs_delay" && WIDTH == 7) && !(TABLE == "deskew" && WIDTH == 6))
      $fatal(1, "%m: no %0d-bit table named %s", WIDTH, TABLE);
    last_due = 0.0;
    out = 1'b0;
  end

  function automatic real delay_of(logic [WIDTH-1:0] value);
    return TABLE == "dqs_delay" ? dqs_delay_table[int'(value)] : deskew_table[int'(value)];
  endfunction

  always @(code)
    if ($realtime > 0.0 && $isunknown(code)) $fatal(1, "%m: code is unknown at %t", $realtime);

  // Pass each edge after the delay of the present code
  // A code change while edges are in flight may not reorder them, so an edge is never passed
  // ahead of the one before it.
  always @(posedge in or negedge in) begin
    automatic logic level = in;
    automatic real due;
    if ($realtime > 0.0 && $isunknown({in, code})) $fatal(1, "%m: input or code is unknown at %t", $realtime);
    due = $realtime + delay_of(code);
    if (due < last_due) due = last_due;
    last_due = due;
    fork
      begin
        #(due - $realtime);
        out = level;
      end
    join_none
  end

endmodule
