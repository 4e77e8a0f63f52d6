# ---------------------------------------------------------------------------
# test_error_split.py  error split conversions and table readers
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import error_split  # noqa: E402
import temperature  # noqa: E402


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_mirror_error_at_125():
    assert error_split.mirror_to_celsius(0.001, 125) == pytest.approx(-0.98 * 0.001 * 398.15, rel=1e-4)


def test_mirror_error_sign():
    assert error_split.mirror_to_celsius(0.002, 27) < 0
    assert error_split.mirror_to_celsius(-0.002, 27) > 0


def test_ptat_fraction_at_27():
    assert error_split.ptat_to_celsius(0.01, 27) == pytest.approx(3.0015, rel=1e-4)
    assert error_split.ptat_to_celsius(-0.01, 27) == pytest.approx(-3.0015, rel=1e-4)


def test_buffer_offset_over_slope():
    slope = temperature.slope_volts_per_kelvin(0.995)
    assert error_split.offset_to_celsius(0.5e-3, 0.995) == pytest.approx(0.5e-3 / slope, rel=1e-9)
    assert error_split.offset_to_celsius(0.5e-3, 0.995) == pytest.approx(0.1815, abs=0.001)
    assert error_split.offset_to_celsius(-0.5e-3, 0.995) < 0


def test_survivor_matches_bank_sizing():
    # sigma 0.345% is the bank-sizing limit for r = 0.2% at P = 0.99
    assert error_split.survivor_error(0.345, 0.99) == pytest.approx(0.2, abs=0.001)


def test_survivor_single_pair_is_gaussian():
    assert error_split.survivor_error(1.0, math.erf(1 / math.sqrt(2)), pairs=1) == pytest.approx(1.0, rel=1e-6)
    assert error_split.survivor_error(1.0, math.erf(3 / math.sqrt(2)), pairs=1) == pytest.approx(3.0, rel=1e-6)


def test_survivor_shrinks_with_more_pairs():
    assert error_split.survivor_error(0.3, 0.99, pairs=8) < error_split.survivor_error(0.3, 0.99, pairs=2)


def test_quadrature():
    assert error_split.quadrature([3.0, 4.0]) == pytest.approx(5.0)


# ---------------------------------------------------------------------------
# Largest, both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_largest_keeps_sign(order):
    rows = [{"name": "small", "value": 0.4}, {"name": "big", "value": -2.0}][::order]
    assert error_split.largest(rows, "value")["name"] == "big"


@pytest.mark.parametrize("order", [1, -1])
def test_largest_unequal(order):
    rows = [{"name": "a", "value": 1.0}, {"name": "b", "value": 1.5}][::order]
    assert error_split.largest(rows, "value")["name"] == "b"


def test_largest_of_nothing():
    with pytest.raises(ValueError):
        error_split.largest([], "value")


# ---------------------------------------------------------------------------
# Split tables
# ---------------------------------------------------------------------------

def write_tables(folder, resistor=None):
    (folder / "npn_dvbe.txt").write_text("1 55.75 55.0\n2 53.75 54.0\n")
    (folder / "npn_ideal.txt").write_text("54.75\n")
    (folder / "pair_errors.txt").write_text("1 0.3\n2 -0.3\n3 0.1\n4 -0.1\n")
    for celsius in (27, 125):
        (folder / f"output_match_{celsius}.txt").write_text("1 0.02\n2 -0.02\n")
        (folder / f"resistor_ratio_{celsius}.txt").write_text(resistor or "1 0.03\n2 -0.01\n")
        (folder / f"buffer_offset_{celsius}.txt").write_text("1 0.2 0.77\n2 -0.1 0.77\n")


def test_split_known_answer(tmp_path):
    write_tables(tmp_path)
    tables = error_split.split_rows(tmp_path)
    npn = tables[125][0]
    # dVbe of +1 and -1 mV on 54.75 mV, stdev sqrt 2 mV
    assert npn["sigma"] == pytest.approx(math.sqrt(2) / 54.75 * 398.15, rel=1e-6)
    assert npn["three_sigma"] == pytest.approx(3 * npn["sigma"], rel=1e-9)
    assert npn["mean"] == pytest.approx(0.0, abs=1e-9)
    match = tables[27][2]
    assert match["mean"] == pytest.approx(0.0, abs=1e-9)
    assert match["sigma"] == pytest.approx(math.sqrt(2) * 0.02e-2 * 300.15, rel=1e-6)
    ratio = tables[27][3]
    assert ratio["mean"] == pytest.approx(0.01e-2 * 300.15, rel=1e-6)
    assert ratio["seeds"] == 2


