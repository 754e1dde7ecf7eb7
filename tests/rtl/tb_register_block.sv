// Register block testbench

`timescale 1ps / 1ps

module tb_register_block;

  localparam int LANES = 8;

  logic                       clk = 1'b0;
  logic                       reset = 1'b1;
  logic [7:0]                 address = '0;
  logic [31:0]                write_data = '0;
  logic                       write_enable = 1'b0;
  logic [31:0]                read_data;
  logic [7:0]                 update_address = '0;
  logic [31:0]                update_data = '0;
  logic                       update_enable = 1'b0;
  logic                       busy = 1'b0;
  logic                       done = 1'b0;
  logic                       fail = 1'b0;
  logic [3:0]                 cause = '0;
  logic                       timeout = 1'b0;
  logic                       reading = 1'b0;
  logic [LANES-1:0]           locked = '0;
  logic [LANES-1:0]           overflow = '0;
  logic [LANES-1:0][31:0]     errors = '0;
  logic [LANES-1:0][31:0]     checked_words = '0;
  logic [31:0]                reads_issued = '0;
  logic                       start;
  logic                       clear;
  logic                       read_start;
  logic                       select;
  logic                       code_override;
  logic                       gate_only;
  logic [7:0]                 host_words;
  logic [1:0]                 host_pattern;
  logic [15:0]                host_count;
  logic [6:0]                 dqs_delay;
  logic [5:0]                 dqs_trim;
  logic [7:0]                 read_latency;
  logic [7:0]                 gate_open;
  logic [7:0]                 gate_close;
  logic [LANES-1:0][7:0]      trim_even;
  logic [LANES-1:0][7:0]      trim_odd;
  logic [LANES-1:0][7:0]      error_threshold;
  logic [LANES-1:0][3:0][5:0] taps;
  logic [LANES-1:0][5:0]      deskew;
  logic [LANES-1:0][3:0]      slip;
  logic [LANES-1:0]           first_word;
  logic [6:0][11:0]           line_weights;
  logic [5:0][11:0]           deskew_weights;

  register_block #(.LANES(LANES)) dut (.*);

  always #1000 clk = ~clk;

  `include "checks.svh"

  always @(posedge clk) begin
    if (!reset) begin
      check((^{read_data, start, clear, read_start, select, code_override, gate_only, host_words, host_pattern, host_count,
                dqs_delay, dqs_trim, read_latency, gate_open, gate_close, trim_even, trim_odd, error_threshold, taps,
                deskew, slip, first_word, line_weights, deskew_weights}) !== 1'bx,
            "output unknown after reset");
    end
  end

  // Register map: address, implemented bits, writable
  localparam int REGISTERS = 13 + 5 * LANES;

  logic [7:0]  map_address [REGISTERS];
  logic [31:0] map_bits [REGISTERS];
  bit          map_writable [REGISTERS];
  logic [31:0] model [256];

  int registers_added = 0;

  task automatic add(input logic [7:0] where, input logic [31:0] bits, input bit writable);
    map_address[registers_added] = where;
    map_bits[registers_added] = bits;
    map_writable[registers_added] = writable;
    registers_added++;
  endtask

  task automatic host_write(input logic [7:0] where, input logic [31:0] value);
    @(negedge clk);
    address = where;
    write_data = value;
    write_enable = 1'b1;
    @(negedge clk) write_enable = 1'b0;
  endtask

  task automatic host_read(input logic [7:0] where, output logic [31:0] value);
    @(negedge clk) address = where;
    @(negedge clk) value = read_data;
  endtask

  // Codes as the register images say
  task automatic check_outputs();
    check(select == model[8'h00][4] && code_override == model[8'h00][5] && gate_only == model[8'h00][6],
          "control outputs");
    check(dqs_delay == model[8'h02][6:0] && dqs_trim == model[8'h02][13:8], "strobe codes");
    check(read_latency == model[8'h03][7:0] && gate_open == model[8'h03][15:8] && gate_close == model[8'h03][23:16],
          "read timing codes");
    check(host_words == model[8'h04][7:0] && host_pattern == model[8'h04][9:8] && host_count == model[8'h04][31:16],
          "read command");
    for (int lane = 0; lane < LANES; lane++) begin
      logic [7:0] base;
      logic [23:0] lane_taps;
      base = 8'(8'h10 + 4 * lane);
      check(trim_even[lane] == model[base][7:0] && trim_odd[lane] == model[base][15:8]
            && error_threshold[lane] == model[base][23:16], $sformatf("lane %0d trims", lane));
      lane_taps = taps[lane];
      for (int tap = 0; tap < 4; tap++)
        check(lane_taps[6 * tap +: 6] == model[base + 1][8 * tap +: 6], $sformatf("lane %0d tap %0d", lane, tap + 1));
      check(deskew[lane] == model[base + 2][5:0] && slip[lane] == model[base + 2][11:8]
            && first_word[lane] == model[base + 2][12], $sformatf("lane %0d deskew, slip and first word", lane));
    end
    for (int index = 0; index < 7; index++)
      check(line_weights[index] == model[8'h08 + index / 2][16 * (index % 2) +: 12],
            $sformatf("line weight of bit %0d", index));
    for (int index = 0; index < 6; index++)
      check(deskew_weights[index] == model[8'h0C + index / 2][16 * (index % 2) +: 12],
            $sformatf("deskew weight of bit %0d", index));
  endtask

  initial begin
    logic [31:0] value;
    logic [31:0] status;

    add(8'h00, 32'h0000_0070, 1'b1);
    add(8'h01, 32'h01FF_FFFF, 1'b0);
    add(8'h02, 32'h0000_3F7F, 1'b1);
    add(8'h03, 32'h00FF_FFFF, 1'b1);
    add(8'h04, 32'hFFFF_03FF, 1'b1);
    add(8'h05, 32'hFFFF_FFFF, 1'b0);
    for (int where = 8'h08; where < 8'h0F; where++) add(8'(where), where == 8'h0B ? 32'h0000_0FFF : 32'h0FFF_0FFF, 1'b1);
    for (int lane = 0; lane < LANES; lane++) begin
      add(8'(8'h10 + 4 * lane), 32'h00FF_FFFF, 1'b1);
      add(8'(8'h11 + 4 * lane), 32'h3F3F_3F3F, 1'b1);
      add(8'(8'h12 + 4 * lane), 32'h0000_1F3F, 1'b1);
      add(8'(8'h13 + 4 * lane), 32'hFFFF_FFFF, 1'b0);
      add(8'(8'h30 + lane), 32'hFFFF_FFFF, 1'b0);
    end
    for (int i = 0; i < 256; i++) model[i] = '0;

    repeat (4) @(posedge clk);
    @(negedge clk) reset = 1'b0;

    // Every register reads zero after reset
    for (int i = 0; i < REGISTERS; i++) begin
      host_read(map_address[i], value);
      check(value == 0, $sformatf("register %h is %h after reset", map_address[i], value));
    end
    $display("%0d registers read zero after reset", REGISTERS);

    // Write every register with random values, then read them all back
    for (int round = 0; round < 20; round++) begin
      for (int i = 0; i < REGISTERS; i++) begin
        value = $urandom;
        host_write(map_address[i], value);
        if (map_writable[i]) model[map_address[i]] = value & map_bits[i];
      end
      for (int i = 0; i < REGISTERS; i++) begin
        if (!map_writable[i]) continue;
        host_read(map_address[i], value);
        check(value == model[map_address[i]],
              $sformatf("register %h reads %h, wrote %h", map_address[i], value, model[map_address[i]]));
      end
      check_outputs();
    end
    $display("20 rounds of writes to %0d registers read back", REGISTERS);

    // Unmapped addresses read zero and ignore writes
    for (int where = 0; where < 256; where++) begin
      bit mapped;
      mapped = 0;
      for (int i = 0; i < REGISTERS; i++) if (map_address[i] == 8'(where)) mapped = 1;
      if (mapped) continue;
      host_write(8'(where), 32'hFFFF_FFFF);
      host_read(8'(where), value);
      check(value == 0, $sformatf("unmapped %h reads %h", where, value));
    end
    check_outputs();
    $display("unmapped addresses read zero");

    // Status and counters
    busy = 1'b1;
    fail = 1'b1;
    cause = 4'hA;
    timeout = 1'b1;
    reading = 1'b1;
    locked = 8'h5C;
    overflow = 8'h81;
    reads_issued = 32'hC0DE_0123;
    for (int lane = 0; lane < LANES; lane++) errors[lane] = $urandom;
    for (int lane = 0; lane < LANES; lane++) checked_words[lane] = $urandom;
    host_read(8'h01, status);
    check(status == 32'h0181_5CAD, $sformatf("status reads %h", status));
    host_read(8'h05, value);
    check(value == reads_issued, $sformatf("read count reads %h", value));
    for (int lane = 0; lane < LANES; lane++) begin
      host_read(8'(8'h13 + 4 * lane), value);
      check(value == errors[lane], $sformatf("lane %0d error counter reads %h", lane, value));
      host_read(8'(8'h30 + lane), value);
      check(value == checked_words[lane], $sformatf("lane %0d word counter reads %h", lane, value));
    end
    $display("status and error counters read back");

    // Start and clear are single-cycle pulses that read zero
    @(negedge clk);
    address = 8'h00;
    write_data = 32'h0000_0013;
    write_enable = 1'b1;
    @(negedge clk) write_enable = 1'b0;
    check(start && clear && !read_start && select, "start and clear pulse");
    @(negedge clk);
    check(!start && !clear && select, "start and clear last one cycle");
    @(negedge clk);
    write_data = 32'h0000_0014;
    write_enable = 1'b1;
    @(negedge clk) write_enable = 1'b0;
    check(read_start && !start && !clear, "read pulses");
    @(negedge clk);
    check(!read_start, "read lasts one cycle");
    host_read(8'h00, value);
    check(value == 32'h0000_0010, $sformatf("control reads %h", value));
    model[8'h00] = 32'h0000_0010;

    // A training update in the same cycle as a host write wins
    @(negedge clk);
    address = 8'h15;
    write_data = 32'h0102_0304;
    write_enable = 1'b1;
    update_address = 8'h15;
    update_data = 32'h2A2B_2C2D;
    update_enable = 1'b1;
    @(negedge clk);
    write_enable = 1'b0;
    update_enable = 1'b0;
    model[8'h15] = 32'h2A2B_2C2D & 32'h3F3F_3F3F;
    host_read(8'h15, value);
    check(value == model[8'h15], $sformatf("update wins, reads %h", value));

    // Both ports write different registers in one cycle
    @(negedge clk);
    address = 8'h02;
    write_data = 32'h0000_2A55;
    write_enable = 1'b1;
    update_address = 8'h2E;
    update_data = 32'h0000_0A21;
    update_enable = 1'b1;
    @(negedge clk);
    write_enable = 1'b0;
    update_enable = 1'b0;
    model[8'h02] = 32'h0000_2A55;
    model[8'h2E] = 32'h0000_0A21;
    check_outputs();
    check(slip[7] == 4'hA && deskew[7] == 6'h21, "update port sets lane 7");
    $display("training port checked");

    finish_checks();
  end

endmodule
