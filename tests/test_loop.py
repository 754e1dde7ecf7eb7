# Tap-one loop measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_post  # noqa: E402

VDD = 0.7
PERIOD = 250e-12


def falling_clock(time, fires, edge=4e-12):
    """A clock that falls at every fire instant (50 % crossing) and rises half a period later."""
    value = np.full_like(time, VDD)
    for fire in fires:
        down = np.clip((time - fire) / edge + 0.5, 0, 1)
        up = np.clip((time - fire - PERIOD / 2) / edge + 0.5, 0, 1)
        value -= VDD * (down - up)
    return value


def loop_columns(direction="odd", taus=(10e-12, 20e-12), residuals=(-2e-3, 2e-3), phase=122e-12, delay=40e-12):
    """Two events of the deciding slicer, each with an exponential tap step on the other summer."""
    time = np.arange(0, 2.4e-9, 0.5e-12)
    fires = 0.15e-9 + PERIOD * np.arange(9)
    other_fires = fires + phase
    events = (fires[2], fires[6])
    residual = np.where(time < events[0] - 100e-12, 20e-3,
                        np.where(time < events[1] - 100e-12, residuals[0], residuals[1]))
    other = np.full_like(time, -2e-3)
    for event, tau, final in zip(events, taus, (0.2, 2e-3)):
        start = float(np.interp(event + delay, time, other))
        after = time > event + delay
        other = np.where(after, final + (start - final) * np.exp(-(time - event - delay) / tau), other)
    latch = np.full_like(time, VDD)
    latch[(time > events[0] + 30e-12) & (time < events[1] + 30e-12)] = 0.0
    deciding, other_name = ("o", "e") if direction == "odd" else ("e", "o")
    return {"time": time,
            f"v(sum_{deciding}_p)": residual / 2, f"v(sum_{deciding}_n)": -residual / 2,
            f"v(sum_{other_name}_p)": other / 2, f"v(sum_{other_name}_n)": -other / 2,
            f"v(ckb_{deciding})": falling_clock(time, fires),
            f"v(ckb_{other_name})": falling_clock(time, other_fires),
            f"v(lat_{deciding}_q)": latch, f"v(lat_{other_name}_q)": np.full_like(time, VDD)}


def test_events_of_known_loops():
    events = loop_post.loop_events(loop_columns(), VDD, "odd")
    assert [event["decision"] for event in events] == [-1, 1]
    assert events[0]["settle"] == pytest.approx(40e-12 + 10e-12 * np.log(10), abs=0.5e-12)
    assert events[1]["settle"] == pytest.approx(40e-12 + 20e-12 * np.log(10), abs=0.5e-12)
    assert events[0]["residual"] == pytest.approx(-2e-3)
    assert events[0]["phase"] == pytest.approx(122e-12, abs=0.2e-12)


def test_events_of_the_even_loop():
    events = loop_post.loop_events(loop_columns("even", taus=(30e-12, 5e-12)), VDD, "even")
    assert events[0]["settle"] == pytest.approx(40e-12 + 30e-12 * np.log(10), abs=0.5e-12)
    assert events[1]["settle"] == pytest.approx(40e-12 + 5e-12 * np.log(10), abs=0.5e-12)


def test_events_refuse_the_wrong_direction_and_a_wrong_decision():
    with pytest.raises(ValueError):
        loop_post.loop_events(loop_columns("odd"), VDD, "even")
    with pytest.raises(ValueError):
        loop_post.loop_events(loop_columns(residuals=(2e-3, 2e-3)), VDD, "odd")
    with pytest.raises(ValueError):
        loop_post.loop_events(loop_columns(), VDD, "sideways")


def test_events_refuse_a_missed_tap_step():
    columns = loop_columns()
    columns["v(lat_e_q)"] = np.zeros_like(columns["time"])
    with pytest.raises(ValueError):
        loop_post.loop_events(columns, VDD, "odd")


