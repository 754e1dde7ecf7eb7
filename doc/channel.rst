Channel
=======

The channel is the project's own single-ended model of a board trace and a package between the bench DRAM driver and the controller pads. It is an RLGC ladder of lumped sections written out by ``channel/gen_channel.py`` into ``channel/channel.sp``. A lumped ladder is used because LTRA stalls in long transients, and TXL and CPL give no valid AC analysis. The elements are ideal R, L, C and K with no corner spread, because the channel is a bench model of the board and not part of the IP.

Structure
---------

From the DRAM end, the line is 240 ps of 40 ohm board trace followed by 120 ps of 60 ohm package trace at the controller end. Each 20 ps cell holds four LC sections of 5 ps and one set of loss branches:

- a series resistance for the DC loss (2.3 ohm over the whole line),
- three parallel R-L branches in series, whose resistance rises roughly as the square root of frequency (skin effect),
- two shunt series R-C branches, whose conductance rises roughly in proportion to frequency (dielectric loss).

The branch corners are fixed (0.3, 3 and 30 GHz for the skin branches, 3 and 30 GHz for the dielectric branches), and their weights are a least-squares fit over 0.05 to 16 GHz. The generator then scales every loss branch by one factor until the line loses exactly 9 dB at 4 GHz. About 60 % of the attenuation at 4 GHz comes from the skin branches and 40 % from the dielectric branches. Because the loss is causal, the line is dispersive. Its impedance is 39 ohm at 4 GHz and rises to 49 ohm at 100 MHz, and its delay is about 410 ps at 4 GHz.

The DQ line is coupled to one aggressor line along the board trace by a mutual capacitance of 3 % of the line capacitance and an inductive coupling coefficient of 0.06 on every section. The package sections are not coupled. Inductive coupling dominates, so the far-end crosstalk at the victim's pad has the opposite sign to the aggressor's edge.

Note that the pad capacitance is not part of the channel. The 200 fF at the controller end belongs to ``pad_term`` and the 200 fF at the DRAM end belongs to ``dram_driver``.

Subcircuits
-----------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - File
     - Subcircuit and ports
     - Use
   * - ``channel/channel.sp``
     - ``chan_dq in out agg_in agg_out``
     - DQ line (``in`` at the DRAM, ``out`` at the pad) with its coupled aggressor
   * - ``channel/channel.sp``
     - ``chan_single in out``
     - The same line alone, once for each of DQS_t and DQS_c
   * - ``spice/pad_term.sp``
     - ``pad_term pad vss``
     - 200 fF of pad and ESD and 40 ohm to ``vss``, both with the corner spread. One each on DQ, DQS_t, DQS_c and the aggressor's far end
   * - ``benches/dram_driver.sp``
     - ``dram_driver up dn pad``
     - Bench DRAM driver on ``{vddq}`` with 200 fF of DRAM pad

The driver is a behavioural current source. Its pull-up conductance is ``v(up)/48 ohm`` towards ``vddq`` and its pull-down conductance is ``v(dn)/40 ohm`` towards ground, both with the corner's ``rscale``. The controls ``up`` and ``dn`` are 0 to 1 V nets that you drive with PWL sources with 25 ps ramps. With both controls low the pad is released. Into a 40 ohm termination the high level is 227 mV at the typical corner and 216 mV at the slow corner. ``readpath.sparams.driver_sources`` writes the two PWL sources for a bit sequence.

Results
-------

These figures were printed by ``channel/gen_channel.py``, ``channel/plot_loss.py`` and ``tests/test_channel.py``. The ngspice AC sweep of ``chan_single`` gives the same loss as the generator's own calculation. The pulse response is one 125 ps bit from ``dram_driver`` through ``chan_single`` into ``pad_term``, in an ngspice transient with a 1 ps step at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Insertion loss of ``chan_single`` at 2, 4 and 8 GHz
     - 5.69, 9.00, 14.13 dB
   * - Insertion loss of ``chan_dq`` (aggressor terminated) at 2, 4 and 8 GHz
     - 5.70, 9.05, 14.31 dB
   * - Pulse response, pre-cursor, main cursor, post-cursors 1 to 5
     - 4.7, 129.4, 34.9, 15.9, 8.4, 5.3, 4.1 mV
   * - Main cursor, slow and fast corners
     - 123.0 and 134.1 mV
   * - Package echo (difference from a 40 ohm package)
     - +2.7 mV, 266 ps after the main cursor
   * - Crosstalk at the victim's pad for an aggressor step, victim driven low
     - 6.4 mV peak
   * - FFT of S21 against the transient, worst cursor
     - 0.33 mV

A 30 ns transient of ``chan_dq`` and two ``chan_single`` with random data, drivers and pads at a 1 ps step took 16 s of ngspice CPU time when it was measured, about 7 % of a lane run at one corner.

.. image:: ../plots/channel_loss.png

Regenerating and testing
------------------------

Change the constants at the top of ``channel/gen_channel.py`` and run it from the top of the tree. It calibrates the loss, prints the loss at 2, 4 and 8 GHz, the cursors and the package echo, and writes ``channel/channel.sp``. Never edit ``channel/channel.sp`` by hand, because ``tests/test_channel.py`` regenerates it and fails on any difference. Run ``channel/plot_loss.py`` afterwards to redraw ``plots/channel_loss.png`` from an ngspice AC sweep and a crosstalk transient.

``readpath/sparams.py`` holds the measurement code. ``measure_sparams`` runs an ngspice AC sweep from DC of any subcircuit between 40 ohm ports and returns a scikit-rf network. ``pulse_response`` turns one transfer of that network into the response to a trapezoidal pulse by FFT, ``cursors`` samples a pulse response at whole UIs from its peak, and ``compare`` reports the worst cursor difference between two responses. Every ngspice run is made with ``ngspice -b`` in a new temporary folder, so set ``TMPDIR`` if you want the runs somewhere else.

``python3 -m pytest tests/test_channel.py`` runs in a few seconds. It checks the measurement code against a first-order low-pass with a closed-form S21 and pulse response, and then runs ngspice on the generated channel. The channel must lose 9 dB within 0.3 dB at 4 GHz, the transient pulse response must match the FFT of S21 at every cursor within 1 mV and at the peak within 2 ps, and the crosstalk peak must lie between 5 and 10 mV. The tests fail if ngspice is missing.
