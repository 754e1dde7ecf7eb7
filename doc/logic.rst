Training logic
==============

The training logic of the byte is SystemVerilog in ``rtl/`` and runs on the 500 MHz controller clock ``clk``. Every DQ bit delivers 16-bit words, and bit 0 of every word is the earliest bit on the wire. The gearbox is the only part that sees the 2 GHz nibble clock. The top is ``byte_training``, which holds the register block, the read-training sequencer, the gate timer and one gearbox for each DQ bit. The sequencer holds a lane monitor for each bit, with that bit's PRBS checkers and sign-sign LMS, and one PRBS generator. The logic is verified by the unit testbenches in ``tests/rtl/``, by the closed-loop testbench ``logic``, which trains eight lanes of the real-number model, and by the one-lane LMS bench ``lms`` (see the last two sections).

Every module is synthesisable, has no latch and no initial block, and is clean under ``verilator --lint-only -Wall`` (``make lint``). Every weight code is sign and magnitude with the sign in the top bit of its field, as in the slice.

Reset
-----

``reset`` is active high and synchronous to ``clk``. If your reset comes from outside the clock domain, pass it through ``reset_sync`` first. ``reset_sync`` asserts its output at once and releases it on the second rising edge of its own clock.

The gearbox resets its ``nib_clk`` side from a flop of ``reset`` through its own ``reset_sync``. The slice only runs ``nib_clk`` during a read, so the write side leaves reset on the second ``nib_clk`` edge of the first read after reset, and the first two nibbles of that read are lost. They fall in the toggling preamble, which carries zeros.

Byte top
--------

``byte_training`` connects the slice of eight DQ bits, the bench DRAM and a host. The host programs the read latency and starts training through the register block. While the sequencer trains, the slice takes every code from the sequencer. When training ends, with done or with fail, the sequencer writes every code into the registers through the update port and then drops ``busy``, so the slice sees no change of code at the hand-over. From then on the slice takes its codes from the registers, where you can read them and change them.

When ``code_override`` is set, a start ends at once with ``done`` and the sequencer issues no read, so the codes that you wrote stay in force. Use it to load the codes of an earlier training. When ``gate_only`` is set, a start runs the gate step and then word alignment, with the slice on the codes in the registers, and stores the new gate, slip and first word with the codes of the last training. Use it when the read latency of the DRAM has moved, since a moved burst also moves the word boundary. The strobe path's delay follows temperature and supply, and nothing tracks it, so the codes of a training hold only near the temperature and supply at which it ran. Start a full training again after either has moved. A gate-only start does not recentre the strobe. The gearboxes' slips are held at zero during its gate step, because that step counts whole bursts from their first bit. A gate-only run that fails leaves every register as it was.

.. list-table::
   :header-rows: 1
   :widths: 26 8 16 50

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk``, ``reset``
     - in
     - 1
     - Controller clock and its synchronous reset, active high
   * - ``address``, ``write_data``, ``write_enable``, ``read_data``
     - in, out
     - 8, 32, 1, 32
     - Host port of the register block
   * - ``read_request``
     - out
     - 1
     - A read of the bench DRAM, high for one cycle
   * - ``read_pattern``
     - out
     - 2
     - 0 PRBS7, 1 PRBS15, 2 runs of 32 ones and 32 zeros, 3 zeros
   * - ``read_words``
     - out
     - 8
     - Data words of the read, 1 to 255
   * - ``dqs_delay``
     - out
     - 7
     - DQS delay line code
   * - ``dqs_trim``
     - out
     - 6
     - DQS receiver duty trim, sign and magnitude
   * - ``gate_en``
     - out
     - 1
     - Preamble gate, on a 1 ns grid
   * - ``trim_even``, ``trim_odd``, ``error_threshold``
     - out
     - 8 per bit
     - Trim of each summer and threshold of the error slicer, sign and magnitude
   * - ``taps``
     - out
     - 4 x 6 per bit
     - Taps one to four, shared by both summers, sign and magnitude
   * - ``deskew``
     - out
     - 6 per bit
     - Deskew of each bit's sampling clock
   * - ``nib_clk``, ``nibble``, ``error``
     - in
     - 1, 4, 2 per bit
     - Slice outputs, as at the gearbox
   * - ``busy``, ``done``, ``fail``, ``cause``
     - out
     - 1, 1, 1, 4
     - Training status. ``done`` and ``fail`` hold until the next start

Host reads
~~~~~~~~~~

Once training has ended you can run reads of your own. Write ``READ_COMMAND`` and then set ``read`` in ``CONTROL``. The sequencer issues ``count`` reads of ``words`` data words with the pattern that you chose, ``words`` + 5 cycles apart and never more than eight at a time inside the gate timer. The checkers take the aligned data words of every read (``slip`` and ``first_word`` of each bit) and run on across reads, because the bench DRAM continues its PRBS from read to read. Set ``select`` to the polynomial of the reads and pulse ``clear`` before the first one. ``clear`` zeroes ``LANE_ERRORS`` and ``LANE_WORDS`` and restarts every checker, so that a checker can only be locked on words of your own reads. ``LANE_ERRORS`` and ``LANE_WORDS`` then give the wrong bits and the judged words of each bit, and ``reading`` in ``STATUS`` is set until the last gate has closed.

A checker hunts on the first four words after the clear and judges every word after them. The first of those words is predicted from the last word that the checker took before the clear. When your reads continue the sequence of that word, as they do after training or after reads of the same pattern with no other read in between, R reads of N words give ``LANE_WORDS`` = RN - 4. When the prediction fails, the checker locks one word later and ``LANE_WORDS`` reads RN - 5. Count a bit as good only when it is locked, has no error and judged the words that your reads delivered. A bit that delivers no word stays unlocked with both counters at zero.

Read training
-------------

