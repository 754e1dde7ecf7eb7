// Summer with its tap and trim DACs

`timescale 1ps/1fs

module summer_model (
  input  logic            tick,
  input  real             dq,
  input  real             vref,
  input  real             offset,
  input  logic [3:0]      decisions,
  input  logic [3:0][5:0] taps,
  input  logic [7:0]      trim,
  output real             outp,
  output real             outn
);

  import model_params::*;

  localparam int PENDING = 32;

  real decay;
  real ramp_weight;
  real ceiling;
  bit linear;
  real output_diff;
  real input_last;
  real difference_last;
  real offset_last;
  real vref_last;
  real weight;
  real change_time [PENDING];
  real change_weight [PENDING];
  int changes;
  longint last_index;

  initial begin
    load();
    decay = $exp(-SAMPLE_PS / summer_tau_ps);
    ramp_weight = 1.0 - summer_tau_ps * (1.0 - decay) / SAMPLE_PS;
    fit_ceiling();
    changes = 0;
    last_index = -1;
    output_diff = 0.0;
    input_last = 0.0;
    weight = 0.0;
    outp = summer_cm;
    outn = summer_cm;
  end

  // Half the difference of the outputs at the two long-run levels, for a given ceiling
  function automatic real long_run_swing(real scale);
    return scale / 2.0 * ($tanh(summer_gain * (level_high - model_params::vref) / scale)
                          - $tanh(summer_gain * (level_low - model_params::vref) / scale));
  endfunction

  // Fit the ceiling of the compression to the long-run levels
  // summer_limit is measured at the two long-run levels, where the pair is not fully limited, so
  // the ceiling is set to give exactly that swing there. A summer that shows no compression at the
  // levels is taken as linear up to summer_limit.
  function automatic void fit_ceiling();
    real lower;
    real upper;
    linear = summer_gain * (level_high - level_low) / 2.0 <= summer_limit * (1.0 + 1.0e-9);
    ceiling = summer_limit;
    if (linear) return;
    lower = summer_limit;
    upper = 2.0 * summer_limit;
    for (int step = 0; step < 200 && long_run_swing(upper) < summer_limit; step++) upper = 2.0 * upper;
    for (int step = 0; step < 200; step++) begin
      ceiling = (lower + upper) / 2.0;
      if (long_run_swing(ceiling) < summer_limit) lower = ceiling;
      else upper = ceiling;
    end
  endfunction

  // Input pair, compressed smoothly
  function automatic real pair(real difference);
    real linear_output;
    linear_output = summer_gain * difference;
    if (!linear) return ceiling * $tanh(linear_output / ceiling);
    return linear_output > summer_limit ? summer_limit : linear_output < -summer_limit ? -summer_limit : linear_output;
  endfunction

  // Tap and trim currents at the output
  // A positive tap code with a decided one lowers the output, so it cancels a positive post-cursor.
  function automatic real dac_sum();
    real sum;
    sum = sign_magnitude(trim, 8) * trim_lsb;
    for (int tap = 0; tap < 4; tap++)
      sum -= (decisions[tap] ? 1.0 : -1.0) * sign_magnitude({2'b00, taps[tap]}, 6) * (tap == 0 ? tap1_lsb : tap_lsb);
    return sum;
  endfunction

  // Note each change of the DACs with its time
  always @(decisions or taps or trim) begin
    if ($realtime > 0.0 && $isunknown({decisions, taps, trim}))
      $fatal(1, "%m: a decision or code is unknown at %t", $realtime);
    if (changes == PENDING) $fatal(1, "%m: more than %0d DAC changes within one sample", PENDING);
    change_time[changes] = $realtime;
    change_weight[changes] = dac_sum();
    changes++;
    wake($realtime);
  end

  // Step the output pole over one sample
  // The input is taken as a ramp between samples, and every DAC change as a step at its own time.
  always @(negedge tick) begin
    longint index;
    real sample_time;
    real input_now;
    real settled_part;
    real output_last;
    bit steady;
    int kept;
    index = sample_index;
    sample_time = index * SAMPLE_PS;
    if (last_index >= 0 && !follows(index, last_index))
      $fatal(1, "%m: sample %0d follows sample %0d, the clock is not %0d samples a UI", index, last_index,
             SAMPLES_PER_UI);
    if (is_nan(dq) || is_nan(vref) || is_nan(offset))
      $fatal(1, "%m: an input is NaN at %t (dq %f, vref %f, offset %f)", $realtime, dq, vref, offset);
    if (offset > 0.2 || offset < -0.2) $fatal(1, "%m: summer offset %f V is outside +-0.2 V", offset);
    // A pause takes the real inputs as fixed, so a change of them can only be made while samples run
    if (index == resumed_at && last_index >= 0 && (offset != offset_last || vref != vref_last))
      $fatal(1, "%m: the offset or Vref changed while the sample clock was paused");
    offset_last = offset;
    vref_last = vref;
    if ($isunknown({decisions, taps, trim})) $fatal(1, "%m: a decision or code is unknown at %t", $realtime);
    // The pad stands still through idle strobe cycles, so the compression is reused there
    if (last_index < 0 || dq - vref + offset != difference_last) begin
      difference_last = dq - vref + offset;
      input_now = pair(difference_last);
    end else input_now = input_last;
    output_last = output_diff;
    steady = last_index >= 0 && changes == 0 && input_now == input_last;

    if (last_index < 0) begin
      changes = 0;
      weight = dac_sum();
      output_diff = input_now + weight;
    end else begin
      output_diff = decay * output_diff + (1.0 - decay) * (weight + input_last)
                    + ramp_weight * (input_now - input_last);
      kept = 0;
      for (int change = 0; change < changes; change++) begin
        if (change_time[change] <= sample_time) begin
          settled_part = 1.0 - $exp(-(sample_time - change_time[change]) / summer_tau_ps);
          output_diff += (change_weight[change] - weight) * settled_part;
          weight = change_weight[change];
        end else begin
          change_time[kept] = change_time[change];
          change_weight[kept] = change_weight[change];
          kept++;
        end
      end
      changes = kept;
    end

    // Keep the samples coming until the output stands still, so that a pause skips nothing that moves
    if (!(steady && output_diff == output_last)) need_samples(index + 1);

    input_last = input_now;
    last_index = index;
    outp = summer_cm + output_diff / 2.0;
    outn = summer_cm - output_diff / 2.0;
  end

endmodule
