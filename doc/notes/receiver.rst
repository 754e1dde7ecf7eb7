DQS receiver and preamble gate
==============================

The DQS receiver turns the small differential strobe at the pads (about 227 mV between the legs,
common mode near 0.11 V) into a CMOS clock whose high time stays within a few picoseconds of half
the period. The preamble gate behind it lets that clock through only while the logic asserts
``gate_en``.

Receiver
--------

The receiver is symmetric from its inputs to the restore latch, so that no stage compares a
single-ended level with a threshold of its own.

#. A p-channel slvt pair (12 fins a side) under a 24-fin ``pmos_lvt`` tail on ``vbp`` (120 uA)
   drains into two equal n-channel slvt diodes (16 fins). The diode voltages ``da`` and ``db``
   carry the current of each side.
#. A baseline pair of a quarter that size (3 fins a side under a 6-fin tail, 30 uA) sees each pad
   through a 40 kohm and 10 fF low-pass (0.4 ns). Its drains are crossed onto the diodes, the
   ``inp`` side into ``db`` and the ``inn`` side into ``da``, so that it subtracts about a quarter
   of the pads' recent average from the input. The receiver's threshold follows the level of a
   long static phase, and at a steady strobe it sits at zero (see the first strobe pulse below).
#. Each diode current is copied at half size into a ``pmos_lvt`` diode. Output ``xa`` is pulled
   down by a copy of the ``da`` current and up by the p copy of the ``db`` current, and ``xb`` the
   other way round. Each output swings close to the rails, and on every strobe edge the falling
   output of one side is the mirror image of the falling output of the other side on the next
   edge.
#. Two inverters (2 fins) turn ``xa`` and ``xb`` into ``ya`` and ``yb``, and a cross-coupled
   inverter pair of the same strength holds ``ya`` and ``yb`` apart. The pair flips on whichever
   output falls first, which is the fast edge of the copy stage, so both strobe edges see the same
   path. ``out`` is an inverter on ``ya`` (4 fins), and an equal inverter on ``yb`` keeps the two
   sides loaded alike.

The old receiver compared the output of a current mirror with a restore inverter whose threshold
was set by a fin ratio at the typical corner. Its duty error moved with the corner. The present
restore compares the two sides with each other, so its threshold follows the first stage at
every corner.

``out`` is high while ``inp`` is above ``inn``. At the typical corner the receiver draws 321 uA
from ``vdd`` (0.22 mW), and the gate together with the first delay cell 57 uA (0.04 mW), against a
budget of 0.30 mW for receiver, trim and gate. From the crossing at the pads to ``out`` the
receiver takes about 43 ps at typical and 62 ps at the slow corner (``dqsstart``, last rising
edge of the burst).

Trim
----

The trim sinks current from one of the two diodes, which is the same as an offset at the input
pair. A 1-fin ``pmos_lvt`` on ``vbp`` feeds 5 uA into an 8-fin ``nmos_lvt`` diode, so that every
fin of an n-channel source on that diode carries about 0.6 uA. Bit ``k`` has a source of 2^k
fins, then a sign switch to one of two nodes, then a magnitude switch to ``da`` or ``db``. With
the magnitude switches next to the diodes, an unused bit loads ``da`` and ``db`` alike.

========  ===============  ==================================================================
Port      Direction        Function
========  ===============  ==================================================================
inp, inn  input            DQS_t and DQS_c pads
out       output           CMOS strobe to the preamble gate, high while ``inp`` > ``inn``
sign      input, static    0: sink from ``da``, ``out`` stays high longer; 1: sink from ``db``
mag_0-4   input, static    trim magnitude, bit 0 the least significant, about 0.6 uA a unit
vbp       bias             ``vbp_rx`` of the bias block, 5 uA a ``pmos_lvt`` fin
vdd, vss  supply
========  ===============  ==================================================================

A trim step moves the high time by about 1.3 ps at typical, 2.4 ps at the slow corner and 0.9 ps
at the fast corner, against 10 to 13 ps for a 10 mV offset.

First strobe pulse
------------------

