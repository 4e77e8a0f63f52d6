# ---------------------------------------------------------------------------
# test_crossings_report.py  tests of the crossings table
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_report  # noqa: E402

ROWS = crossings_report.load_rows()

MET = """\
core_loop ss_hot: ugf_hz=1.7e+06, pm_deg=75.472
row core_phase_margin, met on the schematic: 75.4723 deg (at least 45) at ss_hot
Not a sign-off. Schematic of output, startup, swap; runs in x
"""

STOPPED = """\
level_up ss_hot: ngspice: doAnalyses: TRAN:  Timestep too small; see run.log
row shifter_rest, met on the schematic: 1 (at least 1) at ss_hot
"""


# ---------------------------------------------------------------------------
# Made-up run folders
# ---------------------------------------------------------------------------

def make_run(folder, text, status, done=True):
    folder.mkdir(parents=True)
    (folder / ("sim.log" if done else "sim.part")).write_text(text)
    (folder / "exit.txt").write_text(f"exit = {status}\n")
    (folder / "time.txt").write_text("cpu_s = 12.0 0.5\n")
    return folder


def verdicts(lines):
    return {line[2]: line[5] for line in lines}


# ---------------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------------

def test_met_row_keeps_figure_and_limit(tmp_path):
    folder = make_run(tmp_path / "core_loop" / "ss_hot", MET, 0)
    lines, status, cpu = crossings_report.report_run("core_loop", "ss_hot", folder, ROWS)
    assert verdicts(lines) == {"core_phase_margin": "met"}
    assert lines[0][3] == "75.4723 deg at ss_hot"
    assert lines[0][4] == "at least 45"
    assert status == 0
    assert abs(cpu - 12.5 / 60) < 1e-9


def test_missed_row(tmp_path):
    text = MET.replace("met on the schematic: 75.4723", "missed on the schematic: 40.1")
    folder = make_run(tmp_path / "core_loop" / "ss_hot", text, 1, done=False)
    lines, _, _ = crossings_report.report_run("core_loop", "ss_hot", folder, ROWS)
    assert verdicts(lines)["core_phase_margin"] == "missed"


def test_unknown_wording_fails(tmp_path):
    text = MET.replace("met on the schematic", "judged oddly")
    folder = make_run(tmp_path / "core_loop" / "ss_hot", text, 0)
    lines, _, _ = crossings_report.report_run("core_loop", "ss_hot", folder, ROWS)
    assert verdicts(lines)["core_phase_margin"] == "failed"


def test_stopped_run_fails_its_silent_rows(tmp_path):
    folder = make_run(tmp_path / "level_up" / "ss_hot", STOPPED, 1, done=False)
    lines, _, _ = crossings_report.report_run("level_up", "ss_hot", folder, ROWS)
    assert verdicts(lines)["shifter_delay"] == "failed"
    assert verdicts(lines)["shifter_rest"] == "met"


def test_failed_exit_with_rows_met_is_failed(tmp_path):
    folder = make_run(tmp_path / "core_loop" / "ss_hot", MET, 2, done=False)
    lines, _, _ = crossings_report.report_run("core_loop", "ss_hot", folder, ROWS)
    assert any(line[5] == "failed" for line in lines)


def test_missing_run_fails(tmp_path):
    lines, status, _ = crossings_report.report_run("p4_step", "ss_hot", tmp_path / "none", ROWS)
    assert status is None
    assert verdicts(lines) == {"p4_core_shift": "failed"}


def test_bench_without_row_reports_or_fails(tmp_path):
    text = "bank_pair ss_hot: pair_error_pct=1e-09, pair_current_ua=5.306\n"
    folder = make_run(tmp_path / "bank_pair" / "ss_hot", text, 0)
    lines, _, _ = crossings_report.report_run("bank_pair", "ss_hot", folder, ROWS)
    assert [line[5] for line in lines] == ["reported"]

    folder = make_run(tmp_path / "bank_pair" / "ss_cold", "", 1, done=False)
    lines, _, _ = crossings_report.report_run("bank_pair", "ss_cold", folder, ROWS)
    assert [line[5] for line in lines] == ["failed"]
