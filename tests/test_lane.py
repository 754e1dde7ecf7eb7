# Lane bench measurement tests

import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402
from readpath import burst  # noqa: E402

UI = burst.UI
VDD = 0.7


def square(time, edges_rise, edges_fall, edge=10e-12):
    """A 0..VDD wave with linear edges starting at the given times."""
    value = np.zeros_like(time)
    for rise in edges_rise:
        value += VDD * np.clip((time - rise) / edge, 0, 1)
    for fall in edges_fall:
        value -= VDD * np.clip((time - fall) / edge, 0, 1)
    return value


# DAC weights from the operating points

def _dac_text(tap1, tap, trim, centre=0.01):
    """Operating points of the DAC run for known weights, each DAC stepped across zero."""
    levels = {"tap1_low": centre + 31 * tap1, "tap1_high": centre - 31 * tap1,
              "tap_low": centre + 31 * tap, "tap_high": centre - 31 * tap,
              "trim_low": centre + 127 * trim, "trim_high": centre - 127 * trim}
    return "\n".join([f"dac {name} {value}" for name, value in levels.items()] + ["other line"])


def test_dac_weights_known_steps():
    weights = lane.dac_weights(_dac_text(3e-3, 1e-3, 1.2e-3))
    assert weights == pytest.approx({"tap1": 3e-3, "tap": 1e-3, "trim": 1.2e-3})


def test_dac_weights_ignore_the_common_offset():
    weights = lane.dac_weights(_dac_text(3e-3, 1e-3, 1.2e-3, centre=-0.05))
    assert weights == pytest.approx({"tap1": 3e-3, "tap": 1e-3, "trim": 1.2e-3})


def test_dac_weights_refuse_wrong_sign_and_missing_lines():
    with pytest.raises(RuntimeError):
        lane.dac_weights(_dac_text(-3e-3, 1e-3, 1.2e-3))
    with pytest.raises(RuntimeError):
        lane.dac_weights(_dac_text(3e-3, 1e-3, -1.2e-3))
    with pytest.raises(RuntimeError):
        lane.dac_weights("dac tap1_low 0.1\ndac tap1_high 0.0\n")
    with pytest.raises(ValueError):
        lane.dac_weights(_dac_text(3e-3, 1e-3, 1.2e-3).replace("dac tap_low", "dac tap_low x"))


def test_dac_deck_idles_the_other_dacs():
    deck = lane.dac_deck(Path("header.sp"), Path("cells.sp"))
    netlist, body = deck.split(".control")
    first = next(line for line in netlist.splitlines() if line.startswith(".param "))
    state = dict(word.split("=") for word in first.split()[1:])
    # Only one DAC is at full code at each operating point.
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["alterparam"]:
            state[words[1]] = words[3]
        if words[:1] == ["op"]:
            assert sum(state[f"{dac}_full"] == "1" for dac in ("tap1", "tap", "trim")) == 1


# Strobe phase modulo one strobe period

def _clock_columns(read, delays):
    time = np.linspace(0, read.toggle_start + 2 * UI * (len(delays) + 2), 200001)
    rises = [read.toggle_start + 2 * UI * k + delay for k, delay in enumerate(delays)]
    falls = [rise + UI for rise in rises]
    return {"time": time, "v(xslice.ckb_e)": VDD - square(time, rises, falls)}


READ = burst.Burst(np.zeros(20, int), start=0.1e-9, static_pre=0.6e-9, toggle_cycles_pre=2, toggle_cycles_post=0)


EVERY_EDGE = (0.0, float("inf"))


def test_strobe_phase_known_delay():
    columns = _clock_columns(READ, [40e-12] * 16)
    assert lane.strobe_phase(columns, READ, VDD, EVERY_EDGE) == pytest.approx(45e-12, abs=0.2e-12)


def test_strobe_phase_averages_across_the_wrap():
    columns = _clock_columns(READ, [243e-12, 253e-12] * 8)
    phase = lane.strobe_phase(columns, READ, VDD, EVERY_EDGE)
    assert min(abs(phase - 3e-12), abs(phase - 253e-12)) < 0.3e-12


