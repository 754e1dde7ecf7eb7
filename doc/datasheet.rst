Datasheet
=========

itastrobedfe is the read path of one DQ bit and its DQS strobe for an LPDDR5-style controller PHY at 8 Gb/s, on ASAP7 at 0.7 V ±5 % over 0 to 105 °C. DQ is terminated by 40 ohm to ground and compared with a bench Vref by two summers, one for each of the even and odd StrongARM slicers, which fire on the rising and falling edges of the 4 GHz forwarded strobe. Each summer subtracts four decision-feedback taps. Tap one comes straight from the other slicer's SR latch, and taps two to four come from history flops clocked one UI ahead of the summer that reads them. The slice hands 4-bit nibbles and two error bits to the gearbox at 2 GHz.

Every figure on this page is from the transistor schematics in ngspice (no layout exists). Each table names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Pin
     - Direction
     - Function
   * - ``dq``, ``dqs_t``, ``dqs_c``
     - in
     - Pads, each with 200 fF of pad and ESD and 40 ohm to ``vss``
   * - ``vref``
     - in
     - Reference for both summers, about 114 mV
   * - ``iref``
     - in
     - 20 uA reference current, sunk to ``vss`` outside the slice
   * - ``gate_en``
     - in
     - Preamble gate enable from the logic, asynchronous
   * - ``tap1_*`` to ``tap4_*``
     - in
     - Tap weights, sign and 5-bit magnitude, shared by both summers
   * - ``trim_e_*``, ``trim_o_*``
     - in
     - Slicer offset and Vref trim, sign and 7-bit magnitude, one for each summer
   * - ``err_*``
     - in
     - Error slicer threshold, sign and 7-bit magnitude
   * - ``rx_*``
     - in
     - DQS receiver offset trim, sign and 5-bit magnitude
   * - ``dly_0`` to ``dly_6``
     - in
     - DQS delay line code
   * - ``dsk_0`` to ``dsk_5``
     - in
     - DQ deskew code
   * - ``nibble_0`` to ``nibble_3``
     - out
     - Four decided bits, earliest in ``nibble_0``. They change on the falling edge of ``nib_clk``
   * - ``err_0``, ``err_1``
     - out
     - Error slicer decisions for the bits in ``nibble_0`` and ``nibble_2``, changing with the nibble
   * - ``nib_clk``
     - out
     - 2 GHz nibble clock. Capture the nibble and error bits on its rising edge
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V core supply and ground

Codes are static CMOS levels. A weight code is sign and magnitude. For a tap, sign 0 subtracts the weight after a decided one.

Performance
-----------

The figures are from the CI run of commit 63059cf on 2026-12-20, the whole sign-off run that ``.ci/run`` makes, at the corner named. Slow and fast corner figures of the whole lane are not available yet (see ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - Typical
     - Worst corner
     - Limit
   * - Data rate
     - 8 Gb/s
     -
     -
   * - PRBS7 bit errors, whole lane through the channel
     - 0 in 128
     - not run
     - 0
   * - Eye after the equaliser, differential at the summer output
     - 121.4 mV
     - not run
     - 60 mV at ss
   * - Energy of the DQ bit and the strobe path
     - 0.266 pJ/bit
     -
     - 0.8 pJ/bit
   * - First-tap range referred to DQ
     - 
     - ±103.2 mV (ss)
     - ±90 mV
   * - Tap-one loop, firing edge to 10 % settling
     - 
     - 53.3 ps (ss)
     - 125 ps
   * - DQS delay line range
     - 
     - 158.9 ps (ff)
     - 125 ps
   * - DQ deskew step and range
     - 
     - 1.58 ps (ss), 78.8 ps (ff)
     - 4 ps, 40 ps
   * - Nibble and error bits, setup and hold to ``nib_clk``
     - 240 ps, 259 ps
     - not run
     - 100 ps each

Budgets of the blocks, from their own benches in the same run:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Block figure
     - Worst corner
     - Budget
   * - StrongARM decision of 2 mV
     - 28.3 ps (ss)
     - 35 ps
   * - SR latch delay with its load
     - 24.0 ps (ss)
     - 30 ps
   * - Flop clock to q and qb
     - 35.1 ps (ss)
     - 45 ps
   * - Error slicer threshold range, differential
     - +273.6, −285.4 mV (ff)
     - ±240 mV
   * - Summer output common mode from 0.2 V
     - 39.8 mV (ss), 16.8 mV at tt
     - 30 mV, missed
   * - Summer gain at Vref ± 90 mV
     - 0.66 (ss), 1.01 at tt
     - 2, missed
   * - Summer time constant
     - 16.7 ps (ss)
     - 11 ps, missed
   * - Summer tail current
     - 290 µA (ff)
     - 300 µA
   * - Bias current with the 20 µA reference
     - 61.5 µA (ff)
     - 60 µA, missed

.. image:: ../plots/lane_eyes_tt.png
