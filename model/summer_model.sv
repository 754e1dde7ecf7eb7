// Summer with its tap and trim DACs

`timescale 1ps/1fs

package summer_core;

  import model_params::*;

  localparam int PENDING = 32;

  class summer extends sampled_block;

    string path;
    real dq;
    real reference;
    real offset;
    // Sum of the DAC currents at the codes last seen
    real present_weight;
    real outp;
    real outn;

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

    function new(string name);
      path = name;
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
    endfunction

    // Half the difference of the outputs at the two long-run levels, for a given ceiling
    function real long_run_swing(real scale);
      return scale / 2.0 * ($tanh(summer_gain * (level_high - model_params::vref) / scale)
                            - $tanh(summer_gain * (level_low - model_params::vref) / scale));
    endfunction

    // Fit the ceiling of the compression to the long-run levels
    // summer_limit is measured at the two long-run levels, where the pair is not fully limited, so
    // the ceiling is set to give exactly that swing there. A summer that shows no compression at the
    // levels is taken as linear up to summer_limit.
    function void fit_ceiling();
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
    function real pair(real difference);
      real linear_output;
      linear_output = summer_gain * difference;
      if (!linear) return ceiling * $tanh(linear_output / ceiling);
      return linear_output > summer_limit ? summer_limit : linear_output < -summer_limit ? -summer_limit : linear_output;
    endfunction

    // Note a change of the DACs with its time
    function void note_change(real time_ps, real sum);
      if (changes == PENDING) $fatal(1, "%s: more than %0d DAC changes within one sample", path, PENDING);
      change_time[changes] = time_ps;
      change_weight[changes] = sum;
      changes++;
      present_weight = sum;
    endfunction

    virtual function void rise(longint index);
    endfunction

    // Step the output pole over one sample
    // The input is taken as a ramp between samples, and every DAC change as a step at its own time.
    virtual function void fall(longint index);
      real sample_time;
      real input_now;
      real settled_part;
      real output_last;
      bit steady;
      int kept;
      sample_time = index * SAMPLE_PS;
      if (last_index >= 0 && !follows(index, last_index))
        $fatal(1, "%s: sample %0d follows sample %0d, the clock is not %0d samples a UI", path, index, last_index,
               SAMPLES_PER_UI);
      if (is_nan(dq) || is_nan(reference) || is_nan(offset))
        $fatal(1, "%s: an input is NaN at %t (dq %f, vref %f, offset %f)", path, $realtime, dq, reference, offset);
      if (offset > 0.2 || offset < -0.2) $fatal(1, "%s: summer offset %f V is outside +-0.2 V", path, offset);
      // A pause takes the real inputs as fixed, so a change of them can only be made while samples run
      if (index == resumed_at && last_index >= 0 && (offset != offset_last || reference != vref_last))
        $fatal(1, "%s: the offset or Vref changed while the sample clock was paused", path);
      offset_last = offset;
      vref_last = reference;
      // The pad stands still through idle strobe cycles, so the compression is reused there
      if (last_index < 0 || dq - reference + offset != difference_last) begin
        difference_last = dq - reference + offset;
        input_now = pair(difference_last);
      end else input_now = input_last;
      output_last = output_diff;
      steady = last_index >= 0 && changes == 0 && input_now == input_last;

      if (last_index < 0) begin
        changes = 0;
        weight = present_weight;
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
    endfunction

    // Step through a run of pad samples
    function void respond(longint first, longint last, ref real pads [RUN], ref real outputs_p [RUN],
                          ref real outputs_n [RUN]);
      for (longint index = first; index <= last; index++) begin
        dq = pads[int'(index - first)];
        fall(index);
        outputs_p[int'(index - first)] = outp;
        outputs_n[int'(index - first)] = outn;
      end
    endfunction

  endclass

endpackage

module summer_model #(
  // A summer inside a lane is stepped by the sample clock rather than by its own tick
  parameter bit LINKED = 1'b0
) (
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

  summer_core::summer block;

  initial begin
    load();
    block = new($sformatf("%m"));
    block.dq = dq;
    block.reference = vref;
    block.offset = offset;
    block.present_weight = dac_sum();
    outp = block.outp;
    outn = block.outn;
    if (!LINKED) tick_users++;
  end

  // Tap and trim currents at the output
  // A positive tap code with a decided one lowers the output, so it cancels a positive post-cursor.
  function automatic real dac_sum();
    real sum;
    sum = sign_magnitude(trim, 8) * trim_lsb;
    for (int tap = 0; tap < 4; tap++)
      sum -= (decisions[tap] ? 1.0 : -1.0) * sign_magnitude({2'b00, taps[tap]}, 6) * (tap == 0 ? tap1_lsb : tap_lsb);
    return sum;
  endfunction

  // Take the settings once the samples before them are in
  // The bits are watched, because a NaN never equals itself and would wake this process forever.
  always @($realtobits(vref) or $realtobits(offset)) begin
    advance();
    block.reference = vref;
    block.offset = offset;
  end

  // Note each change of the DACs with its time
  always @(decisions or taps or trim) begin
    if ($realtime > 0.0 && $isunknown({decisions, taps, trim}))
      $fatal(1, "%m: a decision or code is unknown at %t", $realtime);
    advance();
    block.note_change($realtime, dac_sum());
    wake($realtime);
  end

  // Step the output on the summer's own clock
  always @(negedge tick) if (!LINKED) begin
    if ($isunknown({decisions, taps, trim})) $fatal(1, "%m: a decision or code is unknown at %t", $realtime);
    block.dq = dq;
    block.reference = vref;
    block.offset = offset;
    block.fall(sample_index);
    outp = block.outp;
    outn = block.outn;
  end

endmodule