def test_strobe_phase_reads_only_its_window():
    print("a delay that steps from 40 to 126 ps after eight periods is read on each side of the step")
    columns = _clock_columns(READ, [40e-12] * 8 + [126e-12] * 8)
    early = lane.strobe_phase(columns, READ, VDD, (0.0, 8 * 2 * UI))
    late = lane.strobe_phase(columns, READ, VDD, (8 * 2 * UI + 0.2e-9, float("inf")))
    assert early == pytest.approx(45e-12, abs=0.2e-12)
    assert late == pytest.approx(131e-12, abs=0.2e-12)


def test_strobe_phase_refuses_too_few_edges():
    with pytest.raises(RuntimeError):
        lane.strobe_phase(_clock_columns(READ, [40e-12] * 3), READ, VDD, EVERY_EDGE)
    with pytest.raises(RuntimeError):
        lane.strobe_phase(_clock_columns(READ, [40e-12] * 16), READ, VDD, (0.0, 3 * 2 * UI))


# Delay code stepped through one run

def _code_sources(deck, field):
    return {line.split()[0]: line for line in deck.splitlines() if line.startswith(f"Vcode_{field}_")}


def test_timing_run_steps_the_delay_code():
    print("the delay line steps 0, 64, 127 at the switch times, and the other codes stay static")
    deck = lane.timing_job(Path("/nonexistent"), Path("h.sp"), Path("c.sp"), {"dsk": 32})[0]
    sources = _code_sources(deck, "dly")
    assert len(sources) == 7
    first, second = (lane.TIMING_READ.toggle_start + time for time in lane.TIMING_SWITCH[1:])
    assert sources["Vcode_dly_6"].endswith(f"pwl(0.0000e+00 0 {first:.4e} 0 {first + 25e-12:.4e} {{vdd}})")
    for bit in range(6):
        assert sources[f"Vcode_dly_{bit}"].endswith(f"pwl(0.0000e+00 0 {second:.4e} 0 {second + 25e-12:.4e} {{vdd}})")
    assert "Vcode_dsk_5 dsk_5 0 {vdd}" in deck and "Vcode_dsk_0 dsk_0 0 0" in deck
    assert f".tran 3e-12 {lane.TIMING_READ.toggle_start + lane.TIMING_END:.4e}" in deck


def test_stepped_code_refuses_bad_steps():
    lines = [f"Vcode_dly_{bit} dly_{bit} 0 0" for bit in range(7)]
    with pytest.raises(ValueError):
        lane.stepped_code(lines, "dly", [(1e-9, 0), (2e-9, 64)])
    with pytest.raises(ValueError):
        lane.stepped_code(lines, "dly", [(0.0, 0), (2e-9, 128)])
    with pytest.raises(ValueError):
        lane.stepped_code(lines, "dly", [(0.0, 0), (2e-9, 64), (1e-9, 127)])
    with pytest.raises(ValueError):
        lane.stepped_code(lines, "tap1", [(0.0, 0), (2e-9, 3)])
    with pytest.raises(ValueError):
        lane.stepped_code(lines[:6], "dly", [(0.0, 0), (2e-9, 64)])


def test_timing_windows_follow_the_switches():
    print("each code is read after its own switch and before the next")
    ends = lane.TIMING_SWITCH[1:] + [lane.TIMING_END]
    for (start, stop), switch, end in zip(lane.TIMING_WINDOWS, lane.TIMING_SWITCH, ends):
        assert switch < start < stop <= end
        assert stop - start >= 4 * 2 * UI - 1e-15


# Delay code choice

def test_pick_delay_code_modulo_one_ui():
    code, miss, delay = lane.pick_delay_code([0, 64, 127], [100e-12, 180e-12, 260e-12], 515e-12)
    assert code == 32 and abs(miss) < 0.7e-12 and delay == pytest.approx(140e-12)


def test_pick_delay_code_refuses_a_falling_table():
    with pytest.raises(ValueError):
        lane.pick_delay_code([127, 64, 0], [260e-12, 180e-12, 100e-12], 515e-12)


def test_sign_code_rounds_and_clips():
    assert lane.sign_code(10.9e-3, 2.77e-3, 31) == 4
    assert lane.sign_code(-10.9e-3, 2.77e-3, 31) == -4
    assert lane.sign_code(1.0, 2.77e-3, 31) == 31


# Nibble decoding

