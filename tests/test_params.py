# Model parameter measurements

import numpy as np
import pytest

from readpath import param_decks as decks
from readpath import param_decks as decks
from readpath import params
from readpath.params import ParameterError

VDD = 0.7


def complete_set():
    values = {}
    for name, length, (low, high) in params.PARAMETERS:
        middle = (low + high) / 2 if low > 0 or high < 0 else high / 4
        values[name] = middle if length is None else np.linspace(0, high / 2, length)
    values["level_low"], values["level_high"] = 0.0, 0.22
    return values


# Parameter file

def test_complete_set_writes_a_file_that_parses_back():
    values = complete_set()
    text = params.format_params(values, "test set\nsecond line")
    assert text.startswith("# test set\n# second line\n")
    parsed = params.parse_params(text)
    assert list(parsed) == [name for name, _, _ in params.PARAMETERS]
    for name, value in values.items():
        assert np.allclose(parsed[name], value, rtol=1e-8, atol=0)
    assert len(parsed["step_rise"]) == 768 and len(parsed["dqs_delay_table"]) == 128


def test_missing_name_fails_to_write_and_to_parse():
    values = complete_set()
    del values["summer_tau_ps"]
    with pytest.raises(ParameterError, match="summer_tau_ps"):
        params.format_params(values, "x")
    text = params.format_params(complete_set(), "x")
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("summer_tau_ps"))
    with pytest.raises(ParameterError, match="summer_tau_ps"):
        params.parse_params(cut)


def test_wrong_table_length_fails():
    values = complete_set()
    values["deskew_table"] = np.arange(63.0)
    with pytest.raises(ParameterError, match="deskew_table"):
        params.format_params(values, "x")
    text = params.format_params(complete_set(), "x").replace("deskew_table 64 0 ", "deskew_table 64 ")
    with pytest.raises(ParameterError, match="deskew_table"):
        params.parse_params(text)


def test_unknown_repeated_and_garbled_lines_fail():
    text = params.format_params(complete_set(), "x")
    with pytest.raises(ParameterError, match="unknown"):
        params.parse_params(text + "summer_gain_db 6\n")
    with pytest.raises(ParameterError, match="twice"):
        params.parse_params(text + "vref 0.114\n")
    with pytest.raises(ParameterError, match="cannot read"):
        params.parse_params(text.replace("vref 0.1", "vref x0.1"))
    values = complete_set()
    values["extra"] = 1.0
    with pytest.raises(ParameterError, match="extra"):
        params.format_params(values, "x")


def test_values_outside_their_range_or_not_finite_fail():
    with pytest.raises(ParameterError, match="summer_gain"):
        params.check_value("summer_gain", 50.0)
    with pytest.raises(ParameterError, match="finite"):
        params.check_value("vref", float("nan"))
    with pytest.raises(ParameterError, match="outside"):
        params.check_value("dqs_trim_ps", -1.0)


def test_tables_print_as_count_ends_and_largest_step():
    table = np.array([0.0, 1.0, 3.5, 4.0] + list(np.linspace(5, 10, 124)))
    lines = params.summary("dqs_delay_table", table)
    assert lines == ["dqs_delay_table_count = 128", "dqs_delay_table_first = 0", "dqs_delay_table_last = 10",
                     "dqs_delay_table_largest_step = 2.5"]
    assert params.summary("vref", 0.114) == ["vref = 0.114"]


# Logs

def test_log_values_read_and_refuse_repeats_and_garbage():
    text = "noise\nthreshold -64 -0.30\nthreshold 64 0.32\n"
    assert params.log_values(text, "threshold", 2) == {"-64": -0.30, "64": 0.32}
    with pytest.raises(ParameterError, match="twice"):
        params.log_values(text + "threshold 64 0.33\n", "threshold")
    with pytest.raises(ParameterError, match="cannot read"):
        params.log_values("threshold 64 nan_x\n", "threshold")
    with pytest.raises(ParameterError, match="cannot read"):
        params.log_values("threshold 64\n", "threshold")
    with pytest.raises(ParameterError, match="1 lines"):
        params.log_values("threshold 64 0.3\n", "threshold", 2)


