# CPU time of a sign-off run, by bench and corner

import argparse
import json
import os
import sys
import time
import tomllib
from collections import defaultdict
from pathlib import Path


def parse_stat(text):
    """User plus system clock ticks and the start tick of one /proc/PID/stat line."""
    close = text.rfind(")")
    if close < 0:
        raise ValueError("stat line has no command field")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise ValueError(f"stat line has {len(fields)} fields after the command, expected at least 20")
    return int(fields[11]) + int(fields[12]), int(fields[19])


def run_key(cwd, root):
    """Bench and corner of a working folder under a run root, or None outside it.

    Signoff runs a bench at a corner in ROOT/spec/BENCH/CORNER, and a command bench's own runs
    sit in folders below that one.
    """
    try:
        parts = Path(cwd).resolve().relative_to(Path(root).resolve()).parts
    except ValueError:
        return None
    if len(parts) >= 3 and parts[0] == "spec":
        return f"{parts[1]}/{parts[2]}"
    return "/".join(parts[:2]) if parts else "."


def sample(proc, root, table, tick, now=None):
    """Add every process working under root to table, keyed by (pid, start tick).

    Each entry holds the key, the CPU seconds, and the first and last times at which the process
    was seen, so that a bench's wall time can be read as well.
    """
    now = time.time() if now is None else now
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
            ticks, start = parse_stat((entry / "stat").read_text())
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        key = run_key(cwd, root)
        if key is None:
            continue
        name = f"{entry.name}:{start}"
        first = table[name][2] if name in table else now
        table[name] = [key, ticks / tick, first, now]


def totals(table):
    """CPU seconds by bench and corner, from a table of sampled processes."""
    sums = defaultdict(float)
    for key, seconds, *_ in table.values():
        if seconds < 0:
            raise ValueError(f"negative CPU time for {key}")
        sums[key] += seconds
    return dict(sums)


def wall_times(table):
    """Seconds from the first to the last sighting of any process of each bench and corner."""
    spans = {}
    for key, _, first, last in table.values():
        if last < first:
            raise ValueError(f"{key} was last seen before it was first seen")
        low, high = spans.get(key, (first, last))
        spans[key] = (min(low, first), max(high, last))
    return {key: high - low for key, (low, high) in spans.items()}


def bench_totals(sums):
    """CPU seconds by bench, summed over its corners."""
    benches = defaultdict(float)
    for key, seconds in sums.items():
        benches[key.split("/")[0]] += seconds
    return dict(benches)


def report_lines(sums, walls=None):
    lines = []
    for bench, seconds in sorted(bench_totals(sums).items(), key=lambda item: -item[1]):
        corners = ", ".join(f"{key.split('/', 1)[1]} {value / 60:.1f}" for key, value in sorted(sums.items())
                            if key.split("/")[0] == bench and "/" in key)
        line = f"{bench:<14} {seconds / 60:7.1f} CPU min" + (f"  ({corners})" if corners else "")
        if walls:
            longest = max(value for key, value in walls.items() if key.split("/")[0] == bench)
            line += f", longest corner {longest / 60:.1f} min of wall time"
        lines.append(line)
    lines.append(f"{'total':<14} {sum(sums.values()) / 60:7.1f} CPU min")
    return lines


# CPU ceilings of the architecture's budgets (CPU paragraph), CPU minutes summed over the corners
CEILINGS = {"offset": "15", "lane": "45", "model": "15", "logic": "10", "lms": "1 to 2", "flow": "60"}
BLOCK_CEILING = "50 with every block deck"
COMMAND_BENCHES = ("offset", "lane", "model", "logic", "lms", "flow", "params")
DEFAULT_MINUTES = 30
CORNERS = ("tt", "ss", "ff")
RUNTIME_MARKERS = ("<!-- run time begin -->", "<!-- run time end -->")


def bench_limits(config):
    """Time limit in minutes of every bench of a sign-off configuration."""
    data = tomllib.loads(Path(config).read_text())
    benches = data.get("bench")
    if not benches:
        raise ValueError(f"{config} names no bench")
    return {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) for bench in benches}


def runtime_rows(sums, walls, limits):
    """Markdown rows of CPU minutes by corner, total, longest wall time, limit and ceiling."""
    rows = []
    for bench, seconds in sorted(bench_totals(sums).items(), key=lambda item: -item[1]):
        cells = []
        for corner in CORNERS:
            value = sums.get(f"{bench}/{corner}")
            cells.append("" if value is None else f"{value / 60:.1f}")
        longest = max(value for key, value in walls.items() if key.split("/")[0] == bench)
        ceiling = CEILINGS.get(bench, "" if bench in COMMAND_BENCHES else BLOCK_CEILING)
        rows.append(f"| {bench} | " + " | ".join(cells) + f" | {seconds / 60:.1f} | {longest / 60:.1f} | "
                    f"{limits[bench]} | {ceiling} |")
    return rows


def runtime_table(table, limits):
    """The README's run-time table from a table of sampled processes.

    Work under the run folder that belongs to no bench of the configuration (the planted faults'
    copies) is summed in a row of its own, named by its folders.
    """
    kept = {name: entry for name, entry in table.items() if entry[0].split("/")[0] in limits}
    if not kept:
        raise ValueError("the table holds no process of a bench of the configuration")
    others = {name: entry for name, entry in table.items() if name not in kept}
    sums = totals(kept)
    header = ["| Bench | tt | ss | ff | CPU min, all corners | Longest corner, wall min | Time limit, min | "
              "Ceiling, CPU min |", "|---|---|---|---|---|---|---|---|"]
    footer = [f"| every bench | | | | {sum(sums.values()) / 60:.1f} | | | |"]
    if others:
        folders = ", ".join(sorted({entry[0] for entry in others.values()}))
        footer.append(f"| other work ({folders}) | | | | {sum(totals(others).values()) / 60:.1f} | | | |")
    return "\n".join(header + runtime_rows(sums, wall_times(kept), limits) + footer)


def replace_between(path, markers, text):
    """Put text between the two marker lines of a file, which must each appear once."""
    begin, end = markers
    content = Path(path).read_text()
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise ValueError(f"{path} must hold {begin} once, then {end} once")
    head, rest = content.split(begin)
    tail = rest.split(end)[1]
    Path(path).write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def watch(root, out, interval, proc="/proc"):
    """Sample until the file out + '.stop' appears, writing the table after every sample."""
    tick = os.sysconf("SC_CLK_TCK")
    table = {}
    stop = Path(str(out) + ".stop")
    while True:
        sample(proc, root, table, tick)
        Path(out).write_text(json.dumps(table))
        if stop.exists():
            return table
        time.sleep(interval)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the processes working under a sign-off run folder")
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("root")
    watching.add_argument("out")
    watching.add_argument("--interval", type=float, default=1.0)
    summing = commands.add_parser("report")
    summing.add_argument("table")
    writing = commands.add_parser("readme", help="write the run-time table of a README from a CPU table")
    writing.add_argument("table")
    writing.add_argument("config")
    writing.add_argument("readme")
    args = parser.parse_args(argv)
    if args.command == "watch":
        watch(args.root, args.out, args.interval)
        return 0
    table = json.loads(Path(args.table).read_text())
    if not table:
        raise SystemExit("cputime: the table holds no process")
    if args.command == "readme":
        replace_between(args.readme, RUNTIME_MARKERS, runtime_table(table, bench_limits(args.config)))
        print(f"cputime: run-time table of {args.readme} written from {args.table}")
        return 0
    print("\n".join(report_lines(totals(table), wall_times(table))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
