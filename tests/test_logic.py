# Logic bench result reading

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import lms  # noqa: E402


def case_text(case, verdicts, lanes=8, flagged=0, end=True):
    lines = ["training lane 0 step gate", "trace train 0 lms 12 3 1 0 0 9 8 40"]
    lines += [f"check {case} item_{index} {verdict} detail {index}" for index, verdict in enumerate(verdicts)]
    if end:
        lines.append(f"end {case} lanes={lanes} flagged={flagged}")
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


def test_end_line_with_an_unreadable_flag_fails():
    text = case_text("unreachable", ["pass"]).replace("flagged=0", "flagged=2")
    with pytest.raises(ValueError, match="unreadable"):
        logic.parse_case("unreachable", text)


def test_second_end_line_fails():
    text = case_text("train", ["pass"]) + "end train lanes=8 flagged=0\n"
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

def results(train_lanes=8, flags=None, verdicts=("pass",)):
    flags = flags or {}
    parsed = {}
    for case in logic.CASES:
        text = case_text(case, list(verdicts), lanes=train_lanes if case == "train" else 0, flagged=flags.get(case, 0))
        parsed[case] = logic.parse_case(case, text)
    return parsed


def test_figures_take_lanes_from_training_and_each_flag_from_its_case():
    figures = logic.combine(results(train_lanes=6, flags={"unreachable": 1}, verdicts=("pass", "fail")))
    assert figures == {"checks": 2 * len(logic.CASES), "failures": len(logic.CASES), "lanes": 6,
                       "unreachable_flagged": 1, "late_burst_flagged": 0}
    figures = logic.combine(results(flags={"late_burst": 1, "train": 1}))
    assert figures["unreachable_flagged"] == 0 and figures["late_burst_flagged"] == 1
    assert set(figures) == set(logic.RESULT_FIELDS)


@pytest.mark.parametrize("case", ["unreachable", "late_burst"])
def test_figures_without_a_case_fail(case):
    parsed = results()
    del parsed[case]
    with pytest.raises(ValueError, match=case):
        logic.combine(parsed)


# Planted missing read

FAULT = ROOT / "tests" / "faults" / "dram_no_words.patch"
TYPICAL_PARAMETERS = ROOT / "tests" / "cases" / "model_params_tt.txt"
HOST_READ_CHECKS = {f"lane{lane}_prbs7" for lane in range(logic.LANES)} | {"preamble0_plus_single",
                                                                            "preamble0_plus_back_to_back"}
TRAINING_CHECKS = {"ended", "done", "alignment_after_lms"}


