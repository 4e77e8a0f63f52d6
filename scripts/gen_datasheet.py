#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_datasheet.py  datasheet and plots from a sign-off run
# ---------------------------------------------------------------------------
"""Fills doc/datasheet.template.md from a sign-off run's spec/table.md,
spec/values.csv and bench files, and from the model statistics, and draws
the datasheet's plots."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import model_stats  # noqa: E402
import search_report  # noqa: E402
import temperature  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TEMPERATURES  = search_report.TEMPERATURES
STOP_MARKERS  = ("timestep too small", "simulation(s) aborted", "iteration limit")
ERROR_ROW     = "temp_error"
MODEL_BENCH   = "model"
MODEL_ROW     = "model_agreement"

# Command benches simulate no cell netlist, so their source is named here
COMMAND_SOURCES = {
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "model_stats": "model",
    "flow":        "routed controller",
    "model":       "model against the transistors",
}

PLOT_VOUT    = "plot_vout.png"
PLOT_ERROR   = "plot_error.png"
PLOT_WINNERS = "plot_winners.png"
LAYOUTS      = (("doc/layout_core.png", "core", "Brokaw core"), ("doc/layout_bank.png", "bank", "survivor bank"))
PLOT_SIZE    = (6.0, 3.8)      # in
PLOT_DPI     = 100
PLOT_LIMIT   = 100_000         # bytes


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sign-off tables
# ---------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str
    bench: str
    values: list = field(default_factory=list)


def table_cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        raise ValueError
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_spec_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    try:
        header = table_cells(lines[0])
        rule = table_cells(lines[1])
    except (IndexError, ValueError):
        raise DatasheetError(f"{path} does not start with a table header") from None
    if header != TABLE_HEADER or any(set(cell) - set("-:") for cell in rule):
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            cells = table_cells(line)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a table row") from None
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        row = dict(zip(TABLE_HEADER, cells))
        if row["Worst"]:
            try:
                float(row["Worst"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: worst figure {row['Worst']!r} is not a number") from None
        if not row["Row"] or not row["Status"]:
            raise DatasheetError(f"{path}:{number}: a row without its text or status")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        values = []
        for number, cells in enumerate(reader, start=2):
            if not cells:
                continue
            if len(cells) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(cells)} fields, not {len(VALUES_HEADER)}")
            entry = dict(zip(VALUES_HEADER, cells))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {entry['value']!r} is not a number") from None
            if not math.isfinite(entry["value"]) or not entry["row"]:
                raise DatasheetError(f"{path}:{number}: no finite value or no row name")
            values.append(entry)
    return values


def read_config(path, root=ROOT):
    """Rows by name and corners of a configuration and the files it includes."""
    rows, corners, pending = {}, [], [Path(path)]
    seen = set()
    while pending:
        current = pending.pop(0)
        if current in seen:
            continue
        seen.add(current)
        if not current.is_file():
            raise DatasheetError(f"configuration {current} is missing")
        try:
            with open(current, "rb") as handle:
                data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{current}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(Path(name) if Path(name).is_absolute() else Path(root) / name)
        for corner in data.get("corner", []):
            if "name" not in corner or "temp" not in corner:
                raise DatasheetError(f"{current}: a [[corner]] without name or temp")
            corners.append((corner["name"], float(corner["temp"])))
        for spec in data.get("spec", []):
            name, figure = spec.get("name"), spec.get("figure", "")
            if not name or "." not in figure:
                raise DatasheetError(f"{current}: a [[spec]] row without name or BENCH.FIGURE")
            rows[name] = spec | {"bench": figure.split(".")[0], "about": spec.get("about", name)}
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    return rows, corners


def join_rows(table, values, config_rows):
    """table.md rows by their text, values.csv lines by their name, both against the configuration."""
    by_about = {}
    for name, spec in config_rows.items():
        by_about.setdefault(spec["about"], []).append(name)
    rows, names = [], set()
    for entry in table:
        found = by_about.get(entry["Row"], [])
        if len(found) != 1:
            raise DatasheetError(f"table.md row {entry['Row']!r} matches {len(found)} rows of the configuration")
        name = found[0]
        names.add(name)
        rows.append(Row(name, entry["Row"], entry["Limit"], entry["Worst"], entry["Unit"], entry["Where"],
                        entry["Status"], config_rows[name]["bench"]))
    by_name = {row.name: row for row in rows}
    for entry in values:
        if entry["row"] not in by_name:
            raise DatasheetError(f"values.csv names row {entry['row']}, which table.md does not list")
        by_name[entry["row"]].values.append(entry)
    for row in rows:
        if row.worst and not row.values:
            raise DatasheetError(f"table.md gives {row.name} a figure, values.csv none")
        if row.values and not row.worst:
            raise DatasheetError(f"values.csv gives {row.name} figures, table.md none")
    return rows


def no_figure(status):
    return status if status.startswith("not measured") else f"not measured ({status})"


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def spoken_list(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def bench_cells(run, bench):
    """Extracted and schematic cells of a bench, from the first cell netlist of its runs."""
    files = sorted(Path(run, "spec", bench).glob("*/cells.spice"))
    if not files:
        return None
    lines = [line.strip() for line in files[0].read_text(errors="replace").split("\n")]
    extracted, schematic = [], []
    for index, line in enumerate(lines[1:], start=1):
        match = re.fullmatch(r"\* (\w+), extracted by .*", line)
        if match:
            extracted.append(match.group(1))
            continue
        # a cell's title line stands right above its .subckt line
        match = re.fullmatch(r"\* (\w+)", line)
        following = lines[index + 1].split() if index + 1 < len(lines) else []
        if match and following[:2] == [".subckt", match.group(1)] and not match.group(1).startswith("sg13g2_"):
            if match.group(1) not in schematic:
                schematic.append(match.group(1))
    return extracted, [name for name in schematic if name not in extracted]


def bench_netlist(run, bench):
    cells = bench_cells(run, bench)
    if cells is None or not any(cells):
        if bench in COMMAND_SOURCES:
            return COMMAND_SOURCES[bench]
        if cells is None:
            return None
        raise DatasheetError(f"bench {bench} simulated no cell, and no source is known for it")
    extracted, schematic = cells
    if not extracted:
        label = "schematic"
    elif schematic:
        label = f"extracted {spoken_list(extracted)}, other blocks schematic"
    else:
        label = f"extracted {spoken_list(extracted)}"
    return f"model against {label}" if bench == MODEL_BENCH else label


def required_netlist(run, bench):
    label = bench_netlist(run, bench)
    if label is None:
        raise DatasheetError(f"{Path(run, 'spec', bench)} holds no cells.spice, so its netlist is unknown")
    return label


def row_netlist(run, row):
    kinds = sorted({entry["netlist"] for entry in row.values})
    if kinds and kinds != ["schematic"] and kinds != ["configured"]:
        return ", ".join(kinds)
    if not Path(run, "spec", row.bench).is_dir():
        return "no run"
    return required_netlist(run, row.bench)


# ---------------------------------------------------------------------------
# Bench files
# ---------------------------------------------------------------------------

def log_figures(path):
    """Every 'name = number' line of a bench log, the last one of each name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def stop_reason(folder):
    """Why a run gave no figure, from its log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        return "no run.log"
    for line in path.read_text(errors="replace").split("\n"):
        lower = line.lower()
        if "timestep too small" in lower:
            match = re.search(r"time\s*=\s*([-+0-9.eE]+)", line)
            if match:
                return f"stopped at {float(match.group(1)) * 1e6:.1f} us, timestep too small"
            return "stopped, timestep too small"
        for marker in STOP_MARKERS[1:]:
            if marker in lower:
                return f"stopped, {marker}"
    return "its log ends without a result"


def analysis_minutes(folder):
    path = Path(folder) / "run.log"
    # ngspice prints the analysis time so far after each run of the deck
    seconds = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", path.read_text(errors="replace"))
    return float(seconds[-1]) / 60.0 if seconds else None


@dataclass
class SearchRun:
    name: str
    corner: str
    sample: int
    celsius: float
    figures: dict = None
    reason: str = ""
    minutes: float = None


def search_runs(run, corners):
    """Every run of the search bench, with figures where signoff took them."""
    folder = Path(run, "spec", "search")
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    order = {name: index for index, (name, _) in enumerate(corners)}
    celsius = dict(corners)
    runs = []
    for path in sorted(item for item in folder.iterdir() if item.is_dir()):
        match = re.fullmatch(r"(\w+?)(?:_sample_(\d+))?", path.name)
        if not match or match.group(1) not in order:
            raise DatasheetError(f"{path}: not a corner or a corner's sample")
        entry = SearchRun(path.name, match.group(1), int(match.group(2) or 0), celsius[match.group(1)])
        # signoff runs the post script only on a run that ended, so a run
        # without post.log gave no figure and its files may be cut short
        if (path / "post.log").is_file():
            try:
                entry.figures = search_report.search_figures(path)
            except search_report.BenchError as error:
                raise DatasheetError(f"{path}: {error}") from None
        else:
            entry.reason = stop_reason(path)
        if (path / "run.log").is_file():
            entry.minutes = analysis_minutes(path)
        runs.append(entry)
    if not runs:
        raise DatasheetError(f"{folder} holds no run")
    return sorted(runs, key=lambda entry: (order[entry.corner], entry.sample))


def volts_at(celsius, curve=temperature.CURVE):
    """Output voltage that the datasheet curve reads as celsius, on its rising branch."""
    a0, a1, a2 = curve
    if a2 == 0:
        return (celsius - a0) / a1
    root = math.sqrt(a1 * a1 - 4.0 * a2 * (a0 - celsius))
    for volts in ((-a1 + root) / (2.0 * a2), (-a1 - root) / (2.0 * a2)):
        if a1 + 2.0 * a2 * volts > 0:
            return volts
    raise DatasheetError(f"the datasheet curve does not reach {celsius} C")


def figure_name(celsius):
    return f"m{-celsius}" if celsius < 0 else str(celsius)


def run_errors(entry):
    return [entry.figures[f"error_{figure_name(celsius)}_c"] for celsius in TEMPERATURES]


def run_volts(entry):
    return [volts_at(celsius + error) for celsius, error in zip(TEMPERATURES, run_errors(entry))]


def model_outputs(run, corners):
    """The model's output at each temperature and corner, or None when the run has no model bench."""
    folder = Path(run, "spec", MODEL_BENCH)
    if not folder.is_dir():
        return None
    outputs = {}
    for corner, _ in corners:
        path = folder / corner / "model" / "model.log"
        if not path.is_file():
            outputs[corner] = None
            continue
        try:
            figures = model_params.read_figures(path.read_text(), str(path))
            outputs[corner] = [model_params.need(figures, f"model_vout_v@{celsius}", str(path))
                               for celsius in TEMPERATURES]
        except model_params.ModelError as error:
            raise DatasheetError(str(error)) from None
    return outputs


