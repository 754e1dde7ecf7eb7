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
    longint seen;
    load();
    if (SAMPLES_PER_UI != model_params::SAMPLES_PER_UI)
      $fatal(1, "sample_clock: %0d samples a UI, but the parameter tables hold %0d", SAMPLES_PER_UI,
             model_params::SAMPLES_PER_UI);
    period = UI_PS / SAMPLES_PER_UI;
    tick = 1'b0;
    index = 1;

    // Pause only on request, and never before every block has filled its history
    model_params::pause_enabled = $test$plusargs("pause_idle");
    model_params::need_samples(2 * SAMPLES_PER_UI);

    forever begin
      #(index * period - $realtime);

      // Pause while no block needs this sample, and resume at the first sample after the wake
      if (model_params::pause_enabled && model_params::busy_until < index) begin
        model_params::paused = 1'b1;
        seen = model_params::wakes;
        wait (model_params::wakes != seen);
        model_params::paused = 1'b0;
        index = model_params::sample_at_or_after($realtime);
        model_params::resumed_at = index;
        // Skip a zero delay, because Verilator then missed the rising edge of a clock assigned from tick
        if (index * period > $realtime) #(index * period - $realtime);
      end

      model_params::sample_index = index;
      model_params::samples_produced++;
      tick = 1'b1;
      #(index * period + period / 2.0 - $realtime);
      tick = 1'b0;
      index++;
    end
  end

endmodule
