#!/usr/bin/env python3
# Tap-one loop settling from the loop deck

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from readpath import waves  # noqa: E402

HOLD = 240e-12
SKIP_FIRST = 2


def settle_by_sign(columns, vdd):
    time = columns["time"]
    swing = columns["v(sum_p)"] - columns["v(sum_n)"]
    fires = waves.crossings(time, columns["v(ckb_o)"], vdd / 2, "fall")
    switch = waves.crossings(time, columns["v(sign)"], vdd / 2, "rise")
    if switch.size != 1:
        raise SystemExit(f"loop: the sign switched {switch.size} times, not once")
    results = {}
    for name, keep in (("positive", fires < switch[0] - HOLD), ("negative", fires > switch[0])):
        chosen = fires[keep][SKIP_FIRST:]
        chosen = chosen[chosen + HOLD < time[-1]]
        if chosen.size < 2:
            raise SystemExit(f"loop: only {chosen.size} firing edges with the {name} sign")
        results[name] = max(waves.settle_time(time, swing, fire, HOLD) for fire in chosen)
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("loop: reading loop.txt", flush=True)
    results = settle_by_sign(waves.load_wrdata(folder / "loop.txt"), vdd)
    for name, value in results.items():
        print(f"tap1_settle_{name}_ps = {value * 1e12:.2f}")
    print(f"tap1_settle_ps = {max(results.values()) * 1e12:.2f}")


if __name__ == "__main__":
    main()
