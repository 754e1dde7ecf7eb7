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
the slice in its ``cell`` list and no row of its own, so ``signoff run`` skips it. The model, lane
and logic benches can import ``readpath.params`` and call ``build(header, netlist, folder, vdd,
corner)``, which returns the parameters and the path of the file it wrote, or ``parse_params`` on a
file.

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
model into ``pad_term``. Every net of a deck carries ``{cwire*cscale}``, and every latch, flop and
divider starts from ``.ic``.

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
``summer_limit``         summer    Half the difference of summer E's differential outputs at ``level_high`` and
                                   ``level_low``, every DAC at zero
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
``dqs_rx``, so ``dqs_offset_ps`` is negative when that offset shortens the high phase.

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
dac             153       Seven operating points                                             --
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

Delay tables
------------

The tables are built from the structure of the line rather than from a run at every code. The
delay line is a pair of binary cells (bits 0 to 4), a pair of coarse cells (bit 5) and two more
coarse pairs (bit 6). The deskew is the same binary pair and one coarse pair. Each cell's output
inverter drives a fixed input, so the cells add without cross terms. The ``cells`` run sends one
strobe pulse through a binary pair and a coarse pair in each of eight windows, with the binary
code at 0, 1, 2, 4, 8, 16 and 31 and the coarse load off, and then the coarse load on. The weight
of each binary bit and the step of a coarse pair come from these windows, and every code is their
sum. The window at code 31 is a check of that sum and is printed.

``make params-tables`` runs the script and then the ``dqsdelay`` and ``deskew`` benches with a
line printed at every code, and stops when a structural table is 0.5 ps or more from them. Those
two runs take several CPU minutes, so they are not part of ``params``.

``make params-tables`` on commit 854e2b4 at the typical corner left the delay line's table
0.464 ps short at code 120, and the deskew's 0.352 ps short at code 60, both their largest errors.
The two benches took 548.8 and 578.9 s of CPU time side by side. The error grows with the delay,
because a coarse pair in the line or the deskew is 0.1 to 0.2 ps slower than in the ``cells``
run. Note that the ``dqsdelay`` bench itself runs at a 2 ps ceiling. On commit be4ab19, with the
``cells`` run at a 2 ps ceiling, the same check left the tables 1.115 and 0.739 ps short and
failed, and scratch copies of the ``cells`` deck at 1 ps and 0.5 ps gave 0.611 and 0.464 ps for
the line against those same bench runs.

Results
-------

The figures below come from ``signoff sim signoff/readpath.toml params --corner tt --out
build/params_tt`` on commit 854e2b4, with other work sharing the machine. The runs took 162.8 s
of ngspice CPU time and the command 57.4 s of wall time, against budgets of 6 minutes and
3 minutes.

=======================  ===================  ==============================================
Parameter                Typical corner       Note
=======================  ===================  ==============================================
``vref``                 0.114 V
``level_low``            0.0 V (1.5 nV)
``level_high``           0.2214 V
``step_rise``            0.0 to 0.2204 V      Largest change between samples 6.6 mV
``step_fall``            0.2214 to 0.0014 V   Largest change between samples -6.7 mV
``xtalk_rise``           -6.40 to +0.61 mV    Ends at -0.04 mV
``xtalk_fall``           -0.62 to +6.45 mV    Ends at +0.05 mV
``dqs_pad_rise_ps``      183.02
``dqs_pad_fall_ps``      182.93
``summer_gain``          4.006
``summer_limit``         0.2566 V
``summer_tau_ps``        9.33
``summer_cm``            0.1886 V
``tap1_lsb``             7.302 mV
``tap_lsb``              2.899 mV
``trim_lsb``             1.980 mV
``error_lsb``            7.178 mV             Thresholds -467 and +452 mV at codes -64 and +64
``slicer_sensitivity``   0.371 mV             The other direction ended at the bottom of its search
``slicer_aperture_ps``   15.31
``slicer_delay_ps``      28.89                Latch output falling 22.5 ps
``flop_delay_ps``        17.22
``strobe_insertion_ps``  500.70               63.4 ps to the gate output, 437.3 ps after it
``strobe_duty_ps``       0.81
``dqs_trim_ps``          1.269                +10.11 ps at code +8, -10.19 ps at code -8
``dqs_offset_ps``        -1.022               -10.33 ps at +10 mV, +10.11 ps at -10 mV
``dqs_delay_table``      0 to 171.85 ps       Largest step 1.382 ps
``deskew_table``         0 to 85.32 ps        Largest step 1.382 ps
=======================  ===================  ==============================================

The binary bits of the pair added 1.382, 2.729, 5.437, 10.849 and 21.658 ps and a coarse pair
43.266 ps. At binary code 31 the pair was 0.099 ps faster than the sum of its bits.

The same command on commit 2abe532, which also measured summer O, took the second strobe edges of
the ``clock`` run, searched in finer steps without KLU and ran the delay cells at a 2 ps ceiling,
gave 9.55 ps for ``summer_tau_ps``, 0.94 ps for ``strobe_duty_ps``, 7.03 mV for ``error_lsb``,
0.377 mV for ``slicer_sensitivity``, 15.23 ps for ``slicer_aperture_ps`` and 171.68 and 85.22 ps
at the ends of the tables. The other figures agreed within 0.02 %.

=============  ==========
Run            CPU, s
=============  ==========
slicer         35.4
cells          35.4
clock          23.3
rx_trim        15.5
error          13.6
timing         11.1
rx_plus        6.4
rx_minus       5.9
channel_rise   5.4
channel_fall   4.7
summer         4.5
dac            1.5
=============  ==========
