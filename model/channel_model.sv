// Channel and pad

`timescale 1ps/1fs

package channel_core;

  import model_params::*;

  // The ring is a power of two long, so a sample index is masked into it rather than divided
  localparam longint RING = 1024;
  localparam int LAST = RESPONSE_SAMPLES - 1;

  class channel extends sampled_block;

    string path;
    real skew_ps;
    real reach;
    real pad;

    real rise_step [RESPONSE_SAMPLES];
    real fall_step [RESPONSE_SAMPLES];
    // Every response by its edge, indexed {from DQ, rising}, so that the edge loop has no branch
    real shapes [4][RESPONSE_SAMPLES];
    // Slope from each sample of a response to the next, worked out once for the interpolation
    real slopes [4][RESPONSE_SAMPLES];
    real built_reach;
    real ring [RING];
    real base;
    longint next_sample;

    function new(string name);
      path = name;
      built_reach = -1.0;
      base = 0.0;
      next_sample = 0;
      pad = level_low;
      for (int slot = 0; slot < int'(RING); slot++) ring[slot] = 0.0;
    endfunction

    // Scale the post-cursors of one step response by the reach
    // The whole response is then scaled back to its own swing, as a lossier channel keeps its DC levels.
    function void stretch(input real step [RESPONSE_SAMPLES], input real start, input real factor,
                          output real result [RESPONSE_SAMPLES]);
      real pulse [RESPONSE_SAMPLES];
      real swing;
      int peak;
      for (int i = 0; i < RESPONSE_SAMPLES; i++)
        pulse[i] = step[i] - start - (i >= SAMPLES_PER_UI ? step[i - SAMPLES_PER_UI] - start : 0.0);
      peak = 0;
      for (int i = 1; i < RESPONSE_SAMPLES; i++)
        if ((pulse[i] < 0.0 ? -pulse[i] : pulse[i]) > (pulse[peak] < 0.0 ? -pulse[peak] : pulse[peak])) peak = i;
      for (int i = peak + SAMPLES_PER_UI / 2 + 1; i < RESPONSE_SAMPLES; i++) pulse[i] = pulse[i] * factor;
      for (int i = 0; i < RESPONSE_SAMPLES; i++)
        result[i] = pulse[i] + (i >= SAMPLES_PER_UI ? result[i - SAMPLES_PER_UI] : 0.0);
      swing = result[RESPONSE_SAMPLES - 1];
      if (swing == 0.0) $fatal(1, "%s: a step response with no swing", path);
      for (int i = 0; i < RESPONSE_SAMPLES; i++) result[i] = result[i] * (step[RESPONSE_SAMPLES - 1] - start) / swing;
    endfunction

    function void build(real factor);
      if (is_nan(factor) || factor < 1.0 || factor > 16.0)
        $fatal(1, "%s: channel_reach %f is outside 1 to 16", path, factor);
      stretch(step_rise, level_low, factor, rise_step);
      stretch(step_fall, level_high, factor, fall_step);
      shapes[0] = xtalk_fall;
      shapes[1] = xtalk_rise;
      shapes[2] = fall_step;
      shapes[3] = rise_step;
      for (int kind = 0; kind < 4; kind++) begin
        for (int i = 0; i < LAST; i++) slopes[kind][i] = shapes[kind][i + 1] - shapes[kind][i];
        slopes[kind][LAST] = 0.0;
      end
      built_reach = factor;
    endfunction

    // Add one edge to the samples that follow it
    // An edge counts from the first sample after it, so an edge exactly on a sample leaves that sample alone.
    function void add_edge(real edge_time, bit from_dq, bit rising);
      real position;
      real x;
      real value;
      real final_value;
      real fraction;
      longint first;
      longint lower;
      longint last;
      longint start;
      int kind;
      int i;
      if (built_reach < 0.0) build(reach);
      if (is_nan(edge_time)) $fatal(1, "%s: dq_skew_ps is NaN", path);
      position = edge_time / SAMPLE_PS;
      first = longint'($floor(position)) + 1;
      last = longint'($floor(position + LAST));
      // Settle every edge on the steady levels, so that a table that ends a little short of them cannot
      // add up to a drift over thousands of edges; the rest of the tail then arrives as a step at its end.
      final_value = from_dq ? (rising ? level_high - level_low : level_low - level_high) : 0.0;
      kind = int'({from_dq, rising});

      // The samples skipped by a paused clock are never produced, so the edge starts at the next one that is
      start = next_sample;
      if (paused && sample_at_or_after($realtime) > start) start = sample_at_or_after($realtime);
      wake($realtime);
      need_samples(last);

      if (last - start >= RING) $fatal(1, "%s: an edge lies %f ps ahead, beyond the sample ring", path,
                                       edge_time - $realtime);
      for (longint j = start; j < first; j++) ring[int'(j & (RING - 1))] -= final_value;
      lower = first > start ? first : start;

      // Interpolate with one fraction for the whole edge
      // Past 512 samples every difference j - position is exact, so the fraction is the same for all
      // samples and the table index steps by one. Worked out once, they give the same bits as the loop
      // below, which still takes the last sample, where the index may be clamped.
      if (position >= 1024.0 && lower < last) begin
        x = real'(lower) - position;
        i = $rtoi(x);
        fraction = x - i;
        for (int step = 0; step < int'(last - lower); step++)
          ring[int'((lower + longint'(step)) & (RING - 1))] +=
            shapes[kind][i + step] + fraction * slopes[kind][i + step] - final_value;
        lower = last;
      end

      // Interpolate sample by sample
      for (longint j = lower; j <= last; j++) begin
        // Every sample here lies after the edge, so truncation gives the floor
        x = real'(j) - position;
        i = $rtoi(x);
        if (i >= LAST) begin
          i = LAST - 1;
          x = LAST;
        end
        value = shapes[kind][i] + (x - i) * slopes[kind][i];
        ring[int'(j & (RING - 1))] += value - final_value;
      end
      base += final_value;
    endfunction

    // Produce one pad sample
    virtual function void rise(longint index);
      if (next_sample != 0 && !follows(index, next_sample - 1))
        $fatal(1, "%s: sample %0d follows sample %0d, the clock is not %0d samples a UI", path, index,
               next_sample - 1, SAMPLES_PER_UI);
      // A pause takes the reach as fixed, since an edge during it would use the tables of the old one
      if (index == resumed_at && reach != built_reach && built_reach >= 0.0)
        $fatal(1, "%s: channel_reach changed while the sample clock was paused", path);
      if (reach != built_reach || is_nan(reach)) build(reach);
      if (is_nan(skew_ps) || skew_ps < -UI_PS || skew_ps > 4.0 * UI_PS)
        $fatal(1, "%s: dq_skew_ps %f is outside -1 to 4 UI", path, skew_ps);
      pad = level_low + base + ring[int'(index & (RING - 1))];
      ring[int'(index & (RING - 1))] = 0.0;
      next_sample = index + 1;
    endfunction

    virtual function void fall(longint index);
    endfunction

    // Produce a run of pad samples
    function void produce(longint first, longint last, ref real pads [RUN]);
      for (longint index = first; index <= last; index++) begin
        rise(index);
        pads[int'(index - first)] = pad;
      end
    endfunction

  endclass

endpackage

module channel_model #(
  // A channel inside a lane is stepped by the sample clock rather than by its own tick
  parameter bit LINKED = 1'b0
) (
  input  logic tick,
  input  logic dq,
  input  logic aggressor,
  input  real  skew_ps,
  input  real  reach,
  output real  pad
);

  import model_params::*;

  channel_core::channel block;
  // Rising step response at the reach last built, for testbenches that work out codes from it
  real rise [RESPONSE_SAMPLES];
  logic dq_last;
  logic aggressor_last;

  function automatic void make(string path);
    load();
    block = new(path);
    block.skew_ps = skew_ps;
    block.reach = reach;
  endfunction

  initial begin
    if (block == null) make($sformatf("%m"));
    dq_last = 1'b0;
    aggressor_last = 1'b0;
    pad = block.pad;
    if (!LINKED) tick_users++;
  end

  // Build the tables for a reach
  // A testbench may call this before the channel's own initial block has run.
  function automatic void build(real factor);
    if (block == null) make($sformatf("%m"));
    block.build(factor);
    rise = block.rise_step;
  endfunction

  // Take the settings once the samples before them are in
  // The bits are watched, because a NaN never equals itself and would wake this process forever.
  always @($realtobits(skew_ps) or $realtobits(reach)) begin
    advance();
    block.skew_ps = skew_ps;
    block.reach = reach;
  end

  // Take the edges of both drivers
  always @(posedge dq or negedge dq) begin
    if ($realtime > 0.0 && $isunknown(dq)) $fatal(1, "%m: dq is unknown at %t", $realtime);
    if (dq != dq_last) begin
      advance();
      block.add_edge($realtime + skew_ps, 1'b1, dq);
    end
    dq_last = dq;
  end

  always @(posedge aggressor or negedge aggressor) begin
    if ($realtime > 0.0 && $isunknown(aggressor)) $fatal(1, "%m: aggressor is unknown at %t", $realtime);
    if (aggressor != aggressor_last) begin
      advance();
      block.add_edge($realtime + skew_ps, 1'b0, aggressor);
    end
    aggressor_last = aggressor;
  end

  // Produce one pad sample on the channel's own clock
  always @(posedge tick) if (!LINKED) begin
    if ($isunknown({dq, aggressor})) $fatal(1, "%m: a driver input is unknown at %t", $realtime);
    block.skew_ps = skew_ps;
    block.reach = reach;
    block.rise(sample_index);
    pad = block.pad;
  end

endmodule
