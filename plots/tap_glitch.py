#!/usr/bin/env python3
# Tap two step at summer E from a flop, one trace a run

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from readpath import waves  # noqa: E402

OUT = Path(__file__).resolve().parent / "tap_glitch.png"
WINDOW = (-20e-12, 100e-12)


def main():
    if len(sys.argv) < 4 or len(sys.argv) % 2 == 1:
        raise SystemExit("usage: tap_glitch.py VDD LABEL FOLDER [LABEL FOLDER ...]")
    vdd = float(sys.argv[1])
    runs = list(zip(sys.argv[2::2], sys.argv[3::2]))
    figure, axes = plt.subplots(3, 2, figsize=(10, 7.5), sharex=True)
    for label, folder in runs:
        print(f"tap_glitch: reading {folder}", flush=True)
        columns = waves.load_wrdata(Path(folder) / "tapflop.txt")
        time = columns["time"]
        swing = columns["v(sum_e_p)"] - columns["v(sum_e_n)"]
        clocks = waves.crossings(time, columns["v(ck_o)"], vdd / 2, "rise")

        # Take the first step of q in each direction after the first nanosecond
        for column, edge in enumerate(("rise", "fall")):
            changes = waves.crossings(time, columns["v(fe1_q)"], vdd / 2, edge)
            start = clocks[clocks < changes[changes > 1e-9][0]][-1]
            keep = (time > start + WINDOW[0]) & (time < start + WINDOW[1])
            shifted = (time[keep] - start) * 1e12
            line, = axes[0, column].plot(shifted, swing[keep] * 1e3, label=label)
            axes[1, column].plot(shifted, columns["v(fe1_q)"][keep], color=line.get_color(), label=f"{label} q")
            axes[1, column].plot(shifted, columns["v(fe1_qb)"][keep], color=line.get_color(), linestyle="--",
                                 label=f"{label} qb")
            axes[2, column].plot(shifted, columns["v(xtap2_e.steer_0)"][keep] * 1e3, color=line.get_color(),
                                 label=label)
            axes[0, column].set_title(f"q {edge}s")
    axes[0, 0].set_ylabel("summer E output (mV)")
    axes[1, 0].set_ylabel("flop outputs (V)")
    axes[2, 0].set_ylabel("tap DAC steer node (mV)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    for axis in axes[2]:
        axis.set_xlabel("time from the flop's clock edge (ps)")
    figure.tight_layout()
    figure.savefig(OUT, dpi=80)

    # Store with a small palette to keep the file small
    with Image.open(OUT) as picture:
        picture.convert("RGB").quantize(colors=32).save(OUT, optimize=True)
    print(f"tap_glitch: wrote {OUT}")


if __name__ == "__main__":
    main()