A read starts with 3 ns of static preamble, in which the pads sit at their full static level
(about -211 mV between the legs at ss). The channel lets the first toggling edge after it rise
only to 34 to 38 mV before the next edge turns it back, and for the first few cycles the high
phases stay weaker than the low ones. A receiver with its threshold at zero sees the first pulse
above a 10 mV offset for about 56 ps (design review, case R11), and whether it answers depends
on the offset and the corner. Every strobe edge of a read must reach the divider, or its phase and the word boundary
move from read to read.

The baseline pair moves the threshold toward the level of a long static phase. The pair is a
quarter of the input pair, so the shift is roughly a quarter of that level, an estimate that was
not measured directly. After the preamble the gate passes the first pulse at least 83 ps wide at
every corner, with either sign of the offset and before or after trim (table below). During a
steady strobe the 0.4 ns average of the pads is close to zero. The ripple that remains moves the
rising and the falling edge of a cycle the same way, so the high time does not change. In the
static postamble the threshold moves toward the postamble's own level, away from the next edge,
and ``gaterelease`` sees no extra edge.

The baseline pair is an input pair too, so it carries the specification's 10 mV as well. Its
``Nbase_c`` drains into the same diode as ``Npair_p``, so the same ``delvtrand`` on both adds up,
which is the worse of its two signs. With ±10 mV on both devices ``dqsstart`` still counted 28
edges at ``ck_e`` and ``ck_o`` at ss, with the first pulse at least 88.3 ps wide at the gate
(``signoff sim signoff/readpath.toml dqsstart --corner ss``, commit 6a1bee6). The ``rxtrim``
bench puts its offset on the input pair alone.

Preamble gate
-------------

``gate_en`` goes through a static latch that is open while ``clk_in`` is low and holds while it
is high. The latch output and a copy of ``clk_in`` two inverters later go into a NAND and an
inverter. The latch closes as soon as ``clk_in`` rises, while the NAND sees the rising edge two
stages later, so a change of ``gate_en`` near a rising edge cannot cut a pulse short. The NAND's
pull-up on the strobe side has 3 fins, so that its rise matches the fall of the series n-channel
pair when the gate drives the first delay cell.

Testbenches
-----------

Both benches drive the strobe from the bench DRAM driver through ``chan_single`` into the two
``pad_term`` pads and take ``vbp_rx`` from the bias block with its 20 uA reference. The input
offset is applied as ``delvtrand`` on the ``inp`` device (``Npair_p``) by ``alter``. A positive
``delvtrand`` raises that device's threshold, which has the same effect as ``inp`` 10 mV lower,
so the figures named ``pos`` have a shorter high time before trim.

``benches/rxtrim.sp`` loads the receiver with the gate (held open) and the gate with the first
cell of the delay line at code 0. Both driver legs start half on, at the mean level of the
toggling pads, and the first high phase is half a phase long, so that the channel's slow tail
does not drag the measured cycles. Each evaluation runs 3.7 ns at 4 GHz and measures the high time
of eight cycles from 1.45 ns against half their period. The bench runs once with no offset at
code 0, then for each sign of the offset it searches the signed trim code (-31 to 31) from code 0
and keeps the code of the two neighbours at the sign change with the smaller error. Every try
narrows a bracket around the sign change. The next code is where the line through the last two
tries crosses zero (after the first try, a line of 1.3 ps a code, the step at typical), and once
both ends of the bracket are known, where the line through them crosses zero. After three tries
the search halves the bracket instead. The duty error rises steadily with the code, so the search
keeps the same code as a bisection would, in three or four tries against six. It prints the error
at code 0 as the figure before trim. It then switches the driver to a read burst (static
preamble, 8 cycles, static postamble) and runs it with each sign of the offset, once at code 0
and once at the kept code. The post script ``benches/strobe_edges.py`` counts the rising edges at
the gate output of these four runs. A corner takes 11 to 14 transient runs, against 17 with the
bisection.

The trim code's sign and magnitude and the choice of the read burst are deck parameters. Before
every run the deck sets them with ``alterparam`` and re-reads the netlist with ``reset``, so the
sources of the code and the receiver's ``negative`` and ``start`` follow them, and every operating
point converges in the direct Newton iteration. The offset is altered again after each ``reset``,
because ``reset`` drops every ``alter``.

