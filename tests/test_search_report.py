# ---------------------------------------------------------------------------
# test_search_report.py  tests of the search bench measurements
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import search_report  # noqa: E402
import temperature  # noqa: E402

PUBLISHED = [3.1, 4.2, 2.3, -1.5, -2.6, -1.0, 1.5, 2.8]


# ---------------------------------------------------------------------------
# Curve and pair error
# ---------------------------------------------------------------------------

def test_pair_error_known_answer():
    step = 1.018 * 8.617333262e-5 * 300.15
    error = temperature.pair_error(0.0530, 0.0530 + 2 * step * 0.002, 27.0)
    assert error == pytest.approx(0.002, rel=1e-6)


def test_pair_error_sign_follows_crossed_minus_straight():
    assert temperature.pair_error(0.054, 0.053, 27.0) < 0
    assert temperature.pair_error(0.053, 0.054, 27.0) > 0


def test_fit_curve_recovers_a_quadratic():
    curve = (-260.0, 400.0, -12.0)
    points = [(volt, temperature.read_temperature(volt, curve)) for volt in numpy.linspace(0.55, 1.05, 12)]
    fitted = temperature.fit_curve(points)
    assert fitted == pytest.approx(curve, rel=1e-6)


def test_fit_curve_needs_three_finite_points():
    with pytest.raises(ValueError):
        temperature.fit_curve([(0.6, -40.0), (1.0, 125.0)])
    with pytest.raises(ValueError):
        temperature.fit_curve([(0.6, -40.0), (0.8, float("nan")), (1.0, 125.0)])


def test_slope_of_a_line():
    assert temperature.slope_volts_per_kelvin(0.8, (-273.15, 400.0, 0.0)) == pytest.approx(2.5e-3)


def test_worst_keeps_sign_in_both_orders():
    assert temperature.worst([-3.0, 2.0]) == -3.0
    assert temperature.worst([2.0, -3.0]) == -3.0
    assert temperature.worst([3.0, -2.0]) == 3.0
    assert temperature.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        temperature.worst([])


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def test_window_mean_of_a_ramp():
    time = numpy.linspace(0.0, 1e-3, 11)
    assert search_report.window_mean(time, 2.0 * time, 0.2e-3, 0.6e-3) == pytest.approx(0.8e-3)
    with pytest.raises(search_report.BenchError):
        search_report.window_mean(time, time, 0.5e-3, 2e-3)


def test_settling_time_of_an_exponential():
    time = numpy.linspace(0.0, 100e-6, 100001)
    values = 1.0 - numpy.exp(-time / 10e-6)
    settled = search_report.settling_time(time, values, 1.0, 0.01, 0.0, 100e-6)
    assert settled == pytest.approx(10e-6 * math.log(100.0), rel=1e-3)


def test_settling_time_fails_when_still_moving():
    time = numpy.linspace(0.0, 1e-6, 101)
    with pytest.raises(search_report.BenchError):
        search_report.settling_time(time, time * 1e6, 2.0, 0.01, 0.0, 1e-6)


def test_rising_edges_found_in_order():
    time = numpy.linspace(0.0, 4.0, 401)
    values = numpy.where(numpy.sin(2 * math.pi * (time - 0.25)) > 0, 1.2, 0.0)
    edges = search_report.rising_edges(time, values, 0.6)
    assert edges == pytest.approx([0.255, 1.255, 2.255, 3.255], abs=0.006)


# ---------------------------------------------------------------------------
# Winners
# ---------------------------------------------------------------------------

def published_cycles():
    pairs, winner = [], 0
    for challenger in range(1, 8):
        pairs.append((winner, challenger) if challenger % 2 else (challenger, winner))
        winner = min((winner, challenger), key=lambda pair: abs(PUBLISHED[pair]))
    return pairs, winner


def test_published_winners():
    pairs, final = published_cycles()
    winners = search_report.cycle_winners(pairs, final)
    assert winners == [0, 2, 3, 3, 5, 5, 5]
    assert search_report.winners_in_order(winners, pairs, PUBLISHED) == 1


def test_a_wrong_winner_is_caught():
    pairs, final = published_cycles()
    winners = search_report.cycle_winners(pairs, final)
    winners[1] = 0
    assert search_report.winners_in_order(winners, pairs, PUBLISHED) == 0


def test_cycle_winners_refuse_a_broken_sequence():
    with pytest.raises(search_report.BenchError):
        search_report.cycle_winners([(0, 1), (2, 3)], 3)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_load_table_reads_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(vout) vr1\n 0.0 0.5 0.05\n 1e-6 0.6 0.06\n")
    table = search_report.load_table(path)
    assert search_report.column(table, "vout") == pytest.approx([0.5, 0.6])
    assert search_report.column(table, "vr1") == pytest.approx([0.05, 0.06])


