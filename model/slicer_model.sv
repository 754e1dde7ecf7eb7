// StrongARM slicer and SR latch

`timescale 1ps/1fs

package slicer_core;

  import model_params::*;

  // A power of two, so a sample index is masked into the history rather than divided
  localparam longint HISTORY = 16;

  class slicer extends sampled_block;

    string path;
    real offset_limit;
    real inp;
    real inn;
    real offset;

    real history [int'(HISTORY)];
    longint newest;
    longint oldest;
    bit pending;
    real fire_time;

    function new(string name, real limit);
      path = name;
      offset_limit = limit;
      newest = -1;
      oldest = -1;
      pending = 1'b0;
      fire_time = 0.0;
    endfunction

    // Input between samples, taken as a straight line
    function real value_at(real time_ps);
      real position;
      longint index;
      position = time_ps / SAMPLE_PS;
      index = longint'($floor(position));
      if (index < oldest || index + 1 > newest)
        $fatal(1, "%s: %f ps lies outside the %0d samples kept", path, time_ps, HISTORY);
      return history[int'(index & (HISTORY - 1))] + (position - index)
             * (history[int'((index + 1) & (HISTORY - 1))] - history[int'(index & (HISTORY - 1))]);
    endfunction

    // Mean input over the aperture that ends at the clock edge
    function real aperture_mean(real edge_time);
      real start;
      real left;
      real right;
      real area;
      if (slicer_aperture_ps <= 0.0) return value_at(edge_time);
      start = edge_time - slicer_aperture_ps;
      area = 0.0;
      left = start;
      while (left < edge_time) begin
        right = ($floor(left / SAMPLE_PS) + 1.0) * SAMPLE_PS;
        if (right > edge_time) right = edge_time;
        area += (value_at(left) + value_at(right)) / 2.0 * (right - left);
        left = right;
      end
      return area / slicer_aperture_ps;
    endfunction

    // First sample whose rising edge finds the input beyond the clock edge in the history
    function longint deciding_sample();
      longint index;
      index = longint'($ceil(fire_time / SAMPLE_PS));
      while (index * SAMPLE_PS < fire_time) index++;
      while ((index - 1) * SAMPLE_PS >= fire_time) index--;
      return index + 1;
    endfunction

    function bit decision_due();
      return pending && newest * SAMPLE_PS >= fire_time;
    endfunction

    // Keep the input history
    // A decision needs the input beyond the edge, so it is taken up to two samples late, once this
    // tells that it is due.
    function bit take(longint index);
      if (is_nan(inp) || is_nan(inn) || is_nan(offset))
        $fatal(1, "%s: an input is NaN at %t (inp %f, inn %f, offset %f)", path, $realtime, inp, inn, offset);
      if (offset > offset_limit || offset < -offset_limit)
        $fatal(1, "%s: slicer offset %f V is outside +-%0.1f V", path, offset, offset_limit);

      // Fill the samples of a pause with the last one, since the summer stood still throughout
      if (newest >= 0 && index != newest + 1) begin
        if (!follows(index + 1, newest + 1))
          $fatal(1, "%s: sample %0d follows sample %0d, the clock is not %0d samples a UI", path, index, newest,
                 SAMPLES_PER_UI);
        for (longint skipped = index - HISTORY > newest + 1 ? index - HISTORY : newest + 1; skipped < index; skipped++)
          history[int'(skipped & (HISTORY - 1))] = history[int'(newest & (HISTORY - 1))];
      end
      history[int'(index & (HISTORY - 1))] = inp - inn;
      newest = index;
      if (oldest < 0) oldest = index;
      if (newest - oldest >= HISTORY) oldest = newest - HISTORY + 1;

      if (decision_due()) return 1'b1;
      if (pending) need_samples(index + 2);
      return 1'b0;
    endfunction

    // The rising edge of a sample brings the summer output of the sample before
    virtual function void rise(longint index);
      void'(take(index - 1));
    endfunction

    virtual function void fall(longint index);
    endfunction

    // Keep a run of summer outputs, the first of them from the sample before the run
    function void keep(longint first, longint last, real before_p, real before_n, ref real outputs_p [RUN],
                       ref real outputs_n [RUN]);
      for (longint index = first; index <= last; index++) begin
        inp = index == first ? before_p : outputs_p[int'(index - first - 1)];
        inn = index == first ? before_n : outputs_n[int'(index - first - 1)];
        void'(take(index - 1));
      end
    endfunction

  endclass

endpackage

module slicer_model #(
  parameter real OFFSET_LIMIT = 0.2,
  // A slicer inside a lane is stepped by the sample clock rather than by its own tick
  parameter bit LINKED = 1'b0
) (
  input  logic tick,
  input  logic clk,
  input  real  inp,
  input  real  inn,
  input  real  offset,
  output logic q,
  output real  sampled
);

  import model_params::*;

  slicer_core::slicer block;

  initial begin
    load();
    block = new($sformatf("%m"), OFFSET_LIMIT);
    block.inp = inp;
    block.inn = inn;
    block.offset = offset;
    q = 1'b0;
    sampled = 0.0;
    if (!LINKED) tick_users++;
  end

  // Decide on the mean input around the last clock edge
  task automatic decide(output bit decided, output logic decision, output real settle);
    real mean;
    block.pending = 1'b0;
    mean = block.aperture_mean(block.fire_time);
    sampled = mean;
    settle = block.fire_time + slicer_delay_ps - $realtime;
    decided = mean + block.offset > slicer_sensitivity || mean + block.offset < -slicer_sensitivity;
    decision = mean + block.offset > 0.0;
  endtask

  // The latch output is scheduled at its own time from the edge
  task automatic latch(logic decision, real settle);
    #(settle);
    q = decision;
  endtask

  // Wait for the sample that brings the input beyond the edge, then decide and latch in the same process
  task automatic decide_when_due();
    bit decided;
    logic decision;
    real settle;
    #(real'(rise_fs(block.deciding_sample()) - now_fs()) / 1000.0);
    advance();
    if (!block.decision_due()) $fatal(1, "%m: no decision is due at %t", $realtime);
    decide(decided, decision, settle);
    if (decided) latch(decision, settle);
  endtask

  // Take the settings once the samples before them are in
  // The bits are watched, because a NaN never equals itself and would wake this process forever.
  always @($realtobits(offset)) begin
    advance();
    block.offset = offset;
  end

  // Fire on the rising clock edge
  always @(posedge clk or negedge clk) begin
    if ($realtime > 0.0 && $isunknown(clk)) $fatal(1, "%m: clock is unknown at %t", $realtime);
    if (clk === 1'b1 && $realtime > 0.0) begin
      advance();
      if (block.pending) $fatal(1, "%m: clock edge at %t before the last decision was taken", $realtime);
      block.pending = 1'b1;
      block.fire_time = $realtime;
      wake($realtime);
      if (LINKED) fork decide_when_due(); join_none
    end
  end

  // Keep the input history on the slicer's own clock, and decide once the sample after the edge is in
  always @(posedge tick) if (!LINKED) begin
    automatic bit decided;
    automatic logic decision;
    automatic real settle;
    block.inp = inp;
    block.inn = inn;
    block.offset = offset;
    if (block.take(sample_index - 1)) begin
      decide(decided, decision, settle);
      if (decided) fork latch(decision, settle); join_none
    end
  end

endmodule
