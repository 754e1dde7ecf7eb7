#!/usr/bin/env python3
# Sign-sign LMS around one lane of the model

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TESTBENCH = ROOT / "benches" / "lms" / "tb_lms_loop.sv"
RTL = ["prbs_pkg.sv", "training_pkg.sv", "prbs_checker.sv", "lms.sv", "lane_monitor.sv", "reset_sync.sv", "gearbox.sv"]
# This bench checks the LMS, not the circuit, so it runs on the committed typical parameters of the model's
# own tests and takes no block runs. The eight-lane logic bench makes its own parameters at the typical corner.
PARAMETERS = ROOT / "tests" / "cases" / "model_params_tt.txt"
BUILD_JOBS = 2
BUILD_OPTIONS = ["-MAKEFLAGS", "OPT_FAST=-O1 OPT_GLOBAL=-O1", "--unroll-count", "4", "--x-initial", "fast"]
RUN_LIMIT_S = 300

CHANNELS = ("measured", "reflected")
LMS_READS = 96
LMS_WORDS = 32
VERIFY_READS = 4
TAPS = 4
TAP_LIMIT = 31
THRESHOLD_LIMIT = 127
# A tap may end within 2 codes or 30 % of its expected code, whichever is more, and the threshold within
# 4 codes or 15 %. The summer compresses near the ones level, where the error slicer sits, so the LMS
# ends a little below the linear estimate.
TAP_TOLERANCE = (2.0, 0.30)
THRESHOLD_TOLERANCE = (4.0, 0.15)
# Every code must stay within 2 codes (taps) or 3 (threshold) of its last value from this word on, which
# allows the dither of the last step size of 1
SETTLE_WORDS = 2048
SETTLE_BAND = (2, 2, 2, 2, 3)
SIGN_LEAST = 1.5
VERIFY_LEAST_JUDGED = 20

NUMBER = r"-?\d+(?:\.\d+)?"
EXPECT = re.compile(rf"^expect (?P<channel>\w+) (?P<values>{NUMBER}(?: {NUMBER}){{4}})$")
CODES = re.compile(r"^codes (?P<channel>\w+) (?P<read>\d+) (?P<words>\d+) (?P<codes>-?\d+(?: -?\d+){4})$")
VERIFY = re.compile(r"^verify (?P<channel>\w+) (?P<read>\d+) judged=(?P<judged>\d+) errors=(?P<errors>\d+) "
                    r"lost_lock=(?P<lost>[01])$")
END = re.compile(r"^end (?P<channel>\w+)$")
PATTERNS = {"expect": EXPECT, "codes": CODES, "verify": VERIFY, "end": END}
CODE_NAMES = ("tap1", "tap2", "tap3", "tap4", "threshold")


