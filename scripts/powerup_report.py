#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# powerup_report.py  figures of the whole-IP power-up runs
# ---------------------------------------------------------------------------
"""Reads what benches/powerup.sp wrote and prints its figures."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import temperature  # noqa: E402
from search_report import BenchError, column, load_meta, load_table, rising_edges, value_at, window_mean  # noqa: E402

PAIRS          = 8
BOOT           = 8
BUSES          = ("s", "a", "b")
LOGIC_LEVEL    = 0.6          # V, 1.2 V domain
VDDA_LIVE      = 0.5          # V
VDDD_ABSENT    = 0.1          # V
VDDA_UP        = 0.95         # fraction of vdd
PTAT_WINDOW    = 2e-6         # s, before the first window
PTAT_LIMITS    = (0.95, 1.05)
REGULATE_BAND  = 0.002        # of V(R1) before the first window
CODE_DELAY     = 2e-6         # s after done
META_KEYS      = ("case", "ten", "tup", "tstop", "vdd")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_log(path):
    """Analysis time (s) and temperature (C); a stalled run is an error that says where."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text(errors="replace")
    stall = re.search(r"[Tt]imestep too small; time = ([^,\s]+), timestep = \S+: trouble with ([^:\s]+)", text)
    if stall:
        raise BenchError(f"the run stopped at {float(stall.group(1)) * 1e6:.6g} us with "
                         f"'timestep too small' on {stall.group(2)}")
    times = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not times:
        raise BenchError(f"{path} gives no analysis time, so the run did not finish")
    temperatures = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not temperatures:
        raise BenchError(f"{path} gives no analysis temperature")
    try:
        return float(times[-1]), float(temperatures[-1])
    except ValueError:
        raise BenchError(f"{path}: cannot read the analysis time or temperature") from None


def read_run(folder):
    folder = Path(folder)
    meta = load_meta(folder / "powerup_meta.txt")
    for key in META_KEYS:
        if key not in meta:
            raise BenchError(f"powerup_meta.txt has no {key}")
    table = load_table(folder / "powerup_main.txt")
    log = folder / "run.log"
    seconds, celsius = read_log(log if log.is_file() or not (folder / "run.part").is_file() else folder / "run.part")
    stop = float(table["time"][-1])
    if stop < meta["tstop"] * (1.0 - 1e-6):
        raise BenchError(f"the data end at {stop * 1e6:.4g} us, before the stop time of {meta['tstop'] * 1e6:.4g} us")
    return meta, table, seconds, celsius


# ---------------------------------------------------------------------------
# Selection after the level shifters
# ---------------------------------------------------------------------------

def connected(table, bus, index):
    """Where the shifted select line of a pair is high, with vdda able to drive a switch."""
    vdda = column(table, "vdda")
    line = column(table, f"xdut.sel_{bus}{index}_h")
    return (vdda > VDDA_LIVE) & (line > 0.5 * vdda)


def double_connections(table):
    """(pair, time) of each start of a pair sitting on two buses at once."""
    time = table["time"]
    found = []
    for pair in range(PAIRS):
        count = sum(connected(table, bus, pair).astype(int) for bus in BUSES)
        twice = count > 1
        starts = numpy.nonzero(twice & ~numpy.concatenate(([False], twice[:-1])))[0]
        found += [(pair, float(time[start])) for start in starts]
    return sorted(found, key=lambda item: item[1])


def rest_state(table, vdd):
    """1 if, with vdda up and vddd absent, the boot pair alone is connected; None without such a stretch."""
    stretch = (column(table, "vdda") > VDDA_UP * vdd) & (column(table, "vddd") < VDDD_ABSENT)
    if not numpy.any(stretch):
        return None
    boot = connected(table, "s", BOOT)[stretch]
    others = [connected(table, bus, pair)[stretch] for bus in BUSES for pair in range(PAIRS)]
    return int(bool(numpy.all(boot)) and not any(numpy.any(line) for line in others))


def survivor(table, instant):
    time = table["time"]
    high = [pair for pair in range(PAIRS)
            if value_at(time, column(table, f"xdut.sel_s{pair}_h"), instant) > 0.5 * value_at(time, column(table, "vdda"), instant)]
    boot = value_at(time, column(table, f"xdut.sel_s{BOOT}_h"), instant) > 0.5 * value_at(time, column(table, "vdda"), instant)
    if len(high) != 1 or boot:
        raise BenchError(f"{len(high)} pairs and {'the' if boot else 'no'} boot pair are on the S bus "
                         f"at {instant * 1e6:.2f} us, not one pair alone")
    return high[0]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def ptat_voltage(celsius):
    """nf(T)·kT/q·ln 8, the V(R1) of an exact mirror."""
    return temperature.emission_coefficient(celsius) * temperature.thermal_voltage(celsius) * math.log(8)


