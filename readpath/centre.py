# Horizontal eye centres of the even and odd slicers

import numpy as np

STEP = 0.25e-12


def window_margin(time, swing, edges, bits, offsets):
    """Least signed swing over every bit at each offset from its own clock edge.

    A one counts its swing and a zero the negative of it, so the margin is positive at an offset
    where every bit is on the right side.
    """
    time, swing = np.asarray(time, float), np.asarray(swing, float)
    edges, bits, offsets = np.asarray(edges, float), np.asarray(bits), np.asarray(offsets, float)
    if time.shape != swing.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and swing must be equal, non-trivial 1-D arrays")
    if not (np.isfinite(time).all() and np.isfinite(swing).all()):
        raise ValueError("the record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not rising")
    if edges.ndim != 1 or edges.shape != bits.shape or edges.size == 0:
        raise ValueError("edges and bits must be 1-D, non-empty and of equal length")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits hold values other than 0 and 1")
    if not np.isfinite(edges).all():
        raise ValueError("an edge is not a finite number")
    if offsets.ndim != 1 or offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise and hold at least three points")
    instants = edges[:, None] + offsets[None, :]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an offset from an edge lies outside the record")
    sign = np.where(bits == 1, 1.0, -1.0)[:, None]
    return (sign * np.interp(instants, time, swing)).min(axis=0)


def open_window(offsets, margin):
    """Offsets at which the margin crosses zero on either side of the clock edge (offset 0).

    The eye must be open at the edge and must close inside the span of offsets.
    """
    offsets, margin = np.asarray(offsets, float), np.asarray(margin, float)
    if offsets.shape != margin.shape or offsets.ndim != 1 or offsets.size < 3:
        raise ValueError("offsets and margin must be equal 1-D arrays of three points or more")
    if not np.isfinite(margin).all():
        raise ValueError("a margin is not a finite number")
    if not offsets[0] < 0 < offsets[-1]:
        raise ValueError("the offsets do not span the clock edge")
    if np.interp(0.0, offsets, margin) <= 0:
        raise ValueError("the eye is closed at the clock edge")
    closed = np.nonzero(margin <= 0)[0]
    centre = int(np.searchsorted(offsets, 0.0))
    before, after = closed[closed < centre], closed[closed >= centre]
    if before.size == 0 or after.size == 0:
        raise ValueError("the eye stays open to the end of the span of offsets")

    # Interpolate each side's crossing
    def crossing(first, second):
        return offsets[first] + margin[first] * (offsets[second] - offsets[first]) / (margin[first] - margin[second])

    left, right = before[-1], after[0]
    return float(crossing(left, left + 1)), float(crossing(right - 1, right))


def window_centre(left, right):
    if not left < 0 < right:
        raise ValueError(f"the window {left:g}..{right:g} s does not hold the clock edge")
    return (left + right) / 2


def centre_difference(even, odd):
    """Centre of the even eye less that of the odd eye, each from its own clock edge.

    even and odd are the (left, right) offsets of each phase's window.
    """
    return window_centre(*even) - window_centre(*odd)