def test_split_survivor_row(tmp_path):
    write_tables(tmp_path)
    row = error_split.split_rows(tmp_path)[125][1]
    sigma = math.sqrt((2 * 0.09 + 2 * 0.01) / 3) / 100
    expected = 0.98 * error_split.survivor_error(sigma, error_split.THREE_SIGMA_YIELD) * 398.15
    assert row["three_sigma"] == pytest.approx(expected, rel=1e-6)
    assert row["seeds"] == 4


def test_split_prints_every_source(tmp_path, capsys):
    write_tables(tmp_path)
    assert error_split.main(["split", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("npn13G2", "Survivor", "Output mirror", "Rout to R1", "Buffer offset", "Total in quadrature"):
        assert name in out
    assert "not a sign-off figure" in out


def test_split_source_without_spread(tmp_path, capsys):
    write_tables(tmp_path, resistor="1 0.0\n2 0.0\n")
    assert error_split.main(["split", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "not modelled" in out
    assert "| Rout to R1 ratio | 2 | not modelled" in out


@pytest.mark.parametrize("name, text", [
    ("output_match_125.txt", None),
    ("output_match_125.txt", ""),
    ("output_match_125.txt", "1 0.02\n"),
    ("output_match_125.txt", "1 0.02\n2 abc\n"),
    ("output_match_125.txt", "1 0.02\n2\n"),
    ("buffer_offset_27.txt", "1 0.2 0.77\n2 nan 0.77\n"),
    ("npn_ideal.txt", ""),
    ("pair_errors.txt", "1 0.3\n2 inf\n"),
])
def test_split_bad_input_fails_without_table(tmp_path, capsys, name, text):
    write_tables(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    assert error_split.main(["split", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error_split:" in captured.err


# ---------------------------------------------------------------------------
# Sweep logs
# ---------------------------------------------------------------------------

def write_log(path, vout, dvbe_mv=None, drift=0.0):
    if dvbe_mv is None:
        celsius = float(path.parent.name)
        dvbe_mv = 1e3 * temperature.emission_coefficient(celsius) * temperature.thermal_voltage(celsius) * math.log(8)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        "Doing analysis at TEMP = 27.000000\n"
        f"dvbe_mv = {dvbe_mv}\nvout_v = {vout}\nvout_drift_uv = {drift}\n"
        "ic1_ua = 4.10\nic2_ua = 4.10\nie2_ua = -4.12\n")


def volts_for(celsius):
    a0, a1, a2 = temperature.CURVE
    return (-a1 + math.sqrt(a1 * a1 - 4 * a2 * (a0 - celsius))) / (2 * a2)


def write_sweep(folder, errors=None):
    errors = errors or {}
    for section in error_split.SWEEP_SECTIONS:
        for celsius in error_split.SWEEP_TEMPERATURES:
            volts = volts_for(celsius + errors.get((section, celsius), 0.0))
            write_log(folder / section / str(celsius) / "run.log", volts)


def test_sweep_point_known_answer():
    figures = {"dvbe_mv": 55.0, "vout_v": 0.9, "vout_drift_uv": 0.0,
               "ic1_ua": 4.2, "ic2_ua": 4.0, "ie2_ua": -4.02}
    row = error_split.sweep_point(figures, "hbt_typ", 27)
    ideal = 8.617333262e-5 * 300.15 * math.log(8)
    assert row["ratio"] == pytest.approx(0.055 / ideal, rel=1e-6)
    assert row["ratio_nf"] == pytest.approx(0.055 / ideal / 1.018, rel=1e-6)
    assert row["alpha"] == pytest.approx(4.0 / 4.02, rel=1e-9)
    assert row["collector_ratio"] == pytest.approx(1.05, rel=1e-9)
    assert row["error"] == pytest.approx(temperature.read_temperature(0.9) - 27, rel=1e-9)


def test_sweep_error_sign():
    figures = {"dvbe_mv": 55.0, "vout_v": 0.78, "vout_drift_uv": 0.0,
               "ic1_ua": 4.0, "ic2_ua": 4.0, "ie2_ua": -4.02}
    high = error_split.sweep_point(figures, "hbt_typ", 27)["error"]
    figures["vout_v"] = 0.76
    low = error_split.sweep_point(figures, "hbt_typ", 27)["error"]
    assert high > 0 > low


def test_sweep_table(tmp_path, capsys):
    write_sweep(tmp_path)
    assert error_split.main(["sweep", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.count("| hbt_") == 9
    assert "worst error" in out


def test_volts_for_inverts_the_curve():
    assert temperature.read_temperature(volts_for(125.0)) == pytest.approx(125.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.9, -1.2), (-1.2, 0.9)])
def test_sweep_worst_both_orders(tmp_path, first, second):
    write_sweep(tmp_path, {("hbt_wcs", -40): first, ("hbt_bcs", 125): second})
    worst = error_split.largest(error_split.sweep_rows(tmp_path), "error")
    assert worst["error"] == pytest.approx(-1.2, abs=1e-6)
    assert worst["section"] == ("hbt_bcs" if second == -1.2 else "hbt_wcs")


def test_sweep_worst_printed(tmp_path, capsys):
    write_sweep(tmp_path, {("hbt_wcs", -40): 0.9, ("hbt_bcs", 125): -1.2})
    assert error_split.main(["sweep", str(tmp_path)]) == 0
    assert "worst error: -1.20 C (hbt_bcs at 125 C)" in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    {"dvbe_mv": 0.5},
    {"drift": 400.0},
])
def test_sweep_dead_or_unsettled_point_fails(tmp_path, capsys, change):
    write_sweep(tmp_path)
    write_log(tmp_path / "hbt_wcs" / "125" / "run.log", volts_for(125.0), **change)
    assert error_split.main(["sweep", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "hbt_wcs at 125 C" in captured.err


def test_sweep_missing_or_garbled_log(tmp_path, capsys):
    write_sweep(tmp_path)
    (tmp_path / "hbt_bcs" / "27" / "run.log").unlink()
    assert error_split.main(["sweep", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    write_sweep(tmp_path)
    (tmp_path / "hbt_typ" / "-40" / "run.log").write_text("dvbe_mv = 55.1\nvout_v = garbage\n")
    assert error_split.main(["sweep", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# npn13G2 unit arrays
# ---------------------------------------------------------------------------

def test_array_errors_known_answer():
    # 1% above the dVbe without mismatch at 27 C is 3.0015 K
    assert error_split.array_errors(50.0, [50.5], 27)[0] == pytest.approx(3.0015, abs=1e-3)


def test_array_errors_sign():
    assert error_split.array_errors(50.0, [49.5], 125)[0] == pytest.approx(-3.9815, abs=1e-3)


@pytest.mark.parametrize("samples", [[50.2, 49.0], [49.0, 50.2]])
def test_array_row_worst_both_orders(samples):
    row = error_split.array_row("4_32", "typical", 27, 50.0, samples)
    assert row["worst_hot"] == pytest.approx(-0.02 * 398.15, abs=1e-3)
    assert row["seeds"] == 2


def write_array_log(path, text):
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def array_folder(tmp_path, garble=None):
    folder = tmp_path / "arrays"
    (folder / "1_8").mkdir(parents=True)
    (folder / "1_8" / "core.spice").write_text("* core\n")
    for corner in ("typical", "slow_cold", "fast_hot"):
        for seed, value in (("0", "55.0"), ("1", "55.5"), ("2", "54.2")):
            text = f"dvbe_mv = {value}\n"
            if garble and (corner, seed) == garble[0]:
                text = garble[1]
            write_array_log(folder / "1_8" / corner / seed, text)
    return folder


def test_arrays_table(tmp_path, capsys):
    assert error_split.main(["arrays", str(array_folder(tmp_path))]) == 0
    text = capsys.readouterr().out
    assert "| 1:8 | typical | 2 | 55.000 |" in text
    assert "| 1:8 | fast_hot |" in text


@pytest.mark.parametrize("text", ["", "dvbe_mv = nan\n", "dvbe_mv = fifty\n"])
def test_arrays_bad_log_fails(tmp_path, capsys, text):
    folder = array_folder(tmp_path, garble=(("slow_cold", "2"), text))
    assert error_split.main(["arrays", str(folder)]) == 1
    assert "|" not in capsys.readouterr().out


def test_arrays_missing_nominal_fails(tmp_path, capsys):
    folder = array_folder(tmp_path)
    (folder / "1_8" / "fast_hot" / "0" / "run.log").unlink()
    assert error_split.main(["arrays", str(folder)]) == 1