def regulation(table, search):
    """First instant V(R1) reaches 99.8% of its mean over the window before the search.

    V(R1) carries Q2's current, so this is the drop-out point that the startup
    bench reads on ve.
    """
    time = table["time"]
    vr1 = column(table, "vr1")
    level = (1.0 - REGULATE_BAND) * window_mean(time, vr1, search - PTAT_WINDOW, search)
    if vr1[0] >= level:
        return float(time[0])
    return rising_edges(time, vr1, level)[0]


def first_edge(table, name, what):
    edges = rising_edges(table["time"], column(table, name), LOGIC_LEVEL)
    if not edges:
        raise BenchError(f"{what} never rose")
    return edges[0]


def run_figures(folder):
    meta, table, seconds, celsius = read_run(folder)
    time = table["time"]
    vdda = column(table, "vdda")
    figures = {"analysis_cpu_min": seconds / 60.0}

    ready = first_edge(table, "ready", "ready")
    figures["t_ready_us"] = ready * 1e6
    figures["vdda_at_ready_v"] = value_at(time, vdda, ready)

    search = first_edge(table, "window", "window")
    if search - PTAT_WINDOW < ready:
        raise BenchError(f"the search started at {search * 1e6:.2f} us, within {PTAT_WINDOW * 1e6:g} us of ready")
    figures["t_search_us"] = search * 1e6
    figures["vdda_at_search_v"] = value_at(time, vdda, search)
    vr1 = window_mean(time, column(table, "vr1"), search - PTAT_WINDOW, search)
    figures["ptat_ratio"] = vr1 / ptat_voltage(celsius)

    regulate = regulation(table, search)
    figures["t_regulate_us"] = regulate * 1e6
    figures["vdda_at_regulate_v"] = value_at(time, vdda, regulate)
    figures["ready_margin_v"] = figures["vdda_at_ready_v"] - figures["vdda_at_regulate_v"]

    doubles = double_connections(table)
    figures["double_connections"] = len(doubles)
    if doubles:
        figures["first_double_pair"] = doubles[0][0]
        figures["first_double_us"] = doubles[0][1] * 1e6
    rest = rest_state(table, meta["vdd"])
    if rest is not None:
        figures["boot_rest_ok"] = rest

    done = first_edge(table, "done", "done")
    if done + CODE_DELAY > time[-1]:
        raise BenchError(f"done rose at {done * 1e6:.2f} us, too late to read the code")
    figures["done"] = 1
    figures["t_done_us"] = done * 1e6
    figures["code"] = survivor(table, done + CODE_DELAY)
    return figures


def failures(figures):
    found = []
    if figures["double_connections"]:
        found.append(f"pair {figures['first_double_pair']} sits on two buses at {figures['first_double_us']:.3f} us")
    if figures["t_ready_us"] < figures["t_regulate_us"]:
        found.append(f"ready rose at {figures['t_ready_us']:.3f} us, before the core regulated "
                     f"at {figures['t_regulate_us']:.3f} us")
    low, high = PTAT_LIMITS
    if not low <= figures["ptat_ratio"] <= high:
        found.append(f"ptat_ratio {figures['ptat_ratio']:.4f} lies outside {low} to {high}")
    if figures.get("boot_rest_ok", 1) != 1:
        found.append("with vddd absent the boot pair is not alone on the S bus")
    if "normal_code" in figures and figures["code"] != figures["normal_code"]:
        found.append(f"code {figures['code']} differs from the normal start's {figures['normal_code']}")
    return found


def figures_against(folder, normal=None, code=None):
    figures = run_figures(folder)
    if normal is not None:
        try:
            figures["normal_code"] = run_figures(normal)["code"]
        except BenchError as error:
            raise BenchError(f"normal start: {error}") from None
    elif code is not None:
        figures["normal_code"] = code
    if "normal_code" in figures:
        figures["code_match"] = int(figures["code"] == figures["normal_code"])
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="powerup_report.py")
    parser.add_argument("run_folder")
    parser.add_argument("normal_folder", nargs="?")
    parser.add_argument("--code", type=int, help="the normal start's code, where no normal run is at hand")
    args = parser.parse_args(argv[1:])
    if args.normal_folder and args.code is not None:
        print("powerup_report: give a normal run or a code, not both", file=sys.stderr)
        return 2
    try:
        figures = figures_against(args.run_folder, args.normal_folder, args.code)
    except BenchError as error:
        print(f"powerup_report: {error}", file=sys.stderr)
        return 1
    found = failures(figures)
    figures["powerup_ok"] = int(not found)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for text in found:
        print(f"powerup_report: {text}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