# Channel

def test_resample_onto_the_grid():
    time = np.linspace(0, 3.1e-9, 3101)
    value = time * 1e8
    grid = params.resample(time, value)
    assert grid.size == 768
    assert grid[1] == pytest.approx(params.SAMPLE * 1e8)
    assert grid[-1] == pytest.approx(767 * params.SAMPLE * 1e8)
    with pytest.raises(ParameterError, match="does not cover"):
        params.resample(time[:2000], value[:2000])


def _channel_run(start, end, aggressor_peak):
    time = np.linspace(0, 3.01e-9, 3011)
    rise = np.clip((time - 0.2e-9) / 0.3e-9, 0, 1)
    victim = start + (end - start) * rise
    coupled = aggressor_peak * np.exp(-((time - 0.4e-9) / 0.1e-9) ** 2)
    return {"time": time, "v(v_dq)": victim, "v(a_dq)": coupled + 1e-3}


def test_step_responses_known_levels_and_crosstalk():
    values = params.step_responses(_channel_run(0.0, 0.22, -0.006), _channel_run(0.22, 0.0, 0.004))
    assert values["level_low"] == 0.0 and values["level_high"] == 0.22
    assert values["step_rise"][0] == 0.0 and values["step_rise"][-1] == pytest.approx(0.22)
    assert values["step_fall"][0] == 0.22 and values["step_fall"][-1] == pytest.approx(0.0)
    # The aggressor's response is a change from the victim's level, so its offset drops out.
    assert values["xtalk_rise"][0] == 0.0
    assert values["xtalk_rise"].min() == pytest.approx(-0.006, abs=2e-4)
    assert values["xtalk_fall"].max() == pytest.approx(0.004, abs=2e-4)


def test_step_responses_refuse_swapped_runs():
    with pytest.raises(ParameterError):
        params.step_responses(_channel_run(0.22, 0.0, 0.0), _channel_run(0.0, 0.22, 0.0))


# Summer

def test_gain_at_a_known_slope():
    dq = np.linspace(0.110, 0.118, 9)
    assert params.gain_at(dq, 2.4 * (dq - 0.114), 0.114) == pytest.approx(2.4)
    with pytest.raises(ParameterError):
        params.gain_at(dq, dq, 0.2)


def test_summer_limit_is_half_the_swing_between_the_levels():
    dq = np.linspace(0, 0.26, 53)
    swing = 0.3 * np.tanh((dq - 0.114) / 0.05)
    expected = (0.3 * np.tanh((0.22 - 0.114) / 0.05) - 0.3 * np.tanh((0.0 - 0.114) / 0.05)) / 2
    assert params.summer_limit(dq, swing, 0.0, 0.22) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ParameterError):
        params.summer_limit(dq, swing, 0.0, 0.3)


def test_time_constant_of_a_single_pole():
    frequency = np.logspace(8, 12, 81)
    tau = 8e-12
    magnitude = 1.0 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
    assert params.time_constant(frequency, magnitude) == pytest.approx(tau, rel=0.01)
    assert params.time_constant(frequency, 3 * magnitude) == pytest.approx(tau, rel=0.01)
    with pytest.raises(ParameterError, match="never falls"):
        params.time_constant(frequency, np.ones_like(frequency))


def test_larger_in_both_orders():
    assert params.larger(3.0, 5.0) == 5.0
    assert params.larger(5.0, 3.0) == 5.0


def _summer_columns(tau):
    frequency = np.logspace(8, 12, 81)
    response = {"frequency": frequency, "swing_e": 2000 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)}
    dq = np.linspace(0.110, 0.118, 9)
    gain = {"v-sweep": dq, "v(e_p)": 0.2 + (dq - 0.114), "v(e_n)": 0.2 - (dq - 0.114)}
    dq = np.linspace(0, 0.26, 53)
    transfer = {"v-sweep": dq, "v(e_p)": 0.2 + 0.1 * np.tanh((dq - 0.114) / 0.1),
                "v(e_n)": 0.2 - 0.1 * np.tanh((dq - 0.114) / 0.1)}
    return transfer, gain, response


