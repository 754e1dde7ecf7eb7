# Operating-point log check tests

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import oplog  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "oplog"


# Counts on the logs of the case run

def test_counts_every_kind_of_note_in_a_known_log():
    counts = dict(oplog.scan(CASES))[Path("spec/rxtrim/ss/run.log")]
    assert counts == {"gmin": 2, "true_gmin": 1, "source": 1, "singular": 2}


def test_clean_logs_show_no_note():
    results = dict(oplog.scan(CASES))
    assert not any(results[Path("spec/latch/tt/run.log")].values())
    assert not any(results[Path("spec/lane/ff/reads/read_2.log")].values())


def test_command_bench_logs_below_the_run_folder_are_read():
    results = dict(oplog.scan(CASES))
    assert results[Path("spec/lane/ff/reads/read_1.log")] == {"gmin": 1, "true_gmin": 0, "source": 0, "singular": 1}
    assert len(results) == 5


def test_main_lists_each_flagged_log_and_fails(capsys):
    assert oplog.main([str(CASES)]) == 1
    lines = capsys.readouterr().out.splitlines()
    flagged = [line for line in lines if ".log:" in line]
    assert [line.split(":")[1].strip() for line in flagged] == ["spec/lane/ff/reads/read_1.log", "spec/rxtrim/ss/run.log"]
    assert lines[-2] == "oplog: 5 logs read, 2 with stepping or singular-matrix notes"
    assert lines[-1] == "oplog: 2 logs with gmin or source stepping"


def test_singular_warnings_alone_are_told_apart(tmp_path, capsys):
    shutil.copytree(CASES / "spec" / "latch", tmp_path / "spec" / "latch")
    folder = tmp_path / "spec" / "tap1" / "ff"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Warning: singular matrix:  check node n.x1.a#t\nNo. of Data Rows : 12\n")
    assert oplog.main([str(tmp_path)]) == 3
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n")
    assert oplog.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "oplog: 1 logs with gmin or source stepping"


def test_a_clean_run_passes(tmp_path):
    shutil.copytree(CASES / "spec" / "latch", tmp_path / "spec" / "latch")
    assert oplog.main([str(tmp_path)]) == 0


# Missing and garbled input

def test_missing_folder_fails(tmp_path):
    assert oplog.main([str(tmp_path / "absent")]) == 2


def test_folder_without_logs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert oplog.main([str(tmp_path)]) == 2


def test_empty_log_fails(tmp_path):
    shutil.copytree(CASES / "spec" / "latch", tmp_path / "spec" / "latch")
    (tmp_path / "spec" / "latch" / "ss").mkdir()
    (tmp_path / "spec" / "latch" / "ss" / "run.log").write_text("")
    assert oplog.main([str(tmp_path)]) == 2


def test_log_that_is_not_text_fails(tmp_path):
    (tmp_path / "run.log").write_bytes(b"Note: Starting \xff\xfe dynamic gmin stepping\n")
    with pytest.raises(ValueError):
        oplog.scan(tmp_path)
    assert oplog.main([str(tmp_path)]) == 2
