# Tap two settling measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tapflop_post  # noqa: E402

VDD = 0.7
PERIOD = 250e-12


def square(time, rises, falls, edge=4e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += VDD * np.clip((time - rise) / edge + 0.5, 0, 1)
    for fall in falls:
        value -= VDD * np.clip((time - fall) / edge + 0.5, 0, 1)
    return value


def flop_columns(tau_rise=10e-12, tau_fall=20e-12, delay=25e-12, kick=0.0, kick_lead=0.0):
    """q rises at the clock edges at 0.5 and 1.5 ns and falls at 1.0 and 2.0 ns; each step is exponential."""
    time = np.arange(0, 2.4e-9, 0.5e-12)
    clocks = 0.25e-9 + PERIOD * np.arange(9)
    fires = clocks + 125e-12
    steps = [(0.5e-9, "rise"), (1.0e-9, "fall"), (1.5e-9, "rise"), (2.0e-9, "fall")]
    swing = np.full_like(time, -40e-3)
    for start, edge in steps:
        final, tau = (-140e-3, tau_rise) if edge == "rise" else (-40e-3, tau_fall)
        begin = float(np.interp(start + delay, time, swing))
        after = time > start + delay
        swing = np.where(after, final + (begin - final) * np.exp(-(time - start - delay) / tau), swing)
    for fire in fires:
        begin = fire - kick_lead
        swing = swing + kick * np.exp(-np.clip(time - begin, 0, None) / 5e-12) * (time > begin)
    q = square(time, [0.5e-9 + 20e-12, 1.5e-9 + 20e-12], [1.0e-9 + 20e-12, 2.0e-9 + 20e-12])
    rises = clocks
    return {"time": time, "v(sum_e_p)": swing / 2, "v(sum_e_n)": -swing / 2,
            "v(ck_o)": square(time, rises, rises + PERIOD / 2), "v(ckb_e)": VDD - square(time, fires, fires + PERIOD / 2),
            "v(fe1_q)": q, "v(fe1_qb)": VDD - q}


def test_settle_before_known_exponential_and_kick_after_sampling():
    columns = flop_columns(kick=30e-3)
    results = tapflop_post.tap_steps(columns, VDD)
    rises = [result["settle"] for result in results if result["edge"] == "rise"]
    falls = [result["settle"] for result in results if result["edge"] == "fall"]
    assert rises == pytest.approx([25e-12 + 10e-12 * np.log(10)] * 2, abs=0.5e-12)
    assert falls == pytest.approx([25e-12 + 20e-12 * np.log(10)] * 2, abs=0.5e-12)
    assert all(result["step"] * (1 if result["edge"] == "fall" else -1) == pytest.approx(0.1, abs=1e-3)
               for result in results)


def test_kick_that_leads_the_firing_instant_is_not_read_as_the_level():
    columns = flop_columns(kick=30e-3, kick_lead=1.5e-12)
    results = tapflop_post.tap_steps(columns, VDD)
    rises = [result["settle"] for result in results if result["edge"] == "rise"]
    assert rises == pytest.approx([25e-12 + 10e-12 * np.log(10)] * 2, abs=0.5e-12)


def test_settle_follows_a_late_tap_past_the_sampling_instant():
    time = np.arange(0, 600e-12, 0.5e-12)
    value = 0.1 * (1 - np.exp(-np.clip(time - 100e-12, 0, None) / 60e-12))
    settle, step = tapflop_post.settle_before(time, value, 100e-12, 225e-12, 475e-12, guard=0.0)
    final = 1 - np.exp(-375 / 60)
    assert settle == pytest.approx(-60e-12 * np.log(1 - 0.9 * final), abs=0.2e-12)
    assert settle > 125e-12
    assert step == pytest.approx(0.1 * final, rel=1e-6)


def test_settle_before_refuses_no_step_and_bad_order():
    time = np.arange(0, 600e-12, 0.5e-12)
    with pytest.raises(ValueError):
        tapflop_post.settle_before(time, np.zeros_like(time), 100e-12, 225e-12, 475e-12)
    with pytest.raises(ValueError):
        tapflop_post.settle_before(time, time * 1e9, 300e-12, 225e-12, 475e-12)


def test_steps_refuse_q_without_a_clock_edge():
    columns = flop_columns()
    columns["v(ck_o)"] = np.zeros_like(columns["time"])
    with pytest.raises(ValueError):
        tapflop_post.tap_steps(columns, VDD)


def run_main(folder, columns, monkeypatch, capsys):
    names = ["time"] + [name for name in columns if name != "time"]
    np.savetxt(folder / "tapflop.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    tapflop_post.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.mark.parametrize("tau_rise, tau_fall", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_main_prints_the_worse_edge(tmp_path, monkeypatch, capsys, tau_rise, tau_fall):
    figures = run_main(tmp_path, flop_columns(tau_rise, tau_fall), monkeypatch, capsys)
    assert figures["settle_ps"] == pytest.approx(25 + 30 * np.log(10), abs=0.5)
    assert figures["settle_rise_ps"] == pytest.approx(25 + tau_rise * 1e12 * np.log(10), abs=0.5)
    assert figures["settle_fall_ps"] == pytest.approx(25 + tau_fall * 1e12 * np.log(10), abs=0.5)


def test_main_fails_on_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises((OSError, SystemExit)):
        tapflop_post.main()
    (tmp_path / "tapflop.txt").write_text("time v(sum_e_p)\n0 1 2\n")
    with pytest.raises((ValueError, SystemExit)):
        tapflop_post.main()
