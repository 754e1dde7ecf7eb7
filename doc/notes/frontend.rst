Front-end notes
===============

These notes cover the analog front end of each DQ slicer: the bias block, the summer, the tap DAC and the trim DAC. They give the design as it stands, the figures of the ``summer`` and ``tap1`` benches, and the failures met on the way.

Summer
------

The summer is a p-channel slvt pair (60 fins a side) under a split tail of two pmos_lvt halves (48 fins each, from ``vbp``). A 300 ohm resistor between the two source nodes sets the linear range that the first tap needs. Each output has a load of 1.7 kohm to ``vss``, a fixed nmos_lvt sink of 64 fins biased from ``vbn`` that carries most of the tail and DAC current, and a controlled nmos_lvt sink of 32 fins. The common-mode loop senses the output midpoint through two 50 kohm resistors and compares it with ``vcm_ref`` in a five-transistor amplifier (10 µA tail), whose output drives the controlled sinks. The DQ device drains into ``outn``, so ``outp - outn`` rises with ``dq - vref``.

Every tap and trim current lands in the loads. Each DAC puts the unselected half of every bit on each output, so the total current into the outputs does not move with code and the loop only has to absorb the spread of the load resistors and the devices.

Tap DAC and trim DAC
--------------------

Each bit is built from two equal pmos_lvt half cells on ``vbp``, with 2^k unit fins each. An idle bit sends one half to ``outp`` and one to ``outn``. A selected bit sends both halves to a shared node. In the tap DAC the static sign picks one of two steering nodes through a 16-fin switch, and the decision pair (pmos_slvt, 10 fins) steers the current to an output. With ``sign`` = 0 and ``d`` = 1 the current goes to ``outn``. The decision switches are p-channel so that they stay saturated with the outputs near 0.2 V. The trim DAC has no decision, and its sign switch sends the selected current to ``outp`` for ``sign`` = 0. Every code switch carries two units a fin, so that each bit has the same drop.

Bias lines
----------

The 20 µA reference from the testbench runs through a 4-fin pmos_lvt diode at ``iref``. A 1-fin copy feeds an nmos_lvt diode of 4 fins (1.25 µA a fin), and n-channel mirrors of it set the current in each pmos_lvt diode below.

.. list-table::
   :header-rows: 1

   * - Line
     - Definition
     - Current in the bias block
   * - ``vbp_rx``, ``vbp_err``
     - 5 µA in one pmos_lvt fin
     - 5 µA each
   * - ``vbp_sum``
     - 2.5 µA in one pmos_lvt fin (summer tail and loop tail)
     - 2.5 µA
   * - ``vbp_tap1``
     - 3.1 µA in one pmos_lvt fin (half a tap-one LSB)
     - 6.25 µA
   * - ``vbp_tap``
     - 0.94 µA in one pmos_lvt fin (half an LSB of taps two to four)
     - 3.75 µA
   * - ``vbp_trim``
     - 0.94 µA in one pmos_lvt fin (half a trim LSB)
     - 3.75 µA
   * - ``vbn``
     - 5 µA in one nmos_lvt fin (fixed summer sinks)
     - 5 µA
   * - ``vcm_ref``
     - 2/7 of ``vdd`` from a resistor divider, 0.2 V at 0.7 V
     - 0.3 µA

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - ``bias``
     - iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd vss
   * - ``summer``
     - dq vref outp outn vbp vbn vcm_ref vdd vss
   * - ``tap_dac``
     - outp outn d db sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss
   * - ``trim_dac``
     - outp outn sign mag_0 mag_1 mag_2 mag_3 mag_4 mag_5 mag_6 vbp vdd vss

Testbenches
-----------

Both benches hold the bias block with its 20 µA reference, one summer, four tap DACs (tap one on ``vbp_tap1``) and one trim DAC. DQ comes from a source through 40 ohm and Vref from 114 mV through 50 ohm with 1 pF. The summer is loaded as summer E, with 4 fF on each output for the inputs of slicer E and the error slicer, until the real slicer exists.

The ``summer`` bench walks every DAC through every code in a transient, one code each 30 ps, for both signs, both decisions and the other DACs at zero and at full scale (2048 codes). The common mode is read at the end of each slot. The tap-one code that cancels DQ = Vref ± 90 mV is found by a binary search on operating points, and the gain is the slope over ±1 mV of DQ there. The time constant comes from the -3 dB corner of the differential output impedance, read at those two points and at DQ = Vref with every code at zero.

The ``tap1`` bench finds the DQ level of the zero crossing with ``d`` low and high at full code, and takes half the difference as the range. It then counts tap one through every code in each sign at DQ = Vref, one code each 100 ps, and refers each output step to DQ by the ratio of range to output at full code.

Results
-------

The figures below were printed by ``signoff sim signoff/readpath.toml BENCH --corner CORNER`` on the schematic, with the block files as they stand.

