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

The table holds every row of the sign-off configuration at the corners at which the whole run named here judged it. It is written by ``doc/results.py`` from that run. The locked rows of the specification come first, then the slice's own block and bench rows. Every figure is from the transistor schematics in ngspice. A missed row, and every part that is not built yet, stands in ``signoff/pending`` with its reason.

RUN_LINE

.. results begin

.. results end

The lane's codes come from its own block runs at each corner (see the README), not yet from the training logic. A PRBS7 read of 128 bits on transistors shows that the lane decodes at that corner, and says nothing of a low error rate.

.. image:: ../plots/lane_eyes_tt.png
