#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# search_report.py  figures of the whole-IP search benches
# ---------------------------------------------------------------------------
"""Reads what benches/search.sp or benches/published.sp wrote and prints their figures."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import temperature  # noqa: E402

TEMPERATURES = (-40, 27, 125)
VALID_TOLERANCE_C = 0.5
FINAL_WINDOW = 5e-6     # s, mean of vout before force and before each read
IDD_WINDOW = 10e-6      # s, supply current after done, clocks running
PAIRS = 8
CYCLES = 7


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def load_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path} has no header line starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path}:{number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}:{number} holds something that is not a number") from None
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two time points")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def load_meta(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    meta = {}
    for line in path.read_text().split("\n"):
        if line.strip():
            words = line.split()
            if len(words) != 2:
                raise BenchError(f"{path}: cannot read '{line}'")
            try:
                meta[words[0]] = float(words[1])
            except ValueError:
                raise BenchError(f"{path}: cannot read '{line}'") from None
    return meta


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise BenchError(f"the data has no column {name}")


# ---------------------------------------------------------------------------
# Waveform measurements
# ---------------------------------------------------------------------------

def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], by trapezoids."""
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = numpy.interp(grid, time, values)
    return float(numpy.trapezoid(samples, grid) / (stop - start))


def value_at(time, values, instant):
    if not (time[0] <= instant <= time[-1]):
        raise BenchError(f"{instant:g} s lies outside the run")
    return float(numpy.interp(instant, time, values))


def rising_edges(time, values, level):
    above = values > level
    indices = numpy.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in indices:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        edges.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return edges


def settling_time(time, values, final, tolerance, start, stop):
    """Time from start after which values stay within tolerance of final, up to stop."""
    inside = (time >= start) & (time <= stop)
    outside = inside & (numpy.abs(values - final) > tolerance)
    if not numpy.any(inside):
        raise BenchError("no samples between start and stop")
    if not numpy.any(outside):
        return 0.0
    last = numpy.nonzero(outside)[0][-1]
    if time[last] >= stop:
        raise BenchError("the output has not settled by the end of its window")
    return float(time[last + 1] - start)


def selected(table, bus, count, instant, level):
    """The one index whose select line is high at the instant."""
    time = table["time"]
    high = [index for index in range(count) if value_at(time, column(table, f"sel_{bus}{index}"), instant) > level]
    if len(high) != 1:
        raise BenchError(f"{len(high)} lines of sel_{bus} are high at {instant * 1e6:.2f} us, not one")
    return high[0]


def cycle_winners(pairs, final):
    """Winner of each comparison: the pair that is compared again next, or the final code."""
    winners = []
    for index, (first, second) in enumerate(pairs):
        following = pairs[index + 1] if index + 1 < len(pairs) else (final,)
        kept = [pair for pair in (first, second) if pair in following]
        if len(kept) != 1:
            raise BenchError(f"cycle {index + 1} compares {first} and {second}, and {len(kept)} of them go on")
        winners.append(kept[0])
    return winners


def winners_in_order(winners, pairs, offsets):
    """1 when each cycle's winner has the smallest offset magnitude of the pairs seen so far."""
    seen = set()
    for winner, (first, second) in zip(winners, pairs):
        seen.update((first, second))
        if abs(offsets[winner]) > min(abs(offsets[pair]) for pair in seen):
            return 0
    return 1


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def search_cycles(table, level):
    """Pairs on the A and B buses in each comparison, read 2 us after window rises."""
    time = table["time"]
    edges = rising_edges(time, column(table, "window"), level)
    if len(edges) < CYCLES:
        raise BenchError(f"window rose {len(edges)} times, not {CYCLES}")
    return [(selected(table, "a", PAIRS, edge + 2e-6, level), selected(table, "b", PAIRS, edge + 2e-6, level))
            for edge in edges[:CYCLES]]