.. list-table:: Bench ``summer``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``cm_dev_max_mv``
     - 16.8
     - 39.8
     - 12.1
     - 30
   * - ``gain_min``
     - 1.01
     - 0.66
     - 1.10
     - 2
   * - ``tau_ps``
     - 15.5
     - 16.7
     - 13.9
     - 11 at ss
   * - ``tail_ua``
     - 266
     - 258
     - 290
     - 300
   * - ``idd_ua`` (summer with its five DACs)
     - 975
     - 940
     - 1071
     -
   * - ``bias_idd_ua`` (with the 20 µA reference)
     - 59.2
     - 58.2
     - 61.5
     - 40 of its own

.. list-table:: Bench ``tap1``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``range_positive_mv``
     - 107.8
     - 103.2
     - 110.0
     - 90 at ss
   * - ``range_negative_mv``
     - 107.8
     - 103.2
     - 110.0
     - 90 at ss
   * - ``tap1_monotonic``
     - 1
     - 1
     - 1
     - 1
   * - ``tap1_lsb_max_mv``
     - 5.13
     - 6.40
     - 4.66
     -

The weights referred to DQ at tt below come from runs outside sign-off of the same testbench, with a DAC on ``vbp_tap`` in the tap-one place and with the trim at codes 0, 1, 2, 63, 64, 126 and 127:

.. list-table::
   :header-rows: 1

   * - DAC
     - Full scale
     - Mean LSB
     - Largest LSB
   * - Tap one
     - ±107.8 mV
     - 3.48 mV
     - 5.13 mV
   * - Taps two to four
     - ±41.6 mV
     - 1.34 mV
     - 1.52 mV
   * - Trim
     - beyond -150 mV (sign 0), +202 mV (sign 1)
     - 1.49 mV near code zero
     - 4.2 mV at codes 126 to 127 (sign 1)

The pair compresses, so every DAC weight per code shrinks toward full scale in the summer output and grows when referred to DQ. The gain at DQ = Vref is 1.50 at tt and the output time constant 15.5 ps.

Open items
----------

The summer misses its gain (at least 2 at DQ = Vref ± 90 mV) and its output time constant (at most 11 ps at ss) at every corner, and its common mode at ss. The output node carries about 13 fF against 4.15 fF of slicer and wire load, and the fixed sinks and the pair conduct about 0.4 mS beside the 0.59 mS of the load, so the output resistance is near 1 kohm. Gain needs more output resistance and the time constant needs less capacitance, and the two can only be met together by removing most of the device capacitance at the outputs. The largest share is the steering nodes of DACs at code zero. At ss the common mode is 10 mV low from ``vcm_ref`` alone, which is a ratio of ``vdd``, and the sweep with every other DAC at full scale in the same sign asks for more than the 0.4 V of differential swing that the outputs can take.

The trim steps exceed 1.5 mV near full scale, where the pair compresses. The bias block draws 41.5 µA of its own at ff, over its 40 µA. One summer with its DACs draws about 0.68 mW at tt, so two draw 1.37 mW against 1.40 mW for the summers and every DAC, the error DAC included.

Design failures
---------------

The first tap DAC decoded sign and magnitude with NAND gates into three switches a half cell. A DC operating point of the whole summer needed gmin stepping after every code change (2 to 3 s a point), so a sweep of 2048 codes could not run as DC operating points. The DAC now has one inverter a bit and a sign switch in series, and the common-mode sweep runs as a transient with a code counter.

The first decision switches were n-channel devices in triode at the outputs, 16 fins each. Every on switch adds about 0.03 fF a fin to its output, and the differential output capacitance came to about 17 fF against 4.15 fF of slicer and wire load. They were replaced by p-channel switches that stay saturated while they carry current.

At code zero the decision switch of a tap DAC carries no current, sits in triode and shows the steering node to the output. The same holds for the steering node of the unused sign at every code. The four tap DACs at code zero add about 5 fF to each output, which is the main reason why the time constant misses its limit. A trickle of one LSB into both steering nodes was tried and removed, because on taps two to four it gave too little transconductance to hide the nodes.

Raising the tap-one current by 40 % moved the range at tt only from 75 to 79 mV. The pair was fully steered, so the range was set by the pair and not by the DAC. The degeneration resistor went from 100 to 300 ohm, which brought the range to 101 mV at tt at the cost of gain.

Tap one was not monotonic at ss at codes 24 and 28. The shared node rose with code and pressed the largest half cells out of saturation, while their code switches carried more current a fin than those of the small bits. Every code switch now carries two units a fin and the sign switch has 16 fins.

With the controlled sinks at 12 fins the common-mode amplifier ran out of output range at ss, the output common mode sat 35 mV above ``vcm_ref`` and the gain fell to 0.6. The controlled sinks now have 32 fins.

At ff the summer tail reached 313 µA with 52 fins a half, over the 300 µA limit, because the tail runs at a larger drain voltage than the bias diode. The halves are back at 48 fins.
