# Channel and S-parameter tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from readpath import sparams

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
RISE = 25e-12
HIGH = 0.5 * 40 / 88

# First-order low-pass: 40 ohm in series, 1.5 pF to ground, between 40 ohm ports.
# S21 = (2/3) / (1 + s tau) with tau = (80 || 40 ohm) * 1.5 pF = 40 ps.
LOWPASS = """\
.subckt lowpass in out
R1 in out 40
C1 out 0 1.5p
.ends lowpass"""
TAU = 40e-12


def lowpass_s21(frequency):
    return (2 / 3) / (1 + 2j * np.pi * np.asarray(frequency) * TAU)


def lowpass_pulse(time, amplitude, width=UI, rise=RISE):
    """Closed-form response of the low-pass to sparams.trapezoid."""
    def ramp(t):
        t = np.maximum(t, 0)
        return t - TAU + TAU * np.exp(-t / TAU)
    edges = ramp(time) - ramp(time - rise) - ramp(time - width) + ramp(time - width - rise)
    return (2 / 3) * amplitude * edges / rise


def lowpass_network(step=25e6, stop=64e9, reverse_scale=0.5):
    """Two-port with the low-pass as S21 and a smaller S12, so that a swapped port shows."""
    frequency = np.arange(round(stop / step) + 1) * step
    s = np.zeros((frequency.size, 2, 2), complex)
    s[:, 1, 0] = lowpass_s21(frequency)
    s[:, 0, 1] = reverse_scale * lowpass_s21(frequency)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=40)


def gaussian(time, centre, height, spread=30e-12):
    return height * np.exp(-(((time - centre) / spread) ** 2))


# wrdata parsing

def test_parse_wrdata_reads_real_and_complex_columns():
    print("parsing a real and a complex vector")
    text = "frequency v(a) v(a) v(b)\n0 1 0 5\n1e9 0.5 -0.25 6\n"
    columns = sparams.parse_wrdata(text, ["frequency", "v(a)", "v(b)"])
    assert np.allclose(columns["frequency"], [0, 1e9])
    assert np.allclose(columns["v(a)"], [1, 0.5 - 0.25j])
    assert np.allclose(columns["v(b)"], [5, 6])


@pytest.mark.parametrize("text", [
    "",
    "frequency v(a) v(a)\n",
    "frequency v(a) v(a)\n0 1 0\n1e9 0.5\n",
    "frequency v(a) v(a)\n0 1 0\n1e9 0.5 oops\n",
    "frequency v(a) v(a)\n0 1 0\n1e9 nan 0\n",
    "frequency v(x) v(x)\n0 1 0\n1e9 0.5 0\n",
    "frequency v(a) v(a) v(b)\n0 1 0 2\n1e9 0.5 0 2\n",
])
def test_parse_wrdata_refuses_missing_or_garbled_text(text):
    print("refusing a garbled wrdata file")
    with pytest.raises(ValueError):
        sparams.parse_wrdata(text, ["frequency", "v(a)"])


def test_network_from_wrdata_takes_the_driven_port_incident_wave_off():
    print("building a two-port from port voltages")
    vectors = ["v(p0_0)", "v(p0_1)", "v(p1_0)", "v(p1_1)"]
    header = "frequency " + " ".join(f"{name} {name}" for name in vectors)
    rows = ["0 1.25 0 0.5 0 0.25 0 1.5 0", "1e9 1.25 0 0.5 0.1 0.25 0 1.5 0"]
    network = sparams.network_from_wrdata("\n".join([header] + rows) + "\n", vectors, ["in", "out"])
    assert np.allclose(network.s[0], [[0.25, 0.25], [0.5, 0.5]])
    assert np.isclose(network.s[1, 1, 0], 0.5 + 0.1j)
    with pytest.raises(ValueError):
        sparams.network_from_wrdata("\n".join([header] + rows) + "\n", vectors[:3], ["in", "out"])


# Pulse response by FFT

def test_pulse_response_matches_the_closed_form_lowpass():
    print("pulse response of the low-pass against its closed form")
    time, value = sparams.pulse_response(lowpass_network(), UI, RISE, 0.2)
    expected = lowpass_pulse(time, 0.2)
    window = time < 2e-9
    assert np.max(np.abs(value[window] - expected[window])) < 1e-3
    assert np.isclose(value[window].max(), expected[window].max(), rtol=5e-3)


def test_pulse_response_uses_the_named_ports_and_the_sign():
    print("pulse response through S21, S12 and with a negative amplitude")
    network = lowpass_network(reverse_scale=0.5)
    _, forward = sparams.pulse_response(network, UI, RISE, 0.2)
    _, reverse = sparams.pulse_response(network, UI, RISE, 0.2, output=0, source=1)
    _, negative = sparams.pulse_response(network, UI, RISE, -0.2)
    assert np.isclose(reverse.max(), 0.5 * forward.max(), rtol=1e-6)
    assert np.allclose(negative, -forward)


