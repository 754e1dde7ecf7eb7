# Bias line excursion tests

import numpy as np
import pytest

from readpath import bias_lines

REFERENCE = (1e-9, 3e-9)
WINDOW = (3e-9, 6e-9)


def line(time, level=0.45, step=0.0, at=4e-9, settle=50e-12):
    """A line at level that moves by step at 'at' and relaxes back with a time constant of settle."""
    moved = np.where(time >= at, step * np.exp(-(time - at) / settle), 0.0)
    return level + moved


def record(steps, time=None):
    time = np.linspace(0, 7e-9, 7001) if time is None else time
    columns = {"time": time}
    for name in bias_lines.LINES:
        columns[bias_lines.probe(name)] = line(time, step=steps.get(name, 0.0))
    return columns


def test_excursion_of_a_known_step():
    print("a 14 mV lift of the line is read as 14 mV")
    time = np.linspace(0, 7e-9, 70001)
    value = line(time, step=0.014)
    assert bias_lines.excursion(time, value, REFERENCE, WINDOW) == pytest.approx(0.014, abs=1e-5)


def test_excursion_takes_the_larger_side():
    print("a 10 mV dip beats a 4 mV lift")
    time = np.linspace(0, 7e-9, 70001)
    value = line(time, step=-0.010) + line(time, level=0.0, step=0.004, at=5e-9)
    assert bias_lines.excursion(time, value, REFERENCE, WINDOW) == pytest.approx(0.010, abs=1e-5)


def test_reference_is_the_mean_over_its_window():
    print("a ripple averages out over the preamble, and crowded samples do not bias the mean")
    time = np.concatenate([np.linspace(0, 2e-9, 401), np.linspace(2e-9 + 1e-13, 2.0625e-9, 2000),
                           np.linspace(2.063e-9, 7e-9, 2000)])
    ripple = 0.002 * np.sign(np.sin(2 * np.pi * 4e9 * time))
    value = 0.45 + ripple + np.where(time > 3e-9, 0.006, 0.0)
    # Over the window the line sits at +6 mV with the 2 mV ripple on it.
    assert bias_lines.excursion(time, value, REFERENCE, WINDOW) == pytest.approx(0.008, abs=2e-4)


def test_worst_over_runs_in_both_orders():
    print("the larger excursion wins whichever run holds it")
    small, large = record({"vbp_sum": 0.003}), record({"vbp_sum": 0.012})
    for records in ([small, large], [large, small]):
        worst = bias_lines.excursions(records, [(REFERENCE, WINDOW)] * 2)
        assert worst["vbp_sum"] == pytest.approx(0.012, abs=2e-4)
        assert worst["vbn"] == pytest.approx(0.0, abs=1e-9)
    assert set(worst) == set(bias_lines.LINES)


def test_each_line_keeps_its_own_figure():
    worst = bias_lines.excursions([record({"vbp_tap1": 0.005, "vcm_ref": 0.002})], [(REFERENCE, WINDOW)])
    assert worst["vbp_tap1"] == pytest.approx(0.005, abs=1e-4)
    assert worst["vcm_ref"] == pytest.approx(0.002, abs=1e-4)
    assert worst["vbp_tap"] == pytest.approx(0.0, abs=1e-9)


def test_missing_or_garbled_records_fail():
    print("a missing line, a NaN, a window outside the record and a short list all fail")
    columns = record({})
    del columns["v(xslice.vbp_err)"]
    with pytest.raises(KeyError):
        bias_lines.excursions([columns], [(REFERENCE, WINDOW)])
    columns = record({})
    columns["v(xslice.vbn)"][3500] = np.nan
    with pytest.raises(ValueError):
        bias_lines.excursions([columns], [(REFERENCE, WINDOW)])
    with pytest.raises(ValueError):
        bias_lines.excursions([record({})], [(REFERENCE, (3e-9, 8e-9))])
    with pytest.raises(ValueError):
        bias_lines.excursions([record({})], [])
    with pytest.raises(ValueError):
        bias_lines.excursion([0, 1e-9, 1e-9, 2e-9], [0, 0, 0, 0], (0, 1e-9), (1e-9, 2e-9))
    with pytest.raises(ValueError):
        bias_lines.probe("vbp_nothing")
