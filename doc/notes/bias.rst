Bias line decoupling
====================

The bias block mirrors the 20 µA bench reference into one diode-connected line for each group of current sources. Each diode runs at a few µA, so on its own a line has an impedance of tens of kohm and only the gate capacitance of its loads. Every line that sets a current in the data path is therefore held against its rail by a capacitor, so that a DQ edge or a DAC switching moves no tail or DAC current by more than 2 %. The capacitors draw no current, so the block still draws the 56 to 59 µA of ``bias_current``.

.. list-table::
   :header-rows: 1

   * - Line
     - Sets
     - Held by
     - What kicks it
   * - ``vbn``
     - summer floor sinks and every mirror of the block
     - 1 pF to ``vss``
     - the floor sinks' drains on the summer outputs
   * - ``vbp_sum``
     - both summer tails and loop tails (204 fins)
     - 1 pF to ``vdd``
     - the tails' drains, which follow DQ
   * - ``vbp_tap1``
     - both tap-one DACs
     - 1 pF to ``vdd``
     - the source drains at a decision
   * - ``vbp_tap``
     - the six DACs of taps two to four
     - 1 pF to ``vdd``
     - the source drains at a flop edge
   * - ``vbp_trim``
     - the local mirror of each trim DAC
     - 0.5 pF to ``vdd``
     - little, through the stacked copies
   * - ``vbp_local`` (in each trim DAC)
     - the trim sources
     - 0.5 pF to ``vdd``
     - the source drains at a code change or a DQ edge
   * - ``vbp_err``
     - the error slicer's threshold sources
     - 1 pF to ``vdd``
     - the error slicer's clock


``vbp_rx`` biases the DQS receiver's trim, which is not in the data path, and keeps no capacitor. The capacitors are ideal and scale with ``cscale``, because the PDK has no capacitor device.

Note that a held line recovers with the time constant of its diode and capacitor, 10 to 25 ns. A kick is now a tenth of what it was, but what is left of it decays slowly. Every testbench starts from an operating point, so none of them waits for the lines.

Tap-one sources
---------------

At full code the tap-one sources run about 90 mV from ``vdd``, where their current follows their drains. The SR latch that drives ``d`` and ``db`` pulls its falling output low one gate delay before its rising output goes high, so both decision devices conduct for that delay and the shared node ``selected`` drops. With the line held, that drop alone still raised the DAC's current by 5 to 10 %. Each source drain therefore has a capacitor of 4 fF an LSB unit to ``vdd``, which holds the drain through the overlap. The dump switches are a quarter of the select switches or smaller (bits 0 to 2 at one fin), so a dumped source sits near its selected level and a code change moves little charge on these capacitors.

Testbenches
-----------

The ``summer`` testbench steps DQ from the bench DRAM driver (48 ohm up, 40 ohm down, 25 ps edges) through the pad and termination: low, high from 0.1 ns and low again from 1.1 ns, with the strobe stopped so that the slicers rest in reset. Summer E has its own supply, which carries its tail and its loop tail and nothing else, both on ``vbp_sum``. Its settled value at each level comes from an operating point. The tail's drain follows DQ, so within one UI of an edge the current may lie anywhere between its two settled values. Outside that band, and after that UI, its distance from the settled value of the new level is the excursion, and ``tail_step_pct`` is the largest one over both edges in per cent of that value.

The ``tap1`` testbench holds tap one at full code at DQ = Vref with the strobe stopped. The SR latch gets a 60 ps set pulse at 0.1 and 1.1 ns and a reset pulse at 0.6 and 1.6 ns, as from slicer O. ``dac_toggle_pct`` is the largest distance of the summed drain currents of tap one's five sources from their settled value in the latch's present state, from the first edge on, in per cent. The settled values come from operating points with the decision held. The DAC's supply pin is not read, because it also carries the charge of the switched nodes' junctions to the n-well.

Results
-------

The figures come from ``signoff sim signoff/readpath.toml BENCH --corner CORNER`` on the schematic. The columns marked "before" are the testbenches of commit 87fc9dc on the cells of commit 2d4aa43. The columns marked "after" are commit 7c99e20.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - ss before
     - ff before
     - tt after
     - ss after
     - ff after
     - Limit
   * - ``tail_step_pct``
     - 24.2
     - 15.2
     - 29.4
     - 0.78
     - 0.34
     - 1.16
     - 2
   * - ``vbp_sum`` kick (mV)
     - 15.5
     - 13.9
     - 16.0
     - 0.18
     - 0.14
     - 0.24
     -
   * - ``dac_toggle_pct``
     - 10.1
     - 13.4
     - 8.2
     - 0.78
     - 1.66
     - 0.34
     - 2
   * - ``vbp_tap1`` kick (mV)
     - 3.1
     - 3.0
     - 3.0
     - 0.003
     - 0.003
     - 0.004
     -