def test_pulse_response_edges_are_placed_in_time():
    print("the response starts at the rising edge and turns at the falling edge")
    time, narrow = sparams.pulse_response(lowpass_network(), UI, RISE, 0.2)
    _, wide = sparams.pulse_response(lowpass_network(), 2 * UI, RISE, 0.2)
    assert abs(narrow[np.searchsorted(time, 5e-12)]) < 0.004
    assert narrow[np.searchsorted(time, RISE)] > 0.02
    peak = time[np.argmax(narrow)]
    assert UI < peak < UI + RISE
    assert abs(peak - time[np.argmax(lowpass_pulse(time, 0.2))]) <= 1e-12
    window = time < 2e-9
    assert np.max(np.abs(wide - lowpass_pulse(time, 0.2, width=2 * UI))[window]) < 1e-3


@pytest.mark.parametrize("change", ["offset", "uneven", "nan", "short"])
def test_pulse_response_refuses_a_bad_sweep(change):
    print(f"refusing a sweep that is {change}")
    network = lowpass_network()
    frequency, s = network.f.copy(), network.s.copy()
    if change == "offset":
        frequency = frequency + 1e6
    elif change == "uneven":
        frequency[5] += 1e6
    elif change == "nan":
        s[10, 1, 0] = np.nan
    else:
        frequency, s = frequency[:8], s[:8]
    broken = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=40)
    with pytest.raises(ValueError):
        sparams.pulse_response(broken, UI, RISE, 0.2)


# Cursors and comparison

def test_cursors_sample_whole_uis_from_the_peak():
    print("cursors of a Gaussian pulse")
    time = np.arange(0, 3e-9, 1e-12)
    value = gaussian(time, 500.3e-12, 0.12, spread=100e-12)
    result = sparams.cursors(time, value, UI)
    assert abs(result["peak_time"] - 500.3e-12) < 0.2e-12
    assert np.isclose(result["peak"], 0.12, rtol=1e-4)
    expected = 0.12 * np.exp(-((UI * np.arange(-1, 6) / 100e-12) ** 2))
    assert np.allclose(result["cursors"], expected, atol=2e-5)


@pytest.mark.parametrize("first,second", [(0.10, 0.06), (0.06, 0.10)])
def test_cursors_take_the_larger_of_two_peaks(first, second):
    print(f"two peaks of {first} and {second}")
    time = np.arange(0, 3e-9, 1e-12)
    value = gaussian(time, 600e-12, first) + gaussian(time, 1600e-12, second)
    result = sparams.cursors(time, value, UI)
    assert np.isclose(result["peak"], max(first, second), rtol=1e-3)
    assert abs(result["peak_time"] - (600e-12 if first > second else 1600e-12)) < 0.5e-12


def test_cursors_of_a_negative_pulse_are_negative():
    print("cursors of a negative pulse")
    time = np.arange(0, 3e-9, 1e-12)
    positive = sparams.cursors(time, gaussian(time, 700e-12, 0.1, 80e-12), UI)
    negative = sparams.cursors(time, -gaussian(time, 700e-12, 0.1, 80e-12), UI)
    assert abs(negative["peak_time"] - positive["peak_time"]) < 1e-16
    assert np.allclose(negative["cursors"], -positive["cursors"])


@pytest.mark.parametrize("case", ["short", "unequal", "nan", "backwards", "outside"])
def test_cursors_refuse_bad_records(case):
    print(f"refusing a record that is {case}")
    time = np.arange(0, 3e-9, 1e-12)
    value = gaussian(time, 1000e-12, 0.1)
    if case == "short":
        time, value = time[:2], value[:2]
    elif case == "unequal":
        value = value[:-1]
    elif case == "nan":
        value[100] = np.nan
    elif case == "backwards":
        time = time[::-1]
    else:
        value = gaussian(time, 2800e-12, 0.1)
    with pytest.raises(ValueError):
        sparams.cursors(time, value, UI)


@pytest.mark.parametrize("errors", [(0.003, -0.005), (-0.005, 0.003)])
def test_compare_finds_the_worst_cursor_in_either_order(errors):
    print(f"cursor errors {errors}")
    time = np.arange(0, 3e-9, 1e-12)
    reference = sparams.cursors(time, gaussian(time, 800e-12, 0.1, 100e-12), UI)
    other = dict(reference, cursors=reference["cursors"].copy(), peak_time=reference["peak_time"] + 2e-12)
    other["cursors"][3] += errors[0]
    other["cursors"][5] += errors[1]
    result = sparams.compare(reference, other)
    worst = 0 if abs(errors[0]) > abs(errors[1]) else 1
    assert result["worst_cursor"] == (2, 4)[worst]
    assert np.isclose(result["worst"], errors[worst])
    assert abs(result["peak_time"] - 2e-12) < 1e-16
    with pytest.raises(ValueError):
        sparams.compare(reference, dict(other, cursors=other["cursors"][:-1]))


# ngspice runs

def test_run_ngspice_fails_without_ngspice(monkeypatch):
    print("running with no ngspice on the PATH")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(RuntimeError):
        sparams.run_ngspice("* empty\n.end\n", ["out.txt"])