A start runs the steps below in this order, because the eye is closed until the taps are on. Each step counts its own cycles and ends training with its own cause code when it runs out of time, and the ``timeout`` bit of ``STATUS`` then tells a time-out from a failed decision. The time-outs allow ``READ_CYCLES`` (1024) cycles for each read of the step, which covers the longest read latency and gate steps that the registers can hold. Training ends with ``done`` and cause 0, or with ``fail`` and the cause of the step that failed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 34 10 8

   * - Step
     - Name
     - Reads
     - Result
     - Time-out (cycles)
     - Cause
   * - 1
     - Gate
     - One read of zeros with the gate wide open, then one read of 4 words for each open step from 0 up to 31
     - Opens one step before the latest step at which every bit delivers the whole burst, and closes three steps after that
     - 34816
     - 1
   * - 2
     - Level trim of the data slicers
     - Long runs, 8 words, one read for each trim code from -127 up
     - ``trim_even`` and ``trim_odd`` of every bit by the midway rule
     - 262144
     - 2
   * - 3
     - Zero of the error slicer
     - Long runs, 8 words, one read for each threshold code from -127 up
     - The starting ``error_threshold`` of every bit by the same rule
     - 262144
     - 3
   * - 4
     - Coarse strobe
     - PRBS7, 16 words, ``dqs_delay`` from 0 to 127 in steps of 4
     - ``dqs_delay`` at the centre of the widest window in which both phases of every bit are clean
     - 33792
     - 4
   * - 5
     - LMS
     - PRBS7, 32 words, 96 reads
     - Taps and ``error_threshold`` of every bit. Tap one at full scale on any bit fails with cause 6
     - 99328
     - 5, 6
   * - 6
     - Word alignment
     - Long runs, 4 words, twice or more, then PRBS7, 16 words
     - ``slip`` and ``first_word`` of every bit, confirmed against the generator
     - 9216
     - 7
   * - 7
     - Fine strobe, duty trim and deskew
     - PRBS7, 16 words, three sweeps of ``dqs_delay`` from 0 to 127
     - ``dqs_trim``, ``dqs_delay`` and ``deskew`` of every bit
     - 401408
     - 8
   * - 8
     - Word alignment again, when a bit's strobe moved by more than half a UI
     - As step 6
     - As step 6, for the new strobe timing
     - 9216
     - 7
   * - 9
     - Vertical centring
     - PRBS7, 16 words, trim from -127 to 127 in steps of 2, even then odd
     - ``trim_even`` and ``trim_odd`` at the centre of each slicer's eye
     - 264192
     - 9
   * - 10
     - Final count
     - PRBS7, 64 words, 4 reads on aligned words
     - Done when every bit's checker stayed locked and found no error in at least 248 words
     - 5120
     - 10

Reads
~~~~~

The sequencer issues one read at a time and changes codes only between reads. A read has ended once the gate has closed and no bit has delivered a word for 16 cycles, which is longer than the gearbox takes to flush. The first decision after a change of code therefore comes at least the read latency and the 3 ns static preamble after it.

Before word alignment, and in every sweep, the sequencer reads raw words. ``slip`` is zero and the checkers take words 2 to N - 1 of a read of N data words, which lie inside the data for any data start within the first 32 bits of the stream, and every checker is restarted at each read. In steps 6, 8 and 10 it reads aligned words, as the host reads do.

Each slicer's decisions alone form the same PRBS as the data, shifted, because taking every second bit of a maximal-length sequence gives the sequence again. Each lane monitor therefore has a checker for the even decisions and one for the odd decisions besides the checker on whole words. A phase passes a read when its checker has locked and then judged at least (N - 2)/2 - 4 words of 16 decisions (3 for N = 16) with no error. A phase that is wrong cannot spoil the judgement of the other phase through its checker, only through the taps.

Gate
~~~~

The gate times are counted from the rising ``clk`` edge that requests the read plus ``read_latency`` cycles. The gate opens ``gate_open`` ns after that point and closes ``gate_close`` ns after the nominal end of the toggling strobe, which is 4 + 2N ns after that point for a read of N words. Set ``read_latency`` to at least 1.

The sweep keeps ``gate_close`` three steps above ``gate_open``. A step passes when every bit delivers exactly 16(N + 2) bits, the toggling preamble, the data and the toggling postamble. The latest passing step opens the gate within 1 ns before the first strobe edge, so one step earlier opens it 1 to 2 ns before that edge, inside the 3 ns static preamble. The close then falls 1 to 2 ns after the last edge, inside the static postamble. A read therefore passes 16 + 8N rising strobe edges, a multiple of four, and the divider keeps its phase from read to read (design review R8). A sweep in which no step passes, or in which the first step already passes, fails with cause 1, because the gate cannot then open one step earlier. A sweep whose last step (31) still passes fails with cause 1 too, because the latest passing step may then lie beyond the sweep, and the step before the last could open the gate before the static preamble. A burst trains when its latest passing step is one of steps 1 to 30. The warm-up read takes the first two nibbles that the gearboxes lose after reset.

A step that opens just after the first strobe edge and misses four toggling edges still delivers every data bit, and the divider keeps its phase, because two rising edges are missed. Such a step delivers 16(N + 2) - 4 bits and fails, so it is never taken as the latest step. The sequencer testbench's case ``mirrored`` has such a step (step 4 delivers 92 of 96 bits). So does the closed-loop testbench, when its preamble sweep moves the burst 0.5 ns later: steps 4 to 6 deliver 96 bits on every lane, step 7 delivers 92, and the gate-only run takes step 6 (cases ``train`` and ``preamble`` on the committed typical parameters, commit 97925cf).

Level trim
~~~~~~~~~~

The level sweep is the procedure of the offset notes (section Procedure), run on all bits and both phases at once. A read of N data words of long runs holds 4N ones and 4N + 16 zeros in each phase, because the toggling preamble and postamble carry zeros. The first step is the first code at which the count of ones reaches half the ones, and the second step the first code at which it reaches all the ones and half the zeros. This is N/2 and 3N/2 of the notes when both levels hold N decisions. The trim is floor((first + second - 1)/2).

Every read of the sweep leaves the first decision of each phase out of the count, and the first read after the jump from code 0 to -127 leaves out the first two, as the trim DAC's settling asks (pending item ``trim_settling``). The marks take the left-out zeros into account. A count already past a mark at code -127 means a step below the range, and a step not reached by code 127 means a step above it. Both fail with cause 2.

The error slicer's zero follows with the data trims in place and every tap at zero. Its count of ones falls with the code, so its first step is the first code at which the count falls to all the ones and half the zeros, and its second step the first code at which it falls to half the ones. The LMS starts from the code midway between them.

Coarse strobe
~~~~~~~~~~~~~

``dqs_delay`` is swept with the taps at zero. The sequencer takes the centre of the widest window of codes in which both phases of every bit pass, and prefers a window that does not touch either end of the sweep. When no code passes on every bit, it takes the code with the fewest errors, counting a phase that did not lock as 256 errors. When no checker locks at any code, it takes code 64. Training then goes on, so that a channel that only opens with the taps still reaches the LMS.

LMS
~~~

The LMS of each bit votes on every error decision whose reference bit is one, because the error slicer has a single threshold and only bits sent as one say where the main cursor lies. An error decision above the threshold votes the threshold up and votes each tap j up when the reference bit j places earlier is one, and down when it is zero. After each read every code moves by the step in the direction of its votes and stays within +-31 (taps) and +-127 (threshold). The step is 4 for the first quarter of the reads, 2 for the second and 1 after that. Both summers take the same taps.

The reference comes from the whole-word checker once it has locked, and from the decisions themselves before that. Without taps the eye of a long channel can be too closed for the checker to lock, and the decisions let the taps open it. When tap one of any bit ends at +-31 the channel is beyond its reach, and training fails with cause 6.

A channel whose first post-cursor is larger than its main cursor can train on the later cursor instead. In the sequencer testbench a channel with cursors of 40, 100, -25, -10 and -5 mV locked its checkers on the decisions one UI late, trained tap one of bit 0 to -12 and passed the final count, because the bits were received whole one UI later (``vvp`` of ``tb_read_training`` with ``+case=later_cursor`` and those cursors, commit e64472f). No step flags this case, and ``test_read_training_flags_a_later_main_cursor`` keeps it as an expected failure.

