#!/usr/bin/env python3
# Training logic around the model

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath.params import ParameterError, RunError, corner_tables, header_seed, replace_tables  # noqa: E402

TESTBENCH = ROOT / "benches" / "logic" / "tb_logic.sv"
# The corner whose delay line and deskew span the least
FAST_CORNER = "ff"
RESET_TESTBENCH = ROOT / "tests" / "rtl" / "tb_byte_training_reset.sv"
LANES = 8
BUILD_JOBS = 2
# -O2 runs the model about a quarter faster than -O1, since its sample loops sit in small class methods that -O2
# inlines and keeps in registers. Loops of more than four passes stay loops, which shrinks the lane monitors' code
# by a third and the build with it. Variables start at zero either way.
BUILD_OPTIONS = ["-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2", "--unroll-count", "4", "--x-initial", "fast"]
# Each case has its own limit in clk cycles inside the testbench; this only stops a simulator that hangs.
CASE_LIMIT_S = 1800
PHASES = 8
# Each case: the testbench's case, its arguments and the delay tables it trains on. The train case is
# phase 0 at the typical tables, so the phase cases there start at 1.
CASE_RUNS = {
    "train": ("train", [], "typical"),
    "unreachable": ("unreachable", [], "typical"),
    "preamble": ("preamble", [], "typical"),
    "late_burst": ("late_burst", [], "typical"),
    "spread": ("spread", [], "typical"),
    **{f"phase{phase}": ("phase", [f"+phase={phase}"], "typical") for phase in range(1, PHASES)},
    **{f"fast_phase{phase}": ("phase", [f"+phase={phase}"], "fast") for phase in range(PHASES)},
}
CASES = list(CASE_RUNS)
# Cases in flight at once; each is one thread
CASE_WORKERS = 4
RESULT_FIELDS = ("checks", "failures", "lanes", "unreachable_flagged", "late_burst_flagged")

CHECK = re.compile(r"^check (?P<case>\w+) (?P<name>[\w.\[\]]+) (?P<verdict>pass|fail)(?: (?P<detail>.*))?$")
END = re.compile(r"^end (?P<case>\w+) lanes=(?P<lanes>\d+) flagged=(?P<flagged>[01])$")
RESET = re.compile(r"^reset unknown_outputs=(?P<unknown>\d+) outputs=(?P<outputs>\d+)$")
TRACE = re.compile(r"^trace (?P<case>\w+) (?P<lane>\d+) (?P<cycle>\d+) (?P<step>\w+) (?P<codes>-?\d+(?: -?\d+)*)$")
TRACE_CODES = ("tap1", "tap2", "tap3", "tap4", "trim_even", "trim_odd", "error_threshold", "dqs_delay", "deskew",
               "dqs_trim")


