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

  logic crossing;
  logic crossing_next;
  logic hold;
  logic gated;
  logic inserted;
  logic delayed;
  real crossing_due;
  real inserted_due;

  initial begin
    load();
    crossing = 1'b0;
    crossing_next = 1'b0;
    hold = 1'b0;
    gated = 1'b0;
    inserted = 1'b0;
    crossing_due = 0.0;
    inserted_due = 0.0;
  end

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
          crossing = level;
        end
      join_none
    end
  end

  // Gate at the pad crossings
  // The enable latch is transparent while the strobe is low, so a pulse is passed whole or not at all.
  always @(crossing or gate_en) begin
    if ($realtime > 0.0 && $isunknown(gate_en)) $fatal(1, "%m: gate_en is unknown at %t", $realtime);
    if (!crossing) hold = gate_en;
    gated = crossing && hold;
  end

  // Delay both edges by the insertion delay, the falling one by the duty error as well
  always @(posedge gated or negedge gated) begin
    automatic logic level = gated;
    automatic real duty;
    automatic real due;
    if ($isunknown(dqs_trim)) $fatal(1, "%m: dqs_trim is unknown at %t", $realtime);
    if (is_nan(offset_mv) || offset_mv > 50.0 || offset_mv < -50.0)
      $fatal(1, "%m: dqs_offset_mv %f is outside +-50 mV", offset_mv);
    duty = strobe_duty_ps + dqs_trim_ps * sign_magnitude({2'b00, dqs_trim}, 6) + dqs_offset_ps * offset_mv;
    due = $realtime + strobe_insertion_ps + (level ? 0.0 : duty);
    if (due < inserted_due) due = inserted_due;
    inserted_due = due;
    fork
      begin
        #(due - $realtime);
        inserted = level;
      end
    join_none
  end

  always @(dqs_trim)
    if ($realtime > 0.0 && $isunknown(dqs_trim)) $fatal(1, "%m: dqs_trim is unknown at %t", $realtime);

  // Delay line of the byte, then deskew of this bit
  delay_model #(.TABLE("dqs_delay"), .WIDTH(7)) line (
    .in(inserted),
    .code(dqs_delay),
    .out(delayed)
  );

  delay_model #(.TABLE("deskew"), .WIDTH(6)) bit_deskew (
    .in(delayed),
    .code(deskew),
    .out(ck_e)
  );

  // Clock generator
  assign ck_o = !ck_e;

endmodule