# ---------------------------------------------------------------------------
# Model statistics
# ---------------------------------------------------------------------------

@dataclass
class Statistics:
    sigma: float
    samples: int
    threshold: float
    threshold_sigma: float
    winners: numpy.ndarray
    winners_zero: numpy.ndarray


def read_statistics(folder, errors):
    folder, errors = Path(folder), Path(errors)
    for path in (folder / "banks.txt", folder / "winners.txt", errors):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing (make model-stats)")
    try:
        sigma, samples = model_stats.measured_sigma(errors)
        banks = model_stats.read_banks(folder / "banks.txt")
        chosen = model_stats.read_winners(folder / "winners.txt", len(banks))
    except (ValueError, model_stats.statistics.StatisticsError) as error:
        raise DatasheetError(str(error)) from None
    # each bank's comparator threshold is its last column
    thresholds = banks[:, model_stats.BANK_PAIRS]
    spread = float(numpy.std(thresholds, ddof=1)) if len(thresholds) > 1 else 0.0
    rows = numpy.arange(len(banks))
    return Statistics(sigma, samples, float(numpy.mean(thresholds)), spread,
                      numpy.abs(banks[rows, chosen[:, 0]]), numpy.abs(banks[rows, chosen[:, 1]]))


# ---------------------------------------------------------------------------
# Revisions
# ---------------------------------------------------------------------------