Word alignment
~~~~~~~~~~~~~~

A read of four words of long runs is taken with ``slip`` at zero. Runs of 32 bits start on a data word, so the first one in the stream lies at the data start modulo 32, whichever run comes first. The data start q is that position modulo 32, ``slip`` is q modulo 16 and ``first_word`` is q/16. Two reads in a row must agree, up to three tries.

The alignment is then checked on one PRBS7 read. The first aligned word of every bit must equal the generator's word for the first data word of that read. The generator steps one word for every PRBS7 word requested since reset, because the bench DRAM continues its PRBS7 from read to read from the all-ones seed. The bench DRAM must therefore leave reset with the logic, and no PRBS7 read may reach it except through the sequencer. A mismatch starts the alignment again, and the third mismatch fails with cause 7.

Fine strobe, duty trim and deskew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A phase's checker passes once every UI of delay, so its windows repeat every UI. The step therefore works on a circle one UI round. It takes the delay of each code from the bit weights in registers 0x08 to 0x0E, where the delay of a code is the sum of the weights of its set bits, in units of UI/1024 (0.122 ps at 8 Gb/s). Load them from the characterised delay line and deskew of your corner before a start. The parameters step of the model builds its delay tables by the same superposition, and design review T5's row compares them with transistor runs. Training ends with cause 8 at once when the line's 127 codes add up to less than one UI, which includes weights left at zero.

The step sweeps ``dqs_delay`` from 0 to 127 three times, with ``deskew`` at zero on every bit. Each phase of each bit marks the position of every passing code, modulo one UI, in 128 bins of eight units. Its window is the circle less the largest run of empty bins, and its centre is the middle of that window. A window is whole on the circle whenever the line spans at least one UI, even where an eye is cut by an end of the line and has no whole copy. A phase with no passing bin or no empty one ends training with cause 8.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Sweep
     - Settings
     - Result
   * - 1
     - ``dqs_trim`` 0, tap one at 0
     - S0, the sum over bits of the odd centre's distance from the even centre
   * - 2
     - ``dqs_trim`` +16, tap one at 0
     - S1, the same sum
   * - 3
     - ``dqs_trim`` t, taps on
     - The even centre of each bit

Only the even centre is reduced modulo one UI. The odd centre is taken as a circular difference from the even one, in (-UI/2, UI/2], and so is every distance between bits. The first two sweeps run with tap one at zero, because tap one carries the errors of one phase into the other. With it on, both phases of a bit fail together at the edge of the earlier one, and the even and odd windows come out equal. The duty trim t is the code from -31 to 31 that minimises ``|16 S0 + t (S1 - S0)|``, the smallest magnitude winning a tie.

The bit after the largest gap between the even centres on the circle is the earliest, because the deskew can only add delay. ``dqs_delay`` is set to the code nearest the copy of its centre that lies closest to the coarse strobe inside the line. Every other bit gets the deskew code nearest its distance round the circle from the earliest bit, less the rounding of the line code. Training ends with cause 8 when the largest distance exceeds the deskew's range or a bit's rounding error exceeds the weight of the deskew's lowest bit. Word alignment runs again when the total delay of any bit, line and deskew together, has moved by more than half a UI from the coarse strobe, because the bits then arrive one word position apart. Otherwise training goes on to vertical centring.

Vertical centring and final count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each slicer's trim is swept with the taps on while the other slicer keeps its trim. Its trim is set to the centre of the passing window nearest the level trim, which must touch neither end of the range (cause 9).

The final count reads aligned words and runs the whole-word checker on across its four reads. Training ends with ``done`` when every bit's checker stayed locked and judged at least 248 words with no error, and with cause 10 otherwise. The error counters then hold the final count, and ``LANE_WORDS`` the words checked.

Gate timer
----------

``gate_timer`` places one gate pulse for each read request. It keeps up to eight reads in flight, each with its open and close times in ns on a 16-bit count. At every rising edge it works out the gate for both halves of the coming cycle, so ``gate_en`` changes on both edges of ``clk``. The output is the XOR of a flop on the rising edge and a flop on the falling edge, so only one input of the XOR moves at each edge and the output has no glitch. Windows of back-to-back reads that overlap merge into one pulse. ``idle`` is high when no read is in flight and the gate is shut, and ``full`` when eight reads are in flight.

LMS and lane monitor
--------------------

``lms`` holds the taps and the error threshold of one bit in two's complement, with ``load`` for the starting codes, ``clear`` for the votes, ``word_valid`` for a word to vote on and ``update`` with ``step`` for a move. ``tap1_saturated`` is high while tap one is at +-31. ``lane_monitor`` holds the LMS and the three checkers of one bit and counts the figures of a read (bits, ones of each phase, ones of the error slicer, the first one, judged words and errors of each checker), which its ``clear`` input zeroes at the start of each read. ``window_tracker`` keeps the passing window of a sweep, nearest an anchor or widest, and tells whether it touches an end of the sweep.

Gearbox
-------

One gearbox serves one DQ bit. On every rising edge of ``nib_clk`` it writes the slice's nibble and its two error bits into a 32-entry nibble memory, as design review P2 asks (the slice changes them on the falling edge). The write pointer crosses into ``clk`` in Gray code through two flops. On the ``clk`` side the gearbox takes up to four nibbles a cycle into a bit buffer and emits a 16-bit word whenever 16 bits are present.

The FIFO carries nibbles rather than words because ``nib_clk`` stops at the end of every read. A word packed at 2 GHz would wait for nibbles that only the next read brings, which is the failing case of design review P1. Here every nibble that the slice delivers is in the FIFO on the edge that captures it. When no nibble has arrived for ``IDLE_CYCLES`` cycles of ``clk``, the gearbox emits the bits left in the buffer as a short word padded with zeros, and the next nibble starts a new stream.

The read pointer crosses into ``nib_clk`` in whole words, since it can move by four nibbles in one cycle. The write side therefore sees the memory full up to three nibbles early. A nibble that arrives when the memory is full is dropped and sets ``overflow``, which stays set until reset. At 8 Gb/s the write rate is exactly the read capacity of 16 bits a ``clk`` cycle, so the memory only absorbs the phase between the two clocks.

The logic on ``nib_clk`` is the memory write, the write pointer and its Gray register, the full check and the two synchroniser flops of the read pointer. Everything else runs on ``clk``.

Word alignment
~~~~~~~~~~~~~~

Word alignment is done inside the gearbox, on the ``clk`` side after the FIFO, by dropping bits from the head of the bit buffer. Output words start ``slip`` bits after the first bit of a stream, modulo 16. A stream starts at reset and at the first nibble after an idle flush. When you change ``slip`` during a stream, the gearbox drops the difference modulo 16, so the word boundary moves forward by up to 15 bits and no bit is repeated. Set ``slip`` between reads, while the gearbox is idle, if you want no bit dropped inside a read.

