#!/usr/bin/env python3
# Strobe edge counts of read bursts

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from readpath import waves  # noqa: E402

# Each bench: its waveform files, the nodes counted, the edges a whole burst must give, the
# node whose first pulse is reported, and the figure names of the worst counts.
BENCHES = {
    "dqsstart": {
        "cases": ("nominal", "pos", "neg"),
        "nodes": ("rx_out", "gated", "ck_e", "ck_o"),
        "expected": 28,
        "end": 9.5e-9,
        "pulse_node": "gated",
        "figures": {"ck_e": "edges_ck_e", "ck_o": "edges_ck_o"},
    },
    "rxtrim": {
        "cases": ("burst_pos_code0", "burst_neg_code0", "burst_pos_trimmed", "burst_neg_trimmed"),
        "nodes": ("rx_out", "gated"),
        "expected": 8,
        "end": 3.2e-9,
        "pulse_node": "gated",
        "figures": {"gated": "burst_edges"},
    },
}


def rising_edges(time, value, vdd):
    """Rising crossings of half the supply."""
    return waves.crossings(time, value, vdd / 2, "rise")


def first_pulse_width(time, value, vdd):
    """High time of the first pulse, from its rising to its falling crossing of half the supply."""
    rises = waves.crossings(time, value, vdd / 2, "rise")
    falls = waves.crossings(time, value, vdd / 2, "fall")
    if rises.size == 0:
        raise ValueError("no rising edge")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise ValueError(f"the pulse that rises at {rises[0] * 1e12:.1f} ps never falls")
    return float(later[0] - rises[0])


def worst_count(counts, expected):
    """The count furthest from the expected one, the lower of two that are equally far."""
    counts = [int(count) for count in counts]
    if not counts:
        raise ValueError("no edge counts")
    return min(counts, key=lambda count: (-abs(count - expected), count))


def count_case(columns, setup, vdd):
    """Rising edges at every node of one run and the width of its first pulse."""
    time = columns["time"]
    if time[-1] < setup["end"] * 0.999:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {setup['end'] * 1e9:.3f} ns")
    counts = {}
    for node in setup["nodes"]:
        key = f"v({node})"
        if key not in columns:
            raise ValueError(f"no column {key}")
        counts[node] = int(rising_edges(time, columns[key], vdd).size)
    width = first_pulse_width(time, columns[f"v({setup['pulse_node']})"], vdd)
    return counts, width


def report(bench, folder, vdd):
    setup = BENCHES[bench]
    counts = {node: [] for node in setup["nodes"]}
    widths = []
    for case in setup["cases"]:
        path = Path(folder) / f"{bench}_{case}.txt"
        print(f"{bench}: reading {path.name}", flush=True)
        case_counts, width = count_case(waves.load_wrdata(path), setup, vdd)
        for node, count in case_counts.items():
            counts[node].append(count)
        widths.append(width)
        edges = ", ".join(f"{node} {count}" for node, count in case_counts.items())
        print(f"{bench}: {case}: rising edges {edges}; first pulse at {setup['pulse_node']} "
              f"{width * 1e12:.1f} ps", flush=True)
    figures = {name: worst_count(counts[node], setup["expected"]) for node, name in setup["figures"].items()}
    figures["first_pulse_ps"] = min(widths) * 1e12
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: strobe_edges.py {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in report(sys.argv[1], folder, vdd).items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
