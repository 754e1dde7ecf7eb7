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
  logic ck_e_last;
  logic ck_o_last;

  initial begin
    load();
    {even_1, even_2, even_3, odd_1, odd_2, odd_3, error_1, error_2, divided} = '0;
    {ck_e_last, ck_o_last} = '0;
    nibble = '0;
    error = '0;
  end

  // Flops on both clocks
  // Every flop takes its input at the edge and shows it one clock-to-q delay later. One process
  // watches both clocks, because the two are each other's complement in the slice.
  always @(posedge ck_e or negedge ck_e or posedge ck_o or negedge ck_o) begin
    if ($realtime > 0.0 && $isunknown({ck_e, ck_o})) $fatal(1, "%m: a clock is unknown at %t", $realtime);
    if (ck_o && !ck_o_last) take_odd();
    if (ck_e && !ck_e_last) take_even();
    ck_e_last = ck_e;
    ck_o_last = ck_o;
  end

  // Flops on the odd clock
  task automatic take_odd();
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
  endtask

  // Flops and divider on the even clock
  // The divider's true output clocks the nibble flops, so the nibble changes as nib_clk falls.
  task automatic take_even();
    automatic logic [3:0] taken = {latch_odd, odd_1, even_1, !divided};
    if ($isunknown(latch_odd)) $fatal(1, "%m: a latch output is unknown at %t", $realtime);
    fork
      begin
        automatic logic [5:0] word;
        #(flop_delay_ps);
        {odd_1, odd_2, even_3, divided} = taken;
        if (divided) begin
          word = {error_1, error_2, latch_odd, even_1, odd_3, even_2};
          #(flop_delay_ps);
          {error, nibble} = word;
        end
      end
    join_none
  endtask

  assign nib_clk = !divided;

endmodule
