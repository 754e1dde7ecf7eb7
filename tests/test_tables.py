# Delay table check and the tables of another corner

import re

import numpy as np
import pytest

from readpath import param_decks as decks
from readpath import params
from readpath.params import ParameterError

from test_params import complete_set

PERIOD = {"benches/dqsdelay.sp": 375e-12, "benches/deskew.sp": 500e-12}
SETTLE = 50e-12
FF_HEADER = """* ff
.include {root}/asap7/models/ngspice/7nm_FF.pm
.option seed=1 
.temp 0
.param vdd=0.735
.param vddq=0.525
.param rscale=0.85
.param cscale=0.85
.param cwire=1.5e-16
"""


# Schedule and deck

def test_schedule_groups_codes_by_their_coarse_bits():
    codes, slots, ends = decks.table_schedule([127, 0, 1, 31, 32, 63, 64, 1], 128)
    assert codes == [0, 1, 31, 32, 63, 64, 127]
    assert slots == [0, 1, 2, 7, 8, 13, 18]
    assert ends == [7, 7, 7, 13, 13, 18, 23]


def test_schedule_of_every_code_is_the_benches_own():
    codes, slots, ends = decks.table_schedule(range(128), 128)
    assert slots == [36 * (code // 32) + code % 32 for code in codes]
    assert ends == [36 * (code // 32 + 1) for code in codes]


def test_schedule_needs_code_zero_and_codes_of_the_bench():
    with pytest.raises(ValueError, match="code 0"):
        decks.table_schedule([1, 2], 64)
    with pytest.raises(ValueError, match="code 64"):
        decks.table_schedule([0, 64], 64)


def sources(deck):
    """Every PWL source of a deck as {name: [(time in periods, offset in s, level)]}."""
    found = {}
    for match in re.finditer(r"^(V\w+) \S+ 0 pwl\(((?:.|\n\+)*?)\)$", deck, re.M):
        fields = match.group(2).replace("\n+", " ").split()
        points = []
        for time, level in zip(fields[0::2], fields[1::2]):
            slot = re.fullmatch(r"\{(\d+)\*period([+-]\d+)p\}", time)
            points.append((int(slot.group(1)), int(slot.group(2)) * 1e-12) if slot else (0, float(time)))
            points[-1] += (1.0 if level in ("{vdd}", "1") else float(level),)
        found[match.group(1)] = points
    return found


def level_at(points, time, period):
    times = [slot * period + offset for slot, offset, _ in points]
    assert times == sorted(times)
    return float(np.interp(time, times, [level for _, _, level in points]))


@pytest.mark.parametrize("table", ["dqs_delay_table", "deskew_table"])
def test_deck_sets_each_code_before_its_pulse_and_stops_the_train_in_the_gaps(tmp_path, table):
    bench = decks.TABLE_BENCHES[table]
    period = PERIOD[bench]
    codes, slots, ends = decks.table_schedule(decks.TABLE_CODES[table], params.LENGTHS[table])
    deck = decks.table_deck(tmp_path / "header.sp", tmp_path / "cells.sp", bench, decks.TABLE_CODES[table])
    found = sources(deck)
    bits = params.LENGTHS[table].bit_length() - 1
    assert sorted(found) == sorted(["Vgap"] + [f"Vc{bit}" for bit in range(bits)])
    for code, slot in zip(codes, slots):
        # The code holds from 10 ps into its slot until 10 ps before the next
        for time in (slot * period + 10e-12, slot * period + SETTLE, (slot + 1) * period - 10e-12):
            read = sum(round(level_at(found[f"Vc{bit}"], time, period)) << bit for bit in range(bits))
            assert read == code, f"code {code} at {time * 1e12:.0f} ps"
        assert level_at(found["Vgap"], slot * period + SETTLE, period) == 1
    busy = set(slots)
    for slot in range(ends[-1]):
        if slot not in busy:
            assert level_at(found["Vgap"], slot * period + SETTLE, period) == 0
    assert f"let stop = {ends[-1]}*period" in deck


def test_deck_keeps_the_benches_circuit_and_measures(tmp_path):
    bench = (decks.slice.ROOT / "benches/deskew.sp").read_text()
    deck = decks.table_deck(tmp_path / "header.sp", tmp_path / "cells.sp", "benches/deskew.sp", [0, 1, 32])
    assert deck.startswith(f"* Delay table check on benches/deskew.sp, 3 codes\n.include {tmp_path}/header.sp\n")
    assert f".include {decks.slice.ROOT}/spice/dq_deskew.sp" in deck
    for line in bench.splitlines():
        if line.startswith(("X", "N", "R", "C", "B", "Vtrain", ".ic", ".nodeset", "tran", "save")) or "meas tran" in line:
            assert line.strip() in deck, line
    assert "pulse(0 {vdd} {period-10p}" not in deck
    assert "let pulse = 2*index + 1" in deck
    assert "compose table_codes values 0 1 32" in deck
    assert deck.index(decks.slice.DONE) < deck.rindex(".endc")


def test_deck_refuses_a_bench_that_has_changed(tmp_path):
    text = (decks.slice.ROOT / "benches/dqsdelay.sp").read_text()
    for old, new, message in [("let codes = 128", "let codes = 100", "power of two"),
                              ("\nVc0 ", "\nVcount0 ", "code counter"),
                              ("meas tran two ", "meas tran second ", "measures")]:
        path = tmp_path / "bench.sp"
        path.write_text(text.replace(old, new))
        with pytest.raises(ValueError, match=message):
            decks.table_deck(tmp_path / "header.sp", tmp_path / "cells.sp", str(path), [0, 1])


# Reading the check run

def check_text(codes, delay, pulses=1, edges=None):
    lines = ["Note: some ngspice note"]
    for code in codes:
        rise = delay(code)
        lines.append(f"table: code {code} delay {rise:g} ps rising, {rise + 0.6:g} ps falling")
    lines.append(f"table: falling edges {pulses * len(codes) if edges is None else edges}")
    return "\n".join(lines) + "\n"


def test_delays_read_as_the_mean_of_both_edges():
    codes = [0, 1, 32]
    delays = params.table_delays(check_text(codes, lambda code: 300 + 1.3 * code, pulses=2), codes, 2)
    assert delays == pytest.approx({0: 300.3, 1: 301.6, 32: 341.9})


def test_delays_refuse_missing_failed_garbled_and_extra_lines():
    codes = [0, 1, 32]
    text = check_text(codes, lambda code: 300 + code)
    with pytest.raises(ParameterError, match="no delay at code 1"):
        params.table_delays(text.replace("table: code 1 delay", "table: code 9 delay"), codes, 1)
    with pytest.raises(ParameterError, match="code 32 failed"):
        params.table_delays(text.replace("table: code 32 delay 332 ps rising, 332.6 ps falling",
                                         "table: code 32 failed"), codes, 1)
    with pytest.raises(ParameterError, match="cannot read"):
        params.table_delays(text.replace("delay 301 ps", "delay 3o1 ps"), codes, 1)
    with pytest.raises(ParameterError, match="transient stopped at 5e-09 s"):
        params.table_delays(text + "table: transient stopped at 5e-09 s\n", codes, 1)
    with pytest.raises(ParameterError, match="twice"):
        params.table_delays(text + "table: code 1 delay 301 ps rising, 301.6 ps falling\n", codes, 1)
    with pytest.raises(ParameterError, match="outside the run"):
        params.table_delays(text, [0, 1], 1)
    with pytest.raises(ParameterError, match="no delay"):
        params.table_delays(text.replace("delay 301 ps", "delay -1e+12 ps"), codes, 1)
    with pytest.raises(ParameterError, match="fell 4 times for 3"):
        params.table_delays(check_text(codes, lambda code: 300 + code, edges=4), codes, 1)
    with pytest.raises(ParameterError, match="unknown number"):
        params.table_delays(text.replace("table: falling edges 3\n", ""), codes, 1)


def test_error_is_found_at_the_carry_that_is_off_with_its_sign():
    table = params.structural_table(np.array([1.38, 2.73, 5.44, 10.85, 21.66]), 43.27, 7, (1, 2))
    codes = decks.TABLE_CODES["dqs_delay_table"]
    # The run sits 316 ps above the table and is 0.8 ps slower at code 64 alone
    delays = {code: 316.0 + table[code] + (0.8 if code == 64 else 0.0) for code in codes}
    assert params.table_error(table, delays) == (64, pytest.approx(-0.8, abs=1e-9))
    delays[31] -= 1.9
    assert params.table_error(table, delays) == (31, pytest.approx(1.9, abs=1e-9))
    same = {code: 250.0 + table[code] for code in codes}
    assert params.table_error(table, same)[1] == pytest.approx(0, abs=1e-9)


def test_error_picks_the_larger_difference_in_either_order_of_codes():
    table = params.structural_table(np.array([1.38, 2.73, 5.44, 10.85, 21.66]), 43.27, 7, (1, 2))
    codes = decks.TABLE_CODES["dqs_delay_table"]
    low_larger = {code: 100.0 + table[code] + {8: 0.9, 96: -0.4}.get(code, 0.0) for code in codes}
    high_larger = {code: 100.0 + table[code] + {8: 0.4, 96: -0.9}.get(code, 0.0) for code in codes}
    assert params.table_error(table, low_larger) == (8, pytest.approx(-0.9, abs=1e-9))
    assert params.table_error(table, high_larger) == (96, pytest.approx(0.9, abs=1e-9))


def test_largest_error_over_both_tables_in_either_order():
    assert params.largest_error({"dqs_delay_table": (120, -0.94, 20), "deskew_table": (60, 0.57, 16)}) == 0.94
    assert params.largest_error({"dqs_delay_table": (47, 0.34, 20), "deskew_table": (56, -0.65, 16)}) == 0.65
    with pytest.raises(ParameterError):
        params.largest_error({})


def test_error_needs_code_zero_and_codes_in_the_table():
    table = np.arange(64.0)
    with pytest.raises(ParameterError, match="code 0"):
        params.table_error(table, {1: 1.0, 2: 2.0})
    with pytest.raises(ParameterError, match="do not fit"):
        params.table_error(table, {0: 0.0, 64: 64.0})


def test_check_tables_of_known_runs():
    table = params.structural_table(np.array([1, 2, 4, 8, 16.0]), 32.0, 6, (1,))
    codes = {"deskew_table": decks.TABLE_CODES["deskew_table"]}
    text = check_text(codes["deskew_table"], lambda code: 150 + code + 0.3 * (code == 48), pulses=2)
    result = params.check_tables({"deskew_table_check": text}, {"deskew_table": table}, codes)
    assert result["deskew_table"] == (48, pytest.approx(-0.3, abs=1e-6), len(codes["deskew_table"]))
    with pytest.raises(ParameterError, match="deskew_table: .*twice"):
        params.check_tables({"deskew_table_check": text + text}, {"deskew_table": table}, codes)


# Tables of another corner

def fake_kit(tmp_path, monkeypatch, processes=("FF",)):
    root = tmp_path / "pdk"
    (root / "asap7" / "models" / "ngspice").mkdir(parents=True)
    for process in processes:
        (root / "asap7" / "models" / "ngspice" / f"7nm_{process}.pm").write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_header_of_the_fast_corner_as_signoff_writes_it(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch)
    path = tmp_path / "header.spice"
    assert params.corner_header("ff", path, 1) == 0.735
    assert path.read_text() == FF_HEADER.format(root=root)


def test_header_fails_for_an_unknown_corner_or_a_missing_model(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(ParameterError, match="nocorner"):
        params.corner_header("nocorner", tmp_path / "header.spice", 1)
    with pytest.raises(ParameterError, match="7nm_SS.pm"):
        params.corner_header("ss", tmp_path / "header.spice", 1)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ParameterError, match="PDK_ROOT"):
        params.corner_header("ff", tmp_path / "header.spice", 1)
    assert not (tmp_path / "header.spice").exists()


def test_seed_from_the_header_of_the_run(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(FF_HEADER.format(root="/kit").replace("seed=1", "seed=7"))
    assert params.header_seed(path) == 7
    path.write_text(FF_HEADER.format(root="/kit").replace(".option seed=1 \n", ""))
    with pytest.raises(ParameterError, match="0 seed lines"):
        params.header_seed(path)
    with pytest.raises(FileNotFoundError):
        params.header_seed(tmp_path / "none.spice")


def test_corner_tables_fail_with_a_failed_run(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)

    def stopped(deck, folder, name):
        raise RuntimeError("ngspice run cells failed (timestep too small)")

    monkeypatch.setattr(params, "run_deck", stopped)
    with pytest.raises(params.RunError, match="cells run failed"):
        params.corner_tables("ff", tmp_path / "cells.spice", tmp_path / "ff_tables", 1)


def test_copy_replaces_both_tables_and_keeps_the_rest(tmp_path):
    source = tmp_path / "model_params.txt"
    source.write_text(params.format_params(complete_set(), "Model parameters at corner tt"))
    line, deskew = np.linspace(0, 160, 128), np.linspace(0, 80, 64)
    target = params.replace_tables(source, tmp_path / "model_params_ff_tables.txt", line, deskew, "ff tables")
    before, after = params.parse_params(source.read_text()), params.parse_params(target.read_text())
    assert np.allclose(after["dqs_delay_table"], line, rtol=1e-8) and np.allclose(after["deskew_table"], deskew, rtol=1e-8)
    assert not np.allclose(after["dqs_delay_table"], before["dqs_delay_table"])
    old_lines = source.read_text().splitlines()
    new_lines = target.read_text().splitlines()
    assert new_lines[:2] == ["# Model parameters at corner tt", "# ff tables"]
    kept = [text for text in old_lines if not text.startswith(("#", "dqs_delay_table ", "deskew_table "))]
    assert kept == [text for text in new_lines if not text.startswith(("#", "dqs_delay_table ", "deskew_table "))]
    for name in before:
        if name not in ("dqs_delay_table", "deskew_table"):
            assert np.array_equal(np.atleast_1d(after[name]), np.atleast_1d(before[name])), name
    with pytest.raises(ParameterError, match="deskew_table"):
        params.replace_tables(source, tmp_path / "short.txt", line, deskew[:63], "x")
