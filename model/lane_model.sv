// Read-path slice of one DQ bit

`timescale 1ps/1fs

module lane_model (
  input  logic            sample_clk,

  // Pads, from the bench DRAM
  input  logic            dq,
  input  logic            aggressor,
  input  logic            dqs_t,
  input  logic            dqs_c,

  // Codes
  input  logic            gate_en,
  input  logic [6:0]      dqs_delay,
  input  logic [5:0]      dqs_trim,
  input  logic [7:0]      trim_even,
  input  logic [7:0]      trim_odd,
  input  logic [7:0]      error_threshold,
  input  logic [3:0][5:0] taps,
  input  logic [5:0]      deskew,

  // Settings of the testbench
  input  real             summer_offset_even,
  input  real             summer_offset_odd,
  input  real             slicer_offset_even,
  input  real             slicer_offset_odd,
  input  real             error_offset,
  input  real             dq_skew_ps,
  input  real             channel_reach,
  input  real             dqs_offset_mv,

  // To the gearbox
  output logic            nib_clk,
  output logic [3:0]      nibble,
  output logic [1:0]      error,

  // Observed
  output real             pad,
  output real             sampled_even,
  output real             sampled_odd,
  output real             sampled_error,
  output logic            ck_e,
  output logic            ck_o
);

  import model_params::load;
  import model_params::vref;

  real reference;
  real even_p;
  real even_n;
  real odd_p;
  real odd_n;
  logic latch_even;
  logic latch_odd;
  logic latch_error;
  logic even_1;
  logic even_2;
  logic even_3;
  logic odd_1;
  logic odd_2;
  logic odd_3;

  initial begin
    load();
    reference = vref;
  end

  // Strobe path of this bit
  strobe_model strobe (
    .dqs_t(dqs_t),
    .dqs_c(dqs_c),
    .gate_en(gate_en),
    .dqs_delay(dqs_delay),
    .deskew(deskew),
    .dqs_trim(dqs_trim),
    .offset_mv(dqs_offset_mv),
    .ck_e(ck_e),
    .ck_o(ck_o)
  );

  // Channel to the DQ pad
  channel_model channel (
    .tick(sample_clk),
    .dq(dq),
    .aggressor(aggressor),
    .skew_ps(dq_skew_ps),
    .reach(channel_reach),
    .pad(pad)
  );

  // Even summer, tap one from the odd latch
  summer_model summer_even (
    .tick(sample_clk),
    .dq(pad),
    .vref(reference),
    .offset(summer_offset_even),
    .decisions({even_2, odd_3, even_1, latch_odd}),
    .taps(taps),
    .trim(trim_even),
    .outp(even_p),
    .outn(even_n)
  );

  // Odd summer, tap one from the even latch
  summer_model summer_odd (
    .tick(sample_clk),
    .dq(pad),
    .vref(reference),
    .offset(summer_offset_odd),
    .decisions({odd_2, even_3, odd_1, latch_even}),
    .taps(taps),
    .trim(trim_odd),
    .outp(odd_p),
    .outn(odd_n)
  );

  // Slicers and latches
  slicer_model slicer_even (
    .tick(sample_clk),
    .clk(ck_e),
    .inp(even_p),
    .inn(even_n),
    .offset(slicer_offset_even),
    .q(latch_even),
    .sampled(sampled_even)
  );

  slicer_model slicer_odd (
    .tick(sample_clk),
    .clk(ck_o),
    .inp(odd_p),
    .inn(odd_n),
    .offset(slicer_offset_odd),
    .q(latch_odd),
    .sampled(sampled_odd)
  );

  // Error slicer on the even summer
  err_slicer_model error_slicer (
    .tick(sample_clk),
    .clk(ck_e),
    .inp(even_p),
    .inn(even_n),
    .offset(error_offset),
    .threshold(error_threshold),
    .q(latch_error),
    .sampled(sampled_error)
  );

  // Deserialiser
  deserialiser_model deserialiser (
    .ck_e(ck_e),
    .ck_o(ck_o),
    .latch_even(latch_even),
    .latch_odd(latch_odd),
    .latch_error(latch_error),
    .even_1(even_1),
    .even_2(even_2),
    .even_3(even_3),
    .odd_1(odd_1),
    .odd_2(odd_2),
    .odd_3(odd_3),
    .nib_clk(nib_clk),
    .nibble(nibble),
    .error(error)
  );

endmodule
