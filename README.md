# itastrobedfe

itastrobedfe is the read path of one DQ bit and its DQS strobe in an LPDDR5-style controller PHY, at 8 Gb/s on ASAP7 FinFETs at 0.7 V (±5 %) over 0 to 105 °C. It is a pre-layout design on predictive models. DQ is sampled at half rate by two StrongARM slicers clocked by the forwarded strobe, and each slicer's summer subtracts a four-tap decision-feedback equaliser, Zk = Yk − W1·D(k−1) − … − W4·D(k−4). Tap one of each summer comes straight from the other slicer's SR latch, so the slicer, latch, DAC and summer close their loop within one 125 ps UI. Taps two to four come from retiming flops.

Every block is a hand-written SPICE subcircuit in `spice/`, and the whole lane (bench DRAM driver, channel, pads, termination and every block of the slice) is simulated as transistors in ngspice.

```
 bench DRAM driver ─ channel ─┬ DQ pad ─ 40 Ω ┬─► summer E ─► slicer E ─► SR latch E ─┬─► history flops ─► nibble_0..3 (falls with nib_clk)
 (48 Ω up, 40 Ω down,         │  200 fF        │   ▲ taps 1..4, trim                  │        │
  VDDQ 0.5 V, 25 ps edges)    │                ├─► summer O ─► slicer O ─► SR latch O ─┘        └─► taps 2..4 of both summers
 aggressor ── coupled ────────┘ bench Vref ────┘   ▲ tap 1 from latch E; latch O feeds summer E tap 1
                                                  summer E ─► error slicer ─► latch ─► err_0..1
 DQS_t/DQS_c ─ channel ─ pads ─► DQS receiver (trim) ─► preamble gate ─► DQS delay line ─► DQ deskew ─► clock generator ─► slicers, flops, divider
                                                  gate_en ┘
```

## Results

