#!/usr/bin/env python3
# Results table from a sign-off run

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
MARKDOWN_MARKERS = ("<!-- results begin -->", "<!-- results end -->")
RST_MARKERS = (".. results begin", ".. results end")

# Benches that close the training logic around the real-number model, not the transistors
MODEL_BENCHES = ("logic", "lms")


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in their order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    for row in data.get("spec", []):
        rows.append(row)
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts)
    return f"{text} {row.get('unit', '')}".strip() + (" (stretch)" if row.get("stretch") else "")


def read_values(path):
    """Figure of every row at every corner, from the run's values.csv."""
    values = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for record in reader:
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    if not values:
        raise ValueError(f"{path} holds no figure")
    return values


def read_status(path):
    """Status texts of the rows, keyed by their description in table order, from the run's table.md.

    Two rows can share a description, so each key holds the statuses of its rows in order.
    """
    status = {}
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path} is not a results table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: cannot read the line {line!r}")
        status.setdefault(cells[0], []).append(cells[7])
    return status


def source_of(row, text):
    """Status text that names the RTL and the model as the source of a model bench's row.

    Sign-off calls every bench with cells a schematic run, and says nothing for a row without cells.
    """
    if row.get("figure", "").split(".")[0] not in MODEL_BENCHES:
        return text
    if text.startswith(("met", "missed")):
        return text.split(" on the schematic")[0] + " on the RTL and model"
    return text


def logged_figures(folder, row):
    """Figure of a row at each corner where its command's run printed it, from that run's command.log.

    Sign-off leaves a row out of values.csv when any corner gave no value, and calls it not measured.
    The runs that did print the figure still show whether the row is missed. A corner whose folder has
    no command.log, or whose log has no line for the figure, has no figure; a line that names the figure
    with no number after it, or a second line for it, fails.
    """
    bench, _, name = row.get("figure", "").partition(".")
    figures = {}
    if not bench or not name or not (Path(folder) / bench).is_dir():
        return figures
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    for corner in row.get("corners", CORNERS):
        log = Path(folder) / bench / corner / "command.log"
        if not log.is_file():
            continue
        found = [match.group(1).strip() for match in map(pattern.match, log.read_text().splitlines()) if match]
        if len(found) > 1:
            raise ValueError(f"{log} prints {name} {len(found)} times")
        if found:
            try:
                figures[corner] = float(found[0])
            except ValueError:
                figures[corner] = math.nan
            if not math.isfinite(figures[corner]):
                raise ValueError(f"{log}: {name} = {found[0]!r} is not a number")
    return figures


def outside(row, figure):
    return ("max" in row and figure > row["max"]) or ("min" in row and figure < row["min"])


def partial_status(row, figures):
    """Status of a row that sign-off did not measure, from the figures of the runs that printed it."""
    judged = row.get("corners", CORNERS)
    corners = [corner for corner in judged if corner in figures]
    silent = [corner for corner in judged if corner not in figures]
    if not silent:
        raise ValueError(f"sign-off took no value of {row['name']}, but every run printed one")
    missed = [corner for corner in corners if outside(row, figures[corner])]
    gap = f"the {' and '.join(silent)} run{'s' if len(silent) > 1 else ''} gave no figure"
    if missed:
        return f"missed on the schematic at {' and '.join(missed)}; {gap}"
    return f"not measured: {gap}; met on the schematic at {' and '.join(corners)}"


def cells_of(rows, values, status, folder=None):
    """Name, limit, the figure at each corner and the status of every row.

    With the run's folder, a row that sign-off did not measure takes the figures that its runs printed.
    """
    status = {about: list(texts) for about, texts in status.items()}
    for row in rows:
        figures = values.get(row["name"], {})
        text = (status.get(row.get("about", "")) or ["not run"]).pop(0)
        if folder is not None and not figures and text.startswith("not measured"):
            figures = logged_figures(folder, row)
            if figures:
                text = partial_status(row, figures)
        yield ([row["name"], limit_text(row)] + [f"{figures[corner]:.4g}" if corner in figures else "" for corner in CORNERS]
               + [source_of(row, text)])


def table(rows, values, status, folder=None):
    lines = ["| Row | Limit | tt | ss | ff | Status |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in cells_of(rows, values, status, folder)]
    return "\n".join(lines)


def rst_table(rows, values, status, folder=None):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [["Row", "Limit", "tt", "ss", "ff", "Status"]] + list(cells_of(rows, values, status, folder)):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines)


def replace_between(path, markers, text):
    begin, end = markers
    page = Path(path).read_text()
    if page.count(begin) != 1 or page.count(end) != 1:
        raise SystemExit(f"results: {path} needs one {begin} and one {end}")
    head, rest = page.split(begin)
    _, tail = rest.split(end)
    Path(path).write_text(f"{head}{begin}\n\n{text}\n\n{end}{tail}")
    print(f"results: wrote the table into {path}", flush=True)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: results.py RUN_SPEC_FOLDER README DATASHEET")
    folder = Path(sys.argv[1])
    print(f"results: reading {folder}", flush=True)
    rows = rows_of(ROOT / "signoff/readpath.toml")
    values, status = read_values(folder / "values.csv"), read_status(folder / "table.md")
    replace_between(sys.argv[2], MARKDOWN_MARKERS, table(rows, values, status, folder))
    replace_between(sys.argv[3], RST_MARKERS, rst_table(rows, values, status, folder))


if __name__ == "__main__":
    main()
