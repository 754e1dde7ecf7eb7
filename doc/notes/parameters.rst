Model parameters
================

The real-number model takes its parameters from ngspice runs of the slice's blocks at one corner.
``readpath/params.py`` builds twelve block decks, runs them three at a time through the corner's
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, measures every parameter from their logs and
waveforms, and writes ``model_params.txt`` into ``$SIGNOFF_DIR``. Every run has a folder of its
own there, and nothing is cached between runs. The file has one parameter a line in the model's
format, with the corner and the run folder in its first comment line.

Running it
----------

The script is the command bench ``params`` of ``signoff/readpath.toml``, with every leaf block of
the slice in its ``cell`` list. Its row ``delay_table_error`` judges the delay table check (see
Delay tables). The model, lane and logic benches can import ``readpath.params`` and call
``build(header, netlist, folder, vdd, corner)``, which returns the parameters, the path of the file
it wrote, the CPU seconds and, when ``table_codes`` is given, the table check, or ``parse_params``
on a file. ``--no-table-check`` leaves the check out, which the logic bench does.

.. code-block:: text

   signoff sim signoff/readpath.toml params --corner tt --out build/params_tt

Use a fresh ``--out`` folder for each run. The script prints its progress, the CPU time of each
run, and then every parameter as ``name = value``. A table is printed as its count, first and last
entry and largest step (``dqs_delay_table_count`` and so on). ``cpu_seconds`` is the CPU time of
all ngspice runs.

The script stops with a non-zero exit and a message that names the parameter when a run fails,
when a crossing or a log line is missing or cannot be read, when a search ends at the edge of its
range, when a delay table is not monotonic, or when a value lies outside the physical range given
for it in ``PARAMETERS``. Every deck runs under KLU, and a run that the solver stops under KLU is
run once more with the default solver. On the summer, error, slicer and timing decks KLU gave the
same figures to the printed digits as the default solver and saved up to 45 % of the CPU time.

Parameters
----------

Every deck has the blocks of the slice on their real loads and is fed through real source
impedances. DQ and DQS are driven by the bench DRAM driver with 25 ps edges through the channel
model into ``pad_term``. Every net of a deck carries ``{cwire*cscale}``, except in the lane's DAC
deck, which runs operating points only. Every latch, flop and divider starts from ``.ic``, or from
``.nodeset`` where a deck has no transient.

=======================  ========  ==============================================================================
Parameter                Run       Definition
=======================  ========  ==============================================================================
``vref``                 summer    Operating point of the Vref node at the summer inputs (114 mV source, 50 ohm, 1 pF)
``level_low``            channel   DQ pad voltage at the operating point with the driver pulling down
``level_high``           channel   DQ pad voltage at the operating point with the driver pulling up
``step_rise``            channel   DQ pad voltage from the start of a rising driver edge, aggressor held low,
                                   resampled at 32 points a UI over 24 UI (absolute, starting at ``level_low``)
``step_fall``            channel   The same for a falling edge from ``level_high``
``xtalk_rise``           channel   Victim pad voltage minus its value at t = 0 after a rising aggressor edge,
                                   victim driver held low, on the same grid
``xtalk_fall``           channel   The same for a falling aggressor edge
``dqs_pad_rise_ps``      rx_trim   Start of the DQS_t driver's rising edge to the zero crossing of DQS_t - DQS_c
                                   at the pads, mean of the steady cycles before the trim code first changes
``dqs_pad_fall_ps``      rx_trim   The same for the falling edge
``summer_gain``          summer    Slope of summer E's differential output against DQ, straight-line fit over
                                   Vref +-4 mV, every code at zero
``summer_limit``         summer    Half the distance between the trim codes whose zero crossings of summer E's
                                   transfer lie at ``level_low`` and ``level_high``, times ``trim_lsb``
``summer_tau_ps``        summer    1/(2 pi f), where f is the -3 dB frequency of summer E's output against a
                                   differential test current, at DQ = Vref
