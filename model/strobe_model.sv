// Strobe path

`timescale 1ps/1fs

module strobe_model (
  input  logic       dqs_t,
  input  logic       dqs_c,
  input  logic       gate_en,
  input  logic [6:0] dqs_delay,
  input  logic [5:0] deskew,
  input  logic [5:0] dqs_trim,
  input  real        offset_mv,
  output logic       ck_e,
  output logic       ck_o
);

  import model_params::*;

  logic crossing_next;
  logic gated;
  real crossing_due;
  real inserted_due;
  real delayed_due;
  real deskewed_due;

  initial begin
    load();
    crossing_next = 1'b0;
    gated = 1'b0;
    ck_e = 1'b0;
    crossing_due = 0.0;
    inserted_due = 0.0;
    delayed_due = 0.0;
    deskewed_due = 0.0;
  end

  // Follow one pad crossing through the gate, the insertion delay, the delay line and the deskew
  // Each stage takes its codes as the edge reaches it, and never passes an edge ahead of the one
  // before it. One process carries the edge through every stage, because a fork and a signal for
  // each stage cost the simulator more than the stages themselves.
  task automatic pass_edge(logic level);
    real duty;
    real due;
    if ($isunknown(gate_en)) $fatal(1, "%m: gate_en is unknown at %t", $realtime);

    // Gate, a latch that is transparent while the crossing is low, so a pulse is passed whole or not at all
    // A rising crossing takes the enable the latch held just before it.
    if (level && !gate_en || level == gated) return;
    gated = level;

    // Insertion delay, the falling edge moved by the duty error as well
    if ($isunknown(dqs_trim)) $fatal(1, "%m: dqs_trim is unknown at %t", $realtime);
    if (is_nan(offset_mv) || offset_mv > 50.0 || offset_mv < -50.0)
      $fatal(1, "%m: dqs_offset_mv %f is outside +-50 mV", offset_mv);
    duty = strobe_duty_ps + dqs_trim_ps * sign_magnitude({2'b00, dqs_trim}, 6) + dqs_offset_ps * offset_mv;
    due = $realtime + strobe_insertion_ps + (level ? 0.0 : duty);
    if (due < inserted_due) due = inserted_due;
    inserted_due = due;
    #(due - $realtime);

    // Delay line of the byte
    if ($isunknown(dqs_delay)) $fatal(1, "%m: dqs_delay is unknown at %t", $realtime);
    due = $realtime + dqs_delay_table[int'(dqs_delay)];
    if (due < delayed_due) due = delayed_due;
    delayed_due = due;
    #(due - $realtime);

    // Deskew of this bit
    if ($isunknown(deskew)) $fatal(1, "%m: deskew is unknown at %t", $realtime);
    due = $realtime + deskew_table[int'(deskew)];
    if (due < deskewed_due) due = deskewed_due;
    deskewed_due = due;
    #(due - $realtime);
    ck_e = level;
  endtask

  // Cross zero at the pads after the channel
  // A released strobe (both legs low) reads as low, like the static postamble before it.
  always @(dqs_t or dqs_c) begin
    automatic logic level;
    automatic real due;
    if ($realtime > 0.0 && $isunknown({dqs_t, dqs_c})) $fatal(1, "%m: DQS is unknown at %t", $realtime);
    if ($realtime > 0.0 && dqs_t && dqs_c) $fatal(1, "%m: both DQS legs are driven high at %t", $realtime);
    if (is_nan(offset_mv) || offset_mv > 50.0 || offset_mv < -50.0)
      $fatal(1, "%m: dqs_offset_mv %f is outside +-50 mV", offset_mv);
    level = dqs_t && !dqs_c;
    if (level != crossing_next) begin
      crossing_next = level;
      due = $realtime + (level ? dqs_pad_rise_ps : dqs_pad_fall_ps);
      if (due < crossing_due) due = crossing_due;
      crossing_due = due;
      fork
        begin
          #(due - $realtime);
          pass_edge(level);
        end
      join_none
    end
  end

  always @(gate_en)
    if ($realtime > 0.0 && $isunknown(gate_en)) $fatal(1, "%m: gate_en is unknown at %t", $realtime);

  always @(dqs_trim or dqs_delay or deskew)
    if ($realtime > 0.0 && $isunknown({dqs_trim, dqs_delay, deskew}))
      $fatal(1, "%m: a strobe code is unknown at %t", $realtime);

  // Clock generator
  assign ck_o = !ck_e;

endmodule
