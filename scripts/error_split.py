#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# error_split.py  temperature error by source and HBT sweep
# ---------------------------------------------------------------------------
"""Diagnostic tables from the schematic, never a sign-off figure."""

import argparse
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank_sizing  # noqa: E402
import temperature  # noqa: E402

MIRROR_SENSITIVITY = -0.98          # output change per unit pair mirror error
BANK_PAIRS         = 8
ONE_SIGMA_YIELD    = math.erf(1 / math.sqrt(2))
THREE_SIGMA_YIELD  = math.erf(3 / math.sqrt(2))
SPLIT_TEMPERATURES = (27, 125)
SWEEP_SECTIONS     = ("hbt_typ", "hbt_wcs", "hbt_bcs")
SWEEP_TEMPERATURES = (-40, 27, 125)
SETTLE_LIMIT_UV    = 50.0           # vout drift over the last 10 us
DIAGNOSTIC         = "diagnostic from the schematic, not a sign-off figure"


# ---------------------------------------------------------------------------
# Sensitivities
# ---------------------------------------------------------------------------

def kelvin(celsius):
    return celsius + temperature.ZERO_CELSIUS


def ptat_to_celsius(fraction, celsius):
    """A fractional error of a PTAT output, as temperature."""
    return fraction * kelvin(celsius)


def mirror_to_celsius(error, celsius):
    """A Brokaw mirror error e = (I_D2 - I_D1)/I_D1, as temperature."""
    return ptat_to_celsius(MIRROR_SENSITIVITY * error, celsius)


def offset_to_celsius(volts, vout):
    return volts / temperature.slope_volts_per_kelvin(vout)


def survivor_error(sigma, probability, pairs=BANK_PAIRS):
    """|e| that the best of n pairs stays within with the given probability."""
    if sigma <= 0:
        raise ValueError("the unit pair sigma must be positive")
    if not 0 < probability < 1:
        raise ValueError("the probability must lie in (0, 1)")
    single = 1 - (1 - probability) ** (1 / pairs)
    return sigma * math.sqrt(2) * bank_sizing.erf_inverse(single)


def largest(rows, key):
    """The row of largest magnitude of key, keeping its sign."""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows")
    return max(rows, key=lambda row: abs(row[key]))


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_columns(path, columns, minimum=2):
    """Rows of seed and values; a missing, short or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns: {line!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite: {line!r}")
        rows.append(values)
    if len(rows) < minimum:
        raise ValueError(f"{path}: need at least {minimum} rows, found {len(rows)}")
    return rows


def read_log(path, names):
    """Named figures printed as 'name = value' in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                value = float(words[2])
            except ValueError:
                raise ValueError(f"{path}: {words[0]} is not a number: {words[2]!r}")
            if not math.isfinite(value):
                raise ValueError(f"{path}: {words[0]} is not finite")
            if words[0] in found:
                raise ValueError(f"{path}: {words[0]} printed twice")
            found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Error split
# ---------------------------------------------------------------------------

def sample_row(name, samples):
    """Mean, 1 sigma and 3 sigma of per-seed errors in C."""
    spread = statistics.stdev(samples)
    return {
        "source": name,
        "seeds": len(samples),
        "mean": statistics.mean(samples),
        "sigma": spread,
        "three_sigma": 3 * spread,
        "modelled": spread > 0,
    }


def survivor_row(name, pair_errors_pct, celsius):
    sigma = statistics.stdev(pair_errors_pct) / 100
    return {
        "source": name,
        "seeds": len(pair_errors_pct),
        "mean": None,
        "sigma": abs(mirror_to_celsius(survivor_error(sigma, ONE_SIGMA_YIELD), celsius)),
        "three_sigma": abs(mirror_to_celsius(survivor_error(sigma, THREE_SIGMA_YIELD), celsius)),
        "modelled": sigma > 0,
    }