def test_summer_figures_of_known_runs():
    text = "value vref 0.1139\nvalue cm_e 0.189\n"
    values = params.summer_figures(text, *_summer_columns(9e-12), 0.0, 0.22)
    assert values["summer_tau_ps"] == pytest.approx(9.0, rel=0.01)
    assert values["summer_gain"] == pytest.approx(2.0)
    assert "summer_limit" not in values
    assert values["vref"] == 0.1139 and values["summer_cm"] == 0.189
    with pytest.raises(ParameterError):
        params.summer_figures("value vref 0.1139\n", *_summer_columns(9e-12), 0.0, 0.22)


# Error slicer

def test_error_lsb_from_the_searched_thresholds():
    text = "threshold -64 -0.3072\nthreshold 64 0.3072\n"
    assert params.error_lsb(text) == pytest.approx(4.8e-3)
    with pytest.raises(ParameterError, match="falls"):
        params.error_lsb("threshold -64 0.3\nthreshold 64 -0.3\n")
    with pytest.raises(ParameterError, match="edge"):
        params.error_lsb("threshold -64 -0.7996\nthreshold 64 0.3\n")
    with pytest.raises(ParameterError):
        params.error_lsb("threshold -64 -0.3\n")


# Slicer

def test_aperture_of_a_known_box():
    end, width = 330e-12, 12e-12
    balance = {0.25: end - 0.25 * width, 0.75: end - 0.75 * width}
    assert params.aperture(balance) == pytest.approx(width)
    with pytest.raises(ParameterError, match="wrong order"):
        params.aperture({0.25: balance[0.75], 0.75: balance[0.25]})


def _slicer_text(plus, minus, early=320e-12, late=326e-12):
    return (f"sensitivity plus {plus}\nsensitivity minus {minus}\nbalance 0.25 {late}\nbalance 0.75 {early}\n"
            "clock_edge 3.26e-10\n")


def test_slicer_figures_take_the_larger_sensitivity_in_both_orders():
    for plus, minus in ((0.4e-3, 0.1e-3), (0.1e-3, 0.4e-3)):
        values = params.slicer_figures(_slicer_text(plus, minus))
        assert values["slicer_sensitivity"] == pytest.approx(0.4e-3)
    assert values["slicer_aperture_ps"] == pytest.approx(12.0)


def test_slicer_figures_refuse_a_search_that_hit_its_edge():
    with pytest.raises(ParameterError, match="never decided"):
        params.slicer_figures(_slicer_text(decks.SENSITIVITY_SPAN * 0.9999, 0.1e-3))
    with pytest.raises(ParameterError, match="edge"):
        params.slicer_figures(_slicer_text(0.1e-3, 0.1e-3, early=decks.APERTURE_FROM + 0.01e-12))
    with pytest.raises(ParameterError):
        params.slicer_figures("sensitivity plus 1e-4\n")


def _timing_text(**changes):
    edges = {"slicer_fire_2": 326e-12, "slicer_fire_3": 576e-12, "latch_fall": 349e-12, "latch_rise": 605e-12,
             "flop_clock_2": 451e-12, "flop_clock_3": 701e-12, "q_rise": 468e-12, "q_fall": 719e-12,
             "qb_fall": 466e-12, "qb_rise": 717e-12}
    edges.update(changes)
    return "".join(f"edge {name} {value}\n" for name, value in edges.items())


def test_timing_takes_the_slower_edge_in_both_orders():
    values = params.timing_figures(_timing_text())
    assert values["slicer_delay_ps"] == pytest.approx(29.0)
    assert values["flop_delay_ps"] == pytest.approx(18.0)
    values = params.timing_figures(_timing_text(latch_fall=366e-12, q_fall=711e-12, q_rise=473e-12))
    assert values["slicer_delay_ps"] == pytest.approx(40.0)
    assert values["flop_delay_ps"] == pytest.approx(22.0)