``summer_cm``            summer    Mean of summer E's outputs at DQ = Vref
``tap1_lsb``             dac       Half the output step of tap one at full code from one sign to the other, over
                                   31, the other DACs at zero (the lane's ``dac_deck``)
``tap_lsb``              dac       The same for tap two, which stands for taps two to four
``trim_lsb``             dac       The same for the trim DAC, over 127
``error_lsb``            error     Slope of the error slicer's threshold against its code, through the
                                   thresholds at codes -64 and +64
``slicer_sensitivity``   slicer    Least input for which the SR latch output has crossed vdd/2 the right way
                                   65 ps after the slicer's clock edge, the larger of the two directions
``slicer_aperture_ps``   slicer    Width of the box window that explains where steps from -1/4 and -3/4 of a
                                   20 mV step balance (see below)
``slicer_delay_ps``      timing    Slicer clock edge to SR latch output, both at vdd/2, 20 mV input, the slower
                                   of the two directions
``flop_delay_ps``        timing    Flop clock edge to q and qb at vdd/2, the slowest of the four edges
``strobe_insertion_ps``  rx_trim,  Pad crossing of a rising DQS to the fall of ``ckb_e``, delay line and deskew
                         clock     at code 0
``strobe_duty_ps``       rx_trim,  Pad crossing of a falling DQS to the fall of ``ckb_o``, minus the insertion
                         clock     delay, receiver trim 0 and no offset
``dqs_trim_ps``          rx_trim   Change of the duty difference at the gate output from trim code -8 to +8,
                                   over 16
``dqs_offset_ps``        rx_plus,  Change of the duty difference at the gate output from -10 mV to +10 mV of
                         rx_minus  ``delvtrand`` on the receiver's DQS_t input device, over 20 mV
``dqs_delay_table``      cells     Mean of the rising and falling delay of the line at each code over code 0
``deskew_table``         cells     The same for the deskew
=======================  ========  ==============================================================================

A positive ``dqs_offset_mv`` of the model is a positive ``delvtrand`` on ``Npair_p`` of
``dqs_rx``. Such an offset shortens the high phase at the gate output, so ``dqs_offset_ps`` comes
out negative.

The strobe path is measured in two parts that meet at the gate output. ``rx_trim`` carries the
pads, the receiver, the gate and the first delay cell as its load. ``clock`` carries the gate,
driven by an inverter the size of the receiver's output stage, the delay line and the deskew at
code 0, the clock generator and every cell that the slice hangs on the four clocks. The trim and
the input offset act on the receiver alone, so their slopes are read at the gate output.

The slicer's aperture is read from two searches. A step of 20 mV from -s x 20 mV is moved in time
until the slicer decides it as often one way as the other. For a box window that ends at T and is
A wide, the step balances at T - s x A, so A is the spread of the two balance times over the spread
of s (1/4 and 3/4). The source's RC delays both steps alike, so it largely drops out.

Runs
----

The sizes below count the BSIM-CMG devices after flattening. The channel's RLGC sections and the
bench sources are not counted.

==============  ========  =================================================================  ============
Run             Devices   Analysis                                                           Step ceiling
==============  ========  =================================================================  ============
channel_rise    78        One 3.01 ns transient, two copies of the DQ channel with both      1 ps
                          summers on each victim pad
channel_fall    78        The same with falling edges                                        1 ps
summer          352       Operating point, DC sweeps of DQ (57 and 9 points), AC from 100    --
                          MHz to 1 THz at 20 points a decade
dac             153       Six operating points                                               --
error           379       Nine transients of 150 ps (bisection over +-800 mV)                2 ps
slicer          625       Nine transients of 440 ps (two bisections of sensitivity and two   2 ps
                          of the aperture step time, side by side)
timing          443       One transient of 800 ps                                            1 ps
rx_trim         162       One transient of 4 ns, trim code 0, +8 and -8                      1 ps
rx_plus         162       One transient of 2 ns                                              1 ps
rx_minus        162       One transient of 2 ns                                              1 ps
clock           1087      One transient of 1 ns                                              2 ps
cells           230       One transient of 4.1 ns, eight code windows                        0.5 ps
==============  ========  =================================================================  ============

Each slicer and error slicer is fired by ``ckb_e`` of a real clock chain: an inverter, the last
coarse cell of the deskew and the clock generator, with the divider on ``ck_e`` and ``ckb_e`` and
a slicer on ``ckb_o``. The error slicer's threshold moves with the clock edge, so each error slicer
has a chain of its own that also carries slicer E, as in the slice. In the ``slicer`` run two
slicers share each chain. The history and nibble flops of each latch hang on ``ck_o`` and ``ck_e``.

Scratch versions of the error deck at the typical corner showed how strongly the clock edge
matters. With five error slicers on one bench inverter (20 and 15 fins) the thresholds at codes
-64 and +64 were -308 and +299 mV, and with two slicers on the same inverter about -609 and
+583 mV. The slicer bench (``benches/slicer.sp``) clocks eight error slicers from one bench
inverter, so its ``err_range_pos_mv`` and ``err_range_neg_mv`` are not comparable with
``error_lsb``.

Note that the first evaluation of a slicer from its operating point is pulled several millivolts
toward the latch's held state, which a slicer in steady operation is not. Every slicer search
therefore sets its latch with one evaluation of 20 mV against the coming input and measures the
second evaluation. The error-slicer search evaluates once from reset, because its thresholds are
hundreds of millivolts.

The ``dac`` and ``summer`` runs change DAC codes between analyses. Each code is a deck parameter
that sets both the code's sources and the DAC's ``negative`` and ``magnitude``, and it is changed
with ``alterparam`` and ``reset``, so every analysis starts from the nodesets of its own code.
``dac`` also sets ``reltol`` to 1e-5 (see the operating-point notes). The other runs need no such
step, because the slicer searches hold their inputs at the preset level at time zero, the error
search alters its inputs while the slicer rests in reset, and the receiver runs alter
``delvtrand`` before their only analysis. In ``signoff sim`` runs of ``params`` at tt, ss and ff
on commit fb7e275, ``benches/oplog.py`` found no stepping or singular matrix in any log. The
same runs on commit a6c90d7, whose decks and cells are those of eb3142f, stepped gmin at all six
operating points of ``dac`` and at all ten trim sweeps of ``summer``, with source stepping as well
at tt and ff. ``summer`` now takes 14 to 15 CPU seconds
against 27 to 41, and ``dac`` 0.3 against 3 to 5. Only ``trim_lsb`` and ``summer_limit`` moved, at
tt from 1.98006 to 1.97976 mV and from 0.203880 to 0.203849 V, because gmin stepping had left the
old operating point at trim code +127 77 uV from the solution, and at ff and ss in their sixth
digit or beyond.

Delay tables
------------

The tables are built from the structure of the line rather than from a run at every code. The
delay line is a pair of binary cells (bits 0 to 4), a pair of coarse cells (bit 5) and two more
coarse pairs (bit 6). The deskew is the same binary pair and one coarse pair. Each cell's output
inverter drives a fixed input, so the cells add with only small cross terms. The ``cells`` run sends one
strobe pulse through a binary pair and a coarse pair in each of eight windows, with the binary
code at 0, 1, 2, 4, 8, 16 and 31 and the coarse load off, and then the coarse load on. The weight
of each binary bit and the step of a coarse pair come from these windows, and every code is their
sum. The window at code 31 is a check of that sum and is printed.

Every run of ``params`` checks both tables against the circuits of the ``dqsdelay`` and ``deskew``
benches, in the runs ``dqs_delay_table_check`` and ``deskew_table_check`` beside the block runs.
Each deck is the bench file with its own loads, strobe train, step ceiling and measures, but with a
code counter that gives a pulse only to the checked codes, and with the train's gaps moved to match.
The line runs at codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63, 64, 95, 96, 120, 124 and
127, and the deskew at those up to 63 and at 56 and 60. These are every carry and the codes where a
run at every code found the largest errors. At each code the script subtracts the mean of the
rising and falling delay over code 0 from the structural table. It prints the largest difference of
each table with its code, and the larger of the two in absolute value as ``delay_table_error_ps``,
which the row ``delay_table_error`` holds to 1 ps at every corner. ``make params-tables`` sets
``PARAMS_FULL_TABLES=1``, which runs the check at every code instead.

===========================  ==============  ==============  ==============
Check                        tt              ss              ff
===========================  ==============  ==============  ==============
Line, largest difference     -0.458 ps, 120  -0.937 ps, 120  +0.341 ps, 47
Deskew, largest difference   -0.350 ps, 60   -0.565 ps, 60   -0.247 ps, 56
``delay_table_error_ps``     0.458           0.937           0.341
Line check run, CPU s        118.8           103.8           119.6
Deskew check run, CPU s      274.0           249.8           266.5
ngspice CPU of the bench, s  636.1           577.2           615.9
Wall time of the bench, s    278             254             271
===========================  ==============  ==============  ==============

The figures are from ``signoff sim signoff/readpath.toml params --corner C`` on commit 4e29361,
one corner at a time, and ``benches/oplog.py`` found no stepping in any log. At every code that both
print, the check runs gave the delays of the ``dqsdelay`` and ``deskew`` runs in the whole run of
commit 0886a31 to 0.007 ps. At tt and ss the tables fall short by more with each coarse pair (at ss
the line is 0.28 ps short at code 32, 0.53 ps at 64 and 0.82 ps at 96). At ff the line's differences
are positive at every code, from 0.03 to 0.34 ps. The check adds about 6 CPU minutes a corner. On
commit 9f873c4, without it, the same command at tt took 245.8 CPU seconds of ngspice and 85 s of
wall time.

For the logic bench, ``corner_tables`` writes the header of a corner of
``signoff/readpath.limits.toml`` as ``signoff`` writes it and runs the ``cells`` deck alone with it,
and ``replace_tables`` copies a parameter file with both tables replaced. Its parameter step, run at
tt through a scratch configuration on commit 759ba9e, wrote ``model_params_ff_tables.txt`` with
tables spanning 164.67 and 81.76 ps, as in the ff run of ``params``.

``PARAMS_FULL_TABLES=1 signoff sim signoff/readpath.toml params --corner tt --out
build/params_tables_tt``, which is what ``make params-tables`` runs, on commit 854e2b4 left the
delay line's table
0.464 ps short at code 120, and the deskew's 0.352 ps short at code 60, both their largest errors.
The two benches took 548.8 and 578.9 s of CPU time side by side. The error grows with the delay,
because a coarse pair in the line or the deskew is 0.1 to 0.2 ps slower than in the ``cells``
run. Note that the ``dqsdelay`` bench itself runs at a 2 ps ceiling. On commit be4ab19, with the
``cells`` run at a 2 ps ceiling, the same check left the tables 1.115 and 0.739 ps short and
failed, and scratch copies of the ``cells`` deck at 1 ps and 0.5 ps gave 0.611 and 0.464 ps for
the line against those same bench runs.

Results
-------

The figures below come from ``signoff sim signoff/readpath.toml params --corner C --out
build/params_C`` on commit 959ff37, one corner at a time, with other work sharing the machine.
The budget is 6 minutes of CPU time and 3 minutes of wall time a corner.

=======================  ============  ============  ============
Parameter                tt            ss            ff
=======================  ============  ============  ============
``vref``, V              0.114         0.114         0.114
``level_low``, V         0.0           0.0           0.0
``level_high``, V        0.2214        0.2110        0.2314
``step_rise``, end, V    0.2204        0.2104        0.2297
``step_fall``, end, V    0.0014        0.0009        0.0023
``xtalk_rise``, mV       -6.40, +0.61  -5.97, +0.75  -6.78, +0.42
``xtalk_fall``, mV       -0.62, +6.45  -0.76, +6.04  -0.43, +6.76
``dqs_pad_rise_ps``      183.02        185.08        181.08
``dqs_pad_fall_ps``      182.93        184.94        181.06
``summer_gain``          4.006         2.662         4.439
``summer_limit``, V      0.2038        0.1253        0.2364
``summer_tau_ps``        9.33          10.64         8.28
``summer_cm``, V         0.1886        0.1799        0.1980
``tap1_lsb``, mV         7.302         5.566         7.767
``tap_lsb``, mV          2.899         1.921         3.297
``trim_lsb``, mV         1.980         1.601         2.087
``error_lsb``, mV        7.178         9.912         4.907
``slicer_sensitivity``   0.371 mV      0.715 mV      0.262 mV
``slicer_aperture_ps``   15.31         17.19         14.69
``slicer_delay_ps``      28.89         39.78         23.38
``flop_delay_ps``        17.22         23.04         14.04
``strobe_insertion_ps``  500.70        672.73        397.44
``strobe_duty_ps``       0.81          1.49          0.53
``dqs_trim_ps``          1.269         2.415         0.933
``dqs_offset_ps``        -1.022        -1.309        -0.915
``dqs_delay_table``, ps  171.85        202.15        164.67
``deskew_table``, ps     85.32         100.36        81.76
Largest table step, ps   1.382         1.627         1.324
ngspice CPU, s           178.5         174.2         179.6
Wall time, s             61.8          62.2          64.0
=======================  ============  ============  ============

The crosstalk rows give the least and largest change, and the table rows the entry at the
highest code. The ``summer_limit`` row comes from later runs of the same command with the limit
read from the trim runs (see the model notes), one corner at a time: 0.2038, 0.1253 and 0.2364 V,
or 103, 78 and 113 trim codes, against level steps of -109 and +102, -83 and +78, and -121 and
+110 in the nominal case of the ``offset`` bench in the whole run of commit f4dccf9. Before,
half the open outputs' difference gave 0.2566, 0.1950 and 0.2778 V. ``level_low`` was under 3 nV at every corner. The error slicer's thresholds at codes
-64 and +64 were -467 and +452 mV at tt, -636 and +633 mV at ss and -323 and +305 mV at ff. In
each ``slicer`` run the search for the latch leaving its high state set the sensitivity, and the
other direction ended at the bottom of its search.

At tt the strobe insertion is 63.4 ps from the pads to the gate output and 437.3 ps after it. The
duty difference at the gate output was +10.11 ps at trim code +8 and -10.19 ps at -8, and -10.33 ps
at +10 mV of offset and +10.11 ps at -10 mV. The binary bits of the pair added 1.382, 2.729,
5.437, 10.849 and 21.658 ps and a coarse pair 43.266 ps. At binary code 31 the pair was 0.099 ps
faster than the sum of its bits.

The typical-corner figures agree with the block benches of the strobe notes where they measure
the same thing: the ``dqsdelay`` and ``deskew`` ranges there are 172.27 and 85.65 ps on rising
edges, and the ``dqsstart`` insertion at codes 64 and 32 less those codes' table entries gives
about 500 ps.

Commit 2abe532, which also measured summer O, took the second strobe edges of the ``clock`` run,
searched in finer steps without KLU and ran the delay cells at a 2 ps ceiling, gave 9.55 ps for
``summer_tau_ps``, 0.94 ps for ``strobe_duty_ps``, 7.03 mV for ``error_lsb``, 0.377 mV for
``slicer_sensitivity``, 15.23 ps for ``slicer_aperture_ps`` and 171.68 and 85.22 ps at the ends of
the tables at tt. The other figures agreed within 0.02 %.

=============  ======  ======  ======
Run, CPU s     tt      ss      ff
=============  ======  ======  ======
slicer         45.4    48.8    46.6
cells          33.8    39.6    35.5
clock          21.6    17.5    23.6
rx_trim        16.3    17.6    14.3
error          13.3    16.3    17.0
rx_minus       9.8     6.0     7.6
timing         9.7     7.0     10.1
rx_plus        8.5     6.4     7.1
summer         7.2     2.9     6.0
channel_fall   5.6     5.7     4.8
channel_rise   5.4     5.0     4.4
dac            2.1     1.5     2.4
=============  ======  ======  ======