def test_load_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(search_report.BenchError):
        search_report.load_table(tmp_path / "absent.txt")
    path = tmp_path / "run.txt"
    path.write_text(" time v(vout)\n 0.0 0.5\n 1e-6 nan?\n")
    with pytest.raises(search_report.BenchError):
        search_report.load_table(path)
    path.write_text(" time v(vout)\n 0.0 0.5\n 1e-6\n")
    with pytest.raises(search_report.BenchError):
        search_report.load_table(path)


def test_selected_needs_exactly_one_line():
    time = numpy.array([0.0, 1.0])
    table = {"time": time}
    for index in range(8):
        table[f"v(sel_s{index})"] = numpy.full(2, 1.2 if index in (2, 5) else 0.0)
    with pytest.raises(search_report.BenchError):
        search_report.selected(table, "s", 8, 0.5, 0.6)
    table["v(sel_s5)"] = numpy.zeros(2)
    assert search_report.selected(table, "s", 8, 0.5, 0.6) == 2


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert search_report.main(["search_report.py", "search"]) == 1
    assert search_report.main(["search_report.py", "nothing"]) == 2


# ---------------------------------------------------------------------------
# Whole search bench on a made-up run
# ---------------------------------------------------------------------------

CORNER = 27.0
TEN, TFORCE, TSTEP, THOLD, TREAD = 1e-6, 185e-6, 10e-6, 60e-6, 100e-6
ERRORS = [0.004, -0.003, 0.0025, -0.0012, 0.0020, 0.0005, -0.0016, 0.0030]
CHOSEN_OFFSET_C = {-40: 0.4, 27: -0.7, 125: 1.9}
PAIR0_OFFSET_C = {-40: -1.1, 27: 2.2, 125: -3.3}
LATENCY = 0.5e-6   # s, force lines to the bank, one clock edge


