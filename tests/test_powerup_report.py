# ---------------------------------------------------------------------------
# test_powerup_report.py  tests of the power-up measurements
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import powerup_report  # noqa: E402
from search_report import BenchError  # noqa: E402

VDD = 3.3
VDDD = 1.2
STOP = 300e-6
READY = 30e-6
SEARCH = 40e-6
DONE = 160e-6
CODE = 5


# ---------------------------------------------------------------------------
# Made-up runs
# ---------------------------------------------------------------------------

def step(time, start, stop, level):
    return numpy.where((time >= start) & (time < stop), level, 0.0)


def make_run(vddd_on=0.0, code=CODE, ratio=1.0, overlap=None):
    """Supplies, selects and V(R1) of a run with known answers.

    overlap is (pair, first bus, second bus): the pair goes to the first bus
    at 60 us and to the second at 70 us, and leaves the first at 75 us.
    """
    time = numpy.linspace(0.0, STOP, 20001)
    shift = vddd_on
    vdda = numpy.clip(time / 1e-6, 0.0, 1.0) * VDD
    vddd = numpy.clip((time - vddd_on) / 1e-6, 0.0, 1.0) * VDDD
    table = {"time": time, "v(vdda)": vdda, "v(vddd)": vddd}
    table["v(ready)"] = step(time, READY + shift, STOP + 1, VDDD)
    table["v(done)"] = step(time, DONE + shift, STOP + 1, VDDD)
    table["v(window)"] = step(time, SEARCH + shift, SEARCH + shift + 2e-6, VDDD)
    table["vr1"] = numpy.full_like(time, ratio * powerup_report.ptat_voltage(27.0))
    for bus in powerup_report.BUSES:
        for pair in range(powerup_report.PAIRS + (1 if bus == "s" else 0)):
            table[f"v(xdut.sel_{bus}{pair}_h)"] = numpy.zeros_like(time)
    supplied = vddd > 0.9 * VDDD
    table["v(xdut.sel_s8_h)"] = numpy.where(supplied & (time >= DONE + shift), 0.0, vdda)
    table[f"v(xdut.sel_s{code}_h)"] = numpy.where(time >= DONE + shift, vdda, 0.0)
    table["v(xdut.sel_a0_h)"] = step(time, SEARCH + shift - 5e-6, DONE + shift, 1.0) * vdda
    table["v(xdut.sel_b1_h)"] = step(time, SEARCH + shift - 5e-6, DONE + shift, 1.0) * vdda
    if overlap:
        pair, first, second = overlap
        table[f"v(xdut.sel_{first}{pair}_h)"] = step(time, 60e-6, 75e-6, 1.0) * vdda
        table[f"v(xdut.sel_{second}{pair}_h)"] = step(time, 70e-6, 90e-6, 1.0) * vdda
    return table