def test_timing_refuses_a_missing_or_early_edge():
    with pytest.raises(ParameterError, match="missing"):
        params.timing_figures(_timing_text(q_rise=-1))
    with pytest.raises(ParameterError, match="before"):
        params.timing_figures(_timing_text(latch_fall=300e-12))
    with pytest.raises(ParameterError, match="9 lines"):
        params.timing_figures(_timing_text().replace("edge qb_rise 7.17e-10\n", ""))


# Strobe

def square(time, rises, falls, low, high, edge=10e-12):
    """A waveform that ramps over edge from low to high at each rise time and back at each fall time."""
    value = np.full_like(time, low)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value += (high - low) * (up - down)
    return value


def _strobe_columns(pad_rise, pad_fall, front_rise, front_fall, stop=2.5e-9):
    time = np.arange(0, stop, 0.5e-12)
    starts = params.rise_starts(decks.RX_FIRST_RISE, stop + 1e-9)
    pad = square(time, starts + pad_rise, starts + decks.UI + pad_fall, -0.1, 0.1)
    gated = square(time, starts + pad_rise + front_rise, starts + decks.UI + pad_fall + front_fall, 0, VDD)
    return {"time": time, "v(dqs_t)": 0.11 + pad / 2, "v(dqs_c)": 0.11 - pad / 2, "v(gated)": gated}


def test_strobe_front_known_delays_and_duty():
    columns = _strobe_columns(183e-12, 181e-12, 63e-12, 64.5e-12)
    front = params.strobe_front(columns, 1.0e-9, 2.0e-9, VDD)
    assert front["pad_rise"] == pytest.approx(183e-12, abs=0.05e-12)
    assert front["pad_fall"] == pytest.approx(181e-12, abs=0.05e-12)
    assert front["front_rise"] == pytest.approx(63e-12, abs=0.05e-12)
    assert front["duty"] == pytest.approx(1.5e-12, abs=0.05e-12)
    swapped = params.strobe_front(_strobe_columns(183e-12, 181e-12, 64.5e-12, 63e-12), 1.0e-9, 2.0e-9, VDD)
    assert swapped["duty"] == pytest.approx(-1.5e-12, abs=0.05e-12)


def test_strobe_front_refuses_a_missing_gate_output():
    columns = _strobe_columns(183e-12, 181e-12, 63e-12, 64.5e-12)
    columns["v(gated)"] = np.zeros_like(columns["time"])
    with pytest.raises(ParameterError, match="no crossing"):
        params.strobe_front(columns, 1.0e-9, 2.0e-9, VDD)
    with pytest.raises(ParameterError, match="fewer than two"):
        params.strobe_front(columns, 1.9e-9, 2.0e-9, VDD)


def test_strobe_tail_pairs_edges_by_count():
    time = np.arange(0, 1.3e-9, 0.5e-12)
    rises = 135e-12 + 250e-12 * np.arange(4)
    falls = rises + 125e-12
    gated = square(time, rises, falls, 0, VDD)
    # ckb_e falls 437 ps after each rise of gated, more than one period later, and ckb_o 438.5 ps after each fall.
    ckb_e = VDD - square(time, rises + 437e-12, rises + 437e-12 + 125e-12, 0, VDD)
    ckb_o = VDD - square(time, falls + 438.5e-12, falls + 438.5e-12 + 125e-12, 0, VDD)
    tail = params.strobe_tail({"time": time, "v(gated)": gated, "v(ckb_e)": ckb_e, "v(ckb_o)": ckb_o}, VDD, index=1)
    assert tail["rise"] == pytest.approx(437e-12, abs=0.05e-12)
    assert tail["fall"] == pytest.approx(438.5e-12, abs=0.05e-12)
    first = params.strobe_tail({"time": time, "v(gated)": gated, "v(ckb_e)": ckb_e, "v(ckb_o)": ckb_o}, VDD)
    assert first["rise"] == pytest.approx(437e-12, abs=0.05e-12)
    with pytest.raises(ParameterError, match="fewer than 1"):
        params.strobe_tail({"time": time, "v(gated)": gated, "v(ckb_e)": np.full_like(time, VDD), "v(ckb_o)": ckb_o}, VDD)


