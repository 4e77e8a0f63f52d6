# ---------------------------------------------------------------------------
# test_gen_datasheet.py  tests of the datasheet generator
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(TESTS))
import gen_datasheet  # noqa: E402
import temperature  # noqa: E402
from test_search_report import CHOSEN_OFFSET_C, made_up_run  # noqa: E402

CASES = TESTS / "cases" / "datasheet"
COMMIT = "0123abc"
FINISHED = {"typical": 27.0, "slow_cold": -40.0, "typical_sample_1": 27.0}


@pytest.fixture
def case(tmp_path):
    """The case run with made-up search data in every search run that ended."""
    shutil.copytree(CASES, tmp_path / "case")
    folder = tmp_path / "case"
    for name, celsius in FINISHED.items():
        made_up_run(folder / "run" / "spec" / "search" / name, corner=celsius, code=5)
    return folder


def arguments(case, out, *extra):
    return ["--run", str(case / "run"), "--config", str(case / "config.toml"), "--root", str(ROOT),
            "--stats", str(case / "stats"), "--pair-errors", str(case / "stats" / "pair_errors.txt"),
            "--out", str(out), "--commit", COMMIT, *extra]


def generate(case, out, template=None):
    extra = ["--template", str(template)] if template else []
    assert gen_datasheet.main(arguments(case, out, *extra)) == 0
    return (out / "datasheet.md").read_text()


# ---------------------------------------------------------------------------
# Curve and search runs
# ---------------------------------------------------------------------------

def test_volts_at_inverts_the_curve():
    for celsius in (-40.0, 27.0, 125.0):
        assert temperature.read_temperature(gen_datasheet.volts_at(celsius)) == pytest.approx(celsius, abs=1e-9)
    # fit point of the datasheet curve at 27 C, within its 0.008 C residual
    assert gen_datasheet.volts_at(27.0) == pytest.approx(0.771269, abs=3e-5)


def test_search_runs_in_corner_order_with_known_errors(case):
    config_rows, corners = gen_datasheet.read_config(case / "config.toml", ROOT)
    runs = gen_datasheet.search_runs(case / "run", corners)
    assert [entry.name for entry in runs] == ["typical", "typical_sample_1", "slow_cold", "fast_hot",
                                              "fast_hot_sample_1"]
    typical = runs[0]
    assert gen_datasheet.run_errors(typical) == pytest.approx([CHOSEN_OFFSET_C[c] for c in (-40, 27, 125)], abs=1e-6)
    volts = gen_datasheet.run_volts(typical)
    for celsius, value in zip((-40, 27, 125), volts):
        assert temperature.read_temperature(value) - celsius == pytest.approx(CHOSEN_OFFSET_C[celsius], abs=1e-6)
    assert typical.minutes == pytest.approx(12.0)


def test_stopped_runs_give_no_figure_with_their_reason(case):
    _, corners = gen_datasheet.read_config(case / "config.toml", ROOT)
    runs = {entry.name: entry for entry in gen_datasheet.search_runs(case / "run", corners)}
    assert runs["fast_hot"].figures is None
    assert runs["fast_hot"].reason == "stopped at 69.0 us, timestep too small"
    assert runs["fast_hot_sample_1"].reason == "its log ends without a result"


def test_a_finished_run_with_garbled_data_fails(case):
    path = case / "run" / "spec" / "search" / "slow_cold" / "search_main.txt"
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace(lines[40].split()[1], "garbled", 1)
    path.write_text("\n".join(lines))
    assert gen_datasheet.main(arguments(case, case / "out")) == 1


# ---------------------------------------------------------------------------
# Tables and netlists
# ---------------------------------------------------------------------------

def test_spec_table_keeps_rows_without_figures(case):
    text = generate(case, case / "out")
    lines = {line.split("|")[1].strip(): line for line in text.split("\n") if line.startswith("| ")}
    assert "| not measured | – | not measured |" in lines["temp_error"]
    assert "| not measured | – | not measured |" in lines["winner_distribution"]
    assert "| 50 uA | typical | met on the schematic |" in lines["supply_current"]
    assert "| 0.70243 uA | fast_hot ramp_s=0.001 |" in lines["startup_current"]
    assert lines["supply_current"].endswith("| extracted core and bank, other blocks schematic |")
    assert lines["buffer_phase_margin"].endswith("| schematic |")
    assert lines["logic_bench"].endswith("| RTL |")
    assert lines["model_agreement"].endswith("| model against extracted core and bank, other blocks schematic |")
    assert lines["winner_distribution"].endswith("| model |")


