# Summer transfer measurements

import numpy as np
import pytest

from readpath import transfer

LEVELS = np.linspace(0.0, 0.2, 201)


def test_linear_transfer_flips_at_the_midpoint():
    currents = 1e-3 * (LEVELS - 0.1)
    assert transfer.midway_residual(LEVELS, currents) == pytest.approx(0.0, abs=1e-9)


def test_compressed_low_level_moves_the_threshold_up():
    # Output at the low level is half what a linear pair gives, so the mean output is +25 uA and
    # the threshold lies 25 mV above the midpoint on a 1 mS slope
    currents = np.where(LEVELS < 0.1, 0.5e-3 * (LEVELS - 0.1), 1e-3 * (LEVELS - 0.1))
    assert transfer.midway_residual(LEVELS, currents) == pytest.approx(0.025, abs=1e-6)


def test_falling_transfer_gives_the_same_threshold():
    currents = np.where(LEVELS < 0.1, 0.5e-3 * (LEVELS - 0.1), 1e-3 * (LEVELS - 0.1))
    assert transfer.midway_threshold(LEVELS, -currents) == pytest.approx(0.125, abs=1e-6)


def test_crossing_of_a_known_line():
    currents = 2e-3 * LEVELS
    assert transfer.crossing(LEVELS, currents, 1e-4) == pytest.approx(0.05, abs=1e-9)


def test_cancelled_fraction_in_both_orders():
    assert transfer.cancelled_fraction(0.004, -0.004, 0.010) == pytest.approx(0.6)
    assert transfer.cancelled_fraction(-0.004, 0.004, 0.010) == pytest.approx(1.4)
    assert transfer.cancelled_fraction(0.0, 0.0, 0.010) == pytest.approx(1.0)


@pytest.mark.parametrize("levels, currents", [
    (LEVELS[:2], LEVELS[:2]),
    (LEVELS, LEVELS[:-1]),
    (LEVELS[::-1], LEVELS),
    (LEVELS, np.where(LEVELS > 0.1, np.nan, LEVELS)),
    (LEVELS, np.sin(40 * LEVELS)),
])
def test_garbled_transfer_fails(levels, currents):
    with pytest.raises(ValueError):
        transfer.midway_residual(levels, currents)


def test_target_outside_the_transfer_fails():
    with pytest.raises(ValueError):
        transfer.crossing(LEVELS, LEVELS, 1.0)


def test_cancelled_fraction_needs_a_positive_offset():
    with pytest.raises(ValueError):
        transfer.cancelled_fraction(0.001, -0.001, 0.0)