def test_received_bits_in_nibble_order():
    time = np.linspace(0, 2.5e-9, 25001)
    rises = [0.5e-9 + 0.5e-9 * k for k in range(4)]
    clock = square(time, rises, [rise + 0.25e-9 for rise in rises])
    nibbles = [[1, 0, 0, 1], [0, 1, 1, 0], [1, 1, 0, 0], [0, 0, 0, 1]]
    columns = {"time": time, "v(nib_clk)": clock}
    for bit in range(4):
        level = np.zeros_like(time)
        for index, rise in enumerate(rises):
            # Each nibble is set up at the falling edge before its rising edge.
            level = np.where(time > rise - 0.25e-9 + 20e-12, VDD * nibbles[index][bit], level)
        columns[f"v(nibble_{bit})"] = level
    assert lane.received_bits(columns, VDD).tolist() == sum(nibbles, [])


# Summer samples at both clocks

def test_sampled_swings_at_the_slicers_firing_edges():
    time = np.linspace(0, 2e-9, 20001)
    # The slicers fire on the falls of ckb_e and ckb_o. The summer outputs ramp, so a sample taken at
    # a rising edge instead reads another value.
    fall_e, fall_o = [0.2e-9, 0.45e-9, 0.7e-9], [0.325e-9, 0.575e-9, 0.825e-9]
    ckb_e = VDD - square(time, fall_e, [t + 62.5e-12 for t in fall_e], edge=1e-12)
    ckb_o = VDD - square(time, fall_o, [t + 62.5e-12 for t in fall_o], edge=1e-12)
    columns = {"time": time, "v(xslice.ckb_e)": ckb_e, "v(xslice.ckb_o)": ckb_o,
               "v(xslice.sum_e_p)": 1e8 * time, "v(xslice.sum_e_n)": np.zeros_like(time),
               "v(xslice.sum_o_p)": np.zeros_like(time), "v(xslice.sum_o_n)": 2e8 * time}
    instants, values, sides = lane.sampled_swings(columns, VDD, 0.1e-9, 1.0e-9)
    assert instants.size == 6 and np.all(np.diff(instants) > 0)
    assert sides.tolist() == ["e", "o"] * 3
    expected = [0.02, -0.065, 0.045, -0.115, 0.07, -0.165]
    assert values.tolist() == pytest.approx(expected, abs=1e-3)


# Pulse cursors at the sampling phase

def _pulse_columns(kick=0.0):
    """A 100 mV Gaussian pulse 500 ps after launch on a -100 mV level, then a run of ones 300 mV up
    broken by one zero that reaches only 80 mV down, with slicer kicks at every firing."""
    read = lane.PULSE_READ
    launch = read.data_start + lane.PULSE_AT * UI
    time = np.linspace(0, read.release, 120001)
    centre = launch + 500e-12
    swing = 0.1 * np.exp(-((time - centre) / 60e-12) ** 2) - 0.1

    def box(first, last):
        edges = (time - centre) / UI
        return 0.5 * (np.tanh((edges - first + 0.5) * 20) - np.tanh((edges - last - 0.5) * 20))

    run = lane.ONES_LAST - lane.PULSE_AT
    swing = swing + 0.3 * box(run - 15, run + 8) - 0.22 * box(run + 1, run + 1)
    # Each kick starts 1 ps ahead of a firing instant, as a StrongARM's tail turns on before vdd/2.
    for fire in centre + UI * np.arange(-40, 40):
        begin = fire - 1e-12
        swing = swing + kick * np.exp(-np.clip(time - begin, 0, None) / 5e-12) * (time > begin)
    return read, {"time": time, "v(xslice.sum_e_p)": 0.2 + swing / 2, "v(xslice.sum_e_n)": 0.2 - swing / 2}


def test_pulse_cursors_of_a_known_pulse():
    read, columns = _pulse_columns()
    peak, cursors, low, high, dip = lane.pulse_cursors(read, columns, 0.0)
    lead = 3e-12
    assert peak == pytest.approx(500e-12, abs=1e-12)
    assert low == pytest.approx(-0.1, abs=1e-6)
    assert cursors[0] == pytest.approx(0.1 * np.exp(-(lead / 60e-12) ** 2), rel=1e-3)
    assert cursors[1] == pytest.approx(0.1 * np.exp(-((125e-12 - lead) / 60e-12) ** 2), abs=2e-4)
    assert high == pytest.approx(0.2, abs=1e-3)
    assert dip == pytest.approx(-0.02, abs=1e-3)