def test_search_table_lists_every_run(case):
    text = generate(case, case / "out")
    rows = [line for line in text.split("\n") if line.startswith(("| typical", "| slow_cold", "| fast_hot"))]
    search = {line.split("|")[1].strip(): line for line in rows if "pp" in line or "no figure" in line}
    assert set(search) == {"typical", "typical_sample_1", "slow_cold", "fast_hot", "fast_hot_sample_1"}
    assert "| 101 |" in search["slow_cold"]
    assert "| +0.400 C | -0.700 C | +1.900 C |" in search["typical"]
    assert "no figure (stopped at 69.0 us, timestep too small)" in search["fast_hot"]


def test_generated_file_names_its_sources(case):
    text = generate(case, case / "out")
    first = text.split("\n")[0]
    assert first.startswith("<!-- Generated by scripts/gen_datasheet.py from doc/datasheet.template.md")
    assert f"of commit {COMMIT}" in first and "Do not edit by hand" in first
    assert "{{" not in text and "}}" not in text
    assert "No figure came from fast_hot (stopped at 69.0 us, timestep too small)." in text
    assert "No figure came from fast_hot sample 1 (its log ends without a result)." in text
    assert "The model gave no output at slow_cold." in text
    assert "## 9. Status" in text


def test_plots_are_small_pngs(case):
    out = case / "out"
    generate(case, out)
    for name in (gen_datasheet.PLOT_VOUT, gen_datasheet.PLOT_ERROR, gen_datasheet.PLOT_WINNERS):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG") and 5_000 < len(data) < 100_000
    assert not list(out.glob(".*"))


def test_a_plot_over_its_size_limit_fails_cleanly(case, monkeypatch):
    monkeypatch.setattr(gen_datasheet, "PLOT_LIMIT", 1000)
    out = case / "out"
    assert gen_datasheet.main(arguments(case, out)) == 1
    assert not (out / "datasheet.md").exists()
    assert not list(out.glob(".*")) and not list(out.glob("*.png"))


def test_statistics_known_answers(case):
    stats = gen_datasheet.read_statistics(case / "stats", case / "stats" / "pair_errors.txt")
    assert stats.sigma == pytest.approx(numpy.sqrt(0.2 / 3), rel=1e-9)
    assert stats.samples == 4
    assert stats.threshold == pytest.approx(0.05)
    assert stats.threshold_sigma == pytest.approx(0.01)
    assert list(stats.winners) == pytest.approx([0.10, 0.02, 0.07])
    assert list(stats.winners_zero) == pytest.approx([0.05, 0.02, 0.07])


def test_model_outputs_per_corner(case):
    _, corners = gen_datasheet.read_config(case / "config.toml", ROOT)
    model = gen_datasheet.model_outputs(case / "run", corners)
    assert model["typical"] == pytest.approx([0.5928217538, 0.7712023703, 1.038419542])
    assert model["slow_cold"] is None
    shutil.rmtree(case / "run" / "spec" / "model")
    assert gen_datasheet.model_outputs(case / "run", corners) is None
    text = generate(case, case / "out")
    assert "no output of the real-number model, so its figure model.error_c (model_agreement) stands as 0.0405" in text


# ---------------------------------------------------------------------------
# Placeholders
# ---------------------------------------------------------------------------

def test_placeholders(case, tmp_path):
    template = tmp_path / "template.md"
    template.write_text("# t\n\n{{text:generated}}\n\n"
                        "A {{worst:supply_current|.1f}} B {{worst:temp_error}} C {{value:buffer_phase_margin@slow_cold|.1f}}\n"
                        "D {{search:fast_hot:temp_error_c}} E {{search:slow_cold:error_125_c|+.2f}} "
                        "F {{log:startup/fast_hot_ramp_s_0.001:vg_v|.3f}} G {{curve:a1|.2f}} H {{stats:samples|d}}\n")
    text = generate(case, case / "out", template)
    body = text.split("\n")[-3:]
    assert body[0] == "A 50.0 uA B not measured C 76.5 deg"
    assert body[1] == ("D no figure (stopped at 69.0 us, timestep too small) E +1.90 F 1.218 G 402.69 H 4")


