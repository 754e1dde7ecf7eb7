# Strobe edge count tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import strobe_edges  # noqa: E402

VDD = 0.7


def pulses(time, starts, widths, edge=4e-12):
    """Rail-to-rail pulses with linear edges."""
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        value += VDD * np.clip((time - start) / edge + 0.5, 0, 1)
        value -= VDD * np.clip((time - start - width) / edge + 0.5, 0, 1)
    return value


def burst(count, first_width=60e-12, end=3.2e-9):
    time = np.arange(0, end + 0.5e-12, 0.5e-12)
    starts = 0.8e-9 + 250e-12 * np.arange(count)
    widths = np.full(count, 125e-12)
    widths[0] = first_width
    return time, pulses(time, starts, widths)


def write_case(folder, name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    np.savetxt(folder / name, data, header=" ".join(names), comments="")


# Counts and widths

def test_rising_edges_and_first_pulse_of_a_known_burst():
    time, value = burst(8, first_width=60e-12)
    assert strobe_edges.rising_edges(time, value, VDD).size == 8
    assert strobe_edges.first_pulse_width(time, value, VDD) == pytest.approx(60e-12, abs=0.5e-12)


def test_first_pulse_is_the_earliest_not_the_narrowest():
    time = np.arange(0, 2e-9, 0.5e-12)
    value = pulses(time, [0.5e-9, 1.0e-9], [125e-12, 40e-12])
    assert strobe_edges.first_pulse_width(time, value, VDD) == pytest.approx(125e-12, abs=0.5e-12)


def test_worst_count_either_side_and_either_order():
    assert strobe_edges.worst_count([28, 27, 28], 28) == 27
    assert strobe_edges.worst_count([28, 29, 28], 28) == 29
    assert strobe_edges.worst_count([27, 30], 28) == 30
    assert strobe_edges.worst_count([30, 27], 28) == 30
    assert strobe_edges.worst_count([29, 27], 28) == 27
    assert strobe_edges.worst_count([27, 29], 28) == 27


def test_worst_count_and_widths_refuse_empty_input():
    with pytest.raises(ValueError):
        strobe_edges.worst_count([], 28)
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        strobe_edges.first_pulse_width(time, np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        strobe_edges.first_pulse_width(time, pulses(time, [0.9e-9], [0.5e-9]), VDD)


# Whole bench reports

def rxtrim_files(folder, counts, widths):
    cases = strobe_edges.BENCHES["rxtrim"]["cases"]
    for case, count, width in zip(cases, counts, widths):
        time, value = burst(count, first_width=width)
        write_case(folder, f"rxtrim_{case}.txt", {"time": time, "v(rx_out)": value, "v(gated)": value})


def test_report_takes_the_worst_case(tmp_path):
    rxtrim_files(tmp_path, [8, 7, 8, 8], [60e-12, 80e-12, 45e-12, 90e-12])
    figures = strobe_edges.report("rxtrim", tmp_path, VDD)
    assert figures["burst_edges"] == 7
    assert figures["first_pulse_ps"] == pytest.approx(45, abs=0.5)


def test_report_fails_on_a_missing_case(tmp_path):
    rxtrim_files(tmp_path, [8, 8, 8], [60e-12] * 3)
    with pytest.raises(FileNotFoundError):
        strobe_edges.report("rxtrim", tmp_path, VDD)


def test_report_fails_on_a_short_run_or_a_missing_node(tmp_path):
    rxtrim_files(tmp_path, [8, 8, 8, 8], [60e-12] * 4)
    time, value = burst(8, end=2.5e-9)
    write_case(tmp_path, "rxtrim_burst_neg_trimmed.txt", {"time": time, "v(rx_out)": value, "v(gated)": value})
    with pytest.raises(ValueError, match="ends at"):
        strobe_edges.report("rxtrim", tmp_path, VDD)
    time, value = burst(8)
    write_case(tmp_path, "rxtrim_burst_neg_trimmed.txt", {"time": time, "v(rx_out)": value})
    with pytest.raises(ValueError, match="no column"):
        strobe_edges.report("rxtrim", tmp_path, VDD)


def test_report_fails_on_a_garbled_file(tmp_path):
    rxtrim_files(tmp_path, [8, 8, 8, 8], [60e-12] * 4)
    (tmp_path / "rxtrim_burst_pos_code0.txt").write_text("time v(rx_out) v(gated)\n0 0.1\n")
    with pytest.raises(ValueError):
        strobe_edges.report("rxtrim", tmp_path, VDD)
