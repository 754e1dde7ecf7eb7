#!/usr/bin/env python3
# Results table from a sign-off run

import csv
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


def cells_of(rows, values, status):
    """Name, limit, the figure at each corner and the status of every row."""
    status = {about: list(texts) for about, texts in status.items()}
    for row in rows:
        figures = values.get(row["name"], {})
        yield ([row["name"], limit_text(row)] + [f"{figures[corner]:.4g}" if corner in figures else "" for corner in CORNERS]
               + [source_of(row, (status.get(row.get("about", "")) or ["not run"]).pop(0))])


def table(rows, values, status):
    lines = ["| Row | Limit | tt | ss | ff | Status |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in cells_of(rows, values, status)]
    return "\n".join(lines)


def rst_table(rows, values, status):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [["Row", "Limit", "tt", "ss", "ff", "Status"]] + list(cells_of(rows, values, status)):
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
    replace_between(sys.argv[2], MARKDOWN_MARKERS, table(rows, values, status))
    replace_between(sys.argv[3], RST_MARKERS, rst_table(rows, values, status))


if __name__ == "__main__":
    main()