@pytest.mark.parametrize("placeholder", ["{{nothing:at_all}}", "{{worst:no_such_row}}",
                                         "{{value:startup_current@nowhere}}", "{{search:typical:no_figure}}",
                                         "{{log:startup/typical_ramp_s_0.001:absent}}", "{{curve:a3}}",
                                         "{{worst:supply_current|d}}", "{{ unclosed"])
def test_a_bad_placeholder_fails(case, tmp_path, placeholder):
    template = tmp_path / "template.md"
    template.write_text(f"# t\n\n{placeholder}\n")
    out = case / "out"
    assert gen_datasheet.main(arguments(case, out, "--template", str(template))) == 1
    assert not (out / "datasheet.md").exists()


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def garble_values(case):
    path = case / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("50.0,uA", "fifty,uA"))


def drop_row(case):
    path = case / "run" / "spec" / "table.md"
    path.write_text(path.read_text().replace("Supply current after the search", "Supply current, renamed"))


def unknown_value(case):
    path = case / "run" / "spec" / "values.csv"
    path.write_text(path.read_text() + "core_phase_margin,typical,70,deg,schematic\n")


def figure_without_values(case):
    path = case / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("supply_current,typical,50.0,uA,schematic\n", ""))


def short_table_row(case):
    path = case / "run" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| met on the schematic |\n", "|\n", 1))


@pytest.mark.parametrize("spoil", [
    lambda case: (case / "run" / "spec" / "table.md").unlink(),
    lambda case: (case / "run" / "spec" / "values.csv").unlink(),
    lambda case: shutil.rmtree(case / "run" / "spec" / "search"),
    lambda case: (case / "stats" / "winners.txt").unlink(),
    lambda case: (case / "stats" / "winners.txt").write_text("# bank, chosen pair\n0 3 1\n1 0 0\n"),
    lambda case: (case / "stats" / "banks.txt").write_text("0.3 -0.05 0.2 0.1 -0.4 0.25 0.15 -0.35\n"),
    lambda case: (case / "stats" / "pair_errors.txt").write_text("1 0.1\n2 x\n"),
    lambda case: (case / "run" / "spec" / "model" / "typical" / "model" / "model.log").write_text("model_code = 1\n"),
    lambda case: (case / "run" / "spec" / "search" / "typical" / "search_temp_125").unlink(),
    garble_values, drop_row, unknown_value, figure_without_values, short_table_row,
])
def test_missing_or_garbled_input_fails(case, spoil, capsys):
    spoil(case)
    assert gen_datasheet.main(arguments(case, case / "out")) == 1
    assert capsys.readouterr().err.startswith("gen_datasheet: ")
    assert not (case / "out" / "datasheet.md").exists()


def test_missing_run_folder_fails(case, capsys):
    assert gen_datasheet.main(arguments(case, case / "out") + ["--run", str(case / "absent")]) == 1
    assert "no sign-off run" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Commit
# ---------------------------------------------------------------------------

def test_describe_names_the_commit_and_changes(tmp_path):
    def git(*words):
        subprocess.run(["git", "-C", str(tmp_path), *words], check=True, capture_output=True)

    git("init", "-q")
    git("config", "user.email", "ci@example.invalid")
    git("config", "user.name", "ci")
    (tmp_path / "run").mkdir()
    (tmp_path / "kept.txt").write_text("one\n")
    git("add", "kept.txt")
    git("commit", "-q", "-m", "one")
    short = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                           capture_output=True, text=True, check=True).stdout.strip()
    assert gen_datasheet.describe(tmp_path / "run") == ("run", short)
    (tmp_path / "out.md").write_text("generated\n")
    assert gen_datasheet.describe(tmp_path / "run", outputs=[tmp_path / "out.md"]) == ("run", short)
    (tmp_path / "kept.txt").write_text("two\n")
    assert gen_datasheet.describe(tmp_path / "run", outputs=[tmp_path / "out.md"]) == \
        ("run", short + " with uncommitted changes")
    assert gen_datasheet.describe(tmp_path / "run", commit="feed123")[1] == "feed123"


def test_describe_outside_a_repository_fails(tmp_path):
    outside = Path("/") / "nonexistent_datasheet_test"
    with pytest.raises(gen_datasheet.DatasheetError):
        gen_datasheet.describe(outside)