def write_run(folder, table, case=1, log="Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "Total analysis time (seconds) = 612.5\n"):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(table)
    rows = numpy.column_stack([table[name] for name in names])
    with open(folder / "powerup_main.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "powerup_meta.txt").write_text(
        f"case {case}\nten 1e-08\ntup 1e-06\ntstop {STOP}\ntmax 5e-08\nvdd {VDD}\n")
    (folder / "run.log").write_text(log)
    return folder


# ---------------------------------------------------------------------------
# Pairs on two buses
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first,second", [("s", "a"), ("a", "s"), ("a", "b"), ("b", "a"), ("s", "b"), ("b", "s")])
def test_pair_on_two_buses_is_caught_in_either_order(first, second):
    found = powerup_report.double_connections(make_run(overlap=(3, first, second)))
    assert len(found) == 1
    pair, instant = found[0]
    assert pair == 3
    assert instant == pytest.approx(70e-6, abs=0.02e-6)


def test_clean_run_has_no_double_connection():
    assert powerup_report.double_connections(make_run()) == []


def test_lines_below_live_vdda_do_not_count():
    table = make_run()
    table["v(vdda)"] = numpy.full_like(table["time"], 0.3)
    table["v(xdut.sel_a2_h)"] = numpy.full_like(table["time"], 0.3)
    table["v(xdut.sel_b2_h)"] = numpy.full_like(table["time"], 0.3)
    assert powerup_report.double_connections(table) == []


def test_double_connection_fails_the_run(tmp_path, capsys):
    folder = write_run(tmp_path / "run", make_run(overlap=(6, "b", "a")))
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 1
    output = capsys.readouterr()
    assert "double_connections = 1" in output.out
    assert "powerup_ok = 0" in output.out
    assert "pair 6" in output.err


# ---------------------------------------------------------------------------
# Boot pair at rest, ptat_ratio and the code
# ---------------------------------------------------------------------------

def test_boot_pair_rests_connected_without_vddd():
    assert powerup_report.rest_state(make_run(vddd_on=100e-6), VDD) == 1
    assert powerup_report.rest_state(make_run(), VDD) is None


def test_rest_state_catches_a_stray_line():
    table = make_run(vddd_on=100e-6)
    table["v(xdut.sel_b4_h)"] = step(table["time"], 10e-6, 20e-6, 1.0) * table["v(vdda)"]
    assert powerup_report.rest_state(table, VDD) == 0


def test_ptat_voltage_known_answer():
    expected = 1.018 * 8.617333262e-5 * 300.15 * math.log(8)
    assert powerup_report.ptat_voltage(27.0) == pytest.approx(expected, rel=1e-9)


def test_figures_of_a_clean_run(tmp_path):
    figures = powerup_report.run_figures(write_run(tmp_path / "run", make_run(ratio=1.01)))
    assert figures["ptat_ratio"] == pytest.approx(1.01, rel=1e-9)
    assert figures["t_ready_us"] == pytest.approx(READY * 1e6, abs=0.02)
    assert figures["t_search_us"] == pytest.approx(SEARCH * 1e6, abs=0.02)
    assert figures["vdda_at_search_v"] == pytest.approx(VDD)
    assert figures["t_done_us"] == pytest.approx(DONE * 1e6, abs=0.02)
    assert figures["code"] == CODE
    assert figures["double_connections"] == 0
    assert figures["analysis_cpu_min"] == pytest.approx(612.5 / 60)
    assert powerup_report.failures(figures) == []


@pytest.mark.parametrize("ratio", [0.5, 2.0, 1.06, 0.94])
def test_ptat_ratio_off_fails(tmp_path, capsys, ratio):
    folder = write_run(tmp_path / "run", make_run(ratio=ratio))
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 1
    assert "ptat_ratio" in capsys.readouterr().err


def test_code_against_the_normal_start(tmp_path, capsys):
    normal = write_run(tmp_path / "normal", make_run(code=CODE), case=0)
    same = write_run(tmp_path / "same", make_run(vddd_on=100e-6, code=CODE), case=2)
    other = write_run(tmp_path / "other", make_run(code=2), case=1)
    assert powerup_report.main(["powerup_report.py", str(same), str(normal)]) == 0
    output = capsys.readouterr().out
    assert "code_match = 1" in output
    assert "boot_rest_ok = 1" in output
    assert "powerup_ok = 1" in output
    assert powerup_report.main(["powerup_report.py", str(other), str(normal)]) == 1
    assert "code_match = 0" in capsys.readouterr().out


def test_code_given_in_place_of_a_normal_run(tmp_path, capsys):
    folder = write_run(tmp_path / "run", make_run(code=CODE), case=4)
    assert powerup_report.main(["powerup_report.py", str(folder), "--code", str(CODE)]) == 0
    assert "code_match = 1" in capsys.readouterr().out
    assert powerup_report.main(["powerup_report.py", str(folder), "--code", "1"]) == 1
    output = capsys.readouterr()
    assert "normal_code = 1" in output.out
    assert "code_match = 0" in output.out
    assert "differs from the normal start's 1" in output.err


def test_normal_run_and_code_together_are_refused(tmp_path, capsys):
    folder = write_run(tmp_path / "run", make_run())
    assert powerup_report.main(["powerup_report.py", str(folder), str(folder), "--code", "1"]) == 2
    assert capsys.readouterr().out == ""


def test_two_pairs_on_the_s_bus_give_no_code():
    table = make_run()
    table["v(xdut.sel_s1_h)"] = table["v(xdut.sel_s5_h)"]
    with pytest.raises(BenchError):
        powerup_report.survivor(table, DONE + 2e-6)


# ---------------------------------------------------------------------------
# Core regulation against ready on a slow ramp
# ---------------------------------------------------------------------------

def slow_ramp(settle):
    """vdda over 100 us, V(R1) rising linearly to its level at settle."""
    table = make_run()
    time = table["time"]
    table["v(vdda)"] = numpy.clip(time / 100e-6, 0.0, 1.0) * VDD
    level = powerup_report.ptat_voltage(27.0)
    table["vr1"] = numpy.clip(time / settle, 0.0, 1.0) * level
    return table


def test_regulation_point_and_ready_margin(tmp_path):
    figures = powerup_report.run_figures(write_run(tmp_path / "run", slow_ramp(20e-6)))
    assert figures["t_regulate_us"] == pytest.approx(0.998 * 20, abs=0.02)
    assert figures["vdda_at_regulate_v"] == pytest.approx(0.998 * 0.2 * VDD, abs=1e-3)
    assert figures["ready_margin_v"] == pytest.approx((0.3 - 0.998 * 0.2) * VDD, abs=1e-3)
    assert powerup_report.failures(figures) == []


def test_ready_before_regulation_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "run", slow_ramp(35e-6))
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 1
    output = capsys.readouterr()
    assert "powerup_ok = 0" in output.out
    assert "before the core regulated" in output.err


