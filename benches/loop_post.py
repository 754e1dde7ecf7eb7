#!/usr/bin/env python3
# Tap-one loop settling from the loop deck

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from readpath import waves  # noqa: E402

HOLD = 240e-12
FLIP_WITHIN = 100e-12
RESIDUAL_MAX = 4e-3
PHASE_MAX = 123e-12
RUNS = (("odd", 0), ("odd", 1), ("even", 0), ("even", 1))
SIGN_NAMES = {0: "positive", 1: "negative"}


def loop_events(columns, vdd, direction):
    """Every firing of the deciding slicer that flips its latch, with the other summer's settling.

    The odd loop runs from slicer O to summer E, the even loop from slicer E to summer O.
    """
    if direction not in ("odd", "even"):
        raise ValueError(f"direction must be 'odd' or 'even', got {direction!r}")
    deciding, other = ("o", "e") if direction == "odd" else ("e", "o")
    time = columns["time"]
    residual_swing = columns[f"v(sum_{deciding}_p)"] - columns[f"v(sum_{deciding}_n)"]
    other_swing = columns[f"v(sum_{other}_p)"] - columns[f"v(sum_{other}_n)"]
    fires = waves.crossings(time, columns[f"v(ckb_{deciding})"], vdd / 2, "fall")
    other_fires = waves.crossings(time, columns[f"v(ckb_{other})"], vdd / 2, "fall")
    latch = columns[f"v(lat_{deciding}_q)"]
    other_latch = columns[f"v(lat_{other}_q)"]
    flips = sorted([(t, 1) for t in waves.crossings(time, latch, vdd / 2, "rise")]
                   + [(t, -1) for t in waves.crossings(time, latch, vdd / 2, "fall")])
    events = []
    for flip, decision in flips:
        earlier = fires[fires < flip]
        if earlier.size == 0 or flip - earlier[-1] > FLIP_WITHIN:
            raise ValueError(f"{direction} loop: latch moved at {flip * 1e12:.1f} ps with no firing before it")
        fire = earlier[-1]
        residual = float(np.interp(fire, time, residual_swing))
        if np.sign(residual) != decision:
            raise ValueError(f"{direction} loop: decided {decision:+d} on {residual * 1e3:.2f} mV at {fire * 1e12:.1f} ps")
        following = other_fires[other_fires > fire]
        if following.size == 0:
            raise ValueError(f"{direction} loop: the other slicer never fires after {fire * 1e12:.1f} ps")
        settle = waves.settle_time(time, other_swing, fire, HOLD)
        final = float(np.interp(fire + HOLD, time, other_swing))
        taken = float(np.interp(following[0] + FLIP_WITHIN, time, other_latch)) > vdd / 2
        if taken != (final > 0):
            raise ValueError(f"{direction} loop: the other slicer missed the tap step after {fire * 1e12:.1f} ps")
        events.append({"fire": fire, "decision": decision, "residual": residual,
                       "phase": float(following[0] - fire), "settle": settle})
    if sorted(event["decision"] for event in events) != [-1, 1]:
        raise ValueError(f"{direction} loop: {len(events)} decisions flipped, not one each way"
                         + first_wrong_decision(time, residual_swing, latch, fires, vdd, "deciding")
                         + first_wrong_decision(time, other_swing, other_latch, other_fires, vdd, "other"))
    return events


def first_wrong_decision(time, swing, latch, fires, vdd, role):
    """The first firing after which a latch disagrees with the sign of its own summer at the edge."""
    for fire in fires:
        if fire + FLIP_WITHIN > time[-1]:
            break
        residual = float(np.interp(fire, time, swing))
        held = 1 if float(np.interp(fire + FLIP_WITHIN, time, latch)) > vdd / 2 else -1
        if residual != 0 and np.sign(residual) != held:
            return f"; the {role} slicer held {held:+d} on {residual * 1e3:+.2f} mV at {fire * 1e12:.1f} ps"
    return ""


def check_events(events, name):
    """Refuse a run whose decisions were not marginal or whose phase was not the short one."""
    for event in events:
        if abs(event["residual"]) > RESIDUAL_MAX:
            raise ValueError(f"{name}: residual {event['residual'] * 1e3:.2f} mV at the firing edge, "
                             f"above {RESIDUAL_MAX * 1e3:.1f} mV")
        if event["phase"] > PHASE_MAX:
            raise ValueError(f"{name}: the other slicer fired {event['phase'] * 1e12:.1f} ps later, "
                             f"not on the short phase")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if (folder / "loop_failed.txt").exists():
        raise SystemExit("loop: the deck could not place DQ at the residual")
    worst = {}
    residual = 0.0
    phase = 0.0
    for direction, sign in RUNS:
        name = f"{direction}_{SIGN_NAMES[sign]}"
        path = folder / f"loop_{direction}_{sign}.txt"
        print(f"loop: reading {path.name}", flush=True)
        events = loop_events(waves.load_wrdata(path), vdd, direction)
        check_events(events, name)
        for event in events:
            print(f"loop: {name} decided {event['decision']:+d} on {event['residual'] * 1e3:+.2f} mV "
                  f"at {event['fire'] * 1e12:.1f} ps, other slicer {event['phase'] * 1e12:.1f} ps later, "
                  f"settled in {event['settle'] * 1e12:.2f} ps")
        worst[name] = max(event["settle"] for event in events)
        residual = max(residual, max(abs(event["residual"]) for event in events))
        phase = max(phase, max(event["phase"] for event in events))
    for name, value in worst.items():
        print(f"tap1_settle_{name}_ps = {value * 1e12:.2f}")
    print(f"residual_max_mv = {residual * 1e3:.2f}")
    print(f"short_phase_ps = {phase * 1e12:.2f}")
    print(f"tap1_settle_ps = {max(worst.values()) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"loop: {error}")