def test_a_loop_with_no_flip_names_the_first_wrong_decision():
    columns = loop_columns()
    columns["v(lat_o_q)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(ValueError) as failure:
        loop_post.loop_events(columns, VDD, "odd")
    message = str(failure.value)
    assert "0 decisions flipped" in message
    assert "deciding slicer held +1 on -2.00 mV at 650.0 ps" in message
    assert "other slicer held +1 on -2.00 mV at 272.0 ps" in message


def test_the_first_wrong_decision_is_the_earliest():
    time = np.arange(0, 1e-9, 0.5e-12)
    fires = np.array([100e-12, 350e-12, 600e-12])
    swing = np.where(time < 300e-12, 3e-3, -4e-3)
    latch = np.where(time < 500e-12, VDD, 0.0)
    message = loop_post.first_wrong_decision(time, swing, latch, fires, VDD, "other")
    assert message == "; the other slicer held +1 on -4.00 mV at 350.0 ps"
    swing = np.where(time < 300e-12, -3e-3, 4e-3)
    message = loop_post.first_wrong_decision(time, swing, latch, fires, VDD, "other")
    assert message == "; the other slicer held +1 on -3.00 mV at 100.0 ps"
    assert loop_post.first_wrong_decision(time, np.full_like(time, 3e-3), np.full_like(time, VDD),
                                          fires, VDD, "other") == ""

def test_check_refuses_large_residual_and_long_phase():
    loop_post.check_events(loop_post.loop_events(loop_columns(), VDD, "odd"), "odd_positive")
    with pytest.raises(ValueError):
        loop_post.check_events(loop_post.loop_events(loop_columns(residuals=(-5e-3, 2e-3)), VDD, "odd"), "odd_positive")
    with pytest.raises(ValueError):
        loop_post.check_events(loop_post.loop_events(loop_columns(phase=128e-12), VDD, "odd"), "odd_positive")


def write_run(folder, direction, sign, columns):
    names = ["time"] + [name for name in columns if name != "time"]
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / f"loop_{direction}_{sign}.txt", data, header=" ".join(names), comments="")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    loop_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


@pytest.mark.parametrize("slow", [("odd", 0), ("even", 1)])
def test_main_prints_the_worst_run(tmp_path, monkeypatch, capsys, slow):
    for direction, sign in loop_post.RUNS:
        tau = 25e-12 if (direction, sign) == slow else 8e-12
        write_run(tmp_path, direction, sign, loop_columns(direction, taus=(tau, 6e-12)))
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["tap1_settle_ps"] == pytest.approx(40 + 25 * np.log(10), abs=0.5)
    name = f"tap1_settle_{slow[0]}_{loop_post.SIGN_NAMES[slow[1]]}_ps"
    assert figures[name] == pytest.approx(figures["tap1_settle_ps"])
    assert figures["residual_max_mv"] == pytest.approx(2.0)
    assert figures["short_phase_ps"] == pytest.approx(122, abs=0.2)


def test_main_fails_on_a_missing_run_or_a_failed_calibration(tmp_path, monkeypatch, capsys):
    for direction, sign in loop_post.RUNS[:3]:
        write_run(tmp_path, direction, sign, loop_columns(direction))
    with pytest.raises((OSError, ValueError)):
        run_main(tmp_path, monkeypatch, capsys)
    write_run(tmp_path, "even", 1, loop_columns("even"))
    (tmp_path / "loop_failed.txt").write_text("calibration failed\n")
    with pytest.raises(SystemExit):
        run_main(tmp_path, monkeypatch, capsys)


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    for direction, sign in loop_post.RUNS:
        write_run(tmp_path, direction, sign, loop_columns(direction))
    (tmp_path / "loop_even_0.txt").write_text("time v(sum_e_p)\n0 1 2\n")
    with pytest.raises(ValueError):
        run_main(tmp_path, monkeypatch, capsys)
