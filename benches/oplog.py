#!/usr/bin/env python3
# Operating-point notes of a sign-off run

import sys
from pathlib import Path

NOTES = {
    "gmin": "starting dynamic gmin stepping",
    "true_gmin": "starting true gmin stepping",
    "source": "starting source stepping",
    "singular": "singular matrix",
}

STEPPING = ("gmin", "true_gmin", "source")


def report(message):
    print(f"oplog: {message}", flush=True)


def count_notes(text):
    """Number of lines of each kind of note in one log."""
    lines = [line.lower() for line in text.splitlines()]
    return {kind: sum(phrase in line for line in lines) for kind, phrase in NOTES.items()}


def read_log(path):
    data = path.read_bytes()
    if not data.strip():
        raise ValueError(f"{path} is empty")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ValueError(f"{path} is not text ({error.reason} at byte {error.start})") from None


def scan(folder):
    """Every log under folder with its notes, in path order; raise if there is nothing to read."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folder {folder}")
    logs = sorted(path for path in folder.rglob("*.log") if path.is_file())
    if not logs:
        raise FileNotFoundError(f"no log under {folder}")
    return [(path.relative_to(folder), count_notes(read_log(path))) for path in logs]


def describe(counts):
    return ", ".join(f"{counts[kind]} {NOTES[kind].removeprefix('starting ')}" for kind in NOTES if counts[kind])


def main(argv):
    if len(argv) != 1:
        report("usage: oplog.py RUN_FOLDER")
        return 2
    try:
        results = scan(argv[0])
    except (OSError, ValueError) as error:
        report(f"cannot read the run: {error}")
        return 2

    # List every log with a note
    flagged = [(path, counts) for path, counts in results if any(counts.values())]
    for path, counts in flagged:
        report(f"{path}: {describe(counts)}")
    report(f"{len(results)} logs read, {len(flagged)} with stepping or singular-matrix notes")

    # Tell stepping apart from singular-matrix warnings alone
    stepped = [path for path, counts in flagged if any(counts[kind] for kind in STEPPING)]
    if stepped:
        report(f"{len(stepped)} logs with gmin or source stepping")
        return 1
    return 3 if flagged else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
