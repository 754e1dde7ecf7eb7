# Bias line excursions

import numpy as np

LINES = ("vbp_sum", "vbp_tap1", "vbp_tap", "vbp_trim", "vbp_err", "vbp_rx", "vbn", "vcm_ref")


def probe(line, instance="xslice"):
    if line not in LINES:
        raise ValueError(f"{line!r} is not a bias line of the slice")
    return f"v({instance}.{line})"


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop], with both ends interpolated.

    The simulator's steps crowd around edges, so a plain mean of the samples would weight them too much.
    """
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def excursion(time, value, reference, window):
    """Largest distance of value over window from its mean over reference, both (start, stop) in s."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and value must be equal, non-trivial 1-D arrays")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise ValueError("the record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not rising")
    for name, (start, stop) in (("reference", reference), ("window", window)):
        if not time[0] <= start < stop <= time[-1]:
            raise ValueError(f"{name} window {start:g}..{stop:g} s is not inside the record "
                             f"{time[0]:g}..{time[-1]:g} s")
    level = window_mean(time, value, *reference)
    start, stop = window
    inside = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.max(np.abs(np.interp(inside, time, value) - level)))


def excursions(records, windows, instance="xslice"):
    """Largest excursion of every bias line over several runs.

    records holds each run's columns and windows each run's (reference, window) pair. A line missing
    from any record stops the measurement.
    """
    if not records or len(records) != len(windows):
        raise ValueError(f"{len(records)} records against {len(windows)} pairs of windows")
    worst = {}
    for line in LINES:
        name = probe(line, instance)
        values = []
        for columns, (reference, window) in zip(records, windows):
            if name not in columns or "time" not in columns:
                raise KeyError(f"the record has no column {name}")
            values.append(excursion(columns["time"], columns[name], reference, window))
        worst[line] = max(values)
    return worst
