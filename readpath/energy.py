# Supply energy per bit


import numpy as np


def energy_per_bit(time, current, volts, start, stop, bit_time):
    """Mean supply power over [start, stop] times the bit time.

    current is the current that the supply delivers into the circuit, so it
    is positive on average; ngspice reports a source's current with the
    opposite sign, and a negative mean is refused rather than reported.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal, non-trivial arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g}..{stop:g} s is not inside the record {time[0]:g}..{time[-1]:g} s")
    if bit_time <= 0 or volts <= 0:
        raise ValueError("bit time and supply voltage must be positive")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    drawn = np.interp(grid, time, current)
    charge = float(np.sum((drawn[1:] + drawn[:-1]) * np.diff(grid)) / 2)
    if charge <= 0:
        raise ValueError("the supply delivered no charge on average: check the current's sign")
    return volts * charge / (stop - start) * bit_time
