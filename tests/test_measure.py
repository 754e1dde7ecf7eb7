# Measurement tests

import numpy as np
import pytest

from readpath import energy, eye, prbs, waves


# PRBS7 pattern

def test_prbs7_obeys_its_recurrence():
    bits = prbs.prbs7(300)
    for n in range(7, bits.size):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:20], bits[shift:shift + 20]) for shift in range(1, 127))


def test_prbs7_refuses_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


# Bit comparison with its own offset

def test_compare_finds_offset_both_ways():
    sent = prbs.prbs7(200)
    assert prbs.compare(sent[37:170], sent, 127) == (0, 133, 37)
    errors, compared, offset = prbs.compare(sent, sent[37:170], 127)
    assert (errors, compared, offset) == (0, 133, -37)


def test_compare_counts_errors():
    sent = prbs.prbs7(200)
    received = sent[10:150].copy()
    received[[3, 50, 99]] ^= 1
    assert prbs.compare(received, sent, 127) == (3, 140, 10)


def test_compare_never_accepts_inverted_data():
    sent = prbs.prbs7(160)
    errors, compared, _ = prbs.compare(1 - sent[5:140], sent, 127)
    assert errors > 40 and compared >= 127


def test_compare_rejects_garbled_input():
    with pytest.raises(ValueError):
        prbs.compare([0, 1, 2, 1], [0, 1, 1, 1], 2)
    with pytest.raises(ValueError):
        prbs.compare([], [0, 1], 1)
    with pytest.raises(ValueError):
        prbs.compare([0, 1, 1], [0, 1, 1, 0], 10)


# Edges and sampling

def test_crossings_of_a_sine():
    time = np.linspace(10e-12, 990e-12, 19601)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * time)
    rises = waves.crossings(time, value, 0.35, "rise")
    falls = waves.crossings(time, value, 0.35, "fall")
    assert np.allclose(rises, [250e-12, 500e-12, 750e-12], atol=0.05e-12)
    assert np.allclose(falls, [125e-12, 375e-12, 625e-12, 875e-12], atol=0.05e-12)