def test_host_reads_that_deliver_no_word_fail_the_logic_bench(tmp_path):
    """The train case of the logic bench fails its host reads when the bench DRAM answers none of them.

    The planted fault is applied to a copy, which is built as the bench builds it and run on the committed typical
    parameters instead of block runs. The same case is not run without the fault here, because that would double a
    cost of about four CPU minutes; the logic bench of sign-off runs it unpatched and must pass.
    """
    copy = tmp_path / "project"
    for folder in ("rtl", "model", "benches/logic"):
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copy(ROOT / "benches" / "logic.py", copy / "benches" / "logic.py")
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch is not on PATH")
    print(f"planted fault: applying {FAULT.name} to a copy in {copy}", flush=True)
    applied = subprocess.run([tool, "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(FAULT)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # Load the copy's bench, whose sources are the patched ones
    spec = importlib.util.spec_from_file_location("logic_with_fault", copy / "benches" / "logic.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    assert patched.ROOT == copy.resolve()
    run = tmp_path / "run"
    run.mkdir()
    binary = patched.build(run)
    result = patched.run_case(binary, run, "train", {"typical": TYPICAL_PARAMETERS})

    failed = {name for name, passed, _ in result["checks"] if not passed}
    print(f"planted fault: {len(failed)} of {len(result['checks'])} checks failed", flush=True)
    assert HOST_READ_CHECKS <= failed, f"host reads that passed: {sorted(HOST_READ_CHECKS - failed)}"
    assert not TRAINING_CHECKS & failed, f"the fault also upset training: {sorted(TRAINING_CHECKS & failed)}"


# Training trace

TRACE_TEXT = """trace train 0 10 gate 0 0 0 0 0 0 0 0 0 0
trace train 1 12 trim 0 0 0 0 5 -3 0 0 0 0
trace train 0 40 lms 3 -1 0 2 9 8 -40 64 0 0
trace train 0 52 fine 3 -1 0 2 9 8 -40 17 5 -12
trace unreachable 0 41 lms 31 0 0 0 0 0 0 0 0 0
"""


def test_trace_keeps_one_lane_of_one_case_in_order():
    points = logic.parse_trace(TRACE_TEXT, "train", 0)
    assert [(cycle, step) for cycle, step, _ in points] == [(10, "gate"), (40, "lms"), (52, "fine")]
    assert points[1][2]["tap2"] == -1 and points[1][2]["error_threshold"] == -40
    assert points[1][2]["trim_even"] == 9 and points[1][2]["trim_odd"] == 8
    assert points[2][2]["dqs_delay"] == 17 and points[2][2]["deskew"] == 5 and points[2][2]["dqs_trim"] == -12
    assert logic.parse_trace(TRACE_TEXT, "train", 1)[0][2]["trim_odd"] == -3


@pytest.mark.parametrize("text", ["trace train 0 10 gate 0 0 0\n", "trace train 0 10 gate 0 0 0 0 0 0 0\n",
                                  "trace train 0 x gate 0 0 0 0 0 0 0 0 0 0\n",
                                  "trace train 0 40 lms 0 0 0 0 0 0 0 0 0 0\ntrace train 0 39 lms 0 0 0 0 0 0 0 0 0 0\n",
                                  "trace train 2 10 gate 0 0 0 0 0 0 0 0 0 0\n"])
def test_bad_or_missing_trace_fails(text):
    with pytest.raises(ValueError):
        logic.parse_trace(text, "train", 0)


# One-lane LMS bench

EXPECTED = [5.0, -7.5, 4.0, 2.5, 27.0]


def lms_text(channel="measured", final=(5, -7, 4, 3, 26), late=None, verify=((25, 0, 0),) * 4, end=True):
    """A converging trace: steps of 4 from zero, then a dither of one code about the final codes."""
    lines = ["tb_lms_loop: start", f"expect {channel} " + " ".join(f"{value:.3f}" for value in EXPECTED)]
    for read in range(lms.LMS_READS + 1):
        if read == 0:
            codes = [0] * 5
        elif read < 8:
            codes = [round(code * read / 8) for code in final]
        else:
            codes = [code + (read % 2 if index < 4 else 0) for index, code in enumerate(final)]
        if late is not None and read == late[0]:
            codes = list(late[1])
        lines.append(f"codes {channel} {read} {lms.LMS_WORDS * read} " + " ".join(str(code) for code in codes))
    for read, (judged, errors, lost) in enumerate(verify):
        lines.append(f"verify {channel} {read} judged={judged} errors={errors} lost_lock={lost}")
    if end:
        lines.append(f"end {channel}")
    return "\n".join(lines) + "\n"


def lms_checks(text, channel="measured"):
    return {name: (passed, detail) for name, passed, detail in lms.judge(channel, lms.parse(text, channel))}


def test_lms_reads_trace_and_expectation():
    run = lms.parse(lms_text(), "measured")
    assert run["expected"] == EXPECTED
    assert len(run["trace"]) == lms.LMS_READS + 1
    assert run["trace"][0][2] == [0] * 5 and run["trace"][-1][1] == lms.LMS_READS * lms.LMS_WORDS
    assert run["verify"] == [(25, 0, False)] * 4


def test_lms_converged_trace_passes_every_check():
    checks = lms_checks(lms_text())
    assert all(passed for passed, _ in checks.values()), checks
    assert "measured_tap2_sign" in checks and "measured_settled" in checks


def test_lms_wrong_sign_fails_value_and_sign():
    checks = lms_checks(lms_text(final=(5, 7, 4, 3, 26)))
    assert not checks["measured_tap2_value"][0] and not checks["measured_tap2_sign"][0]
    assert checks["measured_tap1_value"][0]


def test_lms_factor_of_two_fails():
    checks = lms_checks(lms_text(final=(10, -7, 4, 3, 26)))
    assert not checks["measured_tap1_value"][0]
    checks = lms_checks(lms_text(final=(5, -7, 4, 3, 13)))
    assert not checks["measured_threshold_value"][0]


def test_lms_sign_needs_a_clear_expectation():
    """Tap four is expected at 2.5 codes, so a zero there fails its sign; a tap expected near zero has none."""
    checks = lms_checks(lms_text(final=(5, -7, 4, 0, 26)))
    assert not checks["measured_tap4_sign"][0]


def test_lms_saturated_tap_fails():
    checks = lms_checks(lms_text(final=(31, -7, 4, 3, 26)))
    assert not checks["measured_inside_range"][0]
    checks = lms_checks(lms_text(final=(5, -7, 4, 3, -127)))
    assert not checks["measured_inside_range"][0]


@pytest.mark.parametrize("late_read, settles", [(40, True), (80, False)])
def test_lms_settling_takes_the_last_excursion(late_read, settles):
    """An excursion of 3 codes before the limit leaves the trace settled, one after it does not."""
    checks = lms_checks(lms_text(late=(late_read, (5, -4, 4, 3, 26))))
    assert checks["measured_settled"][0] is settles
    assert checks["measured_settled"][1] == f"settled after {lms.LMS_WORDS * (late_read + 1)} words"


def test_lms_settled_word_count_is_exact():
    assert lms.settled_at([(0, 0, [0] * 5), (1, 32, [9, 0, 0, 0, 0]), (2, 64, [5, 0, 0, 0, 0]),
                           (3, 96, [6, 0, 0, 0, 0])]) == 64
    assert lms.settled_at([(0, 0, [0] * 5), (1, 32, [5, 0, 0, 0, 0]), (2, 64, [9, 0, 0, 0, 0]),
                           (3, 96, [6, 0, 0, 0, 0])]) == 96


@pytest.mark.parametrize("verify", [((25, 1, 0),) * 4, ((25, 0, 1),) * 4, ((3, 0, 0),) * 4])
def test_lms_bad_verify_read_fails(verify):
    checks = lms_checks(lms_text(verify=verify))
    assert not checks["measured_verify0"][0]


def test_lms_figures_count_checks_and_failures():
    runs = {"measured": lms.parse(lms_text(), "measured"),
            "reflected": lms.parse(lms_text("reflected", final=(5, 7, 4, 3, 26)), "reflected")}
    checks, figures = lms.figures(runs)
    assert figures == {"checks": len(checks), "failures": 2}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("end measured\n", ""),
    lambda text: text.replace("codes measured 5 160", "codes measured 5 x"),
    lambda text: text.replace("codes measured 7 224 ", "codes measured 8 224 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("codes measured 96 ")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("expect ")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("verify measured 3 ")),
    lambda text: text.replace("verify measured 1 judged=25", "verify reflected 1 judged=25"),
    lambda text: text + "codes measured 97 3104 0 0 0 0 0\n",
])
def test_lms_garbled_or_missing_output_fails(change):
    with pytest.raises(ValueError):
        lms.parse(change(lms_text()), "measured")


def test_lms_empty_output_fails():
    with pytest.raises(ValueError):
        lms.parse("", "measured")
