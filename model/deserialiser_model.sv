// Retiming flops, divider and nibble register

`timescale 1ps/1fs

module deserialiser_model (
  input  logic       ck_e,
  input  logic       ck_o,
  input  logic       latch_even,
  input  logic       latch_odd,
  input  logic       latch_error,
  output logic       even_1,
  output logic       even_2,
  output logic       even_3,
  output logic       odd_1,
  output logic       odd_2,
  output logic       odd_3,
  output logic       nib_clk,
  output logic [3:0] nibble,
  output logic [1:0] error
);

  import model_params::*;

  logic error_1;
  logic error_2;
  logic divided;

  initial begin
    load();
    {even_1, even_2, even_3, odd_1, odd_2, odd_3, error_1, error_2, divided} = '0;
    nibble = '0;
    error = '0;
  end

  always @(ck_e or ck_o)
    if ($realtime > 0.0 && $isunknown({ck_e, ck_o})) $fatal(1, "%m: a clock is unknown at %t", $realtime);

  // Flops on the odd clock
  // Every flop takes its input at the edge and shows it one clock-to-q delay later.
  always @(posedge ck_o) begin
    automatic logic [3:0] taken = {latch_even, even_1, odd_1, latch_error};
    automatic logic       held_error = error_1;
    if ($isunknown({latch_even, latch_error})) $fatal(1, "%m: a latch output is unknown at %t", $realtime);
    fork
      begin
        #(flop_delay_ps);
        {even_1, even_2, odd_3, error_1} = taken;
        error_2 = held_error;
      end
    join_none
  end

  // Flops and divider on the even clock
  always @(posedge ck_e) begin
    automatic logic [3:0] taken = {latch_odd, odd_1, even_1, !divided};
    if ($isunknown(latch_odd)) $fatal(1, "%m: a latch output is unknown at %t", $realtime);
    fork
      begin
        #(flop_delay_ps);
        {odd_1, odd_2, even_3, divided} = taken;
      end
    join_none
  end

  // Nibble register on the divided clock
  // The divider's true output clocks the nibble flops, so the nibble changes as nib_clk falls.
  assign nib_clk = !divided;

  always @(posedge divided) begin
    automatic logic [5:0] taken = {error_1, error_2, latch_odd, even_1, odd_3, even_2};
    fork
      begin
        #(flop_delay_ps);
        {error, nibble} = taken;
      end
    join_none
  end

endmodule
