// PRBS word functions

package prbs_pkg;

  typedef enum logic {
    PRBS7 = 1'b0,
    PRBS15 = 1'b1
  } polynomial_t;

  // Extend a bit history by one word
  // history[14] is the latest bit and word bit 0 the first new one, so a word goes out LSB first.
  function automatic logic [15:0] next_word(input logic [14:0] history, input logic select);
    logic [30:0] bits;
    bits = {16'b0, history};
    for (int i = 15; i < 31; i++) begin
      if (select == PRBS15) bits[i] = bits[i - 15] ^ bits[i - 14];
      else bits[i] = bits[i - 7] ^ bits[i - 6];
    end
    return bits[30:15];
  endfunction

  // Predict each bit of a received word from the bits received before it
  function automatic logic [15:0] predict_word(input logic [14:0] history, input logic [15:0] word,
                                               input logic select);
    logic [30:0] bits;
    logic [15:0] predicted;
    bits = {word, history};
    for (int i = 0; i < 16; i++) begin
      if (select == PRBS15) predicted[i] = bits[i] ^ bits[i + 1];
      else predicted[i] = bits[i + 8] ^ bits[i + 9];
    end
    return predicted;
  endfunction

  // Tell whether a history holds a live register state
  function automatic logic live_state(input logic [14:0] history, input logic select);
    if (select == PRBS15) return |history;
    return |history[14:8];
  endfunction

  // Count the ones in a word
  function automatic logic [4:0] ones(input logic [15:0] word);
    logic [4:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) count += {4'b0, word[i]};
    return count;
  endfunction

endpackage
