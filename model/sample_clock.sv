// Sample clock

`timescale 1ps/1fs

module sample_clock #(
  parameter int SAMPLES_PER_UI = 32
) (
  output logic tick
);

  import model_params::load;
  import model_params::UI_PS;

  real period;
  longint index;

  // Schedule every edge from its own index, so rounding to the time precision never accumulates
  // The first sample is taken one period in, which leaves the testbench time zero to set its inputs.
  initial begin
    load();
    if (SAMPLES_PER_UI != model_params::SAMPLES_PER_UI)
      $fatal(1, "sample_clock: %0d samples a UI, but the parameter tables hold %0d", SAMPLES_PER_UI,
             model_params::SAMPLES_PER_UI);
    period = UI_PS / SAMPLES_PER_UI;
    tick = 1'b0;
    index = 1;
    forever begin
      #(index * period - $realtime);
      tick = 1'b1;
      #(index * period + period / 2.0 - $realtime);
      tick = 1'b0;
      index++;
    end
  end

endmodule
