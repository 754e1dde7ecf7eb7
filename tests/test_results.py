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


# Rows that sign-off did not measure because a corner gave no value

OFFSET = {"name": "offset_residual", "figure": "offset.residual_mv", "max": 4, "unit": "mV",
          "about": "slicer residual offset"}
NOT_MEASURED = {"slicer residual offset": ["not measured"]}


def run_folder(tmp_path, logs):
    for corner, text in logs.items():
        (tmp_path / "offset" / corner).mkdir(parents=True)
        (tmp_path / "offset" / corner / "command.log").write_text(text)
    return tmp_path


def test_logged_figures_show_a_row_missed_where_a_corner_stopped(tmp_path):
    folder = run_folder(tmp_path, {"tt": "offset: corner tt\nresidual_mv = 8.000\nresidual_even_mv = 3.1\n",
                                   "ss": "residual_mv = 19.600\n", "ff": "offset: trim out of range\n"})
    assert results.logged_figures(folder, OFFSET) == {"tt": 8.0, "ss": 19.6}
    line = results.table([OFFSET], {}, NOT_MEASURED, folder).splitlines()[2]
    assert line == "| offset_residual | ≤ 4 mV | 8 | 19.6 |  | missed on the schematic at tt and ss; the ff run gave no figure |"
    # Without the run's folder the row stays as sign-off wrote it
    assert results.table([OFFSET], {}, NOT_MEASURED).splitlines()[2].endswith("|  |  |  | not measured |")


def test_only_corners_outside_the_limit_are_missed(tmp_path):
    folder = run_folder(tmp_path, {"tt": "residual_mv = 3.9\n", "ss": "residual_mv = 4.1\n", "ff": ""})
    assert results.partial_status(OFFSET, results.logged_figures(folder, OFFSET)) == \
        "missed on the schematic at ss; the ff run gave no figure"
    assert results.partial_status(OFFSET, {"tt": 4.1, "ss": 3.9}) == \
        "missed on the schematic at tt; the ff run gave no figure"
    low = {"name": "range", "figure": "offset.range_mv", "min": 130, "about": "range"}
    assert results.partial_status(low, {"tt": 129.0, "ff": 131.0}) == \
        "missed on the schematic at tt; the ss run gave no figure"
    assert results.partial_status(low, {"tt": 131.0, "ff": 129.0}) == \
        "missed on the schematic at ff; the ss run gave no figure"
    assert results.partial_status(OFFSET, {"tt": 3.0}) == \
        "not measured: the ss and ff runs gave no figure; met on the schematic at tt"


def test_a_row_whose_bench_did_not_run_stays_not_measured(tmp_path):
    assert results.logged_figures(tmp_path, OFFSET) == {}
    folder = run_folder(tmp_path, {"tt": "cases = 12\n"})
    assert results.table([OFFSET], {}, NOT_MEASURED, folder).splitlines()[2].endswith("| not measured |")
    assert results.logged_figures(folder, {"name": "x", "about": "x"}) == {}


def test_garbled_or_doubled_logged_figures_fail(tmp_path):
    folder = run_folder(tmp_path, {"tt": "residual_mv = nan mV\n", "ss": "residual_mv = 1\nresidual_mv = 9\n"})
    with pytest.raises(ValueError, match="not a number"):
        results.logged_figures(folder, OFFSET)
    for garbled in ("residual_mv =\n", "residual_mv = nan\n"):
        (folder / "offset/tt/command.log").write_text(garbled)
        with pytest.raises(ValueError, match="not a number"):
            results.logged_figures(folder, OFFSET)
    (folder / "offset/tt/command.log").write_text("residual_mv = 2\n")
    with pytest.raises(ValueError, match="2 times"):
        results.logged_figures(folder, OFFSET)


def test_every_run_printing_a_figure_sign_off_did_not_take_fails():
    with pytest.raises(ValueError, match="every run printed one"):
        results.partial_status(OFFSET, {"tt": 8.0, "ss": 9.0, "ff": 10.0})