A read of the bench DRAM passes a whole number of 16-bit words of nibbles (8 toggling cycles, the data and 8 more toggling cycles), so the word boundary found on one read also holds on back-to-back reads, where no flush happens in between.

Error bits
~~~~~~~~~~

The error slicer decides only the even bits, ``err_0`` with ``nibble_0`` and ``err_1`` with ``nibble_2``. The gearbox places each error bit at the position of its data bit in ``word_error`` and marks the positions that hold an error decision in ``word_error_mask``. The mask is ``0x5555`` for an even ``slip`` and ``0xAAAA`` for an odd one, cut to the valid bits of a short word.

Ports and parameters
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 60

   * - Port
     - Dir
     - Width
     - Function
   * - ``nib_clk``
     - in
     - 1
     - Nibble clock of this bit from the slice, 2 GHz during a read and stopped otherwise
   * - ``nibble``
     - in
     - 4
     - Decided bits, earliest in bit 0, captured on the rising edge of ``nib_clk``
   * - ``error``
     - in
     - 2
     - Error slicer decisions for ``nibble[0]`` and ``nibble[2]``
   * - ``clk``, ``reset``
     - in
     - 1
     - Controller clock and its synchronous reset
   * - ``slip``
     - in
     - 4
     - Word alignment, 0 to 15 bits
   * - ``word_valid``
     - out
     - 1
     - A word is present for one cycle
   * - ``word_data``
     - out
     - 16
     - Decided bits, earliest in bit 0
   * - ``word_error``
     - out
     - 16
     - Error decisions at the positions of their data bits
   * - ``word_error_mask``
     - out
     - 16
     - Positions of ``word_error`` that hold a decision
   * - ``word_bits``
     - out
     - 5
     - Valid bits in the word, 16 except for the tail of a stream. Bits above it are zero
   * - ``overflow``
     - out
     - 1
     - A nibble was dropped because the memory was full

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Parameter
     - Default
     - Function
   * - ``DEPTH_BITS``
     - 5
     - The memory holds ``2**DEPTH_BITS`` nibbles
   * - ``IDLE_CYCLES``
     - 8
     - Cycles of ``clk`` without a nibble before the tail of a stream is emitted. Keep it above the longest gap between nibbles inside a read

PRBS generator and checker
--------------------------

``prbs_generator`` makes one 16-bit word a cycle of PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1), chosen by ``select`` (0 for PRBS7). Each new bit is the XOR of the bits 7 and 6 places before it (15 and 14 for PRBS15). The generator starts from the all-ones state after reset, after ``restart`` and after a change of ``select``, so its PRBS7 is the sequence that the lane bench sends (``readpath.prbs.prbs7`` with its default seed). The first PRBS7 words are ``0x3040``, ``0x4F14``, ``0x5734`` and ``0x70BE``, and the first PRBS15 words are ``0x4000`` and ``0x3000``.

``prbs_checker`` serves one DQ bit. While it hunts, it predicts every received bit from the bits received before it. After ``LOCK_WORDS`` words in a row with no wrong prediction and a register state that is not all zeros, it asserts ``locked`` and loads its own register from the last received bits. From then on it compares every bit with its own register, so a wrong bit is counted exactly once and does not spoil the reference. It drops lock after ``UNLOCK_WORDS`` words in a row that each hold at least ``UNLOCK_BITS`` errors, and hunts again. A change of ``select`` also drops lock.

The error counter counts only while the checker is locked, saturates at its maximum and is cleared by ``clear``. All zeros, inverted data and the other polynomial never lock. Feed the checker only whole words (``word_valid`` with ``word_bits`` of 16), because a short word breaks the sequence.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 60

   * - Port
     - Dir
     - Width
     - Function
   * - ``select``
     - in
     - 1
     - Polynomial, 0 for PRBS7 and 1 for PRBS15
   * - ``restart``
     - in
     - 1
     - Generator only. Reload the all-ones state
   * - ``enable``
     - in
     - 1
     - Generator only. Step one word this cycle
   * - ``clear``
     - in
     - 1
     - Checker only. Clear the error counter
   * - ``restart``
     - in
     - 1
     - Checker only. Drop lock and hunt again
   * - ``word_valid``, ``word``
     - out (generator), in (checker)
     - 1, 16
     - A word, earliest bit in bit 0
   * - ``locked``
     - out
     - 1
     - Checker only. The checker follows the received sequence
   * - ``errors``
     - out
     - ``COUNT_WIDTH``
     - Checker only. Wrong bits while locked, saturating
   * - ``expected_word``
     - out
     - 16
     - Checker only. The word that the checker expects in this cycle, its reference once locked

The checker's parameters are ``COUNT_WIDTH`` (32), ``LOCK_WORDS`` (4), ``UNLOCK_WORDS`` (4) and ``UNLOCK_BITS`` (4). With these values a burst of errors shorter than 40 bits never drops lock, and a slip of the received stream drops it within a few words.

Register block
--------------

``register_block`` holds every code of the byte, the control bits and the status. Registers are 32 bits wide at word addresses. A host write takes effect on the rising edge of ``clk`` at which ``write_enable`` is high. ``read_data`` shows the register at ``address`` one cycle after the address is presented. Bits that are not listed read as zero and ignore writes, and so do unlisted addresses. Every register resets to zero.