def git(folder, *arguments):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed in {folder}: {result.stderr.strip()}")
    return result.stdout


def describe(path, commit=None, outputs=()):
    """A path as its repository names it, and the commit of that repository."""
    path = Path(path).resolve()
    if commit:
        return os.path.relpath(path, ROOT) if path.is_relative_to(ROOT) else str(path), commit
    try:
        top = Path(git(path, "rev-parse", "--show-toplevel").strip())
        revision = git(top, "rev-parse", "--short", "HEAD").strip()
        status = git(top, "status", "--porcelain")
    except (DatasheetError, FileNotFoundError) as error:
        raise DatasheetError(f"cannot name the commit of {path} ({error}); pass it with --commit") from None
    skipped = {os.path.relpath(Path(output).resolve(), top) for output in outputs}
    changed = [line[3:].split(" -> ")[-1].strip('"') for line in status.split("\n") if line.strip()]
    changed = [name for name in changed if name not in skipped]
    name = os.path.relpath(path, top) if path.is_relative_to(top) else str(path)
    return name, revision + (" with uncommitted changes" if changed else "")


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

CORNER_COLOURS = ("tab:blue", "tab:orange", "tab:red", "tab:green", "tab:purple")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT:
        raise DatasheetError(f"{path} has {size} bytes, more than {PLOT_LIMIT}")