def test_following_finds_the_next_edge_within_its_limit():
    assert params.following([1.0e-9], [0.5e-9, 1.2e-9, 1.3e-9], 0.5e-9)[0] == pytest.approx(0.2e-9)
    with pytest.raises(ParameterError, match="no crossing"):
        params.following([1.0e-9], [0.5e-9, 1.7e-9], 0.5e-9)


# Delay tables

def _cell_columns(fine, coarse):
    """Windows in which the binary pair and the coarse pair delay each edge by the given amounts."""
    time = np.arange(0, decks.cells_stop(), 0.5e-12)
    starts = decks.window_starts() + 40e-12
    fine, coarse = np.asarray(fine), np.asarray(coarse)
    return {"time": time,
            "v(fine_in)": square(time, starts, starts + decks.UI, 0, VDD),
            "v(fine_out)": square(time, starts + fine, starts + decks.UI + fine, 0, VDD),
            "v(coarse_out)": square(time, starts + fine + coarse, starts + decks.UI + fine + coarse, 0, VDD)}


def test_delay_tables_from_known_cell_delays():
    weights = np.array([1.4, 2.7, 5.4, 10.8, 21.6]) * 1e-12
    fine = [69e-12 + sum(w for bit, w in enumerate(weights) if (code >> bit) & 1) for code, _ in decks.CELL_WINDOWS]
    coarse = [70e-12 + 43e-12 * on for _, on in decks.CELL_WINDOWS]
    line, deskew, found, step, check = params.delay_tables(_cell_columns(fine, coarse), VDD)
    assert np.allclose(found, weights, atol=0.02e-12)
    assert step == pytest.approx(43e-12, abs=0.02e-12)
    assert check == pytest.approx(0, abs=0.05e-12)
    assert line.size == 128 and deskew.size == 64
    assert line[0] == 0 and line[1] == pytest.approx(1.4, abs=0.02)
    assert line[32] == pytest.approx(43, abs=0.05) and line[64] == pytest.approx(86, abs=0.05)
    assert line[127] == pytest.approx(sum(weights) * 1e12 + 129, abs=0.1)
    assert deskew[63] == pytest.approx(sum(weights) * 1e12 + 43, abs=0.1)


def test_structural_table_and_monotonic_check():
    table = params.structural_table(np.array([1, 2, 4, 8, 16.0]), 32.0, 7, (1, 2))
    assert np.array_equal(table, np.arange(128.0))
    table = params.structural_table(np.array([1, 2, 4, 8, 16.0]), 30.0, 6, (1,))
    with pytest.raises(ParameterError, match="code 32"):
        params.check_monotonic("deskew_table", table)


def test_cell_delays_refuse_a_window_without_its_edge():
    columns = _cell_columns([69e-12] * len(decks.CELL_WINDOWS), [70e-12] * len(decks.CELL_WINDOWS))
    columns["v(fine_in)"][columns["time"] > decks.window_starts()[3]] = 0
    with pytest.raises(ParameterError, match="0 rise edges"):
        params.cell_delays(columns, VDD)


def test_measure_names_the_parameters_of_a_missing_waveform(tmp_path):
    with pytest.raises(ParameterError, match="level_low.*no waveform file"):
        params.measure(tmp_path, {}, VDD)


def test_a_failed_run_names_its_parameters(tmp_path, monkeypatch):
    def stopped(deck, folder, name):
        raise RuntimeError("ngspice run error failed (timestep too small)")

    monkeypatch.setattr(params, "run_deck", stopped)
    with pytest.raises(params.RunError, match="error run failed") as caught:
        params.run_all([("error", "* deck\n", tmp_path)])
    assert params.RUN_PARAMETERS[caught.value.name] == ["error_lsb"]


