# ---------------------------------------------------------------------------
# test_model_bench.py  deck assembly and the real-number model
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN_OVER_Q = 8.617333262e-5


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_deck_keeps_the_title_and_inlines_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "harness.inc").write_text(
        ".model controller d_cosim simulation=\"$ROOT/build/cosim/lib.so\"\n.include cells/top.spice\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(".subckt top a\n.ends\n")
    template = tmp_path / "benches" / "bench.sp"
    template.write_text("bench: title line\n.include benches/harness.inc\nR1 a 0 1k\n.end\n")

    text = model_bench.deck(template, "/run/header.spice", "/run/cells.spice", {"force_code": 5}, root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "bench: title line"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param force_code=5"]
    assert f"simulation=\"{tmp_path}/build/cosim/lib.so\"" in text
    assert f".include {tmp_path}/cells/top.spice" in lines
    assert "$ROOT" not in text


def test_deck_with_a_missing_include_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("bench\n.include benches/nothing.inc\n.end\n")
    with pytest.raises(model_bench.BenchError, match="missing include"):
        model_bench.deck(template, "h", "n", root=tmp_path)


def test_failed_runs_are_caught():
    clean = "Warning: singular matrix:  check nodes a and b\nNote: Dynamic gmin stepping completed\nx = 1\n"
    model_bench.check_log(clean, "clean")
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 3.15e-05",
                 "tran simulation(s) aborted",
                 "Error: measure  dvbe_late  avg(TRIG) : no such vector as 'v(a,b)'"):
        with pytest.raises(model_bench.BenchError):
            model_bench.check_log(clean + line + "\n", "failed")


# ---------------------------------------------------------------------------
# Real-number model in Icarus
# ---------------------------------------------------------------------------

def table(pairs, threshold_pct=0.01):
    resistor = {"r1_ohm@-40": [13000.0], "r1_ohm@27": [13400.0], "r1_ohm@125": [14000.0],
                "ratio@-40": [7.0], "ratio@27": [7.01], "ratio@125": [7.0]}
    core = model_params.read_figures((CASES / "model_core_log.txt").read_text(), "core")
    output, bank = {}, {}
    for celsius in model_params.TEMPERATURES:
        key = model_params.tag(celsius)
        output[f"mirror@{key}"] = [1.002]
        output[f"offset_v@{key}"] = [3e-4]
    for section in [model_params.tag(celsius) for celsius in model_params.TEMPERATURES] + ["search"]:
        for pair, value in enumerate(pairs):
            bank[f"pair_error_pct_{pair}@{section}"] = [value]
    return model_params.parameters(core, bank, output, resistor, threshold_pct, 27)


def expected_vout(celsius, error_pct, nf=1.02, alpha=0.998, r1=13400.0, ratio=7.01, mirror=1.002, offset=3e-4):
    collector_ratio = 1 / (1 + error_pct / 100)
    dvbe = nf * BOLTZMANN_OVER_Q * (celsius + 273.15) * math.log(8 * collector_ratio)
    collector2 = alpha * dvbe / r1
    return mirror * collector2 * (1 + collector_ratio) * ratio * r1 + offset


@pytest.mark.parametrize("pairs, best", [
    ((0.3, -0.2, 0.1, 0.05, -0.4, 0.25, 0.02, -0.03), 6),
    ((0.3, -0.2, 0.02, 0.05, -0.4, 0.25, 0.1, -0.03), 2),
])
def test_model_keeps_the_best_pair_and_follows_its_equations(tmp_path, pairs, best):
    figures = model_bench.run_model(tmp_path, table(pairs), "typical")
    assert model_params.need(figures, "model_code") == best
    vout = model_params.need(figures, "model_vout_v@27")
    assert vout == pytest.approx(expected_vout(27, pairs[best]), rel=1e-9)
    assert (tmp_path / "model" / "model_parameters.svh").is_file()


def test_model_output_moves_with_the_pair_error(tmp_path):
    # -0.98 e of the output, which is 0.294% for e = 0.3%
    plain = model_bench.run_model(tmp_path / "plain", table((0.0,) * 8), "typical")
    offset = model_bench.run_model(tmp_path / "offset", table((0.3,) * 8), "typical")
    ratio = (model_params.need(offset, "model_vout_v@27") - 3e-4) / (model_params.need(plain, "model_vout_v@27") - 3e-4)
    assert ratio - 1 == pytest.approx(-0.98 * 0.003, rel=0.02)


def test_model_without_parameters_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "include_text", lambda table, corner: "nf[0] = ;\n")
    with pytest.raises(model_bench.BenchError, match="iverilog failed"):
        model_bench.run_model(tmp_path, table((0.1,) * 8), "typical")