================================  ============================================================
Figure                            Meaning
================================  ============================================================
``duty_balanced_ps``              high time less half the period at ``rx_out``, no offset, code 0
``duty_balanced_abs_ps``          its magnitude, held to 3 ps by ``dqs_rx_duty_balanced``
``gate_duty_balanced_ps``         the same at the gate output
``duty_before_pos_ps``, ``_neg``  error at code 0 with each sign of the offset
``trim_code_pos``, ``_neg``       signed code that the search kept
``trim_step_pos_ps``, ``_neg``    change of the error over the last code step of the search
``duty_after_pos_ps``, ``_neg``   error at the kept code
``duty_after_ps``                 worse magnitude of the two, held to 3 ps by ``dqs_rx_duty_after_trim``
``rx_supply_ua``                  receiver current from ``vdd`` at code 0, no offset
``gate_supply_ua``                gate and first delay cell current from ``vdd``
``burst_edges``                   rising edges at the gate output in the read bursts, the count
                                  furthest from 8, held to 8 by ``dqs_rx_burst_edges``
``first_pulse_ps``                narrowest first pulse at the gate output in the read bursts
================================  ============================================================

``benches/gaterelease.sp`` sends a short read: static preamble, 8 strobe cycles, 3 ns of static
postamble and release, when both driver legs let go and the termination pulls both pads to
ground. The gate opens in the static preamble and closes either 0.25 ns into the postamble at the
pads (3.2 ns) or about 50 ps before the release reaches the pads (5.9 ns). The gate output drives
the first delay cell, whose output drives ``clk_gen`` and the ``div2`` divider on ``ck_e`` and
``ckb_e``. The other eleven delay and deskew cells are left out, because with them a corner took
five minutes instead of one and a half. The bench runs both close times with both signs of the offset
and counts rising edges of the gate output after the close, and rising edges of ``ck_e`` and every
transition of the divider after 4.5 ns, when the burst has cleared. ``extra_edges`` is the largest
of these counts over the four runs and is held to 0 by ``gate_release_extra_edges``. The bench
also prints ``rx_out_late_edges``, the rising edges at the receiver output after 4.5 ns, which
shows whether the release moved the receiver at all, and ``burst_edges_min`` and
``burst_edges_max`` at the gate output during the read, which ``gate_burst_edges_least`` and
``gate_burst_edges_most`` hold to 8. It prints no figure if a run ends early.

Results
-------

Figures printed by ``signoff sim signoff/readpath.toml BENCH --corner C`` on the schematics of
commit b98a567, with a 2 ps step ceiling.

======  ==========  ===========  ===========  ==========  ==========  ===========  ==========
Corner  Balanced    Before pos   Before neg   Code pos    Code neg    After pos    After neg
======  ==========  ===========  ===========  ==========  ==========  ===========  ==========
tt      0.31 ps     -9.88 ps     10.54 ps     8           -8          0.60 ps      0.52 ps
ss      0.31 ps     -12.92 ps    13.25 ps     5           -6          -0.32 ps     -1.18 ps
ff      0.45 ps     -8.66 ps     9.57 ps      9           -10         -0.06 ps     0.44 ps
======  ==========  ===========  ===========  ==========  ==========  ===========  ==========

At the gate output the balanced error is -0.06 ps at tt, 0.15 ps at ss and -0.08 ps at ff. The
receiver draws 321 uA at tt (0.22 mW), 301 uA at ss and 354 uA at ff, and the gate with the first
delay cell 58 uA at tt (0.04 mW), which leaves 0.03 mW of the 0.30 mW budget. The last trim step
of the search is 1.3 ps at tt, 2.4 to 2.5 ps at ss and 0.9 ps at ff, so the error after trim at
ss can reach about 1.2 ps. Against the 1 ps ceiling of commit 2d4aa43 every corner kept the same
codes, and every duty error moved by 0.09 ps or less.

The read bursts of ``rxtrim`` gave 8 rising edges at the gate output in every run. The first
pulse at the gate output was this wide:

