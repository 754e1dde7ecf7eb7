#!/usr/bin/env python3
# Tap two settling from the flop's clock edge

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from readpath import waves  # noqa: E402

BAND = 0.1
LEAST_STEP = 5e-3
KICK_GUARD = waves.SLICER_KICK_LEAD


def settle_before(time, value, start, sample, final_at, band=BAND, guard=KICK_GUARD):
    """Time from start until value enters the band around its level at final_at for good.

    The search ends at the sampling instant, because the slicer's kickback after it does
    not reach the decision. A value still outside the band at that instant is followed to
    final_at, so a late tap reads as late.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] < start < sample - guard < final_at - guard <= time[-1]):
        raise ValueError("start, sampling instant and final level are not in order inside the record")
    sample, final_at = sample - guard, final_at - guard
    before = float(np.interp(start, time, value))
    final = float(np.interp(final_at, time, value))
    step = final - before
    if abs(step) < LEAST_STEP:
        raise ValueError(f"no tap step at {start * 1e12:.1f} ps: {step * 1e3:.2f} mV")
    limit = band * abs(step)
    at_sample = float(np.interp(sample, time, value))
    stop = sample if abs(at_sample - final) <= limit else final_at
    inside = (time > start) & (time < stop)
    times, values = time[inside], value[inside]
    outside = np.abs(values - final) > limit
    if not outside.any():
        return 0.0, step
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= times.size:
        raise ValueError(f"the tap step at {start * 1e12:.1f} ps never settles")
    edge = final - np.sign(step) * limit
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start), step


def tap_steps(columns, vdd):
    """Settling time, overshoot and step of every tap step, keyed by the direction of q."""
    time = columns["time"]
    swing = columns["v(sum_e_p)"] - columns["v(sum_e_n)"]
    clocks = waves.crossings(time, columns["v(ck_o)"], vdd / 2, "rise")
    fires = waves.crossings(time, columns["v(ckb_e)"], vdd / 2, "fall")
    results = []
    for edge in ("rise", "fall"):
        for change in waves.crossings(time, columns["v(fe1_q)"], vdd / 2, edge):
            earlier = clocks[clocks < change]
            if earlier.size == 0 or change - earlier[-1] > 100e-12:
                raise ValueError(f"q moved at {change * 1e12:.1f} ps with no clock edge before it")
            start = earlier[-1]
            later = fires[fires > start]
            if later.size < 2:
                continue
            settle, step = settle_before(time, swing, start, later[0], later[1])
            window = (time > start) & (time < later[1])
            overshoot = max(0.0, float(np.max((swing[window] - swing[window][-1]) * np.sign(step))))
            results.append({"edge": edge, "start": start, "settle": settle, "step": step,
                            "overshoot": overshoot / abs(step)})
    for edge in ("rise", "fall"):
        if not any(result["edge"] == edge for result in results):
            raise ValueError(f"no whole tap step with q on its {edge}")
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print("tapflop: reading tapflop.txt", flush=True)
    results = tap_steps(waves.load_wrdata(folder / "tapflop.txt"), vdd)
    for result in results:
        print(f"tapflop: q {result['edge']} at {result['start'] * 1e12:.1f} ps, step {result['step'] * 1e3:.2f} mV, "
              f"settled in {result['settle'] * 1e12:.2f} ps, overshoot {result['overshoot'] * 100:.1f} %")
    for edge in ("rise", "fall"):
        worst = max(result["settle"] for result in results if result["edge"] == edge)
        print(f"settle_{edge}_ps = {worst * 1e12:.2f}")
    print(f"settle_ps = {max(result['settle'] for result in results) * 1e12:.2f}")
    print(f"overshoot_pct = {max(result['overshoot'] for result in results) * 100:.2f}")


if __name__ == "__main__":
    main()