A second write port (``update_address``, ``update_data``, ``update_enable``) has the same map and is meant for the sequencer and the LMS to store the codes that they find. When both ports write the same register in one cycle, the update wins. Writes to different registers in the same cycle both take effect.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 12 52

   * - Address
     - Register
     - Bits
     - Access
     - Field
   * - 0x00
     - CONTROL
     - 0
     - write 1
     - ``start``, a one-cycle pulse. Reads as zero
   * -
     -
     - 1
     - write 1
     - ``clear``, a one-cycle pulse that zeroes the error and word counters and restarts every checker. Reads as zero
   * -
     -
     - 2
     - write 1
     - ``read``, starts the host reads of ``READ_COMMAND``, a one-cycle pulse. Reads as zero
   * -
     -
     - 4
     - read/write
     - ``select``, 0 for PRBS7 and 1 for PRBS15
   * -
     -
     - 5
     - read/write
     - ``code_override``, the sequencer keeps the codes as written
   * -
     -
     - 6
     - read/write
     - ``gate_only``, a start retrains the gate and the word alignment alone
   * - 0x01
     - STATUS
     - 0, 1, 2
     - read only
     - ``busy``, ``done``, ``fail``
   * -
     -
     - 3
     - read only
     - ``timeout``, the failed step ran out of time
   * -
     -
     - 7:4
     - read only
     - ``cause`` of a fail
   * -
     -
     - 15:8
     - read only
     - ``locked`` of the checker of each bit
   * -
     -
     - 23:16
     - read only
     - ``overflow`` of the gearbox of each bit
   * -
     -
     - 24
     - read only
     - ``reading``, host reads are running
   * - 0x02
     - STROBE
     - 6:0
     - read/write
     - ``dqs_delay``, DQS delay line code (``dly_0`` to ``dly_6``)
   * -
     -
     - 13:8
     - read/write
     - ``dqs_trim``, DQS receiver duty trim, sign in bit 13 (``rx_sign``, ``rx_mag_0`` to ``rx_mag_4``)
   * - 0x03
     - READ_TIMING
     - 7:0
     - read/write
     - ``read_latency`` in ``clk`` cycles
   * -
     -
     - 15:8
     - read/write
     - ``gate_open`` in 1 ns steps
   * -
     -
     - 23:16
     - read/write
     - ``gate_close`` in 1 ns steps
   * - 0x04
     - READ_COMMAND
     - 7:0
     - read/write
     - ``words`` of each host read
   * -
     -
     - 9:8
     - read/write
     - ``pattern`` of the host reads
   * -
     -
     - 31:16
     - read/write
     - ``count`` of host reads
   * - 0x05
     - READ_COUNT
     - 31:0
     - read only
     - Reads issued since reset
   * - 0x08 + k
     - LINE_WEIGHTS
     - 11:0, 27:16
     - read, write
     - Delay of ``dqs_delay`` bits 2k and 2k + 1 in UI/1024, for k from 0 to 3 (bit 6 alone in 0x0B)
   * - 0x0C + k
     - DESKEW_WEIGHTS
     - 11:0, 27:16
     - read, write
     - Delay of ``deskew`` bits 2k and 2k + 1 in UI/1024, for k from 0 to 2
   * - 0x10 + 4n
     - LANE_TRIM
     - 7:0
     - read/write
     - ``trim_even`` of bit n, sign in bit 7 (``trim_e_*``)
   * -
     -
     - 15:8
     - read/write
     - ``trim_odd`` of bit n, sign in bit 15 (``trim_o_*``)
   * -
     -
     - 23:16
     - read/write
     - ``error_threshold`` of bit n, sign in bit 23 (``err_*``)
   * - 0x11 + 4n
     - LANE_TAPS
     - 5:0, 13:8, 21:16, 29:24
     - read/write
     - Taps one to four of bit n, shared by both summers, sign in the top bit of each field (``tap1_*`` to ``tap4_*``)
   * - 0x12 + 4n
     - LANE_TIMING
     - 5:0
     - read/write
     - ``deskew`` of bit n (``dsk_0`` to ``dsk_5``)
   * -
     -
     - 11:8
     - read/write
     - ``slip`` of the gearbox of bit n
   * -
     -
     - 12
     - read/write
     - ``first_word``, the data of a read starts one word after the first aligned word
   * - 0x13 + 4n
     - LANE_ERRORS
     - 31:0
     - read only
     - Error counter of the checker of bit n
   * - 0x30 + n
     - LANE_WORDS
     - 31:0
     - read only
     - Words checked by the checker of bit n since the last clear

Bit n runs from 0 to 7, so the lane registers fill addresses 0x10 to 0x2F and 0x30 to 0x37. The status and counter inputs come from the sequencer, the checkers and the gearboxes. The reference points of ``read_latency``, ``gate_open`` and ``gate_close`` are given under Read training.

Verification
------------

Each module has a self-checking testbench in ``tests/rtl/``, compiled with ``iverilog -g2012`` and run by ``tests/test_rtl.py``. A test fails on any mismatch, on any unknown or floating output after reset, on a compile error and on a missing tool. The same file lints every file in ``rtl/`` with Verilator and synthesises every module with Yosys (``read_slang``), failing on any latch. The figures of the gearbox, the PRBS generator and the first checker cases below come from ``make test`` at commit a002d13, with Icarus Verilog 13.0, Verilator 5.046 and Yosys 0.69. The others come from ``python3 -m pytest tests/test_rtl.py`` on one core. At commit a0fa747 64 tests passed and the 3 expected failures failed, in 1157 s, 441 s of them in the synthesis of ``byte_training``. The sequencer figures were printed by ``vvp`` of ``tb_read_training`` with each case's arguments at commit e64472f, and those of the phases at commit a0fa747, which only adds the restoring of tap one after a failed step. The host reads of case ``good``, the gate step of case ``mirrored`` and case ``beyond_gate_sweep`` were printed at commit 97925cf. With the sequencer of commit 9f873c4, which did not restart the checkers on ``clear``, the host reads of case ``good`` left every checker locked through the clear and judged all 32 words, and case ``beyond_gate_sweep`` took step 7 as the latest and ended with ``done``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Result
   * - PRBS7 and PRBS15 words
     - The first 64 words of each match a Python reference, whose PRBS7 matches the lane's sender
   * - Periods
     - The first 16 words come back after exactly 127 words (PRBS7) and 32767 words (PRBS15), with 1024 and 262144 ones a period
   * - Checker counting
     - One error, bursts of 12 and 40 bits and 20 single errors counted exactly (73 in all) on PRBS7, on PRBS7 after a relock, and on PRBS15
   * - Checker lock
     - Locks after 5 words. A slip of 3 bits and an 80-bit burst each drop lock once, and it relocks. All zeros, inverted PRBS7 and PRBS7 into the PRBS15 checker never lock in 300 words
   * - Checker restart and reference
     - A restart drops lock at once and the checker locks again. On every locked word outside a slip the expected word equals the sent word without its injected errors
   * - Counter saturation
     - 100 single errors read 100 on the 32-bit counter and 63 on a 6-bit one
   * - FIFO streams
     - 160000 random bits at exactly 4 to 1, and 80000 or 16000 bits with ``nib_clk`` at 253 ps half period with 20 ps of jitter, at 317 ps, at 1999 ps against a 1009 ps ``clk`` half period and at 250 ps against 701 ps, all with no bit lost, repeated or changed. Bursts of 200 nibbles with ``nib_clk`` about 4 % faster than four times ``clk`` pass too. A 100 ps ``nib_clk`` sets ``overflow``
   * - Isolated reads (P1)
     - 48 reads with the data at every bit offset 0 to 15 and a random clock phase. Every bit comes out, and with ``slip`` set to the offset every data word comes out whole. The last bit leaves at most 13 ``clk`` cycles after the last ``nib_clk`` edge (4 with ``slip`` at zero)
   * - Back-to-back reads
     - 24 reads 6 ns apart at offsets 0, 5 and 15. Every bit comes out and every data word stays aligned
   * - Registers
     - 53 registers read zero after reset and read back after 20 rounds of random writes. Unlisted addresses read zero, the status and counters read their inputs, start, clear and read last one cycle, and the update port wins a collision
   * - Gate timer grid
     - Gate edges fall exactly on the programmed 1 ns steps for odd and even steps, read latencies of 1 to 255 cycles and reads of 1 to 255 words
   * - Gate placement (R8)
     - For reads of 1 and 8 words with the first strobe edge from 7.01 to 13.01 ns after the request in 0.25 ns steps (50 placements), the testbench's search of the latest passing step and the close three steps later pass 16 + 8N rising edges, open the gate 1 to 2 ns before the first edge and close it 1 to 2 ns after the burst. An idle strobe edge 0.5 ns after release never passes
   * - Gate timer queue
     - Two back-to-back reads pass 64 rising edges in one gate pulse. Eight reads in flight set ``full``
   * - LMS
     - On known channels in both signs of every tap the taps end within 1 code and the threshold within 2 codes of the cursors. Tap one saturates at +31 and -31 on a first post-cursor beyond reach. Random values on error bits that do not vote change nothing, and clear and load drop the votes
   * - Window tracker
     - The widest window wins in both orders and a tie keeps the earlier one. Complete windows win over clipped ones only when asked, and the window nearest the anchor wins in both orders
   * - Byte reset
     - No output of ``byte_training`` is unknown or floating on either clock edge after reset with every input driven. Host codes reach the slice, an override ends with done in 3 cycles, and a start with no slice ends with fail and cause 1 after 1354 cycles. An unknown forced onto ``gate_en`` for one cycle fails the test