def test_pulse_cursors_are_read_ahead_of_the_slicers_kick():
    read, columns = _pulse_columns(kick=0.03)
    _, cursors, _, _, dip = lane.pulse_cursors(read, columns, 0.0)
    assert cursors[0] == pytest.approx(0.1, abs=2e-3)
    assert abs(cursors[3]) < 1e-3
    assert dip == pytest.approx(-0.02, abs=2e-3)


def test_eye_centre_between_the_single_bits_not_the_long_runs():
    # Long runs at -100 and +200 mV put their midpoint at +50 mV, while a single one reaches
    # 0 mV and a single zero -20 mV, so the eye is centred at -10 mV.
    assert lane.eye_centre(-0.1, 0.1, -0.02) == pytest.approx(-0.01)
    assert lane.eye_centre(-0.1, 0.14, -0.02) == pytest.approx(0.01)


# Nibble handoff margins

def test_handoff_margins_of_known_edges():
    time = np.linspace(0, 2.5e-9, 25001)
    rises = [0.5e-9 + 0.5e-9 * k for k in range(4)]
    columns = {"time": time, "v(nib_clk)": square(time, rises, [rise + 0.25e-9 for rise in rises])}
    changes = [0.8e-9, 1.3e-9]
    for name in ("nibble_0", "nibble_1", "nibble_2", "nibble_3", "err_0", "err_1"):
        columns[f"v({name})"] = square(time, changes[:1], changes[1:])
    setup, hold = lane.handoff_margins(columns, VDD, 0.6e-9, 2.2e-9)
    assert setup == pytest.approx(200e-12, abs=0.5e-12)
    assert hold == pytest.approx(300e-12, abs=0.5e-12)


# Step ceiling by corner

def test_first_step_is_finer_with_less_capacitance():
    assert lane.first_step(1.0) == pytest.approx(3e-12)
    assert lane.first_step(1.15) == pytest.approx(3e-12)
    assert lane.first_step(0.85) == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        lane.first_step(float("nan"))
    with pytest.raises(ValueError):
        lane.first_step(0.0)


# Runs stopped by the solver

def _fake_jobs(step, solver):
    return [(f"{name} {step:g} {solver}", None, name) for name in ("lane", "single")]


def _runner(stops, calls):
    """Stops each named job while its deck holds one of the given settings."""
    def run(jobs):
        calls.append([name for _, _, name in jobs])
        return [RuntimeError("ngspice run failed (Error: Transient op failed, timestep too small)")
                if any(setting in deck for setting in stops.get(name, ())) else f"text of {deck}"
                for deck, _, name in jobs]
    return run


def test_retry_runs_only_the_stopped_job_at_the_finer_ceiling():
    calls = []
    texts, used = lane.run_with_retry(_fake_jobs, 3e-12, _runner({"single": ["3e-12"]}, calls))
    assert sorted(calls) == [["lane"], ["single"], ["single"]]
    assert texts == ["text of lane 3e-12 .options klu", "text of single 2e-12 .options klu"]
    assert used == pytest.approx(2e-12)


def test_retry_plan_holds_no_shunt():
    assert lane.attempts(3e-12) == [(3e-12, ".options klu"), (2e-12, ".options klu")]
    assert not any("rshunt" in solver for _, solver in lane.attempts(3e-12))


def test_retry_starts_while_the_others_still_run():
    print("the stopped run starts again before the long one ends")
    retried = threading.Event()
    stops = _runner({"single": ["3e-12"]}, [])

    def run(jobs):
        deck, _, name = jobs[0]
        if name == "single" and "3e-12" not in deck:
            retried.set()
        if name == "lane" and not retried.wait(timeout=5):
            return [RuntimeError("ngspice run lane failed (exit 1, no end marker)")]
        return stops(jobs)
    texts, _ = lane.run_with_retry(_fake_jobs, 3e-12, run)
    assert texts[1] == "text of single 2e-12 .options klu"


def test_retry_gives_up_and_passes_other_errors_on():
    with pytest.raises(RuntimeError, match="every ceiling"):
        lane.run_with_retry(_fake_jobs, 3e-12, _runner({"lane": ["klu"]}, []))

    def broken(jobs):
        return [RuntimeError("ngspice run failed (exit 1, no end marker)") for _ in jobs]
    with pytest.raises(RuntimeError, match="no end marker"):
        lane.run_with_retry(_fake_jobs, 3e-12, broken)


# Reads of the lane