======  ==============  ==============  ====================  ====================
Corner  +10 mV, code 0  -10 mV, code 0  +10 mV, kept code     -10 mV, kept code
======  ==============  ==============  ====================  ====================
tt      90.4 ps         111.5 ps        101.8 ps              100.7 ps
ss      92.3 ps         119.2 ps        106.3 ps              104.0 ps
ff      83.7 ps         103.6 ps        93.6 ps               93.2 ps
======  ==============  ==============  ====================  ====================

==============  ===============  =====================  ===================
Corner          ``extra_edges``  ``rx_out_late_edges``  Burst edges at gate
==============  ===============  =====================  ===================
tt              0                0                      8
ss              0                0                      8
ff              0                1                      8
==============  ===============  =====================  ===================

At ff the release moves the receiver output once with the negative offset, and the closed gate
holds it. ``gaterelease`` printed the same counts with the 1 ps ceiling of commit 2d4aa43.

The crossed points were run on commit 1569695 with ``--at temp=0`` at ss and ``--at temp=105``
at ff. At ss and 0 °C the balanced error is 0.07 ps and the errors after trim are 0.58 ps and
-0.06 ps (codes 8 and -8). At ff and 105 °C they are 0.96 ps, then 0.03 ps and 0.60 ps (codes 6
and -7), and the receiver draws 401 uA. Both points gave 8 edges at the gate in every read burst
of ``rxtrim`` and ``gaterelease``, with the first pulse at least 91.9 ps wide at ss and 0 °C and
86.1 ps at ff and 105 °C, and ``gaterelease`` saw no extra edge and no late edge at
``rx_out``.


Run time
--------

The table gives the CPU time (user and system, ngspice included) of ``signoff sim
signoff/readpath.toml BENCH --corner C`` for each bench alone, on commit 2d4aa43 before the
changes below and on commit b98a567 after them. Each run had one other run of the same kind
beside it on the shared 8-core machine, which other work loaded as well, and a repeat of one run
at another load differed by up to 15 %.

===============  ======  ======  ======  ======  ======  ======
Bench            Before                  After
---------------  ----------------------  ----------------------
CPU seconds      tt      ss      ff      tt      ss      ff
===============  ======  ======  ======  ======  ======  ======
``rxtrim``       324     326     279     129     170     183
``gaterelease``  157     154     177     57      64      66
===============  ======  ======  ======  ======  ======  ======

``rxtrim`` runs with KLU and a 2 ps step ceiling, and its search needs 7 to 10 evaluations of
3.7 ns instead of 13. KLU alone took one evaluation from 20.1 to 16.7 CPU seconds, and with it no
operating point of the deck falls back to source stepping (2 to 6 a corner before). Every
operating point still went through gmin stepping, as before, until the code became a deck
parameter (commit baaa0d2). ``gaterelease`` runs with a 2 ps step ceiling, which alone took it
from 157 to 57 seconds at tt with the same counts.

In a scratch copy of the ``rxtrim`` deck at ss, ten operating points at code -11 took 7.8 CPU
seconds through gmin stepping and 0.9 s with the code set as a parameter, ``reset`` included. The
deck's 11 to 14 transients take nearly all of its time, so that saving is within the spread of
whole runs on the shared machine.


Design notes
------------

The restore inverter of the old receiver switched at a level set by a fin ratio (one ``pmos_lvt``
fin against three ``nmos_slvt`` fins) to match the mirror at typical. At the slow corner the
mirror level sat below that threshold and the high time was 134.5 ps of 250, at the fast corner
120.7 ps. The new restore compares the two sides of a symmetric copy stage.

With a 1-fin cross pair against 2-fin inverters, the latch followed the slow rising output of the
copy stage on one edge and the fast falling one on the other, and a development deck gave a duty
error of -3.7 ps at the slow corner. A cross pair as strong as the inverters flips on the fast edge of either side,
and the error fell below 1 ps at every corner.

The first trim used the old receiver's units (two ``pmos_lvt`` fins in series on ``vbp``,
2.5 uA). On the diode loads one unit moved the high time by 4.3 ps at typical, so the residual
after trim could reach 2.2 ps. The trim now sinks 0.6 uA units from a separate diode.