Every figure below is from the transistor schematics in ngspice, except the logic rows (`logic_*`, `lms_*`), which come from benches of the training logic closed around the real-number model: eight lanes on parameters from transistor block runs at tt, and one lane on the committed typical test parameters (sign-off's own table calls every row schematic). No layout exists. The table is written by `doc/results.py` from the whole sign-off run named below, and holds every row of `signoff/readpath.toml` at the corners at which that run judged it. Sign-off judges no corner of a row when one of its corners gives no value; such a row shows the figures that its other runs printed, read from their logs, and names the corners that gave none. The lane's codes come from its own block runs, not from the training logic.

The figures are from the whole run that `bash .ci/run` made on a fresh clone of main at commit eb24a10 on 2026-12-21, with a read-only copy of the shared folder beside it, HOME unset and CI=true: 451 tests passed and 5 listed misses failed as expected in 3.9 minutes, then `signoff run signoff/readpath.toml` ended SIGNOFF OPEN, exit 0, in 22.5 minutes (spec check 1326 s, faults 22 s), 27 minutes of `.ci/run` in all on 8 cores. The planted faults `tap_sign_copy` and `lms_lag` were caught by `tap1_range_negative` and `lms_failures`. `benches/oplog.py` read the 207 logs of the run and found no gmin stepping, source stepping or singular matrix in any. The offset bench printed `residual_mv` 7.998 mV at tt and 19.552 mV at ss and stopped at ff with the trim out of range (no step within codes -127 to 127), so sign-off took no value of `offset_residual` and the table shows it missed at tt and ss (see `signoff/pending`). The logic bench trained the byte at eight DQ-to-DQS phases on the typical and on the fast corner's delay tables, and every case passed every check. The commits after it change documents and the reasons in `signoff/pending` only.

<!-- results begin -->

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| prbs7_errors_tt | ≤ 0 bits | 0 |  |  | met on the schematic |
| prbs7_bits_tt | ≥ 127 bits | 128 |  |  | met on the schematic |
| prbs7_errors | ≤ 0 bits | 0 | 0 | 0 | met on the schematic |
| prbs7_bits | ≥ 127 bits | 128 | 128 | 128 | met on the schematic |
| eye_dfe | ≥ 60 mV |  | 178.7 |  | met on the schematic |
| energy | ≤ 0.8 pJ/bit | 0.2998 |  |  | met on the schematic |
| energy_stretch | ≤ 0.45 pJ/bit (stretch) | 0.2998 |  |  | met on the schematic (stretch) |
| model_eye_pad | ≤ 20 % |  |  |  | not measured |
| model_eye_dfe | ≤ 20 % |  |  |  | not measured |
| model_prbs15_errors | ≤ 0 bits |  |  |  | not measured |
| model_prbs15_bits | ≥ 32767 bits |  |  |  | not measured |
| timing_margin_stretch | ≥ 0.25 UI (stretch) |  |  |  | not measured (stretch) |
| offset_residual | ≤ 4 mV | 7.998 | 19.55 |  | missed on the schematic at tt and ss; the ff run gave no figure |
| tap1_range_positive | ≥ 90 mV |  | 105.1 |  | met on the schematic |
| tap1_range_negative | ≥ 90 mV |  | 105.1 |  | met on the schematic |
| tap1_settle | ≤ 125 ps |  | 63.47 |  | met on the schematic |
| dqs_delay_range | ≥ 125 ps |  |  | 164.6 | met on the schematic |
| deskew_step | ≤ 4 ps |  | 1.645 |  | met on the schematic |
| deskew_range | ≥ 40 ps |  |  | 81.97 | met on the schematic |
| logic_failures | ≤ 0 checks | 0 |  |  | met on the RTL and model |
| logic_checks | ≥ 1 checks | 103 |  |  | met on the RTL and model |
| logic_lanes | ≥ 8 DQ bits | 8 |  |  | met on the RTL and model |
| logic_unreachable_flagged | ≥ 1 | 1 |  |  | met on the RTL and model |
| logic_reset_unknowns | ≤ 0 outputs | 0 |  |  | met on the RTL and model |
| flow_route_violations | ≤ 0 markers |  |  |  | not measured |
| flow_setup_slack_slow | ≥ 0 ns |  |  |  | not measured |
| flow_hold_slack_slow | ≥ 0 ns |  |  |  | not measured |
| flow_setup_slack_fast | ≥ 0 ns |  |  |  | not measured |
| flow_hold_slack_fast | ≥ 0 ns |  |  |  | not measured |
| flow_derate | ≥ 5 % |  |  |  | not measured |
| logic_late_burst_flagged | ≥ 1 | 1 |  |  | met on the RTL and model |
| nibble_setup | ≥ 100 ps | 240.2 | 238 | 241.4 | met on the schematic |
| nibble_hold | ≥ 100 ps | 258.1 | 260.6 | 257 | met on the schematic |
| delay_table_error | ≤ 1 ps | 0.458 | 0.937 | 0.341 | met on the schematic |
| summer_common_mode | ≤ 30 mV | 22.63 | 26.54 | 22.18 | met on the schematic |
| summer_gain | ≥ 2 | 2.055 | 1.332 | 2.239 | missed on the schematic |
| summer_time_constant | ≤ 11 ps |  | 10.61 |  | met on the schematic |
| summer_tail | ≤ 300 uA | 269.2 | 260.6 | 293.5 | met on the schematic |
| bias_current | ≤ 60 uA | 56.94 | 56 | 59.2 | met on the schematic |
| summer_tail_step | ≤ 2 % | 0.7828 | 0.3413 | 1.158 | met on the schematic |
| tap1_dac_toggle | ≤ 2 % | 0.7841 | 1.661 | 0.3372 | met on the schematic |
| tap1_monotonic | ≥ 1 | 1 | 1 | 1 | met on the schematic |
| slicer_decision | ≤ 35 ps |  | 32.63 |  | met on the schematic |
| slicer_decides | ≥ 1 | 1 | 1 | 1 | met on the schematic |
| error_threshold_positive | ≥ 240 mV | 607.8 | 781.8 | 373.1 | met on the schematic |
| error_threshold_negative | ≤ -240 mV | -634.1 | -770.4 | -399.5 | met on the schematic |
| latch_delay | ≤ 30 ps |  | 19.71 |  | met on the schematic |
| flop_clock_to_q | ≤ 45 ps |  | 25.07 |  | met on the schematic |
| tap_flop_settle | ≤ 125 ps | 24.37 | 35.59 | 22.97 | met on the schematic |
| divider_divides | ≥ 1 | 1 | 1 | 1 | met on the schematic |
| dqs_delay_monotonic | ≥ 1 | 1 | 1 | 1 | met on the schematic |
| dqs_delay_duty | ≤ 3 ps | 0.7371 | 0.8325 | 0.5893 | met on the schematic |
| deskew_monotonic | ≥ 1 | 1 | 1 | 1 | met on the schematic |
| deskew_duty | ≤ 3 ps | 0.0388 | 0.0933 | 0.028 | met on the schematic |
| strobe_edges_even | ≥ 28 and ≤ 28 edges | 28 | 28 | 28 | met on the schematic |
| strobe_edges_odd | ≥ 28 and ≤ 28 edges | 28 | 28 | 28 | met on the schematic |
| strobe_spacing_short | ≥ 122 ps | 125.2 | 125.1 | 125.2 | met on the schematic |
| strobe_spacing_long | ≤ 128 ps | 125.6 | 125.6 | 125.6 | met on the schematic |
| strobe_duty_added | ≥ -3 and ≤ 3 ps | 0.4716 | 0.172 | 0.5231 | met on the schematic |
| strobe_first_data_edges | ≤ 3 ps | 1.066 | 0.6866 | 1.137 | met on the schematic |
| strobe_power | ≤ 0.7 mW | 0.6043 |  |  | met on the schematic |
| clock_skew | ≤ 3 ps | 1.084 | 1.425 | 0.961 | met on the schematic |
| single_burst_errors | ≤ 0 bits | 0 | 0 | 0 | met on the schematic |
| single_burst_bits | ≥ 16 bits | 16 | 16 | 16 | met on the schematic |
| dqs_rx_duty_after_trim | ≤ 3 ps | 0.5994 | 1.184 | 0.445 | met on the schematic |
| dqs_rx_duty_balanced | ≤ 3 ps | 0.3113 | 0.3071 | 0.4471 | met on the schematic |
| gate_release_extra_edges | ≤ 0 edges | 0 | 0 | 0 | met on the schematic |
| gate_burst_edges_least | ≥ 8 edges | 8 | 8 | 8 | met on the schematic |
| gate_burst_edges_most | ≤ 8 edges | 8 | 8 | 8 | met on the schematic |
| dqs_rx_burst_edges | ≥ 8 and ≤ 8 edges | 8 | 8 | 8 | met on the schematic |
| trim_range_positive | ≥ 130 mV | 152.1 | 176.4 | 142 | met on the schematic |
| trim_range_negative | ≥ 130 mV | 135.5 | 135.1 | 134.6 | met on the schematic |
| trim_carry_settle | ≤ 0.25 | 0.00452 | 0.004781 | 0.005495 | met on the schematic |
| lms_failures | ≤ 0 checks | 0 |  |  | met on the RTL and model |
| lms_checks | ≥ 24 checks | 32 |  |  | met on the RTL and model |

<!-- results end -->

## Run time

The CPU time of every bench in that run, from the table that `.ci/run` prints after sign-off (`readpath/cputime.py`, which samples every process working under the run folder once a second, so a process shorter than a second is missed). The wall time is from the first to the last sighting of a bench's processes at its longest corner. The table is written by `python3 -m readpath.cputime readme build/cputime_readpath.json signoff/readpath.toml README.md` from the CPU table that the run left. The ceilings are the plan's, summed over the three corners. Every block deck together took 56.2 CPU minutes against 50. The same benches took 2.1 to 3.0 times as much CPU time each, 2.5 times in all, in the whole run of commit 0780e54 (412.7 CPU minutes, 67 minutes of `.ci/run`), with no change to what any bench simulates between the two runs, so these figures follow the machine that CI runs on and its load. The params bench, which the plan gives no ceiling of its own, now runs at every corner for the delay-table row, and the logic bench trains the byte 19 times. The benches over their ceilings stand in `signoff/pending`, and so does the lane, which is within its ceiling in this run but was not in that of commit 0780e54.

<!-- run time begin -->
| Bench | tt | ss | ff | CPU min, all corners | Longest corner, wall min | Time limit, min | Ceiling, CPU min |
|---|---|---|---|---|---|---|---|
| offset | 18.8 | 21.5 | 19.4 | 59.8 | 17.5 | 90 | 15 |
| lane | 7.9 | 8.0 | 11.3 | 27.2 | 13.8 | 70 | 45 |
| deskew | 4.9 | 5.5 | 6.2 | 16.6 | 11.0 | 60 | 50 with every block deck |
| dqsstart | 4.5 | 4.2 | 4.7 | 13.4 | 4.7 | 60 | 50 with every block deck |
| params | 4.3 | 4.0 | 4.0 | 12.2 | 3.8 | 30 |  |
| logic | 11.6 |  |  | 11.6 | 7.4 | 60 | 10 |
| dqsdelay | 3.0 | 2.8 | 3.2 | 9.0 | 4.0 | 60 | 50 with every block deck |
| summer | 1.2 | 1.1 | 1.1 | 3.5 | 2.4 | 40 | 50 with every block deck |
| rxtrim | 0.8 | 0.9 | 1.0 | 2.7 | 1.0 | 40 | 50 with every block deck |
| slicer | 0.9 | 0.8 | 0.9 | 2.6 | 0.9 | 30 | 50 with every block deck |
| loop |  | 2.0 |  | 2.0 | 2.0 | 60 | 50 with every block deck |
| gaterelease | 0.6 | 0.5 | 0.5 | 1.6 | 0.5 | 40 | 50 with every block deck |
| trimstep | 0.5 | 0.5 | 0.5 | 1.6 | 0.5 | 40 | 50 with every block deck |
| flop | 0.4 | 0.4 | 0.4 | 1.1 | 0.4 | 30 | 50 with every block deck |
| tap1 | 0.3 | 0.3 | 0.3 | 0.9 | 0.4 | 30 | 50 with every block deck |
| clkskew | 0.2 | 0.2 | 0.3 | 0.7 | 0.3 | 30 | 50 with every block deck |
| tapflop | 0.2 | 0.2 | 0.2 | 0.5 | 0.2 | 30 | 50 with every block deck |
| lms | 0.2 |  |  | 0.2 | 0.2 | 10 | 1 to 2 |
| latch |  | 0.0 |  | 0.0 | 0.0 | 30 | 50 with every block deck |
| every bench | | | | 167.2 | | | |
| other work (faults/lms_lag, faults/tap_sign_copy) | | | | 0.6 | | | |
<!-- run time end -->

A row that is missed, and every part of the specification that is not built yet, stands in `signoff/pending` with its reason.

## Tools

You need ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, GNU make, Icarus Verilog, Verilator and Yosys for the logic, and `signoff`, the sign-off command installed on this machine. `signoff` judges every bench against the locked limits of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Running

Two commands do everything on a fresh machine. Each make target first builds its own Python environment in `build/venv` from `requirements.txt` when it is missing:

| Command | What it does |
|---|---|
| `make lane` | Runs the whole transistor lane at the typical corner and prints its figures (`CORNER=ss` or `ff` for the others) |
| `make test` | Runs the tests of every measurement the project writes, of the channel, the logic testbenches in Icarus Verilog, and the model's testbenches in Verilator |
| `make lint` | Runs Verilator's lint on every file in `rtl/` |
| `make crossed` | Runs each block's shortest bench at the crossed corners of `benches/crossed.toml` (outside CI) |
| `make bench BENCH=tap1 CORNER=ss` | Runs one block bench at one corner. `BENCH=trimdc` runs the summer's transfer at the long-run levels, which no row uses, so `signoff run` skips it |
| `make bench BENCH=params CORNER=tt` | Runs the block decks of the real-number model at one corner and writes its `model_params.txt` into the bench's run folder, then runs the delay line and deskew at every bit's carry code against the structural delay tables (row `delay_table_error`, `doc/notes/parameters.rst`) |
| `make logic` | Runs the logic bench: the model's parameters from block runs at the typical corner and the delay tables of the fast corner, then eight lanes of the model trained by the training logic in Verilator at eight DQ-to-DQS phases on both sets of tables, with its failure cases, and the reset test in Icarus (`doc/logic.rst`). `python3 plots/training_trace.py RUN_FOLDER CASE` draws lane 0's codes from one case of its run |
| `make params-tables` | The same, with the table check at every code of the line and the deskew rather than the carry codes (several CPU minutes) |
| `make plots` | Runs the lane at the typical corner and redraws `plots/lane_eyes_tt.png` |
| `make signoff` | Runs `signoff run signoff/readpath.toml`, every bench at every corner |

`bash .ci/run` installs the packages, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## The lane bench

`benches/lane.py` is a command bench. It reads the corner's models and parameters from `$SIGNOFF_HEADER` and the leaf cells from `$SIGNOFF_NETLIST`, so every figure comes from the netlist that `signoff` hands it. It first makes two block runs side by side at the corner: the DAC weights at the summer output, each DAC stepped at full code across zero with the others at code zero, and one strobe delay run that steps the DQS delay line through codes 0, 64 and 127 and reads the strobe's phase at each, with a single pulse on DQ at code 0. It then runs a pulse, a run of 16 ones and a single zero at the chosen delay code and sets the other codes from that run. Until the training logic exists, the codes come from these block runs and not from the logic:

| Code | Found from |
|---|---|
| DQS delay | The pulse's centre at the summer output against the strobe path's delay table, modulo one UI |
| Taps one to four | Half of each post-cursor of the pulse at that delay code, read just ahead of the slicers' firing edges, over the DAC's weight per LSB |
| Trim (both slicers) | Midway between a single one after zeros and a single zero after ones, over the trim DAC's weight per LSB |
| Deskew | Mid-code (32) |
| Error slicer, DQS receiver trim | Zero |

The trim is centred on the single bits rather than on the two long-run levels, because the summer compresses its low side more than its high side, and at the typical corner the long-run midpoint lay about 57 mV above the centre of the eye. The training logic will centre each slicer on its own eye.

The decks run with `.options klu` and a step ceiling of 3 ps, or 2 ps where `cscale` is below 1, because the fast corner stalls the solver at 3 ps. A run that stalls the solver is started again at once, alone, at 2 ps, while the others run on. The cells carry start-state nodesets (`doc/notes/convergence.rst`), and the slice's codes set them, so no shunt is needed. Every run starts from the operating point of its static preamble, except the single burst, which starts from idle.

It then runs 128 PRBS7 bits through the whole transistor lane in two runs side by side. The first 112 bits go in one read of seven 16-bit bursts back to back, which starts 0.3 ns before its toggling preamble. The last 16 bits go in the single burst, which starts after 0.05 ns of idle and has the whole 3 ns static preamble. The PRBS continues from the read to the single burst, and so does the aggressor's. Each has the architecture's burst form: static preamble, 8 toggling strobe cycles with DQ low, the data, 8 toggling cycles, and the static postamble. Each run ends 0.1 ns into the static postamble, because the last data bit reaches the nibbles about 0.7 ns before the toggling ends and no figure reads later. The bits are read from `nibble_0..3` at each rising edge of `nib_clk` and compared with those sent, at the alignment that fits best in each run. Errors and bits are summed over both runs, and the single burst's are printed on their own as well. The eye, the nibble margins and the bias line excursions are the worst over both runs, and the energy is the mean over their data. The lane also prints `duty_centre_diff_ps`, the centre of the even eye less that of the odd eye, each taken from its own slicer's firing edge over the window in which the summer output keeps every data bit on the right side with the equaliser on.

| Figure | Meaning |
|---|---|
| `prbs_errors`, `prbs_bits` | Bit errors and bits compared over the 128 PRBS7 bits |
| `eye_dfe_mv` | Inner eye of the summer outputs (differential) at every firing edge of the even and odd slicers (the fall of `ckb_e` and `ckb_o`) over the data bits |
| `energy_pj_per_bit` | Mean VDD power of the slice over the data, times one UI (the termination draws nothing from VDD) |
| `single_burst_errors`, `single_burst_bits` | The same comparison for the single 16-bit burst after idle alone |
| `nibble_setup_ps`, `nibble_hold_ps` | Least time between a change of any nibble or error output and the rising edge of `nib_clk`, before and after |
| `duty_centre_diff_ps` | Centre of the even eye less that of the odd eye, each from its own slicer's firing edge (printed, no row) |
| `bias_excursion_mv_LINE` | Largest distance of each bias line of the slice (`vbp_sum`, `vbp_tap1`, `vbp_tap`, `vbp_trim`, `vbp_err`, `vbp_rx`, `vbn`, `vcm_ref`) from its mean over the last 1 ns of the toggling preamble, from the first data bit to the end of the toggling postamble (printed, no row) |

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One block a file, and `rx_slice.sp` on top |
| `benches/` | Block decks, the lane and offset benches, the crossed corners (`crossed.toml`), the bench DRAM driver, and behavioural stand-ins (`benches/standin/`, used by no row) |
| `rtl/` | Training logic in SystemVerilog: the byte top `byte_training` with the register block, read-training sequencer, sign-sign LMS, gate timer, gearboxes and PRBS generator and checkers |
| `model/` | Real-number model of one DQ bit and the bench DRAM in SystemVerilog, for Verilator (see `doc/model.rst`) |
| `channel/` | The channel generator and its generated netlist |
| `readpath/` | Measurement code: PRBS comparison, eye height, energy, waveforms, S-parameters, trim search, and the model parameters (`params.py` with its decks in `param_decks.py`) |
| `tests/` | Tests of the measurement code and the channel, the logic testbenches (`tests/rtl/`), the model testbenches (`tests/model/`), their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits, and `pending` |
| `doc/` | Design review, channel, datasheet, design notes, and `results.py`, which writes the results tables |
| `plots/` | Channel loss, lane eyes and the tap step from a flop |