def volts_at(celsius):
    """Output voltage that the datasheet curve reads as celsius."""
    a0, a1, a2 = temperature.CURVE
    return (-a1 + math.sqrt(a1 * a1 - 4.0 * a2 * (a0 - celsius))) / (2.0 * a2)


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    for index, instant in enumerate(time):
        rows.append(" ".join(f"{value:.12g}" for value in [instant] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(rows) + "\n")


def made_up_run(folder, errors=ERRORS, corner=CORNER, code=5):
    time = numpy.linspace(0.0, TFORCE + 16 * TSTEP + 1e-6, 3551)
    high = 1.2
    pairs, _ = published_cycles()
    columns = {name: numpy.zeros_like(time) for name in ["vout", "vr1", "idd", "done", "window", "xdut.vg", "vce1", "vce2"]}
    for bus, count in (("s", 9), ("a", 8), ("b", 8)):
        for index in range(count):
            columns[f"sel_{bus}{index}"] = numpy.zeros_like(time)

    # seven cycles of 16 us from 20 us, then done at 150 us
    for cycle, (first, second) in enumerate(pairs):
        start = 20e-6 + 16e-6 * cycle
        inside = (time >= start) & (time < start + 16e-6)
        columns[f"sel_a{first}"][inside] = high
        columns[f"sel_b{second}"][inside] = high
        columns["window"][(time >= start + 4e-6) & (time < start + 8e-6)] = high
        kick = (time >= start + 0.5e-6) & (time < start + 1.5e-6)
        columns["xdut.vg"][kick] = -0.015 if cycle == 3 else -0.005
    columns["done"][time >= 150e-6] = high
    columns["sel_s8"][time < 150e-6] = high
    columns[f"sel_s{code}"][(time >= 150e-6) & (time < TFORCE - 5e-6)] = high

    # output settles 40 us after en, supply current 50 uA
    final = volts_at(corner + CHOSEN_OFFSET_C[int(corner)])
    columns["vout"] = numpy.where(time < TEN + 40e-6, 0.2, final)
    columns["idd"] = numpy.full_like(time, 50e-6)
    columns["vce1"] = numpy.full_like(time, 0.3)
    columns["vce2"] = numpy.full_like(time, 0.4)

    # pair reads: V(R1) moves by 2 nf kT/q e between straight and crossed
    step = temperature.emission_coefficient(corner) * temperature.thermal_voltage(corner)
    columns["xdut.vg"] += 0.99
    columns["vr1"] = numpy.full_like(time, 0.055)
    columns["vr1"][(time >= 20.5e-6 + 16e-6 * 2) & (time < 20e-6 + 16e-6 * 3)] = 0.055 * 1.0004
    for pair, error in enumerate(errors):
        crossed = TFORCE + (2 * pair + 1) * TSTEP + LATENCY
        inside = (time >= crossed) & (time < crossed + TSTEP)
        columns["vr1"][inside] = 0.055 + 2.0 * step * error
    pair0 = (time >= TFORCE - 5e-6 + LATENCY) & (time < TFORCE + TSTEP + LATENCY)
    columns["vout"][pair0] = volts_at(corner + PAIR0_OFFSET_C[int(corner)])
    write_table(folder / "search_main.txt", time, {f"v({name})" if name.startswith(("sel", "xdut")) or name in ("vout", "done", "window") else name: values
                                                  for name, values in columns.items()})

    meta = [f"ten {TEN}", f"tforce {TFORCE}", f"tstep {TSTEP}", f"thold {THOLD}", f"tread {TREAD}", f"corner_temp {corner}"]
    (folder / "search_meta.txt").write_text("\n".join(meta) + "\n")
    read_time = numpy.linspace(0.0, TREAD, 201)
    for celsius in (-40, 27, 125):
        if celsius == corner:
            continue
        vout = numpy.where(read_time < THOLD + LATENCY, volts_at(celsius + CHOSEN_OFFSET_C[celsius]),
                           volts_at(celsius + PAIR0_OFFSET_C[celsius]))
        write_table(folder / f"search_temp_{celsius}", read_time,
                    {"v(vout)": vout, "vce1": numpy.full_like(read_time, 0.35), "vce2": numpy.full_like(read_time, 0.9)})


def test_search_figures_known_answers(tmp_path):
    made_up_run(tmp_path)
    figures = search_report.search_figures(tmp_path)
    assert figures["code"] == 5
    assert [figures[f"winner_{index}"] for index in range(1, 8)] == [0, 2, 3, 3, 5, 5, 5]
    for pair, error in enumerate(ERRORS):
        assert figures[f"pair{pair}_error_pct"] == pytest.approx(100.0 * error, abs=1e-6)
    assert figures["pair_excess_pp"] == pytest.approx(0.0)
    assert figures["error_m40_c"] == pytest.approx(0.4, abs=1e-6)
    assert figures["error_27_c"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["error_125_c"] == pytest.approx(1.9, abs=1e-6)
    assert figures["temp_error_c"] == pytest.approx(1.9, abs=1e-6)
    assert figures["pair0_error_27_c"] == pytest.approx(2.2, abs=1e-6)
    assert figures["pair0_error_c"] == pytest.approx(3.3, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(50.0)
    assert figures["t_valid_us"] == pytest.approx(40.0, abs=0.2)
    assert figures["t_done_us"] == pytest.approx(149.0, abs=0.2)
    assert figures["vce_max_v"] == pytest.approx(0.9)
    assert figures["vg_step_mv"] == pytest.approx(15.0, abs=1e-6)
    assert figures["p4_shift_pct"] == pytest.approx(0.04, abs=1e-6)


def test_search_figures_pair_excess_of_a_worse_choice(tmp_path):
    errors = list(ERRORS)
    errors[5], errors[3] = -0.0021, 0.0004
    made_up_run(tmp_path, errors=errors)
    figures = search_report.search_figures(tmp_path)
    assert figures["code"] == 5
    assert figures["pair_excess_pp"] == pytest.approx(100.0 * (0.0021 - 0.0004), abs=1e-6)


def test_search_figures_at_a_cold_corner(tmp_path):
    made_up_run(tmp_path, corner=-40.0)
    figures = search_report.search_figures(tmp_path)
    assert figures["error_m40_c"] == pytest.approx(0.4, abs=1e-6)
    assert figures["pair0_error_m40_c"] == pytest.approx(-1.1, abs=1e-6)
    assert figures["error_27_c"] == pytest.approx(-0.7, abs=1e-6)


def test_search_figures_fail_on_a_missing_read(tmp_path):
    made_up_run(tmp_path)
    (tmp_path / "search_temp_125").unlink()
    with pytest.raises(search_report.BenchError):
        search_report.search_figures(tmp_path)


def test_search_figures_fail_without_done(tmp_path):
    made_up_run(tmp_path)
    path = tmp_path / "search_main.txt"
    lines = path.read_text().split("\n")
    names = lines[0].split()
    column = names.index("v(done)")
    rows = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        if words:
            words[column] = "0"
            rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(search_report.BenchError):
        search_report.search_figures(tmp_path)
