#!/usr/bin/env python3
# Eye plots of a lane run

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from readpath import burst, waves  # noqa: E402

UI = burst.UI
OUT = Path(__file__).resolve().parent


def fold(axis, time, value, reference, start, stop, color):
    """Overlay two-UI traces centred on each reference instant inside [start, stop]."""
    for centre in reference[(reference > start + UI) & (reference < stop - UI)]:
        keep = (time > centre - UI) & (time < centre + UI)
        axis.plot((time[keep] - centre) * 1e12, value[keep] * 1e3, color=color, linewidth=0.4)
    axis.axvline(0, color="gray", linewidth=0.6, linestyle=":")
    axis.set_xlim(-UI * 1e12, UI * 1e12)
    axis.set_xlabel("time from sampling edge (ps)")
    axis.grid(True, linewidth=0.3)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: make_plots.py LANE_RUN_FOLDER")
    folder = Path(sys.argv[1])
    # Fold the data of every read of the lane, each on its own slicer edges
    sizes = burst.LANE_READS
    reads = burst.split_reads(np.zeros(sum(sizes), int), sizes)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=72)
    for number, read in enumerate(reads):
        path = folder / f"read{number}" / "waves.txt"
        columns = waves.load_wrdata(path)
        print(f"plots: read {path}", flush=True)
        time = columns["time"]
        vdd = float(np.max(columns["v(xslice.ckb_e)"]))
        edges_e = waves.crossings(time, columns["v(xslice.ckb_e)"], vdd / 2, "fall")
        edges_o = waves.crossings(time, columns["v(xslice.ckb_o)"], vdd / 2, "fall")
        start, stop = read.data_start + 0.3e-9, read.data_stop + 0.3e-9
        pad = columns["v(dq)"] - columns["v(vref)"]
        fold(axes[0], time, pad, np.concatenate([edges_e, edges_o]), start, stop, "tab:blue")
        for side, color in (("e", "tab:green"), ("o", "tab:orange")):
            swing = columns[f"v(xslice.sum_{side}_p)"] - columns[f"v(xslice.sum_{side}_n)"]
            fold(axes[1], time, swing, edges_e if side == "e" else edges_o, start, stop, color)

    axes[0].set_ylabel("DQ pad - Vref (mV)")
    axes[0].set_title("Eye at the DQ pad")
    axes[1].set_ylabel("summer output (mV differential)")
    axes[1].set_title("Eye after the equaliser")
    figure.tight_layout()
    target = OUT / "lane_eyes_tt.png"
    figure.savefig(target)

    # Store with a small palette to keep the file small
    with Image.open(target) as picture:
        picture.convert("RGB").quantize(colors=32).save(target, optimize=True)
    print(f"plots: wrote {target}", flush=True)


if __name__ == "__main__":
    main()