The sequencer testbench holds a word-level stand-in of eight slices and their gearboxes, the real gate timer and a bench DRAM with PRBS7 from the all-ones seed. It is a test fixture, not the model. Its settings are listed below, and the sequencer runs with ``GATE_STEPS`` 8, ``TRIM_WORDS`` 4, ``COARSE_STEP`` 4, ``LMS_WORDS`` 16, ``LMS_READS`` 48, ``FINE_STEP`` 4, ``VERTICAL_STEP`` 4, ``FINAL_WORDS`` 32, ``FINAL_READS`` 2 and ``READ_CYCLES`` 128 to keep the runs short.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Stand-in
     - Setting
   * - Channel
     - Main cursor and four post-cursors of 70, 35, -12, 8 and -4 mV at DQ
   * - Weights, referred to DQ
     - Trim 1 mV, tap one 3 mV, taps two to four 0.8 mV and error threshold 1 mV a code, summer gain 2
   * - Offsets of bit n
     - Summer 2n - 8 mV, slicers and error slicer +-10 mV in a pattern of signs across the bits
   * - Timing
     - DQ skew 6n - 21 ps, strobe insertion 237.5 ps, delay line 1.25 ps and deskew 1.5 ps a code, duty error 7 ps at ``dqs_trim`` 0 and 0.5 ps a code. The eye is 60 ps wide in the middle of the UI, and outside it a bit that differs from its neighbour on that side decides at random
   * - Reads
     - ``read_latency`` 4 cycles, first strobe edge 9.01 ns after the request. The first two nibbles after reset are lost

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Case
     - Change
     - Result
   * - good
     - Four host reads of 8 words after training
     - Done after 39811 cycles and 827 reads. The gate opens at step 0 and closes at 3. Every level trim lies within 1 code and every error zero within 2 codes of its offsets. Bit 0 trains taps 12, -15, 9 and -5 (12, -15, 10 and -5 expected). ``dqs_trim`` is -15 against -14 expected, every sample lies within 3.5 ps of its eye centre and the even and odd samples of a bit lie 0.5 ps apart. The final count finds no error. A host ``clear`` then leaves no checker locked and both counters of every bit at zero, and the four reads leave every checker locked with 28 words judged and no error
   * - mirrored
     - Skew and every offset negated, first edge at 11.51 ns
     - Done after 41465 cycles. The gate opens at step 2 and closes at 5, with the same strobe figures. Step 4 opens 0.49 ns after the first edge and delivers 92 of 96 bits, so step 3 is the latest
   * - beyond_tap_one
     - Cursors 110, 100, -40, -30 and -20 mV, trim and error LSB 1.5 mV
     - Fail with cause 6 after 519 reads, tap one at 31. No checker locked in the coarse sweep, so the LMS ran on the decisions at code 64
   * - no_strobe
     - First edge at 40.01 ns, past the gate sweep
     - Fail with cause 1
   * - beyond_gate_sweep
     - First edge at 16.51 ns, so the latest passing step would be step 8, one past the sweep
     - Fail with cause 1 after 9 reads. Steps 6 and 7 deliver the whole burst
   * - trim_out_of_range
     - 40 mV more on bit 3's summer
     - Fail with cause 2 at the first code
   * - babbling_lane
     - Bit 5 delivers a word every cycle from the coarse step on
     - Fail with cause 4 and the time-out bit
   * - wrong_sequence
     - The bench DRAM's PRBS7 starts from 0x55
     - Fail with cause 7
   * - errors_in_final_count
     - One bit of bit 2 flipped in each read of the final count
     - Fail with cause 10
   * - override
     - ``code_override`` set
     - Done with no read
   * - phase_1
     - Strobe insertion 253.125 ps
     - Done, ``dqs_trim`` -14, every sample within 2.4 ps of its eye centre
   * - phase_2, phase_5 (expected failures)
     - Strobe insertion 268.75 and 315.625 ps, expected done
     - Fail with cause 8 (see Fine strobe, duty trim and deskew)
   * - later_cursor (expected failure)
     - Cursors 40, 100, -25, -10 and -5 mV, expected cause 6
     - Done, trained one UI late (see LMS)

The simulations are zero-delay, so they show the protocol of the clock crossing but not metastability. Neither the timing at 2 GHz nor the input delays of the nibble and error bits (P2) have been checked in the flow yet. The closed-loop testbench below runs the sequencer on the real-number model.

Closed-loop testbench
---------------------