def plot_vout(path, runs, corners, model):
    """vout against temperature above, and its distance from the datasheet curve below."""
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(PLOT_SIZE[0], PLOT_SIZE[1] * 1.4),
                                             gridspec_kw={"height_ratios": (3, 2)})
    span = numpy.linspace(min(TEMPERATURES), max(TEMPERATURES), 67)
    upper.plot(span, [volts_at(value) for value in span], color="0.6", linewidth=1, label="datasheet curve")
    lower.axhline(0.0, color="0.6", linewidth=1)
    curve = [volts_at(celsius) for celsius in TEMPERATURES]
    for index, (corner, _) in enumerate(corners):
        colour = CORNER_COLOURS[index % len(CORNER_COLOURS)]
        series = [(run_volts(entry), "o-", f"{corner}, transistors") for entry in runs
                  if entry.corner == corner and entry.sample == 0 and entry.figures]
        if model and model.get(corner):
            series.append((model[corner], "x", f"{corner}, model"))
        for volts, style, label in series:
            upper.plot(TEMPERATURES, volts, style, color=colour, markersize=8, label=label)
            lower.plot(TEMPERATURES, [1e3 * (value - line) for value, line in zip(volts, curve)], style,
                       color=colour, markersize=8)
    upper.set_ylabel("vout (V)")
    lower.set_ylabel("vout - curve (mV)")
    lower.set_xlabel("Temperature (C)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)
    save(figure, path)


def plot_error(path, runs, corners, limit):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for index, (corner, _) in enumerate(corners):
        colour = CORNER_COLOURS[index % len(CORNER_COLOURS)]
        labelled = False
        for entry in runs:
            if entry.corner == corner and entry.sample > 0 and entry.figures:
                axes.plot(TEMPERATURES, run_errors(entry), "o-", color=colour,
                          label=None if labelled else f"{corner} samples")
                labelled = True
    if limit is not None:
        for bound in (-limit, limit):
            axes.axhline(bound, color="0.3", linestyle="--", linewidth=1)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Temperature error (C)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def empirical_cdf(values):
    ordered = numpy.sort(values)
    return ordered, numpy.arange(1, len(ordered) + 1) / len(ordered)


def plot_winners(path, stats):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    top = float(max(numpy.max(stats.winners), numpy.max(stats.winners_zero)))
    span = numpy.linspace(0.0, top, 200)
    axes.plot(span, model_stats.rule_cdf(span, stats.sigma), color="black", linewidth=1.5,
              label="bank-sizing rule")
    # every bank would make a large PNG, so the curves are thinned to 400 points
    label_drawn = f"model, thresholds {stats.threshold:.4f} ± {stats.threshold_sigma:.4f} % (1 sigma)"
    for values, label, style in ((stats.winners, label_drawn, "-"),
                                 (stats.winners_zero, "model, threshold 0", "--")):
        ordered, fraction = empirical_cdf(values)
        keep = numpy.unique(numpy.linspace(0, len(ordered) - 1, 400).astype(int))
        axes.step(ordered[keep], fraction[keep], style, where="post", label=label)
    axes.set_xlabel("Winner's |e| (%)")
    axes.set_ylabel("Fraction of banks")
    axes.set_xlim(0.0, top)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path)


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def cell(text):
    return text.replace("|", "\\|") if text else "–"


