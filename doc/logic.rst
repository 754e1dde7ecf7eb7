Training logic
==============

The training logic of the byte is SystemVerilog in ``rtl/`` and runs on the 500 MHz controller clock ``clk``. Every DQ bit delivers 16-bit words, and bit 0 of every word is the earliest bit on the wire. The gearbox is the only part that sees the 2 GHz nibble clock. The parts built so far are the gearbox, the PRBS generator and checker, the register block and a reset synchroniser. The read-training sequencer, the sign-sign LMS and the real-number model are not built yet, and they will use these parts through the ports described here.

Every module is synthesisable, has no latch and no initial block, and is clean under ``verilator --lint-only -Wall`` (``make lint``). Every weight code is sign and magnitude with the sign in the top bit of its field, as in the slice.

Reset
-----

``reset`` is active high and synchronous to ``clk``. If your reset comes from outside the clock domain, pass it through ``reset_sync`` first. ``reset_sync`` asserts its output at once and releases it on the second rising edge of its own clock.

The gearbox resets its ``nib_clk`` side from a flop of ``reset`` through its own ``reset_sync``. The slice only runs ``nib_clk`` during a read, so the write side leaves reset on the second ``nib_clk`` edge of the first read after reset, and the first two nibbles of that read are lost. They fall in the toggling preamble, which carries zeros.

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
     - ``clear`` of the error counters, a one-cycle pulse. Reads as zero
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
   * - 0x01
     - STATUS
     - 0, 1, 2
     - read only
     - ``busy``, ``done``, ``fail``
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
   * - 0x13 + 4n
     - LANE_ERRORS
     - 31:0
     - read only
     - Error counter of the checker of bit n

Bit n runs from 0 to 7, so the lane registers fill addresses 0x10 to 0x2F. The status and counter inputs come from the sequencer, the checkers and the gearboxes. The reference points of ``read_latency``, ``gate_open`` and ``gate_close`` belong to the sequencer and are not fixed yet.

Verification
------------

Each module has a self-checking testbench in ``tests/rtl/``, compiled with ``iverilog -g2012`` and run by ``tests/test_rtl.py``. A test fails on any mismatch, on any unknown or floating output after reset, on a compile error and on a missing tool. The same file lints every file in ``rtl/`` with Verilator and synthesises every module with Yosys (``read_slang``), failing on any latch. The figures below come from ``make test`` at commit a002d13, with Icarus Verilog 13.0, Verilator 5.046 and Yosys 0.69.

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
   * - Counter saturation
     - 100 single errors read 100 on the 32-bit counter and 63 on a 6-bit one
   * - FIFO streams
     - 160000 random bits at exactly 4 to 1, and 80000 or 16000 bits with ``nib_clk`` at 253 ps half period with 20 ps of jitter, at 317 ps, at 1999 ps against a 1009 ps ``clk`` half period and at 250 ps against 701 ps, all with no bit lost, repeated or changed. Bursts of 200 nibbles with ``nib_clk`` about 4 % faster than four times ``clk`` pass too. A 100 ps ``nib_clk`` sets ``overflow``
   * - Isolated reads (P1)
     - 48 reads with the data at every bit offset 0 to 15 and a random clock phase. Every bit comes out, and with ``slip`` set to the offset every data word comes out whole. The last bit leaves at most 13 ``clk`` cycles after the last ``nib_clk`` edge (4 with ``slip`` at zero)
   * - Back-to-back reads
     - 24 reads 6 ns apart at offsets 0, 5 and 15. Every bit comes out and every data word stays aligned
   * - Registers
     - 36 registers read zero after reset and read back after 20 rounds of random writes. Unlisted addresses read zero, the status and counters read their inputs, start and clear last one cycle, and the update port wins a collision

The simulations are zero-delay, so they show the protocol of the clock crossing but not metastability. Neither the timing at 2 GHz nor the input delays of the nibble and error bits (P2) have been checked in the flow yet.
