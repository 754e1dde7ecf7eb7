Operating points
================

Every deck of the slice must reach its operating point in ngspice's direct Newton iteration, with
no gmin stepping, no source stepping and no shunt on every node. The kit's BSIM-CMG model, compiled
through OSDI, has no voltage limiting. From the all-zero start a chain of three or more inverters
leaves the direct iteration with a singular matrix at an inverter output or at a device's internal
``#t`` or ``#di`` node, and ngspice then falls back to gmin stepping. A lone inverter or a pair
converges. ``itl1``, ``pivtol``, ``pivrel``, ``gmin``, KLU and a grounded fifth device terminal do
not help, and every new analysis starts from zero again, so a deck that runs one operating point a
code pays for the stepping at every code.

The cells therefore carry ``.nodeset`` lines with the level of every internal logic node, and a
guess near the operating point for the analog nodes (bias lines, DAC sources, summer loop, receiver
front end). The direct iteration then converges at once. A nodeset is an initial guess, but a
nodeset that is wrong for the actual input level or latch state sends the iteration back into
gmin stepping, and where a latch, flop or divider has two states the nodeset picks one. The start
levels are therefore subcircuit parameters, which the parent cell or the deck sets to its state at
time zero.

Start parameters
----------------

=================  ======================================  ==================================================
Cell               Parameters (default)                    Meaning
=================  ======================================  ==================================================
delay_cell         ``start`` (0), ``code`` (0)             Level of ``in``, load code 0 to 31
delay_cell_coarse  ``start`` (0), ``code`` (0)             Level of ``in``, level of ``load``
dqs_delay          ``start`` (0), ``code`` (0)             Level of ``in``, line code 0 to 127
dq_deskew          ``start`` (0), ``code`` (0)             Level of ``in``, deskew code 0 to 63
clk_gen            ``start`` (0)                           Level of ``in``
dqs_gate           ``start`` (0), ``enable`` (0)           Levels of ``clk_in`` and ``gate_en``
dqs_rx             ``start`` (0), ``state`` (0),           Input (1 with ``inp`` above ``inn``, 0.5 with
                   ``negative`` (0)                        the pads equal), level of ``out``, trim sign
slicer             ``start`` (1), ``decision`` (0)         Level of ``clk`` (1 is reset), output that a low
                                                           clock has evaluated (1 is ``outp``)
err_slicer         as the slicer, ``negative`` (0),        As the slicer, and the threshold code
                   ``magnitude`` (0)
sr_latch           ``state`` (0)                           Level of ``q``, with ``s`` and ``r`` low
dff                ``clock`` (0), ``data`` (0),            Levels of ``clk``, ``d`` and ``q``
                   ``state`` (0)
div2               ``clock`` (0), ``state`` (0)            Levels of ``clk`` and ``q``
tap_dac            ``negative`` (0), ``magnitude`` (0)     Sign and magnitude of the code (also
                                                           ``tap_dac_small``)
trim_dac           ``negative`` (0), ``magnitude`` (0)     Sign and magnitude of the code
rx_slice           ``tap1`` to ``tap4``, ``trim_e``,       Signed codes of the slice, passed on to its
                   ``trim_o``, ``err``, ``rx``, ``dly``,   cells
                   ``dsk`` (all 0)
=================  ======================================  ==================================================

``bias`` and ``summer`` take no parameter. Their guesses follow ``vdd`` and hold at every corner
and code that the decks use.

Setting the parameters
----------------------

Follow the strobe from its source at time zero. Each delay cell inverts, so ``dqs_delay`` and
``dq_deskew`` alternate ``start`` from cell to cell and derive each cell's load from their own
``code``. A high ``in`` of ``clk_gen`` gives ``ck_e`` and ``ckb_o`` high, so slicer O evaluates
while the strobe path is low and slicer E while it is high. An evaluating slicer needs
``start=0`` and the decision that its inputs give, and its latch the state that follows.