def test_run_ngspice_fails_on_a_broken_deck():
    print("running a deck that writes nothing")
    with pytest.raises(RuntimeError):
        sparams.run_ngspice("* broken\nR1 a 0\n.op\n.end\n", ["out.txt"])


def test_driver_sources_follow_the_bits():
    print("driver controls for 0 1 1 0")
    up, down = sparams.driver_sources("x", [0, 1, 1, 0], UI, RISE)
    assert up == "Vup_x up_x 0 pwl(0 0 1.25e-10 0 1.5e-10 1 3.75e-10 1 4e-10 0)"
    assert down == "Vdn_x dn_x 0 pwl(0 1 1.25e-10 1 1.5e-10 0 3.75e-10 0 4e-10 1)"
    with pytest.raises(ValueError):
        sparams.driver_sources("x", [0, 2], UI, RISE)


def test_measured_lowpass_matches_its_closed_form():
    print("ngspice AC sweep of the low-pass")
    network = sparams.measure_sparams("lowpass", ["in", "out"], 100e6, 20e9, preamble=LOWPASS)
    s = 1j * 2 * np.pi * network.f
    shunt = 40 / (1 + s * 40 * 1.5e-12)
    assert np.allclose(network.s[:, 1, 0], lowpass_s21(network.f), atol=1e-6)
    assert np.allclose(network.s[:, 0, 1], network.s[:, 1, 0], atol=1e-6)
    assert np.allclose(network.s[:, 0, 0], shunt / (80 + shunt), atol=1e-6)
    assert np.isclose(network.s[0, 1, 1], 1 / 3)


def test_generated_netlist_is_current(tmp_path):
    print("regenerating the channel netlist")
    output = tmp_path / "channel.sp"
    subprocess.run([sys.executable, str(ROOT / "channel" / "gen_channel.py"), "--output", str(output)],
                   check=True, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    assert output.read_text() == (ROOT / "channel" / "channel.sp").read_text()


def test_channel_loss_and_pulse_response():
    print("AC sweep of both channel subcircuits")
    include = [ROOT / "channel" / "channel.sp"]
    single = sparams.measure_sparams("chan_single", ["in", "out"], 25e6, 8e9, include)
    coupled = sparams.measure_sparams("chan_dq", ["in", "out", "agg_in", "agg_out"], 25e6, 8e9, include)
    at_4ghz = np.argmin(np.abs(single.f - 4e9))
    for name, transfer in (("chan_single", single.s[:, 1, 0]), ("chan_dq", coupled.s[:, 1, 0])):
        loss = -20 * np.log10(abs(transfer[at_4ghz]))
        print(f"{name} loss at 4 GHz: {loss:.2f} dB")
        assert abs(loss - 9.0) <= 0.3

    # Both pads belong to the link, so the AC deck carries their 200 fF.
    print("FFT pulse response of the link with both pads")
    link = "\n".join([".subckt link in out", "Cdram in 0 200f", "Xline in out chan_single", "Cpad out 0 200f",
                      ".ends link"])
    network = sparams.measure_sparams("link", ["in", "out"], 25e6, 32e9, include, preamble=link)
    time, value = sparams.pulse_response(network, UI, RISE, HIGH)
    expected = sparams.cursors(time, value, UI)

    print("transient of one bit from dram_driver into pad_term")
    body = sparams.driver_sources("dq", [0, 1, 0], UI, RISE)
    body += ["Xdriver up_dq dn_dq far dram_driver", "Xline far pad chan_single", "Xterm pad 0 pad_term"]
    columns = sparams.bench_transient(ROOT, body, ["v(pad)"], 5e-9)
    measured = sparams.cursors(columns["time"] - UI, columns["v(pad)"], UI)
    result = sparams.compare(expected, measured)
    print("cursors, FFT:      ", np.round(expected["cursors"] * 1e3, 2), "mV")
    print("cursors, transient:", np.round(measured["cursors"] * 1e3, 2), "mV")
    print(f"worst cursor difference {result['worst'] * 1e3:.2f} mV, peak time {result['peak_time'] * 1e12:.2f} ps")
    assert 0.10 < measured["peak"] < 0.15
    assert abs(result["peak_time"]) < 2e-12
    assert abs(result["worst"]) < 1e-3


def test_crosstalk_at_the_victim_pad():
    print("transient of an aggressor step beside a quiet victim")
    body = sparams.driver_sources("victim", [0], UI, RISE) + sparams.driver_sources("aggressor", [0, 1], UI, RISE)
    body += ["Xvictim up_victim dn_victim victim_far dram_driver",
             "Xaggressor up_aggressor dn_aggressor aggressor_far dram_driver",
             "Xline victim_far victim aggressor_far aggressor chan_dq",
             "Xvictim_term victim 0 pad_term", "Xaggressor_term aggressor 0 pad_term"]
    columns = sparams.bench_transient(ROOT, body, ["v(victim)", "v(aggressor)"], 3e-9)
    peak = np.max(np.abs(columns["v(victim)"]))
    print(f"crosstalk peak: {peak * 1e3:.2f} mV")
    assert columns["v(aggressor)"][-1] > 0.2
    assert 5e-3 <= peak <= 10e-3
