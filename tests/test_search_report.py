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
