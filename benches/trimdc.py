#!/usr/bin/env python3
# Summer transfer at the long-run levels

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath import transfer  # noqa: E402

OFFSET = 0.010
STEPS = 400
CASES = {"nominal": 0.0, "plus": OFFSET, "minus": -OFFSET}


def report(message):
    print(f"trimdc: {message}", flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDQ", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trimdc: {', '.join(missing)} not set; run this bench through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDDQ"]), os.environ["SIGNOFF_CORNER"])


def deck(header, netlist, high, offset, data):
    # Hold both outputs at vcm_ref, as the trim does at each step, and read the pair's current difference
    return f"""* Summer transfer with balanced outputs
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Iref iref 0 20u
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias
Vdq dq 0 0
Vvref vref_src 0 0.114
Rvref vref_src vref {{50*rscale}}
Xsum dq vref outp outn vbp_sum vbn vcm_ref vdd 0 summer
Ehold_p outp 0 vcm_ref 0 1
Ehold_n outn 0 vcm_ref 0 1
.control
alter @n.xsum.nin_dq[delvtrand] = {offset}
dc vdq 0 {high + high / STEPS / 4:.7f} {high / STEPS:.7e}
let difference = i(ehold_p) - i(ehold_n)
wrdata {data} difference
quit
.endc
.end
"""


def run_case(folder, header, netlist, high, name, offset):
    data = folder / f"{name}.data"
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, high, offset, data))
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise SystemExit(f"trimdc: ngspice failed on case {name}; see {folder / (name + '.log')}")
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[0] != STEPS + 1 or abs(table[-1, 0] - high) > high / STEPS / 2:
        raise SystemExit(f"trimdc: case {name} gave {table.shape[0]} points ending at {table[-1, 0]:.4f} V, "
                         f"expected {STEPS + 1} ending at {high:.4f} V")
    return table[:, 0], table[:, 1]


def main():
    header, netlist, folder, vddq, corner = environment()

    # Levels at the 40 ohm termination from the 48 ohm pull-up and the 40 ohm pull-down
    high = vddq * 40 / (48 + 40)
    report(f"corner {corner}, long-run levels 0 and {high * 1e3:.1f} mV, work in {folder}")

    residuals = {}
    for name, offset in CASES.items():
        levels, currents = run_case(folder, header, netlist, high, name, offset)
        residuals[name] = transfer.midway_residual(levels, currents)
        report(f"case {name}: {offset * 1e3:+.0f} mV on the DQ device, output current {currents[0] * 1e6:.1f} "
               f"and {currents[-1] * 1e6:.1f} uA at the levels, residual {residuals[name] * 1e3:+.2f} mV")

    cancelled = transfer.cancelled_fraction(residuals["plus"], residuals["minus"], OFFSET)
    print(f"midway_residual_mv = {residuals['nominal'] * 1e3:.2f}")
    print(f"midway_residual_worst_mv = {max(abs(value) for value in residuals.values()) * 1e3:.2f}")
    print(f"offset_cancelled_pct = {cancelled * 100:.1f}")


if __name__ == "__main__":
    main()
