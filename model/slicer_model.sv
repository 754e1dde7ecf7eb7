// StrongARM slicer and SR latch

`timescale 1ps/1fs

module slicer_model #(
  parameter real OFFSET_LIMIT = 0.2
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

  // A power of two, so a sample index is masked into the history rather than divided
  localparam longint HISTORY = 16;

  real history [int'(HISTORY)];
  longint newest;
  longint oldest;
  bit pending;
  real fire_time;

  initial begin
    load();
    newest = -1;
    oldest = -1;
    pending = 1'b0;
    fire_time = 0.0;
    q = 1'b0;
    sampled = 0.0;
  end

  // Input between samples, taken as a straight line
  function automatic real value_at(real time_ps);
    real position;
    longint index;
    position = time_ps / SAMPLE_PS;
    index = longint'($floor(position));
    if (index < oldest || index + 1 > newest)
      $fatal(1, "%m: %f ps lies outside the %0d samples kept", time_ps, HISTORY);
    return history[int'(index & (HISTORY - 1))] + (position - index)
           * (history[int'((index + 1) & (HISTORY - 1))] - history[int'(index & (HISTORY - 1))]);
  endfunction

  // Mean input over the aperture that ends at the clock edge
  function automatic real aperture_mean(real edge_time);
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

  // Fire on the rising clock edge
  always @(posedge clk or negedge clk) begin
    if ($realtime > 0.0 && $isunknown(clk)) $fatal(1, "%m: clock is unknown at %t", $realtime);
    if (clk === 1'b1 && $realtime > 0.0) begin
      if (pending) $fatal(1, "%m: clock edge at %t before the last decision was taken", $realtime);
      pending = 1'b1;
      fire_time = $realtime;
      wake($realtime);
    end
  end

  // Keep the input history and decide once the sample after the edge is in
  // A decision needs the input beyond the edge, so it is taken up to two samples late and
  // the latch output is scheduled at its own time from the edge.
  always @(posedge tick) begin
    automatic longint index = sample_index - 1;
    automatic real mean;
    automatic real settle;
    automatic logic decision;
    if (is_nan(inp) || is_nan(inn) || is_nan(offset))
      $fatal(1, "%m: an input is NaN at %t (inp %f, inn %f, offset %f)", $realtime, inp, inn, offset);
    if (offset > OFFSET_LIMIT || offset < -OFFSET_LIMIT)
      $fatal(1, "%m: slicer offset %f V is outside +-%0.1f V", offset, OFFSET_LIMIT);

    // Fill the samples of a pause with the last one, since the summer stood still throughout
    if (newest >= 0 && index != newest + 1) begin
      if (!follows(index + 1, newest + 1))
        $fatal(1, "%m: sample %0d follows sample %0d, the clock is not %0d samples a UI", index, newest,
               SAMPLES_PER_UI);
      for (longint skipped = index - HISTORY > newest + 1 ? index - HISTORY : newest + 1; skipped < index; skipped++)
        history[int'(skipped & (HISTORY - 1))] = history[int'(newest & (HISTORY - 1))];
    end
    history[int'(index & (HISTORY - 1))] = inp - inn;
    newest = index;
    if (oldest < 0) oldest = index;
    if (newest - oldest >= HISTORY) oldest = newest - HISTORY + 1;

    if (pending && newest * SAMPLE_PS >= fire_time) begin
      pending = 1'b0;
      mean = aperture_mean(fire_time);
      sampled = mean;
      settle = fire_time + slicer_delay_ps - $realtime;
      if (mean + offset > slicer_sensitivity || mean + offset < -slicer_sensitivity) begin
        decision = mean + offset > 0.0;
        fork
          begin
            #(settle);
            q = decision;
          end
        join_none
      end
    end
    if (pending) need_samples(index + 2);
  end

endmodule