The command bench ``logic`` of ``signoff/readpath.toml`` (``benches/logic.py``, ``make logic``) makes the model's parameters from its own block runs at the typical corner (``readpath.params`` through the sign-off header and netlist of its run), builds ``benches/logic/tb_logic.sv`` with ``byte_training``, the bench DRAM and eight ``lane_model`` instances in Verilator, and runs four cases side by side. Every lane carries the specification's mismatch, +10 mV on the even path's summer, slicer and error-slicer pairs and -10 mV on the odd path's, and the lanes' DQ flight times are spread over 28 ps. The Icarus reset test of ``byte_training`` (``tests/rtl/tb_byte_training_reset.sv``) runs last.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Case
     - Checks
   * - ``train``
     - DQS receiver at +10 mV. A whole training ends in ``done`` within 400,000 cycles, word alignment comes after LMS (design review R3), and after a ``clear`` each lane carries 8 reads of 64 PRBS7 words with its checker locked, no error and 508 words judged. The burst is then moved 0.25, 0.5 and 0.75 ns later and a ``gate_only`` start retrains the gate and the word boundary, and at each placement four single and four back-to-back reads of 4 PRBS7 words after a ``clear`` leave every checker locked with no error and 12 words judged (R8). Last, an isolated read of one word of ones at each of the 16 slips, with the divider in each of its phases, must deliver all 16 ones on every lane (P1)
   * - ``preamble``
     - DQS receiver at -10 mV: a whole training and the same preamble sweep
   * - ``unreachable``
     - Tap one of every lane at a 64th of its weight, so that the first post-cursor of every lane lies beyond its reach. Training must end in ``fail`` with cause 6 within its time-outs
   * - ``late_burst``
     - The burst 27 ns later than in the other cases, so that steps 30 and 31 pass and the latest passing step would lie beyond the sweep. The last step must deliver the whole burst on every lane, and training must end in ``fail`` with cause 1 in the gate step (design review T4)
   * - ``phase1`` to ``phase7``
     - The DQ flight times of every lane moved later by k/8 of a UI, the DQS receiver at +10 mV for even k and -10 mV for odd k. A whole training ends in ``done``, and after a ``clear`` every lane carries 8 reads of 64 PRBS7 words as in ``train``, which is phase 0 (design review R3, T1, D4). The case prints which lanes' eyes reached code 0 or code 127 of the delay line in the last fine sweep
   * - ``fast_phase0`` to ``fast_phase7``
     - The same at the eight phases on the delay tables of the fast corner, whose line and deskew span the least (D3). The bench makes them from its own ``cells`` block run with a header for corner ff of ``signoff/readpath.limits.toml``
   * - ``spread``
     - The model's deskew shortened to 40 % of its typical table and the lanes spread over 1.2 times that range. Training must end in ``fail`` with cause 8 (T2). A spread beyond the full deskew, about 85 ps, leaves no strobe code at which every lane decodes, so training would fail at word alignment before the fine step could see it
   * - reset
     - No output of ``byte_training`` is unknown or floating after reset in Icarus

The bench prints ``checks`` and ``failures`` over every case, ``lanes`` (the lanes of case ``train`` that trained and carried PRBS7), ``unreachable_flagged`` and ``late_burst_flagged`` (1 when its case ended with its cause, and for ``late_burst`` after a passing last step) and ``reset_unknown_outputs`` (the most output bits that were unknown at one clock edge after reset). A host read counts a lane as good only when the lane is locked, has no error and judged every word after the four that its checker locks on, so a read that delivers no word fails (design review T3). A case that crashes, stops on a model assertion or ends without its last line stops the bench with an error. The testbench also traces lane 0's codes at every change, which ``plots/training_trace.py`` draws, and prints the bits that each step of every gate sweep delivered, fewest and most over the lanes. ``plots/training_trace.png`` was drawn for lane 0 of case ``phase3`` from ``signoff sim signoff/readpath.toml logic`` on commit c59e6ec, which printed ``checks`` 103, ``failures`` 0, ``lanes`` 8, ``unreachable_flagged`` 1, ``late_burst_flagged`` 1 and ``reset_unknown_outputs`` 0 in 810 s. At that phase the eye of lane 0 passed at code 0 of the line in the last fine sweep, so its window on the circle joins the codes from both ends of the line. Training took 57,541 cycles of ``clk`` (115 us), and the fine step set ``dqs_delay`` 8, ``dqs_trim`` -14 and lane 0's ``deskew`` 0 after sweeping the line three times.

Unreachable channel
~~~~~~~~~~~~~~~~~~~

No value of the model's ``channel_reach`` (1 to 16) drives tap one to full scale, so case ``unreachable`` weakens tap one instead. ``channel_reach`` multiplies the pulse response from half a UI after its peak and then scales the whole response back to its long-run swing. With the committed typical parameters tap one's 31 codes of 6.8 mV cancel a first post-cursor of 2 x 31 x 6.8 mV / 2.055 = 205 mV at the pad, while the main cursor is 131 mV and the swing 227 mV. A first post-cursor beyond that reach would be larger than the main cursor, and the sequencer would train on it one UI late (see LMS). The summer also compresses before the taps add, which leaves tap one even less to do. The stretch moreover raises the pulse from half a UI after its peak, so from a reach of 2 its largest sample lies 0.53 UI after the old peak, where the coarse step centres the strobe.

Runs of case ``unreachable`` with lane 5 stretched, on the committed typical parameters and the testbench of this change before tap one was weakened, gave the results below. The whole run of commit 0886a31 (parameters from its block runs, lane 5 at reach 12) ended with cause 7.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Reach of lane 5
     - Tap one, lane 5 and the others
     - Result
   * - 2
     - 8, and 4 to 6
     - ``done``
   * - 4
     - 10, and 4 to 6
     - Fail with cause 8
   * - 12
     - 6, and 4 to 6
     - Fail with cause 8
   * - 16
     - 6, and 4 to 6
     - Fail with cause 8

At full weight tap one trains to 4 to 6 codes with the committed typical parameters and to 1 or 2 codes with those of the block runs of commit 0886a31, where the summer's gain of 4.0 compresses more. At a 64th of its weight the same first post-cursor needs 64 codes or more, and every lane's tap one ends at 31. The step that flags saturation is unchanged. On commit 97925cf case ``unreachable`` ended with cause 6 after 25,434 cycles on the committed typical parameters and after 24,521 cycles on those of the block runs of commit 0886a31, and case ``late_burst`` with cause 1 after 1,473 cycles on both, steps 30 and 31 passing.

Planted missing read
~~~~~~~~~~~~~~~~~~~~

The planted fault ``dram_no_words`` (``tests/faults/dram_no_words.patch``) makes the bench DRAM answer no host read. It tells a host read from a training read by its pattern and length, steps its patterns as if it had sent the read and drives neither strobe nor data, so a host read delivers no word while every training read is served as before. ``tests/test_logic.py`` applies it to a copy of the project, builds the copy's testbench as the bench does and runs case ``train`` on the committed typical parameters. The test requires the host reads of every lane to fail and the training to pass. It does not run the case without the fault, which would double its cost, because the logic bench of sign-off runs that case and must pass.

On commit 97925cf the test took 203 s of wall time (48 s of them in the build), and case ``train`` failed 48 of its 54 checks: the 8 lanes' PRBS7 reads, the 8 preamble-sweep reads and the 32 isolated reads. Training, alignment after LMS and the three gate-only runs passed. The testbench and sequencer of commit 9f873c4 with the same fault failed only the 32 isolated reads: every lane stayed locked from the final count with no error, so all 22 other checks passed without a single word delivered.

Run time
~~~~~~~~

The cases run with ``+pause_idle``, so the model's sample clock stops while every lane stands still (model guide, section Time base). No sample is computed between reads or through the static preamble and postamble, and through the toggling preamble only the two samples that each slicer edge needs are. The case logs, traces and figures are the same as with a clock that never stops. Case ``train`` computed 11.6 million of its 35.8 million sample instants, case ``preamble`` 11.3 of 33.8 million and case ``unreachable`` 4.0 of 12.7 million. The testbench is built at ``-O2`` (``-O1`` before commit 132f4aa, which also steps the lanes in runs of samples, model notes) with ``--unroll-count 4`` and ``--x-initial fast`` (variables start at zero, as Verilator's default gave), and the string of delivered bits that the isolated reads use is filled only during those reads (see the logic notes).