# Summer limit from the trim codes

def trim_sweeps(codes, lsb, pair):
    """Transfer runs of a summer whose output is pair(dq) plus the trim, one for each code."""
    dq = np.arange(-0.05, 0.3 + 1e-9, 0.0025)
    return [(dq, pair(dq) + code * lsb) for code in codes]


def compressed_pair(dq):
    return 0.35 * np.tanh((dq - 0.114) / 0.08)


def test_trim_limit_puts_the_steps_at_the_levels():
    sweeps = trim_sweeps(decks.TRIM_CODES, 2.5e-3, compressed_pair)
    limit = params.trim_limit(decks.TRIM_CODES, sweeps, 0.0, 0.22, 2.5e-3)
    # The code whose crossing lies at a level cancels the pair's output there
    expected = (compressed_pair(0.22) - compressed_pair(0.0)) / 2
    assert limit == pytest.approx(expected, rel=0.01)
    assert params.trim_limit(decks.TRIM_CODES, sweeps, 0.0, 0.22, 5e-3) == pytest.approx(2 * limit)


def test_trim_limit_of_an_offset_pair_in_both_orders_of_the_levels():
    def shifted(dq):
        return compressed_pair(dq) + 0.005
    sweeps = trim_sweeps(decks.TRIM_CODES, 2.5e-3, shifted)
    limit = params.trim_limit(decks.TRIM_CODES, sweeps, 0.0, 0.22, 2.5e-3)
    assert limit == pytest.approx((shifted(0.22) - shifted(0.0)) / 2, rel=0.01)
    # Codes in falling order, or the levels swapped, must fail or change sign
    with pytest.raises(ParameterError, match="must rise"):
        params.trim_limit(decks.TRIM_CODES[::-1], sweeps, 0.0, 0.22, 2.5e-3)
    assert params.trim_limit(decks.TRIM_CODES, sweeps, 0.22, 0.0, 2.5e-3) == pytest.approx(-limit)


def test_trim_limit_fails_when_a_level_lies_beyond_the_codes():
    def steep(dq):
        return 0.35 * np.tanh((dq - 0.114) / 0.03)
    sweeps = trim_sweeps(decks.TRIM_CODES, 2.5e-3, steep)
    with pytest.raises(ParameterError, match="outside the crossings"):
        params.trim_limit(decks.TRIM_CODES, sweeps, 0.0, 0.22, 2.5e-3)


def test_zero_crossing_needs_exactly_one():
    dq = np.linspace(0, 0.2, 41)
    assert params.zero_crossing(dq, dq - 0.1) == pytest.approx(0.1)
    assert params.zero_crossing(dq, 0.1 - dq) == pytest.approx(0.1)
    with pytest.raises(ParameterError, match="0 times"):
        params.zero_crossing(dq, dq + 1)
    with pytest.raises(ParameterError, match="2 times"):
        params.zero_crossing(dq, (dq - 0.05) * (dq - 0.15))
    with pytest.raises(ParameterError, match="not rising"):
        params.zero_crossing(dq[::-1], dq - 0.1)


def test_trim_limit_leaves_out_codes_beyond_the_swing():
    # At 4 mV a code, codes of 96 and more outrun the pair's 0.35 V and never cross zero
    sweeps = trim_sweeps(decks.TRIM_CODES, 4e-3, compressed_pair)
    limit = params.trim_limit(decks.TRIM_CODES, sweeps, 0.0, 0.22, 4e-3)
    # Codes 16 apart interpolate the curved transfer to within a few per cent
    assert limit == pytest.approx((compressed_pair(0.22) - compressed_pair(0.0)) / 2, rel=0.03)
    with pytest.raises(ParameterError, match="cross zero"):
        params.trim_limit(decks.TRIM_CODES, trim_sweeps(decks.TRIM_CODES, 20e-3, compressed_pair), 0.0, 0.22, 20e-3)