def report(message):
    print(f"logic: {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"logic: {', '.join(missing)} not set; run this bench through signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SystemExit(f"logic: {name} is not on PATH")
    return path


def sources(*folders):
    files = []
    for folder in folders:
        found = sorted((ROOT / folder).glob("*.sv"))
        if not found:
            raise SystemExit(f"logic: no SystemVerilog sources in {folder}/")
        # Packages first, so that every module sees them
        files += sorted(found, key=lambda path: (not re.search(r"(?m)^package ", path.read_text()), path.name))
    return [str(path) for path in files]


# Case output

def parse_case(case, text):
    """Checks, lanes and the flag of an expected failure that one case printed; a case that did not end fails here."""
    checks = []
    ended = None
    for line in text.splitlines():
        line = line.strip()
        match = CHECK.match(line)
        if match:
            if match["case"] != case:
                raise ValueError(f"case {case} printed a check of case {match['case']}: {line}")
            checks.append((match["name"], match["verdict"] == "pass", match["detail"] or ""))
            continue
        match = END.match(line)
        if match:
            if match["case"] != case or ended is not None:
                raise ValueError(f"unexpected end line in case {case}: {line}")
            ended = {"lanes": int(match["lanes"]), "flagged": int(match["flagged"])}
        elif line.startswith(("check ", "end ")):
            raise ValueError(f"case {case} printed an unreadable line: {line}")
    if ended is None:
        raise ValueError(f"case {case} ended without its end line")
    if not checks:
        raise ValueError(f"case {case} made no check")
    return {"checks": checks, **ended}


def parse_trace(text, case, lane):
    """Codes of one lane at every change that the testbench traced, as (cycle, step, codes)."""
    points = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("trace "):
            continue
        match = TRACE.match(line)
        if not match:
            raise ValueError(f"unreadable trace line: {line}")
        codes = [int(value) for value in match["codes"].split()]
        if len(codes) != len(TRACE_CODES):
            raise ValueError(f"trace line with {len(codes)} codes, not {len(TRACE_CODES)}: {line}")
        if match["case"] == case and int(match["lane"]) == lane:
            cycle = int(match["cycle"])
            if points and cycle < points[-1][0]:
                raise ValueError(f"trace goes back in time at cycle {cycle}")
            points.append((cycle, match["step"], dict(zip(TRACE_CODES, codes))))
    if not points:
        raise ValueError(f"no trace of lane {lane} in case {case}")
    return points


def parse_reset(text):
    matches = [RESET.match(line.strip()) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise ValueError(f"the reset test printed {len(matches)} result lines, not one")
    unknown, outputs = int(matches[0]["unknown"]), int(matches[0]["outputs"])
    if outputs == 0 or unknown > outputs:
        raise ValueError(f"the reset test result is not plausible: {unknown} unknown of {outputs} outputs")
    return unknown


def combine(results):
    """Figures of the bench from the parsed cases."""
    missing = [case for case in CASES if case not in results]
    if missing:
        raise ValueError(f"no result of case {', '.join(missing)}")
    checks = sum(len(result["checks"]) for result in results.values())
    failures = sum(1 for result in results.values() for _, passed, _ in result["checks"] if not passed)
    return {"checks": checks, "failures": failures, "lanes": results["train"]["lanes"],
            "unreachable_flagged": results["unreachable"]["flagged"],
            "late_burst_flagged": results["late_burst"]["flagged"]}


# Runs

def run_parameters(folder):
    """The model's parameters from block runs at this corner, in a folder of their own, and a copy with the
    delay tables of the fast corner, from a cells run of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    # Leave the delay table check to the params bench, which signs it off at every corner
    report("block runs for the model's parameters, without the delay table check")
    environ = dict(os.environ, SIGNOFF_DIR=str(folder))
    with (folder / "params.log").open("w") as log:
        run = subprocess.run([sys.executable, "-m", "readpath.params", "--no-table-check"], cwd=ROOT, env=environ,
                             stdout=log, stderr=subprocess.STDOUT, text=True)
    text = (folder / "params.log").read_text()
    print(text, end="", flush=True)
    path = folder / "model_params.txt"
    if run.returncode != 0 or not path.exists():
        raise SystemExit(f"logic: the parameter runs failed (exit {run.returncode}); see {folder / 'params.log'}")

    # Fast corner's tables
    report(f"delay tables of corner {FAST_CORNER} for a copy of the parameters")
    fast = folder / f"model_params_{FAST_CORNER}_tables.txt"
    try:
        seed = header_seed(os.environ["SIGNOFF_HEADER"])
        line, deskew = corner_tables(FAST_CORNER, Path(os.environ["SIGNOFF_NETLIST"]), folder / f"{FAST_CORNER}_tables",
                                     seed)
        replace_tables(path, fast, line, deskew, f"Delay tables of corner {FAST_CORNER}, from the cells run in "
                                                 f"{folder / f'{FAST_CORNER}_tables'}")
    except (ParameterError, RunError, OSError) as error:
        raise SystemExit(f"logic: no delay tables of corner {FAST_CORNER}, because {error}") from None
    report(f"corner {FAST_CORNER}: dqs_delay_table spans {line[-1] - line[0]:.2f} ps, deskew_table "
           f"{deskew[-1] - deskew[0]:.2f} ps; wrote {fast}")
    return path, fast


def build(folder):
    report("building the testbench in Verilator")
    obj = folder / "obj"
    command = [tool("verilator"), "--binary", "--timing", "-j", str(BUILD_JOBS), *BUILD_OPTIONS, "-Wno-fatal",
               "--top-module", "tb_logic", "-Mdir", str(obj), "-I" + str(ROOT / "rtl"), "-I" + str(ROOT / "model"),
               str(ROOT / "model" / "waivers.vlt"), *sources("rtl", "model"), str(TESTBENCH)]
    with (folder / "build.log").open("w") as log:
        run = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)
    binary = obj / "Vtb_logic"
    if run.returncode != 0 or not binary.exists():
        raise SystemExit(f"logic: the Verilator build failed; see {folder / 'build.log'}")
    return binary


def run_case(binary, folder, case, tables):
    """One case of CASE_RUNS, on the parameters file of its delay tables."""
    started = time.time()
    kind, arguments, table_set = CASE_RUNS[case]
    log = folder / f"{case}.log"
    with log.open("w") as output:
        try:
            # The sample clock pauses while every lane is idle, which gives the same bits
            run = subprocess.run([str(binary), f"+case={kind}", f"+label={case}", *arguments,
                                  f"+params={tables[table_set]}", "+pause_idle"], cwd=folder,
                                 stdout=output, stderr=subprocess.STDOUT, text=True, timeout=CASE_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"logic: case {case} did not end; see {log}") from None
    text = log.read_text()
    if run.returncode != 0:
        raise SystemExit(f"logic: case {case} stopped with exit {run.returncode}; see {log}")
    try:
        result = parse_case(case, text)
    except ValueError as error:
        raise SystemExit(f"logic: {error}; see {log}") from None
    failed = [name for name, passed, _ in result["checks"] if not passed]
    report(f"case {case}: {len(result['checks'])} checks, {len(failed)} failed"
           + (f" ({', '.join(failed[:8])})" if failed else "") + f", {time.time() - started:.0f} s")
    return result


def reset_test(folder):
    report("reset test in Icarus")
    binary = folder / "reset.vvp"
    build_run = subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-o", str(binary),
                                *sources("rtl"), str(RESET_TESTBENCH)], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build_run.stdout + build_run.stderr)
    if build_run.returncode != 0 or not binary.exists():
        raise SystemExit(f"logic: the reset test did not build; see {folder / 'reset_build.log'}")
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=CASE_LIMIT_S)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    try:
        return parse_reset(run.stdout)
    except ValueError as error:
        raise SystemExit(f"logic: {error}; see {folder / 'reset.log'}") from None


def main():
    folder = environment()
    started = time.time()
    typical, fast = run_parameters(folder / "params")
    tables = {"typical": typical, "fast": fast}
    binary = build(folder)
    # The cases are independent runs of one build
    report(f"cases {', '.join(CASES)}, {CASE_WORKERS} at a time")
    with ThreadPoolExecutor(max_workers=CASE_WORKERS) as pool:
        runs = {case: pool.submit(run_case, binary, folder, case, tables) for case in CASES}
        results = {case: run.result() for case, run in runs.items()}
    unknown = reset_test(folder)
    figures = combine(results)
    for name in RESULT_FIELDS:
        print(f"{name} = {figures[name]}")
    print(f"reset_unknown_outputs = {unknown}")
    report(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
