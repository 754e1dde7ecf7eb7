# CPU accounting tests

import json
import os

import pytest

from readpath import cputime


def stat_line(pid, name, utime, stime, start):
    # Fields after the command: state, ppid ... utime (14th), stime (15th) ... starttime (22nd)
    fields = ["S", "1", str(pid), str(pid), "0", "-1", "0", "0", "0", "0", "0", str(utime), str(stime), "7", "9",
              "20", "0", "1", "0", str(start), "0", "0"]
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


def fake_process(proc, pid, cwd, utime, stime, start, name="ngspice"):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "stat").write_text(stat_line(pid, name, utime, stime, start))
    os.symlink(cwd, folder / "cwd")


# Reading one stat line

def test_stat_adds_user_and_system_ticks():
    assert cputime.parse_stat(stat_line(12, "ngspice", 300, 45, 999)) == (345, 999)


def test_stat_command_with_spaces_and_brackets():
    assert cputime.parse_stat(stat_line(12, "a (b) c", 10, 20, 5)) == (30, 5)


def test_stat_garbled_fails():
    with pytest.raises(ValueError):
        cputime.parse_stat("12 ngspice S 1 2")
    with pytest.raises(ValueError):
        cputime.parse_stat("12 (ngspice) S 1 2 3")


# Keys from working folders

def test_run_key_bench_and_corner(tmp_path):
    root = tmp_path / "run"
    assert cputime.run_key(root / "spec" / "lane" / "ss" / "read0", root) == "lane/ss"
    assert cputime.run_key(root / "spec" / "tap1" / "tt", root) == "tap1/tt"
    assert cputime.run_key(tmp_path / "elsewhere", root) is None


# Sampling a fake process table

def test_sample_keeps_the_latest_reading_and_sums_by_corner(tmp_path):
    root = tmp_path / "run"
    for corner in ("tt", "ss"):
        (root / "spec" / "lane" / corner).mkdir(parents=True)
    (root / "spec" / "tap1" / "tt").mkdir(parents=True)
    proc = tmp_path / "proc"
    fake_process(proc, 10, root / "spec" / "lane" / "tt", 100, 20, 1)
    fake_process(proc, 11, root / "spec" / "lane" / "ss", 300, 0, 1)
    fake_process(proc, 12, root / "spec" / "tap1" / "tt", 50, 50, 1)
    fake_process(proc, 13, tmp_path, 5000, 0, 1)
    table = {}
    cputime.sample(proc, root, table, 100, now=1000.0)

    # The same process read later with more time replaces its reading
    (proc / "10" / "stat").write_text(stat_line(10, "ngspice", 200, 40, 1))
    cputime.sample(proc, root, table, 100, now=1090.0)
    sums = cputime.totals(table)
    assert sums == {"lane/tt": 2.4, "lane/ss": 3.0, "tap1/tt": 1.0}
    assert cputime.bench_totals(sums) == {"lane": 5.4, "tap1": 1.0}
    assert cputime.wall_times(table) == {"lane/tt": 90.0, "lane/ss": 90.0, "tap1/tt": 90.0}


def test_wall_time_spans_every_process_of_a_corner():
    for table in ({"1:1": ["lane/tt", 5.0, 100.0, 160.0], "2:1": ["lane/tt", 5.0, 130.0, 400.0]},
                  {"2:1": ["lane/tt", 5.0, 130.0, 400.0], "1:1": ["lane/tt", 5.0, 100.0, 160.0]}):
        assert cputime.wall_times(table) == {"lane/tt": 300.0}
    with pytest.raises(ValueError):
        cputime.wall_times({"1:1": ["lane/tt", 5.0, 200.0, 100.0]})


def test_report_orders_benches_by_time_both_ways():
    for sums in ({"a/tt": 60.0, "b/tt": 600.0}, {"b/tt": 600.0, "a/tt": 60.0}):
        lines = cputime.report_lines(sums, {"a/tt": 120.0, "b/tt": 300.0})
        assert lines[0].startswith("b ") and "10.0 CPU min" in lines[0] and "5.0 min of wall time" in lines[0]
        assert lines[1].startswith("a ") and "1.0 CPU min" in lines[1]
        assert lines[-1].split()[-3] == "11.0"


def test_report_of_an_empty_table_fails(tmp_path):
    table = tmp_path / "table.json"
    table.write_text(json.dumps({}))
    with pytest.raises(SystemExit):
        cputime.main(["report", str(table)])


def test_report_of_a_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cputime.main(["report", str(tmp_path / "none.json")])


def test_negative_time_fails():
    with pytest.raises(ValueError):
        cputime.totals({"1:1": ["lane/tt", -1.0, 0.0, 1.0]})


# README run-time table

def config_file(tmp_path):
    path = tmp_path / "bench.toml"
    path.write_text('[[bench]]\nname = "lane"\ncommand = "x"\nminutes = 70\n\n'
                    '[[bench]]\nname = "tap1"\ndeck = "benches/tap1.sp"\n')
    return path


def test_limits_read_from_the_configuration(tmp_path):
    assert cputime.bench_limits(config_file(tmp_path)) == {"lane": 70, "tap1": 30}
    empty = tmp_path / "empty.toml"
    empty.write_text('name = "x"\n')
    with pytest.raises(ValueError):
        cputime.bench_limits(empty)


def test_runtime_table_rows_by_corner_and_order():
    table = {"1:1": ["tap1/tt", 120.0, 0.0, 60.0], "2:1": ["lane/ss", 600.0, 0.0, 300.0],
             "3:1": ["lane/tt", 300.0, 10.0, 130.0], "4:1": ["faults/tap_sign_copy", 30.0, 0.0, 20.0]}
    lines = cputime.runtime_table(table, {"lane": 70, "tap1": 30}).splitlines()
    assert lines[2] == "| lane | 5.0 | 10.0 |  | 15.0 | 5.0 | 70 | 45 |"
    assert lines[3] == "| tap1 | 2.0 |  |  | 2.0 | 1.0 | 30 | 50 with every block deck |"
    assert lines[4] == "| every bench | | | | 17.0 | | | |"
    assert lines[5] == "| other work (faults/tap_sign_copy) | | | | 0.5 | | | |"


def test_runtime_table_without_benches_fails():
    with pytest.raises(ValueError):
        cputime.runtime_table({"1:1": ["faults/x", 1.0, 0.0, 1.0]}, {"lane": 70})


def test_readme_markers_replaced_once(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("head\n<!-- run time begin -->\nold\n<!-- run time end -->\ntail\n")
    cputime.replace_between(readme, cputime.RUNTIME_MARKERS, "new")
    assert readme.read_text() == "head\n<!-- run time begin -->\nnew\n<!-- run time end -->\ntail\n"
    readme.write_text("head\nno markers\n")
    with pytest.raises(ValueError):
        cputime.replace_between(readme, cputime.RUNTIME_MARKERS, "new")


def test_runtime_table_longest_corner_in_either_order():
    entries = [("1:1", ["lane/tt", 60.0, 0.0, 120.0]), ("2:1", ["lane/ss", 60.0, 0.0, 300.0])]
    for ordered in (entries, entries[::-1]):
        lines = cputime.runtime_table(dict(ordered), {"lane": 70}).splitlines()
        assert lines[2] == "| lane | 1.0 | 1.0 |  | 2.0 | 5.0 | 70 | 45 |"