In the whole run of commit 0780e54 the bench, with its 20 cases four at a time beside every other bench, took 28.6 CPU minutes and 18.0 minutes of wall time against its ceiling of 10 CPU minutes (pending ``logic_runtime``). The table below is of the bench before the phase cases.

The table gives the CPU time of runs of ``/usr/bin/time -v signoff sim signoff/readpath.toml logic``, each held to two cores with ``taskset`` on a machine shared with other work, whose load average is given. The first run is of commit 2d4aa43, the second of commit 5842b7d and the third of commit f39cb9c, which changes only documents. All three printed the same figures and parameters, and every line of the three case logs other than the simulators' timing lines is the same in all three.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Part
     - Commit 2d4aa43
     - Commit 5842b7d
     - Commit f39cb9c
   * - Load average on 8 cores
     - 6 to 19
     - 9 to 10
     - 8 to 11
   * - Block runs for the parameters (ngspice, as printed by ``readpath.params``)
     - 283 s
     - 211 s
     - 271 s
   * - Verilator build, wall time on 2 threads
     - 65 s
     - 42 s
     - 46 s
   * - Case ``train``
     - 600 s
     - 109 s
     - 159 s
   * - Case ``preamble``
     - 562 s
     - 109 s
     - 153 s
   * - Case ``unreachable``
     - 157 s
     - 35 s
     - 54 s
   * - Whole bench, user and system time
     - 1701 s (28.4 min)
     - 539 s (9.0 min)
     - 721 s (12.0 min)
   * - Whole bench, wall time
     - 22.7 min
     - 5.3 min
     - 7.1 min

The plan's ceiling for the logic bench is 10 CPU minutes, parameter runs included. The second run met it and the third, on the same code under a little more load, did not. The same work took up to 46 % more CPU time from one run to the next, so a figure from a shared machine is a range rather than a single number. The block runs belong to ``readpath.params`` and were not changed here. Against the first run the cases take a fifth to a quarter of their former CPU time and the bench as a whole a third to two fifths.

The cases of commit 97925cf were also run one at a time outside sign-off, on the committed typical parameters, against those of commit 9f873c4. The CPU seconds are Verilator's own count, on the same shared machine. Both commits computed the same 11.6 million samples in case ``train``, so its difference lies in the machine's spread. Case ``unreachable`` now ends after the LMS step.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Part
     - Commit 9f873c4
     - Commit 97925cf
   * - Build, 2 jobs
     - 80 s
     - 93 s
   * - Case ``train``
     - 136.7 s
     - 158.0 s
   * - Case ``preamble``
     - 151.0 s
     - 153.2 s
   * - Case ``unreachable``
     - 64.4 s (cause 8)
     - 49.4 s (cause 6)
   * - Case ``late_burst``
     - not a case
     - 0.9 s (cause 1)

One-lane LMS bench
------------------

The command bench ``lms`` (``benches/lms.py``) checks the sign-sign LMS on its own. Its testbench (``benches/lms/tb_lms_loop.sv``) connects one ``lane_model``, the bench DRAM, a ``gearbox`` and a ``lane_monitor``, which holds the LMS and the PRBS checkers, and plays the sequencer's LMS step: 96 PRBS7 reads of 32 words, a step of 4 codes for the first 24 reads, 2 for the next 24 and 1 after that, with the monitor cleared and restarted at each read and its raw words 2 to 31 fed to the LMS. The delay code, trim and deskew are set from the parameters as a designer would set them, and every tap and the error threshold start at zero with no mismatch on the lane. Four PRBS7 reads with the LMS stopped follow on the trained codes.

The bench runs on the committed typical parameters of the model tests (``tests/cases/model_params_tt.txt``) and makes no block runs, because it checks the logic and not the circuit, and the block runs alone take three to five CPU minutes, more than the two minutes that a fault bench may take. The eight-lane logic bench keeps making its own parameters. Two channels run side by side from one build:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Channel
     - Pulse cursors at the pad
   * - ``measured``
     - The parameter file's channel: pre-cursor 6.4 mV, main cursor 131.0 mV, post-cursors 32.9, 15.2, 8.1 and 5.2 mV
   * - ``reflected``
     - The same with a copy of the one-UI pulse, scaled by -0.25 and delayed by two UI, added to both step responses: post-cursors 31.3, -15.9, 32.6 and 9.6 mV, with the long-run levels unchanged

The expected code of tap k is half the summer's pulse response k UI after its peak over the tap's LSB, and that of the threshold is half the peak over ``error_lsb``, as the testbench prints them. The bench judges each channel as follows:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Check
     - Fails when
   * - ``start_at_zero``
     - A code is not zero before the first update
   * - ``tap1_value`` to ``tap4_value``
     - The last code lies further from the expected code than 2 codes or 30 % of it, whichever is more
   * - ``tap1_sign`` to ``tap4_sign``
     - For a tap expected at 1.5 codes or more, the last code is zero or of the other sign
   * - ``threshold_value``
     - The last threshold lies further from the expected code than 4 codes or 15 % of it. The summer compresses near the ones, so the LMS ends a little below the linear estimate
   * - ``inside_range``
     - A tap ends at 31 or -31, or the threshold at 127 or -127
   * - ``settled``
     - A tap moves more than 2 codes, or the threshold more than 3, from its last value after 2048 words (64 reads), which allows the dither of the last step
   * - ``verify0`` to ``verify3``
     - A read on the trained codes judges fewer than 20 words, finds an error or loses lock

The bench prints ``checks`` and ``failures``, which the rows ``lms_checks`` (at least 24) and ``lms_failures`` (at most 0) judge. A build that fails, a channel that stops, runs out of its 300 s or leaves a line unreadable, a trace without all 97 code lines and a missing verify read stop the bench with an error. ``tests/test_logic.py`` tests the reading and the judging on traces with known answers. Run it with ``signoff sim signoff/readpath.toml lms``.

``signoff sim signoff/readpath.toml lms`` on commit 5842b7d passed all 32 checks in 37.5 CPU seconds and 28 s of wall time, build included, held to two cores:

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Channel
     - Expected taps one to four, threshold
     - Last codes, words to settle
   * - ``measured``
     - 5.03, 7.45, 3.98, 2.54, 27.14
     - 6, 8, 3, 2, 26, settled after 896 words
   * - ``reflected``
     - 4.74, -7.45, 15.74, 4.75, 27.14
     - 4, -6, 15, 4, 26, settled after 800 words

The planted fault ``lms_lag`` (``tests/faults/lms_lag.patch``) makes the LMS correlate each tap with the bit one place nearer than its own, and the row ``lms_failures`` catches it. With the patch applied to a copy of commit 5842b7d the bench failed 23 of its 32 checks: the measured channel trained taps 24, -24, 8 and 0, the reflected one -19, 15, 31 and 12 with the threshold at 35, and no verify read locked.
