# Results table tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROWS = [{"name": "eye_dfe", "min": 60, "unit": "mV",
         "about": "eye height after the equaliser, differential at the summer output at the sampling instant; transistors"},
        {"name": "prbs7_errors", "max": 0, "unit": "bits",
         "about": "PRBS7 bit errors at 8 Gb/s, whole transistor lane, every corner"},
        {"name": "energy", "max": 0.8, "unit": "pJ/bit", "about": "not in the table"}]


def test_table_puts_each_figure_under_its_corner():
    text = results.table(ROWS, results.read_values(CASES / "results_values.csv"),
                         results.read_status(CASES / "results_table.md"))
    lines = text.splitlines()
    assert lines[2] == "| eye_dfe | ≥ 60 mV |  | 71.25 |  | met on the schematic |"
    assert lines[3] == "| prbs7_errors | ≤ 0 bits | 0 | 2 |  | missed on the schematic |"
    assert lines[4] == "| energy | ≤ 0.8 pJ/bit | 0.3015 |  |  | not run |"


def test_locked_rows_come_before_own_rows():
    names = [row["name"] for row in results.rows_of(results.ROOT / "signoff/readpath.toml")]
    assert names.index("prbs7_errors_tt") < names.index("nibble_setup")


def test_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("name,value\nx,1\n")
    with pytest.raises(ValueError):
        results.read_values(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        results.read_values(empty)
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(ValueError):
        results.read_status(table)
    with pytest.raises(FileNotFoundError):
        results.read_values(tmp_path / "missing.csv")


def test_rst_table_leaves_empty_cells_empty():
    text = results.rst_table(ROWS[:1], results.read_values(CASES / "results_values.csv"),
                             results.read_status(CASES / "results_table.md"))
    assert text.splitlines()[-6:] == ["   * - eye_dfe", "     - ≥ 60 mV", "     -", "     - 71.25", "     -",
                                      "     - met on the schematic"]


def test_markers_must_stand_once(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- results begin -->\nold\n<!-- results end -->\ntail\n")
    results.replace_between(page, results.MARKDOWN_MARKERS, "new")
    assert page.read_text() == "head\n<!-- results begin -->\n\nnew\n\n<!-- results end -->\ntail\n"
    page.write_text("no markers\n")
    with pytest.raises(SystemExit):
        results.replace_between(page, results.MARKDOWN_MARKERS, "new")


def test_rows_that_share_a_description_keep_their_own_status(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                     "| bits compared | at least 127 | 128 | bits | tt | 128 | 128 | met on the schematic |\n"
                     "| bits compared | at least 127 | 100 | bits | ss | 100 | 128 | missed on the schematic |\n")
    rows = [{"name": "bits_tt", "min": 127, "about": "bits compared"}, {"name": "bits", "min": 127, "about": "bits compared"}]
    lines = results.table(rows, {"bits_tt": {"tt": 128.0}, "bits": {"tt": 128.0, "ss": 100.0}},
                          results.read_status(table)).splitlines()
    assert lines[2].endswith("| met on the schematic |")
    assert lines[3].endswith("| missed on the schematic |")


# Rows of the model benches

def test_model_bench_rows_name_the_model():
    logic = {"name": "logic_failures", "figure": "logic.failures"}
    lane = {"name": "prbs7_errors", "figure": "lane.prbs_errors"}
    assert results.source_of(logic, "met on the schematic") == "met on the RTL and model"
    assert results.source_of({"figure": "lms.failures"}, "met") == "met on the RTL and model"
    assert results.source_of(logic, "missed on the schematic") == "missed on the RTL and model"
    assert results.source_of(logic, "not measured") == "not measured"
    assert results.source_of(lane, "met on the schematic") == "met on the schematic"
    assert results.source_of({}, "met on the schematic") == "met on the schematic"
