// Read-path slice of one DQ bit

`timescale 1ps/1fs

package lane_core;

  import model_params::*;

  // Every block of the slice that the sample clock steps, in the order the signal passes them
  class lane extends sampled_block;

    channel_core::channel channel;
    summer_core::summer summer_even;
    summer_core::summer summer_odd;
    slicer_core::slicer slicer_even;
    slicer_core::slicer slicer_odd;
    slicer_core::slicer slicer_error;

    // Samples on their way from block to block, and the summer outputs of the last sample stepped
    real pads [RUN];
    real even_p [RUN];
    real even_n [RUN];
    real odd_p [RUN];
    real odd_n [RUN];
    real even_p_last;
    real even_n_last;
    real odd_p_last;
    real odd_n_last;

    function new(real common_mode);
      even_p_last = common_mode;
      even_n_last = common_mode;
      odd_p_last = common_mode;
      odd_n_last = common_mode;
    endfunction

    // The rising edge brings a pad sample, and the summer outputs of the sample before to the slicers
    virtual function void rise(longint index);
      channel.produce(index, index, pads);
      slicer_even.keep(index, index, even_p_last, even_n_last, even_p, even_n);
      slicer_odd.keep(index, index, odd_p_last, odd_n_last, odd_p, odd_n);
      slicer_error.keep(index, index, even_p_last, even_n_last, even_p, even_n);
    endfunction

    // The falling edge steps both summers on the pad sample
    virtual function void fall(longint index);
      summer_even.respond(index, index, pads, even_p, even_n);
      summer_odd.respond(index, index, pads, odd_p, odd_n);
      even_p_last = even_p[0];
      even_n_last = even_n[0];
      odd_p_last = odd_p[0];
      odd_n_last = odd_n[0];
    endfunction

    // A run of whole samples passes from block to block in arrays, each block stepping through all of
    // them in turn, because every call through a class handle costs the simulator more than a sample.
    virtual function void run(longint first, longint last);
      longint stop;
      for (longint start = first; start <= last; start += longint'(RUN)) begin
        stop = start + longint'(RUN) - 1 < last ? start + longint'(RUN) - 1 : last;
        channel.produce(start, stop, pads);
        summer_even.respond(start, stop, pads, even_p, even_n);
        summer_odd.respond(start, stop, pads, odd_p, odd_n);
        slicer_even.keep(start, stop, even_p_last, even_n_last, even_p, even_n);
        slicer_odd.keep(start, stop, odd_p_last, odd_n_last, odd_p, odd_n);
        slicer_error.keep(start, stop, even_p_last, even_n_last, even_p, even_n);
        even_p_last = even_p[int'(stop - start)];
        even_n_last = even_n[int'(stop - start)];
        odd_p_last = odd_p[int'(stop - start)];
        odd_n_last = odd_n[int'(stop - start)];
      end
    endfunction

  endclass

endpackage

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
  import model_params::register;
  import model_params::summer_cm;
  import model_params::vref;

  lane_core::lane blocks;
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

  // The blocks of the slice are stepped by the sample clock through the lane
  // The lane waits for the zero delay, by which every block has been made.
  initial begin
    load();
    reference = vref;
    #0;
    blocks = new(summer_cm);
    blocks.channel = channel.block;
    blocks.summer_even = summer_even.block;
    blocks.summer_odd = summer_odd.block;
    blocks.slicer_even = slicer_even.block;
    blocks.slicer_odd = slicer_odd.block;
    blocks.slicer_error = error_slicer.core.block;
    register(blocks);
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
  channel_model #(.LINKED(1'b1)) channel (
    .tick(1'b0),
    .dq(dq),
    .aggressor(aggressor),
    .skew_ps(dq_skew_ps),
    .reach(channel_reach),
    .pad(pad)
  );

  // Even summer, tap one from the odd latch
  summer_model #(.LINKED(1'b1)) summer_even (
    .tick(1'b0),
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
  summer_model #(.LINKED(1'b1)) summer_odd (
    .tick(1'b0),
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
  slicer_model #(.LINKED(1'b1)) slicer_even (
    .tick(1'b0),
    .clk(ck_e),
    .inp(even_p),
    .inn(even_n),
    .offset(slicer_offset_even),
    .q(latch_even),
    .sampled(sampled_even)
  );

  slicer_model #(.LINKED(1'b1)) slicer_odd (
    .tick(1'b0),
    .clk(ck_o),
    .inp(odd_p),
    .inn(odd_n),
    .offset(slicer_offset_odd),
    .q(latch_odd),
    .sampled(sampled_odd)
  );

  // Error slicer on the even summer
  err_slicer_model #(.LINKED(1'b1)) error_slicer (
    .tick(1'b0),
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