def test_core_regulating_from_the_start():
    table = make_run()
    assert powerup_report.regulation(table, SEARCH) == 0.0


# ---------------------------------------------------------------------------
# Missing, garbled and cut runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["powerup_main.txt", "powerup_meta.txt", "run.log"])
def test_missing_file_fails(tmp_path, capsys, name):
    folder = write_run(tmp_path / "run", make_run())
    (folder / name).unlink()
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert name in output.err


def test_missing_normal_start_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "run", make_run())
    assert powerup_report.main(["powerup_report.py", str(folder), str(tmp_path / "nowhere")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_data_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "run", make_run())
    lines = (folder / "powerup_main.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "powerup_main.txt").write_text("\n".join(lines))
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path, capsys):
    table = make_run()
    del table["v(xdut.sel_b7_h)"]
    folder = write_run(tmp_path / "run", table)
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_stalled_run_fails_with_its_place(tmp_path, capsys):
    table = make_run()
    cut = {name: values[:5000] for name, values in table.items()}
    log = ("doAnalyses: TRAN:  Timestep too small; time = 4.9985e-05, timestep = 2.5e-19: "
           "trouble with xdut.xcore.xq1:npn13g2_nx_vbic-instance q.xdut.xcore.xq1.qnpn13g2\n"
           "Total analysis time (seconds) = 30.6\n")
    folder = write_run(tmp_path / "run", cut, log=log)
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "49.985 us" in output.err
    assert "xdut.xcore.xq1" in output.err


def test_run_short_of_its_stop_time_fails(tmp_path):
    table = make_run()
    cut = {name: values[:19000] for name, values in table.items()}
    with pytest.raises(BenchError, match="before the stop time"):
        powerup_report.run_figures(write_run(tmp_path / "run", cut))


def test_done_never_rising_fails(tmp_path):
    table = make_run()
    table["v(done)"] = numpy.zeros_like(table["time"])
    with pytest.raises(BenchError, match="done never rose"):
        powerup_report.run_figures(write_run(tmp_path / "run", table))


def test_log_without_temperature_fails(tmp_path):
    folder = write_run(tmp_path / "run", make_run(), log="Total analysis time (seconds) = 612.5\n")
    with pytest.raises(BenchError, match="temperature"):
        powerup_report.run_figures(folder)


def test_stall_is_read_from_an_unfinished_log(tmp_path, capsys):
    folder = write_run(tmp_path / "run", make_run())
    (folder / "run.log").rename(folder / "run.part")
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 0
    (folder / "run.part").write_text("doAnalyses: TRAN:  Timestep too small; time = 5.46097e-05, timestep = 6.25e-20: "
                                     "trouble with xdut.xcore.xq1:npn13g2_nx_vbic-instance q\n")
    capsys.readouterr()
    assert powerup_report.main(["powerup_report.py", str(folder)]) == 1
    assert "54.6097 us" in capsys.readouterr().err
