# Waveform reading and sampling

from pathlib import Path

import numpy as np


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