def test_crossings_refuse_unknown_edge():
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_sample_interpolates_and_refuses_outside():
    assert waves.sample([0, 1, 2], [0, 2, 0], [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    with pytest.raises(ValueError):
        waves.sample([0, 1], [0, 1], [1.5])


def test_load_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.5 2\n2e-12 1 3\n")
    columns = waves.load_wrdata(good)
    assert columns["v(b)"].tolist() == [1, 2, 3]
    with pytest.raises(FileNotFoundError):
        waves.load_wrdata(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0\n1e-12 nope\n")
    with pytest.raises(ValueError):
        waves.load_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 0\n1e-12 1\n")
    with pytest.raises(ValueError):
        waves.load_wrdata(short)


# Eye height

def test_eye_height_known_values():
    values = [0.12, 0.10, -0.08, -0.11, 0.15]
    bits = [1, 1, 0, 0, 1]
    assert eye.eye_height(values, bits) == pytest.approx(0.18)


def test_eye_height_closed_eye_is_negative():
    assert eye.eye_height([0.01, 0.03], [1, 0]) == pytest.approx(-0.02)


def test_eye_swapped_bits_close_the_eye():
    assert eye.eye_height([0.1, -0.1], [0, 1]) == pytest.approx(-0.2)


def test_worst_eye_in_both_orders():
    assert eye.worst(0.08, 0.05) == 0.05
    assert eye.worst(0.05, 0.08) == 0.05


def test_eye_rejects_garbled_input():
    with pytest.raises(ValueError):
        eye.eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(ValueError):
        eye.eye_height([0.1, np.nan], [1, 0])
    with pytest.raises(ValueError):
        eye.eye_height([0.1], [1, 0])
    with pytest.raises(ValueError):
        eye.worst()


# Energy per bit

def test_energy_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    assert energy.energy_per_bit(time, current, 0.7, 1e-9, 9e-9, 125e-12) == pytest.approx(8.75e-14, rel=1e-9)


def test_energy_window_of_a_step():
    time = np.array([0, 5e-9 - 1e-15, 5e-9, 10e-9])
    current = np.array([0, 0, 2e-3, 2e-3])
    assert energy.energy_per_bit(time, current, 0.7, 0, 10e-9, 125e-12) == pytest.approx(8.75e-14, rel=1e-3)
    assert energy.energy_per_bit(time, current, 0.7, 5e-9, 10e-9, 125e-12) == pytest.approx(1.75e-13, rel=1e-3)


def test_energy_refuses_source_sign_and_bad_window():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, np.full_like(time, -1e-3), 0.7, 0, 1e-9, 125e-12)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, np.full_like(time, 1e-3), 0.7, 0, 2e-9, 125e-12)


def test_count_window_counts_only_the_data():
    sent = np.concatenate([np.zeros(16, int), prbs.prbs7(40), np.zeros(16, int)])
    received = sent[5:70].copy()
    received[[0, 30]] ^= 1
    errors, compared, offset = prbs.compare(received, sent, 50)
    assert offset == 5
    assert prbs.count_window(received, sent, offset, 16, 56) == (1, 40)
    assert prbs.count_window(received, sent, offset, 0, 16) == (1, 11)


def test_count_window_rejects_bad_window():
    with pytest.raises(ValueError):
        prbs.count_window([0, 1], [0, 1, 1], 0, 2, 5)


# Settling of the tap-one loop

def _exponential_step(rise, delay, tau):
    time = np.linspace(0, 400e-12, 40001)
    fire = 100e-12
    shape = np.where(time > fire + delay, 1 - np.exp(-(time - fire - delay) / tau), 0.0)
    start, stop = (-0.1, 0.1) if rise else (0.1, -0.1)
    return time, start + (stop - start) * shape, fire


def test_settle_time_of_known_exponentials():
    for rise in (True, False):
        time, value, fire = _exponential_step(rise, 30e-12, 20e-12)
        expected = 30e-12 + 20e-12 * np.log(10)
        assert waves.settle_time(time, value, fire, 240e-12) == pytest.approx(expected, abs=0.1e-12)


def test_settle_time_slower_loop_reads_longer():
    time, fast, fire = _exponential_step(True, 30e-12, 10e-12)
    _, slow, _ = _exponential_step(True, 30e-12, 20e-12)
    assert waves.settle_time(time, slow, fire, 240e-12) > waves.settle_time(time, fast, fire, 240e-12) + 20e-12


def test_settle_time_refuses_no_step_and_bad_window():
    time = np.linspace(0, 400e-12, 401)
    with pytest.raises(ValueError):
        waves.settle_time(time, np.zeros_like(time), 100e-12, 240e-12)
    with pytest.raises(ValueError):
        waves.settle_time(time, time * 1e9, 300e-12, 240e-12)


# Nibble handoff margins

def test_edge_margins_known_values():
    clock = np.arange(0, 5) * 500e-12
    data = np.array([260e-12, 770e-12, 1240e-12])
    setup, hold = waves.edge_margins(data, clock)
    assert setup == pytest.approx(230e-12)
    assert hold == pytest.approx(240e-12)


def test_edge_margins_any_order_and_outside_edges():
    clock = np.arange(0, 5) * 500e-12
    data = np.array([1240e-12, -50e-12, 260e-12, 770e-12, 3e-9])
    assert waves.edge_margins(data, clock[::-1]) == pytest.approx((230e-12, 240e-12))


def test_edge_margins_refuse_empty():
    with pytest.raises(ValueError):
        waves.edge_margins([1e-9], [0.0])
    with pytest.raises(ValueError):
        waves.edge_margins([5e-9], [0.0, 1e-9])


# Pulse centre

def test_pulse_centre_of_a_triangle_and_a_flat_top():
    time = np.linspace(0, 100e-12, 1001)
    triangle = np.maximum(0, 1 - np.abs(time - 40e-12) / 20e-12)
    assert waves.pulse_centre(time, triangle) == pytest.approx(40e-12, abs=0.2e-12)
    flat = np.clip(3 * triangle, 0, 1)
    assert waves.pulse_centre(time, flat) == pytest.approx(40e-12, abs=0.2e-12)


def test_pulse_centre_refuses_a_negative_pulse():
    time = np.linspace(0, 100e-12, 101)
    with pytest.raises(ValueError):
        waves.pulse_centre(time, -np.exp(-((time - 50e-12) / 10e-12) ** 2))