def test_split_reads_carry_the_prbs_in_turn():
    print("128 bits in reads of 48, 48 and 32")
    data = np.arange(128) % 2
    reads = burst.split_reads(data, (48, 48, 32))
    assert [len(read.data) for read in reads] == [48, 48, 32]
    assert np.concatenate([read.data for read in reads]).tolist() == data.tolist()
    assert all(read.settled and read.toggle_cycles_pre == 8 and read.toggle_cycles_post == 8 for read in reads)
    assert reads[0].toggle_start == pytest.approx(0.3e-9)


def test_split_reads_refuse_part_bursts_and_wrong_totals():
    data = np.zeros(128, int)
    with pytest.raises(ValueError):
        burst.split_reads(data, (40, 40, 48))
    with pytest.raises(ValueError):
        burst.split_reads(data, (64, 48))
    with pytest.raises(ValueError):
        burst.split_reads(data, (128, 0))


def test_runs_stop_early_in_the_static_postamble():
    print("a read stops 0.1 ns into the static postamble, before its gate closes 1 ns in")
    read = burst.settled_read(np.zeros(32, int))
    assert lane.gate_closing(read) == pytest.approx(read.toggle_stop + 1e-9)
    assert lane.stop_time(read) == pytest.approx(read.toggle_stop + 0.1e-9)
    # The pulse run stops after its single zero has been sampled, and well before its gate closes.
    assert lane.gate_closing(lane.PULSE_READ) == pytest.approx(lane.PULSE_READ.toggle_stop + 0.3e-9)
    dip = lane.PULSE_READ.data_start + lane.DIP_AT * UI
    assert dip + 0.6e-9 < lane.PULSE_END < lane.PULSE_READ.data_stop


def test_read_deck_carries_its_own_aggressor():
    read = burst.settled_read(np.ones(16, int))
    deck = lane.slice_deck("* read", Path("h.sp"), Path("c.sp"), read, {}, ["v(dq)"], aggressor=np.zeros(16, int))
    assert ".tran 3e-12 {:.4e}".format(lane.stop_time(read)) in deck
    # A silent aggressor holds its pull-down from the settled start until its release.
    assert "Vup_agg up_agg 0 pwl(0.000000e+00 0)" in deck
    assert any(line.startswith("Vdn_agg dn_agg 0 pwl(0.000000e+00 1 ") for line in deck.splitlines())
    with pytest.raises(ValueError):
        lane.slice_deck("* read", Path("h.sp"), Path("c.sp"), read, {}, ["v(dq)"], aggressor=np.zeros(15, int))


def test_bias_windows_of_a_read():
    print("reference over the last 1 ns of the toggling preamble, measured to the end of the toggling postamble")
    read = burst.settled_read(np.zeros(48, int))
    reference, window = lane.bias_windows(read)
    assert reference == pytest.approx((read.data_start - 1e-9, read.data_start))
    assert window == pytest.approx((read.data_start, read.toggle_stop))
    assert read.toggle_start < reference[0]


def _read_columns(read, latency=1.3e-9):
    """Slicer clocks and summer outputs that follow each bit sent latency after its launch."""
    time = np.arange(0, lane.stop_time(read), 0.5e-12)
    sent = read.dq_bits()
    launches = read.toggle_start + UI * np.arange(sent.size)
    falls = launches + latency
    fall_e, fall_o = falls[0::2], falls[1::2]
    columns = {"time": time,
               "v(xslice.ckb_e)": VDD - square(time, fall_e, fall_e + 125e-12, edge=5e-12),
               "v(xslice.ckb_o)": VDD - square(time, fall_o, fall_o + 125e-12, edge=5e-12)}
    level = 0.1 * (2 * sent[np.clip(((time - latency - read.toggle_start) // UI).astype(int), 0, sent.size - 1)] - 1)
    for side in ("e", "o"):
        columns[f"v(xslice.sum_{side}_p)"] = 0.2 + level / 2
        columns[f"v(xslice.sum_{side}_n)"] = 0.2 - level / 2
    return columns


def test_decided_bits_pair_each_edge_with_its_bit():
    print("each slicer decides every other bit of the data")
    data = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0])
    read = burst.settled_read(data)
    decided = lane.decided_bits(_read_columns(read), read, VDD)
    assert decided["e"][1].tolist() == data[0::2].tolist()
    assert decided["o"][1].tolist() == data[1::2].tolist()
    assert np.all(decided["o"][0] - decided["e"][0] == pytest.approx(UI, abs=0.1e-12))