The first ``rxtrim`` deck started the strobe from the static preamble levels. The channel's slow
tail still moved the high time by 0.5 ps between 3.4 ns and 5.4 ns at the slow corner. Starting
both legs half on with a half-length first phase settles the high time to within 0.03 ps by
1.5 ns, and the runs became 35 % shorter.

With balanced pads at the operating point, the restore latch started near its metastable point
and the typical-corner run stopped with "timestep too small". The bench now sets ``ya`` low and
``yb`` high with ``.ic``.

With a 2-fin NAND pull-up, the gate lengthened the high time by 1.5 ps at typical and 2.6 ps at
the slow corner. With 3 fins the gate adds -0.48 ps at tt, -0.14 ps at ss and -0.57 ps at ff.

The ``rxtrim`` bench reported singular-matrix warnings on the first delay cell's ``m2`` node and
varactors and on the receiver's restore inverters. In the runs of commit a6c90d7 every one came
from an operating point at a negative code, where the receiver's nodesets still gave the sign of
code 0, and went on into gmin stepping. With the code as a deck parameter (commit baaa0d2) no run
reports one at tt, ss or ff.

In the first whole sign-off run after the strobe path was rebuilt, the ``gaterelease`` deck stopped at the typical corner with "Transient op failed, timestep too small" in its second transient, after a ``reset`` with the receiver's offset reversed: gmin stepping and source stepping both failed. A 1 Tohm shunt alone did not help. With ``.options klu rshunt=1e12`` all four transients of the same deck ran, with the same edge counts as before (7 or 8 at the gate in the burst, none after the close).

The first strobe pulse after the static preamble was lost by the receiver without the baseline
pair. It peaks at 34 to 38 mV between the pads, and at commit 46233ba the receiver did not answer
it with the positive offset at tt, ss and ff at 105 °C (7 of 8 preamble edges in ``gaterelease``),
nor at ss with no offset (27 of 28 edges in ``dqsstart``). A scratch deck of the receiver, the
gate held open and the first delay cell, behind the bench driver and channel, with a 0.3 ns
static preamble after the operating point and 14 cycles, showed why at ss with +10 mV: ``da``
and ``db`` moved only 10 mV apart during the pulse, ``xb`` fell no lower than 0.25 V, and the
restore latch did not flip. The equal-strength cross pair needs a copy output close to ground,
and a development deck had already shown the same for every restore strength that was tried
(2-fin inverters with a 1-fin or 2-fin cross pair, 3-fin inverters with a 2-fin cross pair).

More gain in the first stage was tried in the same scratch deck at ss. Cross-coupled n-channel
slvt devices on the diodes, 8 fins against the 16-fin diodes, passed the pulse with no offset
but lost it with +10 mV. With 12 fins the pulse passed with +10 mV but left the receiver only
36 ps wide, and with +20 mV it was lost. A pulse that narrow is not safe in the delay line, which
has swallowed narrow first pulses before (strobe notes). The baseline pair, tried next in the
same deck, passed the first pulse 92 ps wide at the gate with +10 mV and 119 ps with -10 mV. It
was kept. In that deck the high times at the gate output with no offset at ss were 106, 130,
134, 133, 130, 129, 127, 127 and 126 ps for the first nine cycles, 0.8 ps above the 125.3 ps of
the fourteenth. The old receiver with -10 mV, the only case in which it passed every cycle, gave
60, 104, 119, 127, 130, 133, 134, 135 and 136 ps, 1.3 ps short of the thirteenth, its last
whole cycle.

At a 2 ps step ceiling every run of ``gaterelease`` stopped at 7.5 ns, its end, with "Timestep
too small" (a last step of 2.5e-24 s, trouble with node ``vmag#branch``), after it had printed its
counts, and sign-off voids such a run. The last step fell short of the end by a rounding error.
In a scratch copy of the typical-corner run, an end at 7.52 ns failed the same way, while an end
at 7.501 ns or a 1.9 ps ceiling ran clean. Every deck with a 2 ps ceiling therefore ends 1 ps past
a whole number of steps.