def search_figures(folder, curve=temperature.CURVE):
    folder = Path(folder)
    meta = load_meta(folder / "search_meta.txt")
    for key in ("ten", "tforce", "tstep", "thold", "tread", "corner_temp"):
        if key not in meta:
            raise BenchError(f"search_meta.txt has no {key}")
    table = load_table(folder / "search_main.txt")
    time = table["time"]
    level = 0.6
    figures = {}

    # search
    done_edges = rising_edges(time, column(table, "done"), level)
    if not done_edges:
        raise BenchError("done never rose")
    t_done = done_edges[0]
    force = meta["tforce"] - 5e-6
    if t_done >= force - IDD_WINDOW - 2e-6:
        raise BenchError(f"done rose at {t_done * 1e6:.1f} us, too late for the supply current window")
    figures["done"] = 1
    figures["t_done_us"] = (t_done - meta["ten"]) * 1e6
    pairs = search_cycles(table, level)
    code = selected(table, "s", PAIRS, force - 1e-6, level)
    figures["code"] = code
    for index, winner in enumerate(cycle_winners(pairs, code), start=1):
        figures[f"winner_{index}"] = winner

    # each P4, vg step and core current back at reset release
    vg = column(table, "xdut.vg")
    vr1 = column(table, "vr1")
    steps, shifts = [], []
    for edge in rising_edges(time, column(table, "window"), level)[:CYCLES]:
        before = window_mean(time, vg, edge - 5e-6, edge - 4e-6)
        inside = (time >= edge - 4e-6) & (time <= edge)
        steps.append(float(numpy.max(numpy.abs(vg[inside] - before))))
        current = window_mean(time, vr1, edge - 5e-6, edge - 4e-6)
        shifts.append(abs(window_mean(time, vr1, edge - 1e-6, edge) / current - 1.0))
    figures["vg_step_mv"] = 1e3 * max(steps)
    figures["p4_shift_pct"] = 100.0 * max(shifts)

    # normal operation after done
    vout = column(table, "vout")
    final = window_mean(time, vout, force - FINAL_WINDOW, force)
    tolerance = VALID_TOLERANCE_C * temperature.slope_volts_per_kelvin(final, curve)
    figures["t_valid_us"] = settling_time(time, vout, final, tolerance, meta["ten"], force) * 1e6
    figures["idd_ua"] = window_mean(time, column(table, "idd"), force - IDD_WINDOW, force) * 1e6

    # every pair forced, straight and crossed
    step = meta["tstep"]
    errors = []
    for pair in range(PAIRS):
        reads = []
        for crossed in (0, 1):
            stop = meta["tforce"] + (2 * pair + crossed + 1) * step
            reads.append(window_mean(time, vr1, stop - 0.3 * step, stop))
        errors.append(temperature.pair_error(reads[0], reads[1], meta["corner_temp"]))
    for pair, error in enumerate(errors):
        figures[f"pair{pair}_error_pct"] = 100.0 * error
    figures["pair_excess_pp"] = 100.0 * (abs(errors[code]) - min(abs(error) for error in errors))

    # temperature error, corner from the main run, the others from their reads
    chosen, forced = {}, {}
    chosen[meta["corner_temp"]] = temperature.read_temperature(final, curve) - meta["corner_temp"]
    stop = meta["tforce"] + step
    pair0 = window_mean(time, vout, stop - 0.3 * step, stop)
    forced[meta["corner_temp"]] = temperature.read_temperature(pair0, curve) - meta["corner_temp"]
    vce = [float(numpy.max(column(table, "vce1"))), float(numpy.max(column(table, "vce2")))]
    for celsius in TEMPERATURES:
        if celsius == meta["corner_temp"]:
            continue
        run = load_table(folder / f"search_temp_{celsius}")
        run_vout = column(run, "vout")
        hold, read = meta["thold"], meta["tread"]
        chosen[celsius] = temperature.read_temperature(
            window_mean(run["time"], run_vout, hold - FINAL_WINDOW, hold), curve) - celsius
        forced[celsius] = temperature.read_temperature(
            window_mean(run["time"], run_vout, read - FINAL_WINDOW, read), curve) - celsius
        vce += [float(numpy.max(column(run, "vce1"))), float(numpy.max(column(run, "vce2")))]
    if sorted(chosen) != sorted(TEMPERATURES):
        raise BenchError(f"the corner's temperature {meta['corner_temp']:g} C is not one of {TEMPERATURES}")
    for celsius in TEMPERATURES:
        name = f"m{-celsius}" if celsius < 0 else str(celsius)
        figures[f"error_{name}_c"] = chosen[celsius]
        figures[f"pair0_error_{name}_c"] = forced[celsius]
    figures["temp_error_c"] = abs(temperature.worst(list(chosen.values())))
    figures["pair0_error_c"] = abs(temperature.worst(list(forced.values())))
    figures["vce_max_v"] = max(vce)
    return figures


def published_figures(folder):
    folder = Path(folder)
    table = load_table(folder / "published_main.txt")
    path = folder / "published_offsets.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        offsets = [float(value) for value in path.read_text().split()]
    except ValueError:
        raise BenchError(f"{path} holds something that is not a number") from None
    if len(offsets) != PAIRS:
        raise BenchError(f"{path} holds {len(offsets)} offsets, not {PAIRS}")
    time = table["time"]
    level = 0.6
    done_edges = rising_edges(time, column(table, "done"), level)
    if not done_edges:
        raise BenchError("done never rose")
    pairs = search_cycles(table, level)
    code = selected(table, "s", PAIRS, min(done_edges[0] + 5e-6, float(time[-1])), level)
    winners = cycle_winners(pairs, code)
    figures = {"code": code}
    for index, winner in enumerate(winners, start=1):
        figures[f"winner_{index}"] = winner
    figures["winners_ok"] = winners_in_order(winners, pairs, offsets)
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("search", "published"):
        print("usage: search_report.py search|published", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "search":
            figures = search_figures(folder)
        else:
            figures = published_figures(folder)
    except BenchError as error:
        print(f"search_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