def spec_table(rows, run):
    lines = ["| Row | Requirement | Limit | Worst | Corner | Status | Netlist |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        worst = f"{row.worst} {row.unit}".strip() if row.worst else "not measured"
        lines.append("| " + " | ".join(cell(text) for text in (
            row.name, row.about, f"{row.limit} {row.unit}".strip() if row.limit != "no limit" else row.limit,
            worst, row.where, row.status, row_netlist(run, row))) + " |")
    return "\n".join(lines)


def search_table(runs):
    lines = ["| Run | Code | Done | Valid | Error at -40 C | Error at 27 C | Error at 125 C | Pair excess | Analysis time |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in runs:
        minutes = f"{entry.minutes:.1f} min" if entry.minutes is not None else "–"
        if entry.figures:
            figures = entry.figures
            errors = [f"{value:+.3f} C" for value in run_errors(entry)]
            cells = [entry.name, f"{figures['code']:03b}", f"{figures['t_done_us']:.1f} us",
                     f"{figures['t_valid_us']:.1f} us", *errors, f"{figures['pair_excess_pp']:.3f} pp", minutes]
        else:
            cells = [entry.name, f"no figure ({entry.reason})", "–", "–", "–", "–", "–", "–", minutes]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def missing_runs(runs, samples):
    """A sentence naming the runs, nominal or mismatch samples, that gave no figure."""
    kind = [entry for entry in runs if (entry.sample > 0) == samples]
    if not kind:
        return "The run holds no mismatch sample." if samples else "The run holds no run without mismatch."
    absent = [entry for entry in kind if not entry.figures]
    if not absent:
        return "Every run gave a figure."
    parts = [f"{entry.corner}{f' sample {entry.sample}' if entry.sample else ''} ({entry.reason})"
             for entry in absent]
    return f"No figure came from {spoken_list(parts)}."


class Renderer:
    """Placeholders are {{kind:argument|format}}; an unknown or empty one is an error."""

    def __init__(self, context):
        self.context = context

    def number(self, value, style):
        try:
            return format(value, style or ".4g")
        except (ValueError, TypeError):
            raise DatasheetError(f"format {style!r} does not suit {value!r}") from None

    def substitute(self, match):
        kind, _, argument = match.group(1).partition(":")
        style = match.group(2)
        handler = getattr(self, "field_" + kind.strip(), None)
        if handler is None:
            raise DatasheetError(f"unknown placeholder {match.group(0)}")
        return handler(argument.strip(), style)

    def render(self, template):
        text = re.sub(r"\{\{\s*([^}|]+?)\s*(?:\|\s*([^}]*?)\s*)?\}\}", self.substitute, template)
        if "{{" in text or "}}" in text:
            raise DatasheetError("the template holds a placeholder that cannot be read")
        return text

    # fields
    def field_text(self, argument, style):
        if argument not in self.context["text"]:
            raise DatasheetError(f"unknown text {argument}")
        return self.context["text"][argument]

    def row(self, name):
        rows = {row.name: row for row in self.context["rows"]}
        if name not in rows:
            raise DatasheetError(f"the run has no row {name}")
        return rows[name]

    def field_worst(self, argument, style):
        row = self.row(argument)
        if not row.worst:
            return no_figure(row.status)
        return f"{self.number(float(row.worst), style)} {row.unit}".strip()

    def field_where(self, argument, style):
        row = self.row(argument)
        return row.where if row.where else no_figure(row.status)

    def field_value(self, argument, style):
        name, _, where = argument.partition("@")
        row = self.row(name)
        if not row.values:
            return no_figure(row.status)
        found = [entry for entry in row.values if entry["where"] == where]
        if len(found) != 1:
            raise DatasheetError(f"values.csv has {len(found)} figures of {name} at {where!r}")
        return f"{self.number(found[0]['value'], style)} {found[0]['unit']}".strip()

    def field_search(self, argument, style):
        name, _, figure = argument.partition(":")
        runs = {entry.name: entry for entry in self.context["runs"]}
        if name not in runs:
            raise DatasheetError(f"the run has no search run {name}")
        entry = runs[name]
        if not entry.figures:
            return f"no figure ({entry.reason})"
        if figure not in entry.figures:
            raise DatasheetError(f"search run {name} has no figure {figure}")
        return self.number(entry.figures[figure], style)

    def field_log(self, argument, style):
        folder, _, figure = argument.rpartition(":")
        figures = log_figures(Path(self.context["run"], "spec", folder, "run.log"))
        if figure not in figures:
            raise DatasheetError(f"spec/{folder}/run.log has no figure {figure}")
        return self.number(figures[figure], style)

    def field_netlist(self, argument, style):
        return required_netlist(self.context["run"], argument)

    def field_curve(self, argument, style):
        names = {"a0": 0, "a1": 1, "a2": 2}
        if argument not in names:
            raise DatasheetError(f"the curve has no constant {argument}")
        return self.number(temperature.CURVE[names[argument]], style)

    def field_stats(self, argument, style):
        stats = self.context["stats"]
        values = {"sigma": stats.sigma, "samples": stats.samples, "banks": len(stats.winners),
                  "threshold": stats.threshold, "threshold_sigma": stats.threshold_sigma}
        if argument not in values:
            raise DatasheetError(f"the model statistics have no {argument}")
        return self.number(values[argument], style)


# ---------------------------------------------------------------------------
# Captions
# ---------------------------------------------------------------------------

def figure_block(number, image, title, caption):
    return f"![Figure {number}. {title}]({image})\n\n*Figure {number}.* {caption}"


def captions(context):
    run_text, rows, runs = context["text"]["run"], context["rows"], context["runs"]
    search_netlist = required_netlist(context["run"], "search")
    model = context["model"]
    agreement = {row.name: row for row in rows}.get(MODEL_ROW)
    if agreement is None:
        agreement_text = "not listed"
    elif agreement.worst:
        agreement_text = f"{agreement.worst} {agreement.unit}".strip()
    else:
        agreement_text = no_figure(agreement.status)
    if model is None:
        model_text = (f"The run holds no output of the real-number model, so its figure model.error_c "
                      f"({MODEL_ROW}) stands as {agreement_text} in Section 6.")
    else:
        absent = [corner for corner, values in model.items() if values is None]
        model_text = (f"Crosses are the real-number model at the same corners ({MODEL_BENCH} bench of the same "
                      f"run, model), whose figure model.error_c ({MODEL_ROW}) is {agreement_text}.")
        if absent:
            model_text += f" The model gave no output at {spoken_list(absent)}."
    stats = context["stats"]
    limit = context["limit"]
    limit_text = f"the ±{limit:g} C limit of {ERROR_ROW}" if limit is not None else f"absent, as {ERROR_ROW} has no max"
    return [
        (PLOT_VOUT, "Output voltage against temperature",
         f"Output voltage against temperature at the corners without mismatch, from the search bench of the "
         f"{run_text} ({search_netlist}). The corner's own temperature is read in the main run, the other two "
         f"in its force reads. The grey line is the datasheet curve, and the lower panel gives each point's distance "
         f"from it. {missing_runs(runs, False)} {model_text}"),
        (PLOT_ERROR, "Temperature error with mismatch",
         f"Temperature error against temperature for each fixed-seed mismatch sample, from the search bench of the "
         f"{run_text} ({search_netlist}). The error is the datasheet curve's reading minus the true temperature, "
         f"and the dashed lines are {limit_text}. {missing_runs(runs, True)}"),
        (PLOT_WINNERS, "Winner distribution against the bank-sizing rule",
         f"Empirical distribution of the winner's |e| over {len(stats.winners):,} sampled banks from the real-number "
         f"model (controller RTL with the bank model, make model-stats, {context['text']['stats']}), with the "
         f"comparator threshold that each bank draws from the comparator's mismatch runs (mean {stats.threshold:.4f} %, "
         f"sigma {stats.threshold_sigma:.4f} %, schematic) and without it, against the bank-sizing rule "
         f"P(r) = 1 - (1 - erf(r/(σ·√2)))^8 with σ = {stats.sigma:.3f} % from {stats.samples} unit pair mismatch "
         f"runs (make pair-mismatch, schematic)."),
    ]


def layout_use(run, run_text, cell_name):
    """Which benches of the run simulate a drawn cell's extraction."""
    benches = sorted(path.name for path in Path(run, "spec").iterdir() if path.is_dir())
    extracted = [bench for bench in benches if (cells := bench_cells(run, bench)) and cell_name in cells[0]]
    if not extracted:
        return f"No bench of the {run_text} simulates its extraction."
    return f"The {spoken_list(extracted)} benches of the {run_text} simulate its extraction."


def figures_section(context, out_dir):
    blocks = []
    for number, (image, title, caption) in enumerate(captions(context), start=1):
        blocks.append(figure_block(number, image, title, caption))
    start = len(blocks) + 1
    for number, (path, cell_name, name) in enumerate(LAYOUTS, start=start):
        image = ROOT / path
        if not image.is_file():
            raise DatasheetError(f"{path} is missing (make layout)")
        relative = os.path.relpath(image, Path(out_dir).resolve())
        blocks.append(figure_block(
            number, relative, f"Layout of the {name}",
            f"Drawn layout of the {name} (cell {cell_name}), as make layout draws it at {context['text']['tree']}. "
            f"{layout_use(context['run'], context['text']['run'], cell_name)}"))
    return "\n\n".join(blocks)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def generate(args):
    out_dir = Path(args.out)
    run = Path(args.run)
    spec = run / "spec"
    template_path = Path(args.template)
    if not template_path.is_file():
        raise DatasheetError(f"template {template_path} is missing")
    if not spec.is_dir():
        raise DatasheetError(f"{spec} is missing: no sign-off run in {run}")

    config_rows, corners = read_config(args.config, args.root)
    rows = join_rows(read_spec_table(spec / "table.md"), read_values(spec / "values.csv"), config_rows)
    runs = search_runs(run, corners)
    model = model_outputs(run, corners)
    stats = read_statistics(args.stats, args.pair_errors)

    outputs = [out_dir / "datasheet.md", out_dir / PLOT_VOUT, out_dir / PLOT_ERROR, out_dir / PLOT_WINNERS]
    run_name, run_commit = describe(run, args.commit, outputs)
    stats_name, stats_commit = describe(args.stats, args.commit, outputs)
    _, tree_commit = describe(ROOT, args.commit, outputs)
    template_name = os.path.relpath(template_path.resolve(), ROOT)
    run_text = f"sign-off run {run_name} of commit {run_commit}"
    context = {
        "run": run, "rows": rows, "runs": runs, "model": model, "stats": stats,
        "limit": config_rows.get(ERROR_ROW, {}).get("max"),
        "text": {
            "run": run_text,
            "stats": f"{stats_name} of commit {stats_commit}",
            "tree": f"commit {tree_commit}",
            "generated": (f"This datasheet is generated by scripts/gen_datasheet.py from {template_name} and the "
                          f"{run_text}. Do not edit it by hand."),
            "not_measured": not_measured_text(rows, run_text),
        },
    }
    context["text"]["spec_table"] = spec_table(rows, run)
    context["text"]["search_table"] = search_table(runs)
    context["text"]["figures"] = figures_section(context, out_dir)

    text = Renderer(context).render(template_path.read_text())
    banner = (f"<!-- Generated by scripts/gen_datasheet.py from {template_name} and the {run_text}. "
              f"Do not edit by hand: edit the template and run make datasheet. -->\n")

    # plots to temporary names first, so a failure leaves the old files
    out_dir.mkdir(parents=True, exist_ok=True)
    drawn = [(PLOT_VOUT, lambda path: plot_vout(path, runs, corners, model)),
             (PLOT_ERROR, lambda path: plot_error(path, runs, corners, context["limit"])),
             (PLOT_WINNERS, lambda path: plot_winners(path, stats))]
    try:
        for name, draw in drawn:
            draw(out_dir / f".{name}")
        for name, _ in drawn:
            os.replace(out_dir / f".{name}", out_dir / name)
    finally:
        for name, _ in drawn:
            (out_dir / f".{name}").unlink(missing_ok=True)
    temporary = out_dir / ".datasheet.md"
    temporary.write_text(banner + text)
    os.replace(temporary, out_dir / "datasheet.md")
    return out_dir / "datasheet.md"


def not_measured_text(rows, run_text):
    absent = [row.name for row in rows if not row.worst]
    if not absent:
        return f"Every row gave a figure in the {run_text}."
    return f"In the {run_text}, {len(absent)} of {len(rows)} rows gave no figure: {spoken_list(absent)}."


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/tutsen", help="sign-off run folder, holding spec/")
    parser.add_argument("--config", default="signoff/tutsen.toml")
    parser.add_argument("--template", default="doc/datasheet.template.md")
    parser.add_argument("--stats", default="build/model_stats", help="folder of banks.txt and winners.txt")
    parser.add_argument("--pair-errors", default="build/mismatch/pair_errors.txt")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--commit", default=None, help="commit to name in place of git's")
    parser.add_argument("--root", default=str(ROOT), help="folder that configuration includes are relative to")
    args = parser.parse_args(argv)
    try:
        path = generate(args)
    except (DatasheetError, OSError) as error:
        print(f"gen_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"gen_datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
