#!/usr/bin/env python3
# Training trace of one lane

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

OUT = Path(__file__).resolve().parent / "training_trace.png"
CLOCK_NS = 2.0


def main():
    if len(sys.argv) not in (2, 3, 4):
        raise SystemExit("usage: training_trace.py LOGIC_RUN_FOLDER [CASE] [LANE]")
    case = sys.argv[2] if len(sys.argv) >= 3 else "train"
    lane = int(sys.argv[3]) if len(sys.argv) == 4 else 0
    log = Path(sys.argv[1]) / f"{case}.log"
    print(f"plots: read {log}", flush=True)
    points = logic.parse_trace(log.read_text(), case, lane)

    # Hold each code until its next change
    times = [cycle * CLOCK_NS / 1e3 for cycle, _, _ in points]
    figure, (taps, trims, strobe) = plt.subplots(3, 1, figsize=(7, 5.6), dpi=72, sharex=True)
    for name in ("tap1", "tap2", "tap3", "tap4"):
        taps.step(times, [codes[name] for _, _, codes in points], where="post", label=name, linewidth=1)
    for name in ("trim_even", "trim_odd", "error_threshold"):
        trims.step(times, [codes[name] for _, _, codes in points], where="post", label=name, linewidth=1)
    for name in ("dqs_delay", "deskew", "dqs_trim"):
        strobe.step(times, [codes[name] for _, _, codes in points], where="post", label=name, linewidth=1)

    # Mark where each training step begins
    previous = None
    for time, (_, step, _) in zip(times, points):
        if step != previous:
            for axis in (taps, trims, strobe):
                axis.axvline(time, color="gray", linewidth=0.4, linestyle=":")
            taps.annotate(step, (time, 1.0), xycoords=("data", "axes fraction"), fontsize=6, rotation=90,
                          va="top", ha="right")
            previous = step
    taps.set_ylabel("tap code")
    trims.set_ylabel("code")
    strobe.set_ylabel("strobe code")
    strobe.set_xlabel("time (us of clk)")
    for axis in (taps, trims, strobe):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, loc="center right")
    figure.suptitle(f"Training of lane {lane} on the model, case {case}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"plots: wrote {OUT}", flush=True)


if __name__ == "__main__":
    main()