def split_rows(folder):
    """Every source at 27 and 125 C, read in full before anything is printed."""
    folder = Path(folder)
    npn = read_columns(folder / "npn_dvbe.txt", 3)
    ideal = read_columns(folder / "npn_ideal.txt", 1, minimum=1)
    if len(ideal) != 1 or ideal[0][0] <= 0:
        raise ValueError(f"{folder / 'npn_ideal.txt'}: need one positive dVbe")
    ideal = ideal[0][0]
    pairs = [row[1] for row in read_columns(folder / "pair_errors.txt", 2)]

    tables = {}
    for celsius in SPLIT_TEMPERATURES:
        match = read_columns(folder / f"output_match_{celsius}.txt", 2)
        ratio = read_columns(folder / f"resistor_ratio_{celsius}.txt", 2)
        offset = read_columns(folder / f"buffer_offset_{celsius}.txt", 3)
        tables[celsius] = [
            sample_row("npn13G2 area draw (1:8 dVbe)",
                       [ptat_to_celsius((row[1] - ideal) / ideal, celsius) for row in npn]),
            survivor_row("Survivor pair, best of eight", pairs, celsius),
            sample_row("Output mirror Mr to Mo",
                       [ptat_to_celsius(row[1] / 100, celsius) for row in match]),
            sample_row("Rout to R1 ratio",
                       [ptat_to_celsius(row[1] / 100, celsius) for row in ratio]),
            sample_row("Buffer offset",
                       [offset_to_celsius(row[1] / 1000, row[2]) for row in offset]),
        ]
    return tables


