// Delay line, deskew and strobe path tests

`timescale 1ps/1fs

module tb_strobe;

  import model_params::*;
  `include "checks.svh"

  localparam real PERIOD = 2.0 * 125.0;

  logic line_in;
  logic line_out;
  logic deskew_out;
  logic [6:0] line_code;
  logic [5:0] deskew_code;
  logic dqs_t;
  logic dqs_c;
  logic gate_en;
  logic [6:0] dqs_delay;
  logic [5:0] deskew;
  logic [5:0] dqs_trim;
  real offset_mv;
  logic ck_e;
  logic ck_o;
  real line_changed;
  real deskew_changed;
  real even_edges [$];
  real odd_edges [$];
  string test;

  delay_model #(.TABLE("dqs_delay"), .WIDTH(7)) line (.in(line_in), .code(line_code), .out(line_out));
  delay_model #(.TABLE("deskew"), .WIDTH(6)) bit_deskew (.in(line_in), .code(deskew_code), .out(deskew_out));
  strobe_model strobe (.dqs_t(dqs_t), .dqs_c(dqs_c), .gate_en(gate_en), .dqs_delay(dqs_delay), .deskew(deskew),
                       .dqs_trim(dqs_trim), .offset_mv(offset_mv), .ck_e(ck_e), .ck_o(ck_o));

  initial begin
    line_in = 1'b0;
    line_code = '0;
    deskew_code = '0;
    dqs_t = 1'b0;
    dqs_c = 1'b0;
    gate_en = 1'b0;
    dqs_delay = '0;
    deskew = '0;
    dqs_trim = '0;
    offset_mv = 0.0;
    void'($value$plusargs("test=%s", test));
    if (test == "strobe_offset_nan") offset_mv = $sqrt(-1.0);
  end

  always @(posedge line_out or negedge line_out) line_changed = $realtime;
  always @(posedge deskew_out or negedge deskew_out) deskew_changed = $realtime;
  always @(posedge ck_e) even_edges.push_back($realtime);
  always @(posedge ck_o) if ($realtime > 0.0) odd_edges.push_back($realtime);

  function automatic bit near(real value, real expected, real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  // Each delay picks its own table by code
  task automatic run_tables();
    real start;
    int line_codes [4] = '{0, 1, 64, 127};
    int deskew_codes [4] = '{0, 1, 32, 63};
    check(dqs_delay_table[127] - deskew_table[63] > 5.0 || deskew_table[63] - dqs_delay_table[127] > 5.0,
          "the two test tables differ, so a swap shows");
    for (int choice = 0; choice < 4; choice++) begin
      line_code = 7'(line_codes[choice]);
      deskew_code = 6'(deskew_codes[choice]);
      #(1000.0);
      start = $realtime;
      line_in = !line_in;
      #(1000.0);
      $display("tb_strobe: line code %0d %.3f ps, deskew code %0d %.3f ps", line_codes[choice], line_changed - start,
               deskew_codes[choice], deskew_changed - start);
      check(near(line_changed - start, dqs_delay_table[line_codes[choice]], 0.002),
            $sformatf("line delay at code %0d", line_codes[choice]));
      check(near(deskew_changed - start, deskew_table[deskew_codes[choice]], 0.002),
            $sformatf("deskew delay at code %0d", deskew_codes[choice]));
    end
  endtask

  // Drive a read's strobe from the driver side
  task automatic strobe_burst(input real start, input int cycles);
    #(start - 3000.0 - $realtime);
    dqs_c = 1'b1;
    for (int edge_index = 0; edge_index < 2 * cycles; edge_index++) begin
      #(start + edge_index * UI_PS - $realtime);
      dqs_t = edge_index % 2 == 0;
      dqs_c = edge_index % 2 != 0;
    end
    #(3000.0);
    dqs_c = 1'b0;
  endtask

  // Rising and falling paths, with the duty error from the trim and the input offset
  task automatic run_duty();
    real start;
    real path;
    real duty;
    int trims [4] = '{0, 6, -6, 0};
    real offsets [4] = '{0.0, 0.0, 0.0, 4.0};
    dqs_delay = 7'd100;
    deskew = 6'd40;
    path = strobe_insertion_ps + dqs_delay_table[100] + deskew_table[40];
    for (int choice = 0; choice < 4; choice++) begin
      dqs_trim = trims[choice] < 0 ? 6'h20 | 6'(-trims[choice]) : 6'(trims[choice]);
      offset_mv = offsets[choice];
      even_edges.delete();
      odd_edges.delete();
      start = $realtime + 4000.0;
      gate_en = 1'b1;
      strobe_burst(start, 8);
      gate_en = 1'b0;
      #(2000.0);
      duty = strobe_duty_ps + dqs_trim_ps * trims[choice] + dqs_offset_ps * offsets[choice];
      $display("tb_strobe: trim %0d, offset %.1f mV: first even edge %.3f ps, first odd edge %.3f ps after the driver",
               trims[choice], offsets[choice], even_edges[0] - start, odd_edges[0] - start - UI_PS);
      check(even_edges.size() == 8 && odd_edges.size() == 8,
            $sformatf("%0d even and %0d odd edges from 8 cycles", even_edges.size(), odd_edges.size()));
      for (int cycle = 0; cycle < 8 && cycle < even_edges.size() && cycle < odd_edges.size(); cycle++) begin
        check(near(even_edges[cycle] - start - cycle * PERIOD, dqs_pad_rise_ps + path, 0.002),
              $sformatf("even edge %0d", cycle));
        check(near(odd_edges[cycle] - start - cycle * PERIOD - UI_PS, dqs_pad_fall_ps + path + duty, 0.002),
              $sformatf("odd edge %0d with trim %0d and offset %.1f mV", cycle, trims[choice], offsets[choice]));
      end
    end
  endtask

  // The gate passes whole pulses only
  task automatic run_gate();
    real start;
    real opening;
    start = $realtime + 4000.0;
    even_edges.delete();
    odd_edges.delete();
    fork
      strobe_burst(start, 8);
      begin
        // Open in the middle of the third high phase, close in the middle of the sixth
        opening = start + 2 * PERIOD + dqs_pad_rise_ps + 60.0;
        #(opening - $realtime);
        gate_en = 1'b1;
        #(start + 5 * PERIOD + dqs_pad_rise_ps + 60.0 - $realtime);
        gate_en = 1'b0;
      end
    join
    #(2000.0);
    $display("tb_strobe: gate passed %0d even and %0d odd edges", even_edges.size(), odd_edges.size());
    check(even_edges.size() == 3 && odd_edges.size() == 3, "cycles 4 to 6 pass whole");
    if (even_edges.size() > 0)
      check(near(even_edges[0] - start, 3 * PERIOD + dqs_pad_rise_ps + strobe_insertion_ps + dqs_delay_table[0]
                 + deskew_table[0], 0.002), "first passed edge is the fourth rising edge");
  endtask

  initial begin
    void'($value$plusargs("test=%s", test));
    #1;
    case (test)
      "strobe_tables": run_tables();
      "strobe_duty": run_duty();
      "strobe_gate": run_gate();
      "strobe_offset_nan": begin
        gate_en = 1'b1;
        strobe_burst($realtime + 4000.0, 4);
      end
      "strobe_code_unknown": begin
        #(100.0);
        line_code = 7'bz;
        #(100.0);
        line_in = 1'b1;
        #(1000.0);
      end
      default: ;
    endcase
    if (test.substr(0, 6) == "strobe_") finish_checks();
  end

endmodule
