# Logic bench result reading

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402


def case_text(case, verdicts, lanes=8, flagged=0, end=True):
    lines = ["training lane 0 step gate", "trace train 0 lms 12 3 1 0 0 9 8 40"]
    lines += [f"check {case} item_{index} {verdict} detail {index}" for index, verdict in enumerate(verdicts)]
    if end:
        lines.append(f"end {case} lanes={lanes} unreachable_flagged={flagged}")
    return "\n".join(lines) + "\n"


# Cases

def test_case_counts_checks_and_failures():
    result = logic.parse_case("train", case_text("train", ["pass", "fail", "pass"], lanes=7))
    assert [passed for _, passed, _ in result["checks"]] == [True, False, True]
    assert result["lanes"] == 7
    assert result["checks"][1][2] == "detail 1"


def test_case_without_end_line_fails():
    with pytest.raises(ValueError, match="end line"):
        logic.parse_case("train", case_text("train", ["pass"], end=False))


def test_case_without_checks_fails():
    with pytest.raises(ValueError, match="no check"):
        logic.parse_case("train", case_text("train", []))


def test_check_of_another_case_fails():
    with pytest.raises(ValueError, match="another|of case"):
        logic.parse_case("train", case_text("preamble", ["pass"]).replace("end preamble", "end train"))


def test_garbled_check_line_fails():
    text = case_text("train", ["pass"]).replace("check train item_0 pass", "check train item_0 maybe")
    with pytest.raises(ValueError, match="unreadable"):
        logic.parse_case("train", text)


def test_second_end_line_fails():
    text = case_text("train", ["pass"]) + "end train lanes=8 unreachable_flagged=0\n"
    with pytest.raises(ValueError, match="unexpected end"):
        logic.parse_case("train", text)


# Reset test

def test_reset_reads_unknown_outputs():
    assert logic.parse_reset("reset starts\nreset unknown_outputs=3 outputs=120\n") == 3
    assert logic.parse_reset("reset unknown_outputs=0 outputs=120\n") == 0


@pytest.mark.parametrize("text", ["", "reset unknown_outputs=x outputs=3\n",
                                  "reset unknown_outputs=0 outputs=0\n",
                                  "reset unknown_outputs=5 outputs=4\n",
                                  "reset unknown_outputs=0 outputs=9\nreset unknown_outputs=0 outputs=9\n"])
def test_reset_without_one_plausible_line_fails(text):
    with pytest.raises(ValueError):
        logic.parse_reset(text)


# Figures

def results(train_lanes=8, flagged=1, verdicts=("pass",)):
    parsed = {}
    for case in logic.CASES:
        text = case_text(case, list(verdicts), lanes=train_lanes if case == "train" else 0,
                         flagged=flagged if case == "unreachable" else 0)
        parsed[case] = logic.parse_case(case, text)
    return parsed


def test_figures_take_lanes_from_training_and_flag_from_unreachable():
    figures = logic.combine(results(train_lanes=6, flagged=1, verdicts=("pass", "fail")))
    assert figures == {"checks": 2 * len(logic.CASES), "failures": len(logic.CASES), "lanes": 6,
                       "unreachable_flagged": 1}


def test_figures_without_a_case_fail():
    parsed = results()
    del parsed["unreachable"]
    with pytest.raises(ValueError, match="unreachable"):
        logic.combine(parsed)


# Training trace

TRACE_TEXT = """trace train 0 10 gate 0 0 0 0 0 0 0
trace train 1 12 trim 0 0 0 0 5 -3 0
trace train 0 40 lms 3 -1 0 2 9 8 -40
trace unreachable 0 41 lms 31 0 0 0 0 0 0
"""


def test_trace_keeps_one_lane_of_one_case_in_order():
    points = logic.parse_trace(TRACE_TEXT, "train", 0)
    assert [(cycle, step) for cycle, step, _ in points] == [(10, "gate"), (40, "lms")]
    assert points[1][2]["tap2"] == -1 and points[1][2]["error_threshold"] == -40
    assert points[1][2]["trim_even"] == 9 and points[1][2]["trim_odd"] == 8
    assert logic.parse_trace(TRACE_TEXT, "train", 1)[0][2]["trim_odd"] == -3


@pytest.mark.parametrize("text", ["trace train 0 10 gate 0 0 0\n", "trace train 0 x gate 0 0 0 0 0 0 0\n",
                                  "trace train 0 40 lms 0 0 0 0 0 0 0\ntrace train 0 39 lms 0 0 0 0 0 0 0\n",
                                  "trace train 2 10 gate 0 0 0 0 0 0 0\n"])
def test_bad_or_missing_trace_fails(text):
    with pytest.raises(ValueError):
        logic.parse_trace(text, "train", 0)
