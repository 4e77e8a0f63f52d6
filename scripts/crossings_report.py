#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings_report.py  row verdicts of the crossing runs
# ---------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "signoff/tutsen.toml", ROOT / "signoff/tutsen.limits.toml"]

ROW_LINE = re.compile(r"^row (\w+), ([^:]+?)(?: on the \w+)?: (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) (\S+)(?: ([^:]*))?: (.*)$")


# ---------------------------------------------------------------------------
# Rows from the sign-off configuration
# ---------------------------------------------------------------------------

def load_rows():
    rows = []
    for name in CONFIGS:
        with open(name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return ", ".join(parts) or "reported only"


# signoff sim --samples 0 leaves out every row that has samples.
def expected_rows(rows, bench):
    return [row for row in rows
            if row["figure"].split(".")[0] == bench and "samples" not in row]


# ---------------------------------------------------------------------------
# One run folder
# ---------------------------------------------------------------------------

def read_run(folder):
    log = folder / "sim.log"
    if not log.exists():
        log = folder / "sim.part"
    text = log.read_text(errors="replace") if log.exists() else ""
    status = None
    exit_file = folder / "exit.txt"
    if exit_file.exists():
        match = re.search(r"exit = (\d+)", exit_file.read_text())
        status = int(match.group(1)) if match else None
    cpu = None
    time_file = folder / "time.txt"
    if time_file.exists():
        match = re.search(r"cpu_s = ([\d.]+) ([\d.]+)", time_file.read_text())
        if match:
            cpu = (float(match.group(1)) + float(match.group(2))) / 60
    return text, status, cpu


def split_verdict(state, rest):
    if state == "met":
        verdict = "met"
    elif state in ("missed", "not met"):
        verdict = "missed"
    else:
        verdict = "failed"
    match = re.match(r"(.*?) \(([^)]*)\) at (.*)$", rest)
    if verdict != "failed" and match:
        figure, limit, where = match.groups()
        return verdict, f"{figure} at {where}", limit
    return verdict, f"{state}: {rest}", None


def report_run(bench, corner, folder, rows):
    text, status, cpu = read_run(folder)
    lines = []
    seen = set()

    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if not match:
            continue
        name, state, rest = match.groups()
        seen.add(name)
        verdict, figure, limit = split_verdict(state.strip(), rest.strip())
        if limit is None:
            limit = next((limit_text(row) for row in rows if row["name"] == name), "")
        lines.append((bench, corner, name, figure, limit, verdict))

    # rows that printed nothing
    for row in expected_rows(rows, bench):
        if row["name"] not in seen:
            reason = "not run" if status is None else f"no row line, exit {status}"
            lines.append((bench, corner, row["name"], reason, limit_text(row), "failed"))

    # benches without a row at --samples 0
    if not expected_rows(rows, bench):
        figures = [match for match in map(FIGURE_LINE.match, text.splitlines())
                   if match and match.group(1) == bench and match.group(2) == corner]
        if status == 0 and figures:
            for match in figures:
                where = f"{corner} {match.group(3)}" if match.group(3) else corner
                lines.append((bench, corner, "-", f"{match.group(4)} at {where}",
                              "no row without samples", "reported"))
        else:
            lines.append((bench, corner, "-", "not run" if status is None else f"exit {status}",
                          "no row without samples", "failed"))

    # a run that failed with every row met is still a failure
    if status not in (0, None) and all(line[5] == "met" for line in lines):
        lines.append((bench, corner, "-", f"signoff sim exit {status}", "", "failed"))
    return lines, status, cpu


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def print_columns(lines):
    widths = [max(len(str(line[column])) for line in lines) for column in range(len(lines[0]) - 1)]
    for line in lines:
        cells = [str(cell).ljust(width) for cell, width in zip(line, widths)]
        print("  ".join(cells + [str(line[-1])]).rstrip())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args()

    rows = load_rows()
    table = []
    runs = []
    for bench in arguments.benches:
        for corner in arguments.corners:
            lines, status, cpu = report_run(bench, corner, arguments.folder / bench / corner, rows)
            table += lines
            runs.append((bench, corner, "not run" if status is None else f"exit {status}",
                         "" if cpu is None else f"{cpu:.1f} CPU-min"))

    # figure last, because a stopped run prints its whole reason there
    header = ("bench", "corner", "row", "figure", "limit", "verdict")
    order = (0, 1, 2, 5, 4, 3)
    printed = [[line[column] for column in order] for line in [header] + table]
    print_columns(printed)

    print()
    print_columns([("bench", "corner", "status", "cost")] + runs)

    failed = sum(1 for line in table if line[5] == "failed")
    missed = sum(1 for line in table if line[5] == "missed")
    met = sum(1 for line in table if line[5] == "met")
    print(f"\ncrossings: {met} met, {missed} missed, {failed} failed")
    return 0 if failed == 0 and missed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
