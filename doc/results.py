#!/usr/bin/env python3
# Results table from a sign-off run

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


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
    """Status text of every row, keyed by its description, from the run's table.md."""
    status = {}
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path} is not a results table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: cannot read the line {line!r}")
        status[cells[0]] = cells[7]
    return status


def table(rows, values, status):
    lines = ["| Row | Limit | tt | ss | ff | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        figures = values.get(row["name"], {})
        cells = [f"{figures[corner]:.4g}" if corner in figures else "" for corner in CORNERS]
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {status.get(row.get('about', ''), 'not run')} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py RUN_SPEC_FOLDER README")
    folder, readme = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"results: reading {folder}", flush=True)
    text = table(rows_of(ROOT / "signoff/readpath.toml"), read_values(folder / "values.csv"),
                 read_status(folder / "table.md"))
    page = readme.read_text()
    if page.count(BEGIN) != 1 or page.count(END) != 1:
        raise SystemExit(f"results: {readme} needs one {BEGIN} and one {END}")
    head, rest = page.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    print(f"results: wrote the table into {readme}", flush=True)


if __name__ == "__main__":
    main()
