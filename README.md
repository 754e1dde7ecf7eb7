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

Every figure below is from the transistor schematics in ngspice (no layout exists, and the real-number model is not built yet). All come from the whole sign-off run that `bash .ci/run` made on a fresh clone of main at commit 63059cf on 2026-12-20 (`signoff run signoff/readpath.toml`, verdict SIGNOFF OPEN, 25 minutes on 8 cores). The lane's codes were found by its own block runs, not by the training logic.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| PRBS7 errors, whole transistor lane | 0 | 0 in 128 bits | tt | met |
| PRBS7 errors, every corner | 0 | no run at ss or ff | ss, ff | pending |
| Single 16-bit burst after idle | 0 errors | 0 in 16 bits | tt | met |
| Eye after the equaliser, differential | ≥ 60 mV at ss | 121.4 mV at tt, no run at ss | tt | pending |
| Energy, DQ bit and strobe path | ≤ 0.8 pJ/bit (stretch 0.45) | 0.266 pJ/bit | tt | met, stretch met |
| First-tap range referred to DQ | ≥ ±90 mV | +103.2 / −103.2 mV | ss | met |
| Tap-one loop settling | ≤ 125 ps | 53.3 ps | ss | met |
| DQS delay line range | ≥ 125 ps | 158.9 ps | ff | met |
| Deskew step | ≤ 4 ps | 1.58 ps | ss | met |
| Deskew range | ≥ 40 ps | 78.8 ps | ff | met |
| Nibble setup and hold to nib_clk | ≥ 100 ps | 240 and 259 ps | tt | met at tt, pending at ss and ff |
| Summer common mode | within ±30 mV | 39.8 mV (16.8 at tt) | ss | pending |
| Summer gain at Vref ± 90 mV | ≥ 2 | 0.66 (1.01 at tt) | ss | pending |
| Summer time constant | ≤ 11 ps | 16.7 ps | ss | pending |
| Bias current with the 20 µA reference | ≤ 60 µA | 61.5 µA | ff | pending |
| StrongARM decision, 2 mV | ≤ 35 ps | 28.3 ps | ss | met |
| SR latch delay | ≤ 30 ps | 24.0 ps | ss | met |
| Flop clock to q | ≤ 45 ps | 35.1 ps | ss | met |
| Error slicer threshold range | ≥ ±240 mV differential | +273.6 / −285.4 mV | ff | met |
| Slicer residual offset after trim, model agreement, PRBS15 on the model, logic bench, flow | as locked | not built | | pending |

The lane bench took 19 minutes at the typical corner alone on an 8-core machine (`make lane`, 3 minutes of block runs and 16 of lane), against a target of 10 minutes (see `signoff/pending`).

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

It then runs a read of 128 PRBS7 bits through the whole transistor lane: the static preamble from its settled operating point, 1.7 ns before the toggling starts (the gate opens 1.5 ns before it), 8 toggling strobe cycles with DQ low, the data, 8 toggling cycles, and 1.8 ns of static postamble (the gate closes 1.5 ns in). Beside it runs a single 16-bit burst after 0.5 ns of idle and the whole 3 ns static preamble. The bits are read from `nibble_0..3` at each rising edge of `nib_clk` and compared with those sent, at the alignment that fits best.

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