Before the change the rising step took summer E's tail 17, 12 and 20 % below its settled value at tt, ss and ff, and the falling step 24, 15 and 29 % above it.

The largest excursion after the change is the fall at ff, 1.16 %, where the tail's drain undershoots its settled level as DQ falls. The line itself moves by 0.24 mV there.

The ``loop`` testbench at ss, in which slicer O's latch drives tap one of summer E at full code, gives ``tap1_settle_ps`` 63.4 ps at commit 7c99e20 (limit 125), against 66.75 ps in the whole run of commit 3689ede, so the source-drain capacitors do not slow the tap-one loop. The summer's other figures, tap one's range and the trim DAC's figures are listed with the front-end notes (Front-end notes, section Figures of commit 7c99e20).

CPU time
--------

The decks were run one corner at a time, two side by side, on a machine whose load average stayed near 10 on 8 cores. Every operating point in these runs went through gmin stepping, because the cells have no start states yet. Each figure is the user CPU time of ``signoff sim`` for one bench at one corner.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt
     - ss
     - ff
   * - ``summer``
     - 280 s
     - 251 s
     - 290 s
   * - ``tap1``
     - 85 s
     - 74 s
     - 80 s
   * - ``trimstep``
     - 117 s
     - 111 s
     - 105 s
   * - Together
     - 8.0 min
     - 7.3 min
     - 7.9 min

At commit 2d4aa43 the old decks took 666 s (``summer``) and 123 s (``tap1``) at tt on the same machine under a load average near 18, and the whole run of that commit gave more than 6, under 4 and 2.3 CPU minutes for ``summer``, ``tap1`` and ``trimstep``. The decks now take about half, not the 4 minutes a corner that the plan aims at. The code walks hold most of what is left: 640 codes in the ``summer`` testbench at about 0.2 s a code, which a DC sweep cannot replace (see below), and two 8.5 ns transients with the strobe running in ``trimstep``.

Operating points
----------------

The logs of these runs show gmin stepping at every operating point, and source stepping once each in the ``summer`` run at tt (a point of the tap-one search) and the ``tap1`` run at ss (an operating point at full code). Start states for the cells remove most of it. Runs outside sign-off on cells that carry start states for code 0 still went through gmin stepping at every operating point at another code: the tap-one search in ``summer``, the walks with the other DACs at full scale, the range sweeps and held decisions of ``tap1`` at full code, and the DC sweeps of ``trimstep``. A start state fixed for each instance cannot follow a code that the deck changes, so these points need a start state of their own.

Design failures
---------------

Each failure below was met on the way, with its cause and fix.

A DQ edge kicked ``vbp_sum``, a 1-fin diode at 2.5 µA driving 204 fins of gate, through the drain capacitance of both tails by 14 to 16 mV, and moved summer E's tail by up to 29 % for about a nanosecond. No block testbench stepped DQ. The line now has 1 pF to ``vdd``, and the ``summer`` testbench steps DQ.

A tap-one decision moved the DAC's current by 8 to 13 %, of which the kick on ``vbp_tap1`` (3 mV) was about half. The rest came from the overlap of the latch's outputs, described above. The line now has 1 pF, and each source drain its own capacitor.

A first fix put one capacitor on ``selected`` instead (60 and 120 fF to ``vss``, runs outside sign-off on the ``tap1`` testbench). It held the overlap, with 2.45 and 1.34 % at ss, but at code 0 ``selected`` floats near an output, and the capacitor hung on summer E's output through the nearly-off switches. In the ``trimstep`` testbench at tt summer E then moved by 17 mV between 250 ps and 1 ns after a trim step, with the ideal DAC as well. At low codes the DAC's few µA also took nanoseconds to move ``selected`` by up to 0.1 V after a code change, and the code sweep read codes 16 and 24 out of order with capacitors on the source drains until the dump switches were made smaller.

The code walks stay transients. A DC sweep over the codes, or an operating point at a new code, needed gmin stepping at nearly every code in ngspice, with singular-matrix warnings at the switch-gate inverters, even from the solution at the code before.

With the strobe running, a step ceiling of 5 ps stopped the transient 274 ps in with too small a time step at ``iref``, with or without the line capacitors. The strobe runs keep 3 ps, and the walks with the strobe stopped use 10 ps.
