# Slice deck assembly

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["spice/dqs_delay.sp", "spice/dq_deskew.sp", "spice/rx_slice.sp"]
BENCH_PARTS = ["channel/channel.sp", "benches/dram_driver.sp"]

# Code fields of the slice: name, magnitude bits, signed
FIELDS = [("tap1", 5, True), ("tap2", 5, True), ("tap3", 5, True), ("tap4", 5, True),
          ("trim_e", 7, True), ("trim_o", 7, True), ("err", 7, True), ("rx", 5, True),
          ("dly", 7, False), ("dsk", 6, False)]

DONE = "run_complete_marker"


def code_nets(codes):
    """Net name and level (0 or 1) of every code bit, in the slice's port order."""
    unknown = set(codes) - {name for name, _, _ in FIELDS}
    if unknown:
        raise ValueError(f"unknown code fields: {sorted(unknown)}")
    nets = []
    for name, width, signed in FIELDS:
        value = int(codes.get(name, 0))
        limit = (1 << width) - 1
        if abs(value) > limit or (value < 0 and not signed):
            raise ValueError(f"code {name}={value} is out of range")
        if signed:
            nets.append((f"{name}_sign", int(value < 0)))
            bits = [(f"{name}_mag_{bit}", (abs(value) >> bit) & 1) for bit in range(width)]
        else:
            bits = [(f"{name}_{bit}", (value >> bit) & 1) for bit in range(width)]
        nets.extend(bits)
    return nets


def slice_lines(codes, instance="Xslice"):
    """Code sources and the slice instance, with the slice's ports on top-level nets of the same names."""
    nets = code_nets(codes)
    lines = ["* Codes"]
    lines += [f"Vcode_{net} {net} 0 {'{vdd}' if level else '0'}" for net, level in nets]
    ports = ["dq", "dqs_t", "dqs_c", "vref", "iref", "gate_en"] + [net for net, _ in nets]
    ports += ["nibble_0", "nibble_1", "nibble_2", "nibble_3", "err_0", "err_1", "nib_clk", "vdd", "0"]
    # Hand the codes to the slice as well, which starts its cells' operating point from them
    start = [f"{name}={int(codes.get(name, 0))}" for name, _, _ in FIELDS]
    lines += ["* Slice", f"{instance} " + " ".join(ports) + " rx_slice " + " ".join(start)]
    return lines


STANDIN = ROOT / "benches/standin/blocks.sp"


def includes(header, netlist, bench=True, standin=False):
    """Models and parameters, the leaf cells, the parents above them, and the bench's channel and driver.

    With standin the behavioural blocks replace every leaf and every parent but the slice itself.
    """
    parents = PARENTS[-1:] if standin else PARENTS
    files = [header, STANDIN if standin else netlist] + [ROOT / name for name in parents]
    files += [ROOT / name for name in BENCH_PARTS] if bench else []
    return [f".include {path}" for path in files]


def _start(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = (folder / f"{name}.log").open("w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def _finish(process, log, folder, name):
    code = process.wait()
    log.close()
    path = Path(folder) / f"{name}.log"
    text = path.read_text()
    fatal = re.search(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*no such vector.*)$", text)
    if code != 0 or fatal or DONE not in text:
        reason = fatal.group(1) if fatal else f"exit {code}, no end marker"
        raise RuntimeError(f"ngspice run {name} failed ({reason.strip()}); see {path}")
    return text


def run(deck, folder, name):
    """Run one deck in batch mode; raise unless it ran to its end with no error."""
    return run_all([(deck, folder, name)])[0]


def run_collect(jobs):
    """Run several decks side by side and return, for each, its log text or the error that stopped it."""
    started = [(*_start(deck, folder, name), folder, name) for deck, folder, name in jobs]
    results = []
    try:
        for job in started:
            try:
                results.append(_finish(*job))
            except RuntimeError as error:
                results.append(error)
        return results
    finally:
        for process, log, _, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()


def run_all(jobs):
    """Run several decks side by side, one ngspice process and thread each, and check every one."""
    started = [(*_start(deck, folder, name), folder, name) for deck, folder, name in jobs]
    try:
        return [_finish(*job) for job in started]
    finally:
        for process, log, _, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
