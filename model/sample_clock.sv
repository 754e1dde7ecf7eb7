// Sample clock

`timescale 1ps/1fs

module sample_clock #(
  parameter int SAMPLES_PER_UI = 32
) (
  output logic tick
);

  import model_params::load;
  import model_params::UI_PS;

  localparam longint UI_FS = longint'(UI_PS * 1000.0);

  longint stop_fs;

  // Keep the edges of the clock coming
  // The lanes step themselves up to the present whenever they are used, so the clock wakes at every
  // edge only for blocks that run on tick, and otherwise once a UI to keep the sample count current.
  // The first sample is taken one period in, which leaves the testbench time zero to set its inputs.
  initial begin
    load();
    if (SAMPLES_PER_UI != model_params::SAMPLES_PER_UI)
      $fatal(1, "sample_clock: %0d samples a UI, but the parameter tables hold %0d", SAMPLES_PER_UI,
             model_params::SAMPLES_PER_UI);
    tick = 1'b0;

    // Pause only on request, and never before every block has filled its history
    model_params::pause_enabled = $test$plusargs("pause_idle");
    model_params::need_samples(2 * SAMPLES_PER_UI);
    model_params::start_clock();

    forever begin
      // Resume in the time step of the first wake after a pause
      if (model_params::paused) begin
        wait (model_params::wakes != model_params::wakes_at_pause);
        if (model_params::paused) model_params::resume();
      end else begin
        if (model_params::tick_users > 0) stop_fs = model_params::clock_edge_fs;
        else stop_fs = (model_params::now_fs() / UI_FS + 1) * UI_FS;
        // Skip a zero delay, because Verilator then missed the rising edge of a clock assigned from tick
        if (stop_fs > model_params::now_fs()) #(real'(stop_fs - model_params::now_fs()) / 1000.0);
      end
      model_params::advance();
      if (model_params::tick_users > 0) tick = !model_params::paused && !model_params::clock_rises;
    end
  end

endmodule
