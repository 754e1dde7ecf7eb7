# Summer transfer at the long-run levels

import numpy as np


def _checked(levels, currents):
    levels, currents = np.asarray(levels, float), np.asarray(currents, float)
    if levels.ndim != 1 or levels.size < 3 or levels.shape != currents.shape:
        raise ValueError("a transfer needs at least three DQ levels, each with one output current")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(currents))):
        raise ValueError("a transfer holds a value that is not a number")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the DQ levels of a transfer must rise")
    slope = np.diff(currents)
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise ValueError("the output current of a transfer is not monotonic in DQ")
    return levels, currents


def crossing(levels, currents, target):
    """DQ level at which the output current passes target, by linear interpolation."""
    levels, currents = _checked(levels, currents)
    if currents[0] > currents[-1]:
        levels, currents = levels[::-1], currents[::-1]
    if not currents[0] <= target <= currents[-1]:
        raise ValueError(f"the output current never reaches {target:.3e}")
    return float(np.interp(target, currents, levels))


def midway_threshold(levels, currents):
    """DQ level at which a slicer flips when its trim cancels the mean output of the two end levels.

    The trim steps where it cancels the output at each long-run level, and the midway code cancels
    their mean, so the trimmed slicer flips where the output current equals that mean. The two end
    levels of the sweep are the long-run levels.
    """
    levels, currents = _checked(levels, currents)
    return crossing(levels, currents, (currents[0] + currents[-1]) / 2)


def midway_residual(levels, currents):
    """Midway threshold less the midpoint of the two long-run levels."""
    levels, _ = _checked(levels, currents)
    return midway_threshold(levels, currents) - (levels[0] + levels[-1]) / 2


def cancelled_fraction(residual_plus, residual_minus, offset):
    """Part of a summer input offset that the midway rule removes, from the residuals at +offset and -offset."""
    if offset <= 0:
        raise ValueError("the offset must be positive")
    if not (np.isfinite(residual_plus) and np.isfinite(residual_minus)):
        raise ValueError("a residual is not a number")
    return 1 - (residual_plus - residual_minus) / (2 * offset)
