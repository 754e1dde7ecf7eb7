// Model parameters

`timescale 1ps/1fs

package model_params;

  localparam real UI_PS = 125.0;
  localparam int SAMPLES_PER_UI = 32;
  localparam int RESPONSE_UI = 24;
  localparam int RESPONSE_SAMPLES = SAMPLES_PER_UI * RESPONSE_UI;
  localparam real SAMPLE_PS = UI_PS / SAMPLES_PER_UI;
  localparam int NAMES = 27;

  real vref;
  real level_low;
  real level_high;
  real step_rise [RESPONSE_SAMPLES];
  real step_fall [RESPONSE_SAMPLES];
  real xtalk_rise [RESPONSE_SAMPLES];
  real xtalk_fall [RESPONSE_SAMPLES];
  real dqs_pad_rise_ps;
  real dqs_pad_fall_ps;
  real summer_gain;
  real summer_limit;
  real summer_tau_ps;
  real summer_cm;
  real tap1_lsb;
  real tap_lsb;
  real trim_lsb;
  real error_lsb;
  real slicer_sensitivity;
  real slicer_aperture_ps;
  real slicer_delay_ps;
  real flop_delay_ps;
  real strobe_insertion_ps;
  real strobe_duty_ps;
  real dqs_trim_ps;
  real dqs_offset_ps;
  real dqs_delay_table [128];
  real deskew_table [64];

  bit loaded;
  string source;

  // Pauses of the sample clock
  // While every lane is idle, the sample clock may stop. A block that still needs samples raises
  // busy_until, and anything that needs samples again after a pause calls wake.
  bit pause_enabled;
  bit paused;
  longint sample_index;
  longint samples_produced;
  longint busy_until;
  longint resumed_at = -1;
  longint wakes;
  longint wakes_at_pause;
  longint woken_fs;

  // First sample at or after a time, the first one that a paused clock will still produce
  function automatic longint sample_at_or_after(real time_ps);
    return longint'($ceil(time_ps / SAMPLE_PS));
  endfunction

  function automatic void need_samples(longint last_index);
    if (last_index > busy_until) busy_until = last_index;
  endfunction

  function automatic void wake(real time_ps);
    need_samples(sample_at_or_after(time_ps) + 1);
    if (paused && wakes == wakes_at_pause) woken_fs = longint'(time_ps * 1000.0);
    wakes++;
  endfunction

  // Blocks stepped by the sample clock
  // The rising edge of a sample comes first for every block, then the falling edge. A block
  // registers once and is stepped at every sample the clock produces. Blocks that share nothing
  // within a sample may also be stepped through a run of whole samples one block at a time.
  virtual class sampled_block;
    pure virtual function void rise(longint index);
    pure virtual function void fall(longint index);

    virtual function void run(longint first, longint last);
      for (longint index = first; index <= last; index++) begin
        rise(index);
        fall(index);
      end
    endfunction
  endclass

  sampled_block blocks [$];

  // Longest run of samples that a lane passes from block to block in one go
  localparam int RUN = 64;

  function automatic void register(sampled_block block);
    blocks.push_back(block);
  endfunction

  // Edges of the sample clock
  // The clock keeps the instant of its next edge in femtoseconds and steps the blocks up to the
  // present whenever one of them is about to be used, rather than waking the simulator twice a
  // sample. The instants are rounded exactly as a clock that waits for each edge would round its
  // delays, so every sample sees the same edges, codes and decisions either way.
  bit clock_started;
  longint clock_edge_fs;
  bit clock_rises;
  longint clock_sample;
  // Blocks that run on the tick itself, outside a lane, need every edge of it
  int tick_users;

  function automatic longint now_fs();
    real now_ps;
    now_ps = $realtime;
    return longint'(now_ps * 1000.0);
  endfunction

  // Delay in femtoseconds from one instant to a time in picoseconds, rounded as the simulator rounds #delays
  function automatic longint delay_fs(real time_ps, longint from_fs);
    return longint'(1000.0 * (time_ps - real'(from_fs) / 1000.0));
  endfunction

  function automatic void start_clock();
    clock_started = 1'b1;
    clock_sample = 1;
    clock_rises = 1'b1;
    clock_edge_fs = delay_fs(clock_sample * SAMPLE_PS, 0);
  endfunction

  // Resume at the first sample at or after the first wake
  function automatic void resume();
    real woken_ps;
    woken_ps = real'(woken_fs) / 1000.0;
    paused = 1'b0;
    clock_sample = sample_at_or_after(woken_ps);
    resumed_at = clock_sample;
    clock_rises = 1'b1;
    clock_edge_fs = woken_fs;
    if (clock_sample * SAMPLE_PS > woken_ps) clock_edge_fs += delay_fs(clock_sample * SAMPLE_PS, woken_fs);
  endfunction

  // Step every block through the clock edges up to the present
  // A wake resumes the clock once the time step of the wake is over, as a paused clock that
  // waits for it would, so the blocks woken together in one step all still see it paused.
  function automatic void advance();
    longint now;
    longint first;
    longint fall_fs;
    if (!clock_started) return;
    now = now_fs();
    if (paused && wakes != wakes_at_pause && now > woken_fs) resume();
    while (!paused && clock_edge_fs <= now) begin
      // Whole samples that no pause can cut short, one block at a time, since the lanes share nothing
      if (clock_rises) begin
        first = clock_sample;
        while (clock_edge_fs <= now && (!pause_enabled || busy_until >= clock_sample)) begin
          fall_fs = clock_edge_fs + delay_fs(clock_sample * SAMPLE_PS + SAMPLE_PS / 2.0, clock_edge_fs);
          if (fall_fs > now) break;
          clock_sample++;
          clock_edge_fs = fall_fs + delay_fs(clock_sample * SAMPLE_PS, fall_fs);
        end
        if (clock_sample > first) begin
          foreach (blocks[block]) blocks[block].run(first, clock_sample - 1);
          sample_index = clock_sample - 1;
          samples_produced += clock_sample - first;
          continue;
        end
      end

      // One edge at a time otherwise
      if (clock_rises) begin
        // Pause while no block needs this sample
        if (pause_enabled && busy_until < clock_sample) begin
          paused = 1'b1;
          wakes_at_pause = wakes;
          break;
        end
        sample_index = clock_sample;
        samples_produced++;
        foreach (blocks[block]) blocks[block].rise(clock_sample);
        clock_edge_fs += delay_fs(clock_sample * SAMPLE_PS + SAMPLE_PS / 2.0, clock_edge_fs);
        clock_rises = 1'b0;
      end else begin
        foreach (blocks[block]) blocks[block].fall(clock_sample);
        clock_sample++;
        clock_edge_fs += delay_fs(clock_sample * SAMPLE_PS, clock_edge_fs);
        clock_rises = 1'b1;
      end
    end
  endfunction

  // Instant of the rising edge of a coming sample, in femtoseconds, for a clock that does not pause before it
  function automatic longint rise_fs(longint index);
    longint at_fs;
    longint at_index;
    bit rises;
    real woken_ps;
    at_fs = clock_edge_fs;
    at_index = clock_sample;
    rises = clock_rises;
    if (paused) begin
      woken_ps = real'(woken_fs) / 1000.0;
      at_index = sample_at_or_after(woken_ps);
      rises = 1'b1;
      at_fs = woken_fs;
      if (at_index * SAMPLE_PS > woken_ps) at_fs += delay_fs(at_index * SAMPLE_PS, woken_fs);
    end
    while (!(rises && at_index == index)) begin
      if (at_index > index) $fatal(1, "sample clock: sample %0d lies in the past", index);
      if (rises) begin
        at_fs += delay_fs(at_index * SAMPLE_PS + SAMPLE_PS / 2.0, at_fs);
        rises = 1'b0;
      end else begin
        at_index++;
        at_fs += delay_fs(at_index * SAMPLE_PS, at_fs);
        rises = 1'b1;
      end
    end
    return at_fs;
  endfunction

  // A block may skip from its last sample to the first one after a pause, but never otherwise
  function automatic bit follows(longint index, longint last_index);
    return index == last_index + 1 || (index == resumed_at && index > last_index);
  endfunction

  // Codes and reals
  // Test the bits, because a comparison of a value with itself can be folded away
  function automatic bit is_nan(real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
  endfunction

  function automatic bit is_finite(real value);
    return !is_nan(value) && value < 1.0e30 && value > -1.0e30;
  endfunction

  function automatic int sign_magnitude(logic [7:0] code, int width);
    int magnitude;
    magnitude = 0;
    for (int bit_index = 0; bit_index < width - 1; bit_index++)
      if (code[bit_index]) magnitude += 1 << bit_index;
    return code[width - 1] ? -magnitude : magnitude;
  endfunction

  // Look up a parameter name
  function automatic int name_index(string name);
    case (name)
      "vref": return 0;
      "level_low": return 1;
      "level_high": return 2;
      "step_rise": return 3;
      "step_fall": return 4;
      "xtalk_rise": return 5;
      "xtalk_fall": return 6;
      "dqs_pad_rise_ps": return 7;
      "dqs_pad_fall_ps": return 8;
      "summer_gain": return 9;
      "summer_limit": return 10;
      "summer_tau_ps": return 11;
      "summer_cm": return 12;
      "tap1_lsb": return 13;
      "tap_lsb": return 14;
      "trim_lsb": return 15;
      "error_lsb": return 16;
      "slicer_sensitivity": return 17;
      "slicer_aperture_ps": return 18;
      "slicer_delay_ps": return 19;
      "flop_delay_ps": return 20;
      "strobe_insertion_ps": return 21;
      "strobe_duty_ps": return 22;
      "dqs_trim_ps": return 23;
      "dqs_offset_ps": return 24;
      "dqs_delay_table": return 25;
      "deskew_table": return 26;
      default: return -1;
    endcase
  endfunction

  function automatic string index_name(int index);
    /* verilator no_inline_task */
    string names [NAMES];
    names = '{"vref", "level_low", "level_high", "step_rise", "step_fall", "xtalk_rise", "xtalk_fall",
              "dqs_pad_rise_ps", "dqs_pad_fall_ps", "summer_gain", "summer_limit", "summer_tau_ps",
              "summer_cm", "tap1_lsb", "tap_lsb", "trim_lsb", "error_lsb", "slicer_sensitivity",
              "slicer_aperture_ps", "slicer_delay_ps", "flop_delay_ps", "strobe_insertion_ps",
              "strobe_duty_ps", "dqs_trim_ps", "dqs_offset_ps", "dqs_delay_table", "deskew_table"};
    return names[index];
  endfunction

  function automatic int table_length(int index);
    case (index)
      3, 4, 5, 6: return RESPONSE_SAMPLES;
      25: return 128;
      26: return 64;
      default: return 0;
    endcase
  endfunction

  // Split a line at white space
  function automatic int split(string line, ref string words [$]);
    /* verilator no_inline_task */
    int first;
    words.delete();
    first = -1;
    for (int position = 0; position <= line.len(); position++) begin
      if (position == line.len() || line.getc(position) inside {8'h20, 8'h09, 8'h0a, 8'h0d}) begin
        if (first >= 0) words.push_back(line.substr(first, position - 1));
        first = -1;
      end else if (first < 0) begin
        first = position;
      end
    end
    return words.size();
  endfunction

  // Decimal number with an optional exponent, and nothing else
  function automatic bit is_number_text(string word);
    int position;
    int digits;
    position = 0;
    digits = 0;
    if (position < word.len() && word.getc(position) inside {"+", "-"}) position++;
    while (position < word.len() && word.getc(position) inside {["0":"9"]}) begin
      position++;
      digits++;
    end
    if (position < word.len() && word.getc(position) == ".") position++;
    while (position < word.len() && word.getc(position) inside {["0":"9"]}) begin
      position++;
      digits++;
    end
    if (digits == 0) return 1'b0;
    if (position < word.len() && word.getc(position) inside {"e", "E"}) begin
      position++;
      digits = 0;
      if (position < word.len() && word.getc(position) inside {"+", "-"}) position++;
      while (position < word.len() && word.getc(position) inside {["0":"9"]}) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == word.len();
  endfunction

  function automatic real number(string path, string word, int line_number);
    real value;
    if (!is_number_text(word) || $sscanf(word, "%f", value) != 1 || !is_finite(value))
      $fatal(1, "model parameters: %s line %0d: '%s' is not a number", path, line_number, word);
    return value;
  endfunction

  function automatic void require(string path, bit condition, string message);
    if (!condition) $fatal(1, "model parameters: %s: %s", path, message);
  endfunction

  // Read and check the whole file
  // This touches nothing outside its arguments, so the simulator keeps one copy of it however
  // many blocks load the parameters.
  function automatic void parse(input string path, output real scalar [NAMES],
                                output real response [4][RESPONSE_SAMPLES], output real delays [128],
                                output real skews [64]);
    /* verilator no_inline_task */
    int file;
    int line_number;
    int index;
    int count;
    real value;
    string line;
    string words [$];
    bit seen [NAMES];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (split(line, words) == 0) continue;
      if (words[0].getc(0) == 8'h23) continue;
      index = name_index(words[0]);
      if (index < 0)
        $fatal(1, "model parameters: %s line %0d: unknown name '%s'", path, line_number, words[0]);
      if (seen[index])
        $fatal(1, "model parameters: %s line %0d: '%s' is repeated", path, line_number, words[0]);
      seen[index] = 1'b1;

      // Take a scalar
      if (table_length(index) == 0) begin
        if (words.size() != 2)
          $fatal(1, "model parameters: %s line %0d: '%s' takes one value, found %0d words", path,
                 line_number, words[0], words.size() - 1);
        scalar[index] = number(path, words[1], line_number);
        continue;
      end

      // Take a table
      if (words.size() < 2)
        $fatal(1, "model parameters: %s line %0d: '%s' has no count", path, line_number, words[0]);
      count = $rtoi(number(path, words[1], line_number));
      if (count != table_length(index))
        $fatal(1, "model parameters: %s line %0d: '%s' needs %0d values, its count says %0d", path,
               line_number, words[0], table_length(index), count);
      if (words.size() != count + 2)
        $fatal(1, "model parameters: %s line %0d: '%s' has %0d values for a count of %0d", path,
               line_number, words[0], words.size() - 2, count);
      for (int position = 0; position < count; position++) begin
        value = number(path, words[position + 2], line_number);
        if (index >= 3 && index <= 6) response[index - 3][position] = value;
        else if (index == 25) delays[position] = value;
        else skews[position] = value;
      end
    end
    $fclose(file);

    for (int name = 0; name < NAMES; name++)
      if (!seen[name]) $fatal(1, "model parameters: %s: '%s' is missing", path, index_name(name));

    // Check values that would break the equations
    require(path, scalar[9] > 0.0, "summer_gain must be positive");
    require(path, scalar[10] > 0.0, "summer_limit must be positive");
    require(path, scalar[11] > 0.0, "summer_tau_ps must be positive");
    require(path, scalar[13] >= 0.0 && scalar[14] >= 0.0 && scalar[15] >= 0.0 && scalar[16] >= 0.0,
            "a DAC weight is negative");
    require(path, scalar[17] >= 0.0, "slicer_sensitivity is negative");
    require(path, scalar[18] >= 0.0 && scalar[18] <= 8.0 * SAMPLE_PS,
            "slicer_aperture_ps must lie between 0 and 8 samples");
    // The slicer decides on the sample after its clock edge, two samples late at most.
    require(path, scalar[19] > 2.0 * SAMPLE_PS, "slicer_delay_ps must exceed two samples");
    require(path, scalar[20] > 0.0 && scalar[20] < UI_PS, "flop_delay_ps must lie inside one UI");
    require(path, scalar[21] > 0.0 && scalar[7] > 0.0 && scalar[8] > 0.0, "strobe delays must be positive");
    require(path, scalar[22] > -scalar[21], "strobe_duty_ps cancels the insertion delay");
    require(path, delays[0] == 0.0 && skews[0] == 0.0, "a delay table does not start at 0 ps");
    for (int code = 1; code < 128; code++)
      require(path, delays[code] >= 0.0, "dqs_delay_table holds a negative delay");
    for (int code = 1; code < 64; code++)
      require(path, skews[code] >= 0.0, "deskew_table holds a negative delay");
  endfunction

  // Load the file named by +params once
  function automatic void load();
    real scalar [NAMES];
    real response [4][RESPONSE_SAMPLES];
    if (loaded) return;
    loaded = 1'b1;
    if (!$value$plusargs("params=%s", source)) $fatal(1, "model parameters: no +params=PATH given");
    parse(source, scalar, response, dqs_delay_table, deskew_table);
    vref = scalar[0];
    level_low = scalar[1];
    level_high = scalar[2];
    step_rise = response[0];
    step_fall = response[1];
    xtalk_rise = response[2];
    xtalk_fall = response[3];
    dqs_pad_rise_ps = scalar[7];
    dqs_pad_fall_ps = scalar[8];
    summer_gain = scalar[9];
    summer_limit = scalar[10];
    summer_tau_ps = scalar[11];
    summer_cm = scalar[12];
    tap1_lsb = scalar[13];
    tap_lsb = scalar[14];
    trim_lsb = scalar[15];
    error_lsb = scalar[16];
    slicer_sensitivity = scalar[17];
    slicer_aperture_ps = scalar[18];
    slicer_delay_ps = scalar[19];
    flop_delay_ps = scalar[20];
    strobe_insertion_ps = scalar[21];
    strobe_duty_ps = scalar[22];
    dqs_trim_ps = scalar[23];
    dqs_offset_ps = scalar[24];
  endfunction

endpackage