def format_split(tables):
    lines = [f"Untrimmed temperature error by source, {DIAGNOSTIC}", ""]
    header = "| Source | Seeds |"
    rule = "|---|---|"
    for celsius in SPLIT_TEMPERATURES:
        header += f" Mean at {celsius} C | 1 sigma at {celsius} C | 3 sigma at {celsius} C |"
        rule += "---|---|---|"
    lines += [header, rule]

    first = tables[SPLIT_TEMPERATURES[0]]
    for index, row in enumerate(first):
        cells = [row["source"], str(row["seeds"])]
        for celsius in SPLIT_TEMPERATURES:
            entry = tables[celsius][index]
            if not entry["modelled"]:
                cells += ["not modelled"] * 3
                continue
            mean = "" if entry["mean"] is None else f"{entry['mean']:+.2f}"
            cells += [mean, f"{entry['sigma']:.2f}", f"{entry['three_sigma']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")

    for label, keep in (("Total in quadrature", lambda row: True),
                        ("Total without the npn area draw", lambda row: not row["source"].startswith("npn"))):
        cells = [label, ""]
        for celsius in SPLIT_TEMPERATURES:
            rows = [row for row in tables[celsius] if row["modelled"] and keep(row)]
            cells += ["", f"{quadrature(row['sigma'] for row in rows):.2f}",
                      f"{quadrature(row['three_sigma'] for row in rows):.2f}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines.append("")
    for celsius in SPLIT_TEMPERATURES:
        modelled = [row for row in tables[celsius] if row["modelled"]]
        top = largest(modelled, "three_sigma")
        lines.append(f"largest source at {celsius} C: {top['source']} ({top['three_sigma']:.2f} C, 3 sigma)")
    for row in first:
        if not row["modelled"]:
            lines.append(f"{row['source']}: no spread over its seeds, the kit does not model this source")
    lines.append("errors in C; survivor columns are the best-of-eight |e| at P = 0.683 and 0.997")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# HBT sweep
# ---------------------------------------------------------------------------

SWEEP_FIGURES = ("dvbe_mv", "vout_v", "vout_drift_uv", "ic1_ua", "ic2_ua", "ie2_ua")


def sweep_point(figures, section, celsius):
    ideal = temperature.thermal_voltage(celsius) * math.log(8)
    ratio = figures["dvbe_mv"] / 1000 / ideal
    if not 0.9 < ratio < 1.1:
        raise ValueError(f"{section} at {celsius} C: dVbe is {figures['dvbe_mv']:.2f} mV, the core is not live")
    if abs(figures["vout_drift_uv"]) > SETTLE_LIMIT_UV:
        raise ValueError(f"{section} at {celsius} C: vout still moves {figures['vout_drift_uv']:.1f} uV")
    if figures["ie2_ua"] == 0:
        raise ValueError(f"{section} at {celsius} C: no emitter current in Q2")
    return {
        "section": section,
        "celsius": celsius,
        "dvbe_mv": figures["dvbe_mv"],
        "ratio": ratio,
        "ratio_nf": ratio / temperature.emission_coefficient(celsius),
        "alpha": abs(figures["ic2_ua"] / figures["ie2_ua"]),
        "collector_ratio": figures["ic1_ua"] / figures["ic2_ua"],
        "vout": figures["vout_v"],
        "error": temperature.read_temperature(figures["vout_v"]) - celsius,
    }


def sweep_rows(folder):
    folder = Path(folder)
    rows = []
    for section in SWEEP_SECTIONS:
        for celsius in SWEEP_TEMPERATURES:
            figures = read_log(folder / section / str(celsius) / "run.log", SWEEP_FIGURES)
            rows.append(sweep_point(figures, section, celsius))
    return rows


def format_sweep(rows):
    lines = [f"Core and output over temperature and HBT section, tt MOS, 3.3 V, {DIAGNOSTIC}", "",
             "| HBT section | T (C) | dVbe (mV) | dVbe / (kT/q ln 8) | dVbe / (nf kT/q ln 8) "
             "| Ic2/Ie2 | Ic1/Ic2 | vout (V) | Error (C) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['section']} | {row['celsius']} | {row['dvbe_mv']:.3f} | {row['ratio']:.5f} "
                     f"| {row['ratio_nf']:.5f} | {row['alpha']:.5f} | {row['collector_ratio']:.5f} "
                     f"| {row['vout']:.5f} | {row['error']:+.2f} |")
    worst = largest(rows, "error")
    lines += ["", f"worst error: {worst['error']:+.2f} C ({worst['section']} at {worst['celsius']} C)"]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# npn13G2 unit arrays
# ---------------------------------------------------------------------------

ARRAY_CORNERS = (("typical", 27), ("slow_cold", -40), ("fast_hot", 125))
ARRAY_FIGURES = ("dvbe_mv",)
READ_TEMPERATURES = (-40, 27, 125)


def array_errors(nominal_mv, sample_mv, celsius):
    """Temperature error of each sample's dVbe against the corner's own without mismatch."""
    if nominal_mv <= 0:
        raise ValueError("the dVbe without mismatch must be positive")
    return [ptat_to_celsius(value / nominal_mv - 1, celsius) for value in sample_mv]


def array_row(variant, corner, celsius, nominal_mv, sample_mv):
    if len(sample_mv) < 2:
        raise ValueError(f"{variant} at {corner}: need at least two seeds")
    errors = array_errors(nominal_mv, sample_mv, celsius)
    hot = array_errors(nominal_mv, sample_mv, max(READ_TEMPERATURES))
    worst = max(hot, key=abs)
    return {"variant": variant, "corner": corner, "seeds": len(errors), "nominal_mv": nominal_mv,
            "mean": statistics.mean(errors), "sigma": statistics.stdev(errors),
            "sigma_hot": statistics.stdev(hot), "worst_hot": worst}


def array_rows(folder):
    folder = Path(folder)
    variants = sorted(path.name for path in folder.iterdir() if (path / "core.spice").is_file())
    if not variants:
        raise ValueError(f"{folder}: no variant folders")
    rows = []
    for variant in variants:
        for corner, celsius in ARRAY_CORNERS:
            base = folder / variant / corner
            nominal = read_log(base / "0" / "run.log", ARRAY_FIGURES)["dvbe_mv"]
            seeds = sorted((path for path in base.iterdir() if path.name != "0"), key=lambda path: int(path.name))
            samples = [read_log(path / "run.log", ARRAY_FIGURES)["dvbe_mv"] for path in seeds]
            rows.append(array_row(variant, corner, celsius, nominal, samples))
    return rows


def format_arrays(rows):
    lines = [f"Core dVbe with npn13G2 unit arrays, HBT mismatch only, {DIAGNOSTIC}", "",
             "| Q1:Q2 units | Corner | Seeds | dVbe without mismatch (mV) | Mean (C) | 1 sigma (C) "
             "| 1 sigma at 125 C (C) | Worst seed at 125 C (C) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['variant'].replace('_', ':')} | {row['corner']} | {row['seeds']} "
                     f"| {row['nominal_mv']:.3f} | {row['mean']:+.2f} | {row['sigma']:.2f} "
                     f"| {row['sigma_hot']:.2f} | {row['worst_hot']:+.2f} |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode", required=True)
    split = sub.add_parser("split", help="error by source from the collected tables")
    split.add_argument("folder")
    sweep = sub.add_parser("sweep", help="nine-point HBT sweep from its run logs")
    sweep.add_argument("folder")
    arrays = sub.add_parser("arrays", help="core dVbe error of each npn13G2 array variant")
    arrays.add_argument("folder")
    args = parser.parse_args(argv)

    try:
        if args.mode == "split":
            text = format_split(split_rows(args.folder))
        elif args.mode == "sweep":
            text = format_sweep(sweep_rows(args.folder))
        else:
            text = format_arrays(array_rows(args.folder))
    except (OSError, ValueError) as error:
        print(f"error_split: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