A latch, flop or divider that has no defined input is started by ``.ic`` and by its ``state``
parameter, and both must agree. A flop whose clock is high at time zero passes its master to its
slave, so set it through ``m1`` (``q`` equals ``m1``). A flop whose clock is low holds its slave,
so set it through ``s1`` (``q`` is the complement of ``s1``). An initial condition on both, as the
decks had before, fights a transmission gate at the operating point.

Bench inverters and sources outside the cells get their own ``.nodeset`` lines in the deck. The
lane hands its codes to ``rx_slice`` through ``readpath/slice.py``, and the parameter decks and
the offset bench set their states in their own generators.

An analysis that follows an ``alter`` of a code or an input still starts from the nodesets of the
state at time zero, and the direct iteration can fail there. ``alterparam`` with ``reset``
re-evaluates the parameters, so a deck that steps its codes through parameters keeps its nodesets
right. An instance parameter that no deck parameter reaches, such as the receiver's ``delvtrand``
offset, is set with ``alter`` after each ``reset``, because ``reset`` drops every earlier
``alter``. ``reset`` also clears the vectors chosen with ``save``, so save them again after it.
An ``.ic`` on the outputs of a slicer in reset holds them against its reset devices and lifts its
tail away from the cell's nodesets, so leave such outputs to the nodesets. A deck's own
``.nodeset`` on a node inside a cell replaces the cell's guess only if it comes after the instance
line, which the ``summer`` testbench uses to start summer E's loop from the DAC current. The
strobe-path notes (section Operating points of the block decks) give each deck's
count before and after.

Everything that differs between the analyses must therefore be a parameter. The direct iteration stops once its updates fall within
``reltol``, and in scratch runs at tt and ff at the default of 1e-3 the DAC weight deck's
operating points ended up to 73 uV from the solution. A figure read as the difference of two operating points needs a tighter
tolerance, so that deck sets ``reltol`` to 1e-5.

The summer's guesses are balanced outputs. A deck that starts a summer with its input far from
Vref, as the offset testbench does at the high level of DQ, must give the summer outputs its own
nodesets, and also the steering nodes of the tap and trim DACs at code zero. Those nodes carry no
current and sit at the summer output that their switches select, which only the deck knows. A
hierarchical nodeset in the deck, such as ``v(xtap1_e.steer_0)``, overrides the cell's own guess.
Without them the direct iteration of the offset testbench converged only while its offsets happened
to help it (see the offset notes).

Checking a run
--------------

``benches/oplog.py`` reads every ``.log`` file under a sign-off run folder (the ``run.log`` of each
deck and the logs of the command benches) and lists each one that shows "gmin stepping", "source
stepping" or "singular matrix":

.. code-block:: text

   signoff sim signoff/readpath.toml dqsdelay --corner tt,ss,ff --out build/conv
   python3 benches/oplog.py build/conv

It exits with 0 when no log shows a note, 1 when one does, and 2 when the folder holds no log or a
log is empty or not text.

Design notes
------------

A flop's state decides the load that its clock pins put on the clock, and a divider's state
alternates with every clock edge. In the clock skew deck the start from an operating point first
put the divider in the other phase than the old start from initial conditions, and the skew of
``ck_e`` against ``ckb_e`` came out 0.922 ps before and 0.457 ps after. In the loop deck the
settling times moved by up to 0.19 ps for the same reason. Both decks now start their dividers and
flops in the states that the old runs reached, and give the old figures. The deskew bench, whose
pulses alternate the divider, sends two pulses a code for the same reason (see the strobe-path
notes, section Code schedule).

Most decks set every flop with ``.ic`` on both ``m1`` and ``s1`` at zero. At time zero one of the
two is connected to the other through an open transmission gate, so the operating point held two
nodes against each other. The decks now set one node, on the side that the clock holds.

A bench that counts a missing event with a ``.meas`` that is expected to fail has every run voided
by sign-off, because the measure fails. The delay benches count their edges with vector operations
instead.
