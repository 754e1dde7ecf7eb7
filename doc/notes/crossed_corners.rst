Crossed corners
===============

The locked corners move process, supply, temperature and the passives together. The crossed corners below pull them apart, within the ranges that the specification allows, and each block's shortest bench was run once at each of them, outside CI. They are defined in ``benches/crossed.toml``, which includes the sign-off configuration and adds four corners, and ``make crossed`` runs them.

========== ======= ======= ====== =========================
Corner     Process VDD     Temp   rscale, cscale, VDDQ
========== ======= ======= ====== =========================
ss_cold    ss      0.665 V 0 °C   1.15, 1.15, 0.475 V
ff_hot_low ff      0.665 V 105 °C 0.85, 0.85, 0.475 V
ss_rc_low  ss      0.665 V 105 °C 0.85, 0.85, 0.475 V
ff_rc_high ff      0.735 V 0 °C   1.15, 1.15, 0.525 V
========== ======= ======= ====== =========================

The run was ``signoff sim benches/crossed.toml tap1 summer slicer latch flop tapflop deskew dqsstart clkskew rxtrim gaterelease -j 4 --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high`` on the files of commit 2fb5ab1 (41 minutes, on a machine shared with a whole sign-off run). The ``loop`` and ``offset`` benches were left out, because neither prints its figure at the locked corners yet, and ``dqsdelay``, because ``deskew`` runs the same cells in less time.

Results
-------

Figures that miss the limit of their row are marked with an asterisk.

=============================== ============ ============ ============ ============ ============
Figure                          Limit        ss_cold      ff_hot_low   ss_rc_low    ff_rc_high
=============================== ============ ============ ============ ============ ============
tap1 range, mV                  ≥ 90         87.3 *       118.9        104.8        96.3
summer gain                     ≥ 2          2.49         1.30 *       1.29 *       no run *
summer common mode, mV          ≤ 30         21.4         22.2         21.6         no run *
summer time constant, ps        ≤ 11         8.5          9.3          8.6          no run *
bias current, µA                ≤ 60         54.1         59.3         56.1         no run *
slicer 2 mV decision, ps        ≤ 35         25.7         25.2         31.4         18.7
error threshold, mV             ±240         +534/−546    +343/−345    +469/−462    +279/−291
latch delay, ps                 ≤ 30         17.5         14.3         19.0         11.8
flop clock to q, ps             ≤ 45         22.7         18.0         23.3         16.3
tap step from a flop, ps        ≤ 125        28.2         23.2         30.0         20.9
deskew step, ps                 ≤ 4          1.43         1.54         1.63         1.34
deskew range, ps                ≥ 40         88.7         94.7         100.7        82.1
strobe edges at ck_e, ck_o      28           28           28           27 *         28
even-to-odd spacing, ps         122 to 128   124.8-125.2  125.5-126.1  125.5-126.1  125.2-125.6
first data edges, ps            ≤ 3          1.31         2.06         1.75         1.15
clock skew, ps                  ≤ 3          1.34         0.97         1.18         0.99
receiver duty after trim, ps    ≤ 3          0.64         0.73         0.45         0.20
extra edges after release       0            0            0            0            0
=============================== ============ ============ ============ ============ ============

What failed
-----------

The tap-one range falls to 87.3 mV at the slow corner when it is cold. The tap-one DAC's current is a copy of the bench reference, and the summer's gain rises in the cold (2.49), so the range referred to DQ falls below 90 mV. The locked row holds it at the slow corner only, so this case stays in ``signoff/pending`` as ``crossed_tap1_range``.

The summer's gain at DQ = Vref ± 90 mV misses 2 at the fast corner when it is hot at low supply (1.30) and at the slow corner with low passives (1.29), for the reason of the ``summer_gain`` row at ss: the DQ device is at the edge of triode there.

At the fast corner with high passives the ``summer`` bench stopped with "timestep too small" at ``iref`` 0.24 ns into its transient, so it printed no figure. This was not traced. It stays in ``signoff/pending`` as ``crossed_summer_fast_high_passives``.

At the slow corner with low passives the first strobe pulse after the static preamble does not reach the clocks, as at the locked slow corner (design review R11).

No block was mended for these cases yet.

After the receiver's baseline pair (design review R11), ``dqsstart`` and ``rxtrim`` were run again at two crossings with ``signoff sim signoff/readpath.toml BENCH --corner ss --at temp=0`` and ``--corner ff --at temp=105`` on commit 1569695. Both counted 28 edges at ``ck_e`` and ``ck_o`` with no offset and with ±10 mV on the receiver's input pair, the first pulse was at least 91.9 and 86.1 ps wide at the gate, and the duty error after trim was 0.58 and 0.60 ps. The crossing with low passives was not run again, and the summer and tap-one cases above were not run on the present summer (3.9 kohm loads) and slicers.
