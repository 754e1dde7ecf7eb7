# Waveform reading and sampling

from pathlib import Path

import numpy as np

# A StrongARM's tail starts to conduct while its clock is still falling towards vdd/2, so its
# kickback reaches the summer a few picoseconds before the firing instant. Levels that stand for
# the summer's settled output are read that much earlier.
SLICER_KICK_LEAD = 3e-12


def load_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise ValueError(f"{path} has no header line")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1] if data.size else 0} columns of data under {len(names)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal, non-trivial arrays")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    """Value at each instant, by linear interpolation; instants must lie in the record."""
    time, value, instants = np.asarray(time, float), np.asarray(value, float), np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the record")
    return np.interp(instants, time, value)


def settle_time(time, value, fire, hold, band=0.1, least_step=1e-3):
    """Time from fire until value last leaves the band around its level at fire + hold.

    The band is a share of the step from the level just before fire.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] < fire and fire + hold <= time[-1]):
        raise ValueError("the settling window is not inside the record")
    before = float(np.interp(fire, time, value))
    final = float(np.interp(fire + hold, time, value))
    step = final - before
    if abs(step) < least_step:
        raise ValueError(f"no step to settle: {step:g}")
    inside = (time > fire) & (time < fire + hold)
    outside = np.abs(value[inside] - final) > band * abs(step)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times, values = time[inside], value[inside]
    if last + 1 >= times.size:
        raise ValueError("the value never entered the band before the end of the window")
    edge = final - np.sign(step) * band * abs(step)
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - fire)


def edge_margins(data_edges, clock_edges):
    """Least setup (data edge to the next clock edge) and hold (last clock edge to data edge).

    Data edges before the first or after the last clock edge are left out.
    """
    data_edges, clock_edges = np.sort(np.asarray(data_edges, float)), np.sort(np.asarray(clock_edges, float))
    if clock_edges.size < 2:
        raise ValueError("fewer than two clock edges")
    inside = data_edges[(data_edges > clock_edges[0]) & (data_edges < clock_edges[-1])]
    if inside.size == 0:
        raise ValueError("no data edge between clock edges")
    following = clock_edges[np.searchsorted(clock_edges, inside, side="right")]
    preceding = clock_edges[np.searchsorted(clock_edges, inside, side="right") - 1]
    return float(np.min(following - inside)), float(np.min(inside - preceding))


def pulse_centre(time, value, share=0.9):
    """Middle of the span around the maximum where a positive pulse stays above share of its peak.

    A compressed pulse has a flat top, whose middle is a steadier sampling point than its maximum.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 3:
        raise ValueError("time and value must be equal, non-trivial arrays")
    top = int(np.argmax(value))
    if value[top] <= 0:
        raise ValueError("the pulse has no positive peak")
    above = value >= share * value[top]
    first, last = top, top
    while first > 0 and above[first - 1]:
        first -= 1
    while last < value.size - 1 and above[last + 1]:
        last += 1
    return float((time[first] + time[last]) / 2)
