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

RESULTS_TABLE

## Tools

You need ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, GNU make, and `signoff`, the sign-off command installed on this machine. `signoff` judges every bench against the locked limits of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Running

Two commands do everything on a fresh machine once the packages in `requirements.txt` are installed (`.ci/run` installs them in a virtual environment):

| Command | What it does |
|---|---|
| `make lane` | Runs the whole transistor lane at the typical corner and prints its figures (`CORNER=ss` or `ff` for the others) |
| `make test` | Runs the tests of every measurement the project writes and of the channel |
| `make bench BENCH=tap1 CORNER=ss` | Runs one block bench at one corner |
| `make plots` | Runs the lane at the typical corner and redraws `plots/lane_eyes_tt.png` |
| `make signoff` | Runs `signoff run signoff/readpath.toml`, every bench at every corner |

`bash .ci/run` installs the packages, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## The lane bench

`benches/lane.py` is a command bench. It reads the corner's models and parameters from `$SIGNOFF_HEADER` and the leaf cells from `$SIGNOFF_NETLIST`, so every figure comes from the netlist that `signoff` hands it. It first makes its block runs side by side at the corner: the DAC weights at the summer output, the pulse response and the two long-run levels at the summer outputs, and the strobe path's delay at four codes of the DQS delay line. From these it sets the codes. Until the training logic exists, the codes come from these block runs and not from the logic:

| Code | Found from |
|---|---|
| DQS delay | The pulse's centre at the summer output against the strobe path's delay table, modulo one UI |
| Taps one to four | Half of each post-cursor of the pulse at that phase, over the DAC's weight per LSB |
| Trim (both slicers) | Midway between the two long-run levels, over the trim DAC's weight per LSB |
| Deskew | Mid-code (32) |
| Error slicer, DQS receiver trim | Zero |

It then runs the read burst through the whole transistor lane: 3 ns of static preamble (the gate opens 1.5 ns in), 8 toggling strobe cycles with DQ low, 128 bits of PRBS7, 8 toggling cycles, and 3 ns of static postamble. Beside it runs a single 16-bit burst after idle. The bits are read from `nibble_0..3` at each rising edge of `nib_clk` and compared with those sent, at the alignment that fits best.

| Figure | Meaning |
|---|---|
| `prbs_errors`, `prbs_bits` | Bit errors and bits compared over the 128 PRBS7 bits |
| `eye_dfe_mv` | Inner eye of the summer outputs (differential) at every even and odd clock edge over the data bits |
| `energy_pj_per_bit` | Mean VDD power of the slice over the data, times one UI (the termination draws nothing from VDD) |
| `single_burst_errors`, `single_burst_bits` | The same comparison for a single 16-bit burst after idle |
| `nibble_setup_ps`, `nibble_hold_ps` | Least time between a change of any nibble or error output and the rising edge of `nib_clk`, before and after |

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One block a file, and `rx_slice.sp` on top |
| `benches/` | Block decks, the lane bench, the bench DRAM driver, and behavioural stand-ins (`benches/standin/`, used by no row) |
| `channel/` | The channel generator and its generated netlist |
| `readpath/` | Measurement code: PRBS comparison, eye height, energy, waveforms, S-parameters |
| `tests/` | Tests of the measurement code and the channel |
| `signoff/` | Sign-off configuration, the locked limits, and `pending` |
| `doc/` | Design review, channel, datasheet and design notes |
| `plots/` | Channel loss and lane eyes |
