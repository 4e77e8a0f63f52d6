# ---------------------------------------------------------------------------
# test_model_stats.py  winner distribution against the sizing rule
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bank_sizing  # noqa: E402
import model_stats  # noqa: E402

SIGMA = 0.3


def draw(sigma, count, seed, mean=0.0, spread=0.0):
    return model_stats.draw_banks(sigma, count, seed, mean, spread)


def ideal_choice(banks):
    return np.argmin(np.abs(banks[:, :8]), axis=1)


# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------

def test_rule_matches_sizing_script():
    assert model_stats.rule_cdf(0.2, 0.345) == pytest.approx(bank_sizing.bank_yield(0.345, 0.2, 8), abs=1e-9)


def test_rule_ends():
    assert model_stats.rule_cdf(0.0, SIGMA) == 0.0
    assert model_stats.rule_cdf(10.0, SIGMA) == pytest.approx(1.0)


def test_rule_quantile_round_trip():
    r = model_stats.rule_quantile(0.99, SIGMA)
    assert model_stats.rule_cdf(r, SIGMA) == pytest.approx(0.99, abs=1e-9)
    assert model_stats.rule_quantile(0.99, 0.345) == pytest.approx(0.2, abs=0.001)


# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

def test_best_pair_follows_rule():
    banks = draw(SIGMA, 4000, seed=3)
    figures = model_stats.winner_statistics(banks, ideal_choice(banks), SIGMA)
    assert figures["best_fraction"] == 1.0
    assert figures["excess_max"] == 0.0
    assert figures["ks_pvalue"] > 0.05


def test_doubled_sigma_is_rejected():
    banks = draw(2 * SIGMA, 4000, seed=3)
    figures = model_stats.winner_statistics(banks, ideal_choice(banks), SIGMA)
    assert figures["ks_pvalue"] < 1e-6


def test_worst_pair_is_rejected():
    banks = draw(SIGMA, 4000, seed=3)
    worst = np.argmax(np.abs(banks[:, :8]), axis=1)
    figures = model_stats.winner_statistics(banks, worst, SIGMA)
    assert figures["best_fraction"] == 0.0
    assert figures["ks_pvalue"] < 1e-6


def test_excess_in_both_orders():
    banks = np.array([[0.05, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, -0.2, 0.0],
                      [-0.2, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.05, 0.0]])
    figures = model_stats.winner_statistics(banks, np.array([7, 0]), SIGMA)
    assert figures["best_fraction"] == 0.0
    assert figures["excess_max"] == pytest.approx(0.15)
    figures = model_stats.winner_statistics(banks, np.array([0, 7]), SIGMA)
    assert figures["best_fraction"] == 1.0


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_banks_round_trip(tmp_path):
    banks = draw(SIGMA, 5, seed=1)
    path = tmp_path / "banks.txt"
    model_stats.write_banks(path, banks, "errors.txt", SIGMA, 1, "thresholds.txt", 0.002, 0.003)
    assert np.allclose(model_stats.read_banks(path), banks, atol=1e-6)


def test_thresholds_drawn_per_bank():
    banks = draw(SIGMA, 20000, seed=2, mean=0.004, spread=0.002)
    assert banks.shape == (20000, 9)
    assert np.mean(banks[:, 8]) == pytest.approx(0.004, abs=1e-4)
    assert np.std(banks[:, 8]) == pytest.approx(0.002, rel=0.05)
    assert np.std(banks[:, :8]) == pytest.approx(SIGMA, rel=0.02)


def test_thresholds_read(tmp_path):
    path = tmp_path / "thresholds.txt"
    path.write_text("# header\n1 0.001\n2 0.003\n3 0.002\n")
    mean, spread, seeds = model_stats.measured_thresholds(path)
    assert (mean, seeds) == (pytest.approx(0.002), 3)
    assert spread == pytest.approx(0.001)


@pytest.mark.parametrize("text", ["", "1 0.001\n", "1 0.001\n2 x\n", "1 0.001\n2 nan\n", "1 0.001\n2 0.1 3\n"])
def test_bad_thresholds(tmp_path, text):
    path = tmp_path / "thresholds.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_stats.measured_thresholds(path)


def test_draw_is_seeded():
    assert np.array_equal(draw(SIGMA, 3, 7), draw(SIGMA, 3, 7))
    assert not np.array_equal(draw(SIGMA, 3, 7), draw(SIGMA, 3, 8))


@pytest.mark.parametrize("text", ["", "# only a comment\n", "0.1 0.2\n",
                                  "0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8\n",
                                  "0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 abc\n",
                                  "0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 nan\n"])
def test_bad_banks(tmp_path, text):
    path = tmp_path / "banks.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_stats.read_banks(path)


def test_winners_read(tmp_path):
    path = tmp_path / "winners.txt"
    path.write_text("# header\n0 5 5\n1 2 3\n")
    assert model_stats.read_winners(path, 2).tolist() == [[5, 5], [2, 3]]


@pytest.mark.parametrize("text", ["0 5 5\n", "0 5 5\n1 -1 3\n", "0 5 5\n1 8 3\n",
                                  "0 5 5\n2 2 3\n", "0 5 5\n1 x 3\n", "0 5 5\n1 2\n"])
def test_bad_winners(tmp_path, text):
    path = tmp_path / "winners.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_stats.read_winners(path, 2)


def test_analyse_report(tmp_path, capsys):
    errors = tmp_path / "errors.txt"
    errors.write_text("".join(f"{seed} {value}\n" for seed, value in
                              enumerate([0.3, -0.3, 0.25, -0.25, 0.1, -0.1], 1)))
    sigma = float(np.std([0.3, -0.3, 0.25, -0.25, 0.1, -0.1], ddof=1))
    thresholds = tmp_path / "thresholds.txt"
    thresholds.write_text("1 0.001\n2 0.003\n")
    banks = draw(sigma, 2000, seed=5)
    bank_path = tmp_path / "banks.txt"
    model_stats.write_banks(bank_path, banks, errors, sigma, 5, thresholds, 0.002, 0.0014)
    winners = tmp_path / "winners.txt"
    best = ideal_choice(model_stats.read_banks(bank_path))
    winners.write_text("".join(f"{index} {pair} {pair}\n" for index, pair in enumerate(best)))
    assert model_stats.main(["analyse", str(errors), str(thresholds), str(bank_path), str(winners)]) == 0
    out = capsys.readouterr().out
    assert "banks = 2000" in out
    assert f"sigma_pct = {sigma:.4f}" in out
    assert "best_fraction = 1.0000" in out
    assert "threshold_mean_pct = 0.00200" in out


def test_missing_winners(tmp_path):
    errors = tmp_path / "errors.txt"
    errors.write_text("1 0.3\n2 -0.3\n")
    thresholds = tmp_path / "thresholds.txt"
    thresholds.write_text("1 0.001\n2 0.003\n")
    bank_path = tmp_path / "banks.txt"
    model_stats.write_banks(bank_path, draw(SIGMA, 3, 1), errors, SIGMA, 1, thresholds, 0.002, 0.0014)
    assert model_stats.main(["analyse", str(errors), str(thresholds), str(bank_path),
                             str(tmp_path / "none.txt")]) == 1


def test_within_r_counts_banks():
    banks = np.full((4, 9), 0.5)
    banks[:, 8] = 0.0
    banks[:, 0] = [0.1, -0.1, 0.3, -0.3]
    figures = model_stats.winner_statistics(banks, np.zeros(4, dtype=int), SIGMA)
    assert figures["within_r"] == 0.5