def report(message):
    print(f"lms: {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SystemExit(f"lms: {name} is not on PATH")
    return path


# Bench output

def parse(text, channel):
    """Expected codes, code trace and verify reads of one channel; anything garbled or missing fails."""
    run = {"expected": None, "trace": [], "verify": []}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        word = line.split(" ", 1)[0]
        if word not in PATTERNS:
            continue
        match = PATTERNS[word].match(line)
        if not match:
            raise ValueError(f"unreadable line: {line}")
        if match["channel"] != channel:
            raise ValueError(f"a line of channel {match['channel']} in the run of {channel}: {line}")
        if ended:
            raise ValueError(f"a line after the end: {line}")
        if word == "expect":
            if run["expected"] is not None:
                raise ValueError("a second line of expected codes")
            run["expected"] = [float(value) for value in match["values"].split()]
        elif word == "codes":
            run["trace"].append((int(match["read"]), int(match["words"]),
                                 [int(value) for value in match["codes"].split()]))
        elif word == "verify":
            run["verify"].append((int(match["judged"]), int(match["errors"]), match["lost"] == "1"))
        else:
            ended = True

    if not ended:
        raise ValueError(f"channel {channel} did not end")
    if run["expected"] is None:
        raise ValueError(f"channel {channel} printed no expected codes")
    reads = [read for read, _, _ in run["trace"]]
    if reads != list(range(LMS_READS + 1)):
        raise ValueError(f"channel {channel} traced {len(reads)} reads, not 0 to {LMS_READS} in order")
    if [words for _, words, _ in run["trace"]] != [LMS_WORDS * read for read in reads]:
        raise ValueError(f"channel {channel} traced word counts that do not follow its reads")
    if len(run["verify"]) != VERIFY_READS:
        raise ValueError(f"channel {channel} made {len(run['verify'])} verify reads, not {VERIFY_READS}")
    return run


# Judgement

def within(value, expected, tolerance):
    codes, fraction = tolerance
    return abs(value - expected) <= max(codes, fraction * abs(expected))


def settled_at(trace):
    """Words after which every code stays within its band of its last value."""
    last = trace[-1][2]
    settled = trace[-1][1]
    for _, words, codes in reversed(trace):
        if any(abs(code - final) > band for code, final, band in zip(codes, last, SETTLE_BAND)):
            break
        settled = words
    return settled


def judge(channel, run):
    """Checks of one channel as (name, passed, detail)."""
    expected = run["expected"]
    first = run["trace"][0][2]
    final = run["trace"][-1][2]
    checks = [(f"{channel}_start_at_zero", all(code == 0 for code in first), f"codes {first} before the first update")]

    for index in range(TAPS):
        name = CODE_NAMES[index]
        checks.append((f"{channel}_{name}_value", within(final[index], expected[index], TAP_TOLERANCE),
                       f"{final[index]} against {expected[index]:.2f}"))
        if abs(expected[index]) >= SIGN_LEAST:
            checks.append((f"{channel}_{name}_sign", final[index] * expected[index] > 0,
                           f"{final[index]} against {expected[index]:.2f}"))
    checks.append((f"{channel}_threshold_value", within(final[TAPS], expected[TAPS], THRESHOLD_TOLERANCE),
                   f"{final[TAPS]} against {expected[TAPS]:.2f}"))

    saturated = [name for name, code in zip(CODE_NAMES, final)
                 if abs(code) >= (THRESHOLD_LIMIT if name == "threshold" else TAP_LIMIT)]
    checks.append((f"{channel}_inside_range", not saturated, f"at a limit: {', '.join(saturated) or 'none'}"))

    settled = settled_at(run["trace"])
    checks.append((f"{channel}_settled", settled <= SETTLE_WORDS, f"settled after {settled} words"))

    for read, (judged, errors, lost) in enumerate(run["verify"]):
        checks.append((f"{channel}_verify{read}", judged >= VERIFY_LEAST_JUDGED and errors == 0 and not lost,
                       f"{judged} words judged, {errors} errors, lock {'lost' if lost else 'kept'}"))
    return checks


def figures(runs):
    checks = [check for channel in CHANNELS for check in judge(channel, runs[channel])]
    return checks, {"checks": len(checks), "failures": sum(1 for _, passed, _ in checks if not passed)}


# Runs

def build(folder):
    report("building the testbench in Verilator")
    # Packages first, so that every module sees them
    models = sorted((ROOT / "model").glob("*.sv"), key=lambda path: (path.name != "model_params.sv", path.name))
    sources = [str(ROOT / "model" / "waivers.vlt")] + [str(ROOT / "rtl" / name) for name in RTL]
    sources += [str(path) for path in models]
    command = [tool("verilator"), "--binary", "--timing", "-j", str(BUILD_JOBS), *BUILD_OPTIONS, "-Wno-fatal",
               "--top-module", "tb_lms_loop", "-Mdir", str(folder / "obj"), *sources, str(TESTBENCH)]
    with (folder / "build.log").open("w") as log:
        run = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    binary = folder / "obj" / "Vtb_lms_loop"
    if run.returncode != 0 or not binary.exists():
        raise SystemExit(f"lms: the Verilator build failed; see {folder / 'build.log'}")
    return binary


def simulate(binary, folder, channel):
    log = folder / f"{channel}.log"
    started = time.time()
    with log.open("w") as output:
        try:
            run = subprocess.run([str(binary), f"+params={PARAMETERS}", f"+channel={channel}", "+pause_idle"],
                                 cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"lms: channel {channel} did not end; see {log}") from None
    if run.returncode != 0:
        raise SystemExit(f"lms: channel {channel} stopped with exit {run.returncode}; see {log}")
    try:
        result = parse(log.read_text(), channel)
    except ValueError as error:
        raise SystemExit(f"lms: {error}; see {log}") from None
    report(f"channel {channel}: {time.time() - started:.0f} s")
    return result


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("lms: SIGNOFF_DIR not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    binary = build(folder)

    # The channels are independent runs of one build
    report(f"channels {', '.join(CHANNELS)} side by side on {PARAMETERS.relative_to(ROOT)}")
    with ThreadPoolExecutor(max_workers=len(CHANNELS)) as pool:
        runs = {channel: pool.submit(simulate, binary, folder, channel) for channel in CHANNELS}
        runs = {channel: run.result() for channel, run in runs.items()}
    checks, results = figures(runs)
    for name, passed, detail in checks:
        report(f"{'pass' if passed else 'FAIL'} {name}: {detail}")
    for name in ("checks", "failures"):
        print(f"{name} = {results[name]}")
    report(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
