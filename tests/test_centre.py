# Even and odd eye centre tests

import numpy as np
import pytest

from readpath import centre, prbs

UI = 125e-12
OFFSETS = np.arange(-UI, UI + centre.STEP / 2, centre.STEP)


def nrz(bits, first=1e-9, ramp=30e-12, level=0.1):
    """Bits centred UI apart from first, with linear edges that cross zero midway between bits."""
    centres = first + UI * np.arange(len(bits))
    values = level * (2 * np.asarray(bits) - 1)
    points = np.ravel(np.column_stack([centres - UI / 2 + ramp / 2, centres + UI / 2 - ramp / 2]))
    time = np.arange(0, centres[-1] + 2e-9, 0.1e-12)
    return time, np.interp(time, points, np.repeat(values, 2)), centres


def phase_window(bits, shift, parity):
    """Window of one phase whose clock edges come shift ahead of the centres of its own bits."""
    time, swing, centres = nrz(bits)
    mine = np.arange(len(bits)) % 2 == parity
    edges, own = centres[mine] - shift, np.asarray(bits)[mine]
    return centre.open_window(OFFSETS, centre.window_margin(time, swing, edges, own, OFFSETS))


BITS = prbs.prbs7(64)


def test_window_of_known_edges():
    print("window of clock edges 10 ps ahead of the bit centres")
    left, right = phase_window(BITS, 10e-12, 0)
    assert left == pytest.approx(-UI / 2 + 10e-12, abs=0.05e-12)
    assert right == pytest.approx(UI / 2 + 10e-12, abs=0.05e-12)


def test_centre_difference_known_answer():
    print("even edges 10 ps early, odd edges 5 ps late")
    even, odd = phase_window(BITS, 10e-12, 0), phase_window(BITS, -5e-12, 1)
    assert centre.centre_difference(even, odd) == pytest.approx(15e-12, abs=0.1e-12)


def test_centre_difference_in_both_orders():
    print("swapping the phases turns the sign")
    early, late = phase_window(BITS, 12e-12, 0), phase_window(BITS, 4e-12, 1)
    assert centre.centre_difference(early, late) == pytest.approx(8e-12, abs=0.1e-12)
    assert centre.centre_difference(late, early) == pytest.approx(-8e-12, abs=0.1e-12)


def test_window_narrows_where_one_bit_is_short():
    print("one late zero-to-one edge moves only the left side")
    time, swing, centres = nrz(BITS)
    # Delay the rise into the first isolated one by 20 ps.
    index = next(n for n in range(2, 60, 2) if BITS[n - 1] == 0 and BITS[n] == 1 and BITS[n + 1] == 0)
    late = (time > centres[index] - UI / 2 - 15e-12) & (time < centres[index] - UI / 2 + 20e-12)
    swing = np.where(late, -0.1, swing)
    edges = centres[0::2]
    left, right = centre.open_window(OFFSETS, centre.window_margin(time, swing, edges, BITS[0::2], OFFSETS))
    assert left == pytest.approx(-UI / 2 + 20e-12, abs=0.3e-12)
    assert right == pytest.approx(UI / 2, abs=0.05e-12)


def test_refuses_garbled_input():
    print("garbled and missing input")
    time, swing, centres = nrz(BITS)
    edges, bits = centres[0::2], BITS[0::2]
    with pytest.raises(ValueError):
        centre.window_margin(time, swing, edges, bits[:-1], OFFSETS)
    with pytest.raises(ValueError):
        centre.window_margin(time, swing, edges, np.where(bits == 1, 2, 0), OFFSETS)
    with pytest.raises(ValueError):
        centre.window_margin(time, swing, np.array([]), np.array([], int), OFFSETS)
    with pytest.raises(ValueError):
        centre.window_margin(time, np.where(time > 2e-9, np.nan, swing), edges, bits, OFFSETS)
    with pytest.raises(ValueError):
        centre.window_margin(time, swing, edges - 1e-9, bits, OFFSETS)
    with pytest.raises(ValueError):
        centre.window_margin(time[::-1], swing, edges, bits, OFFSETS)


def test_refuses_a_closed_or_unbounded_eye():
    print("an eye closed at the edge, or open across the whole span")
    time, swing, centres = nrz(BITS)
    # Bits one UI off close the eye at the edge.
    with pytest.raises(ValueError, match="closed"):
        centre.open_window(OFFSETS, centre.window_margin(time, swing, centres[1::2], BITS[0::2], OFFSETS))
    ones = np.ones(40, int)
    time, swing, centres = nrz(ones)
    with pytest.raises(ValueError, match="open"):
        centre.open_window(OFFSETS, centre.window_margin(time, swing, centres[10:30], ones[10:30], OFFSETS))
    with pytest.raises(ValueError):
        centre.open_window(OFFSETS[OFFSETS > 0], np.ones(np.count_nonzero(OFFSETS > 0)))
    with pytest.raises(ValueError):
        centre.centre_difference((5e-12, 60e-12), (-60e-12, 60e-12))
