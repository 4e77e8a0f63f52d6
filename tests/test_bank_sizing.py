# ---------------------------------------------------------------------------
# test_bank_sizing.py  Bank sizing rule and error-file reader
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import bank_sizing  # noqa: E402


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_sigma_for_eight_pairs():
    assert bank_sizing.max_sigma(0.2, 0.99, 8) == pytest.approx(0.345, abs=0.001)


def test_pair_probability_at_limit():
    assert bank_sizing.pair_probability(0.345, 0.2) == pytest.approx(0.4377, abs=0.001)


def test_round_trip():
    sigma = bank_sizing.max_sigma(0.2, 0.99, 8)
    assert bank_sizing.bank_yield(sigma, 0.2, 8) == pytest.approx(0.99, abs=1e-6)


def test_doubled_sigma_fails_yield():
    assert bank_sizing.bank_yield(2 * 0.345, 0.2, 8) < 0.9


def test_fewer_pairs_need_smaller_sigma():
    assert bank_sizing.max_sigma(0.2, 0.99, 7) < bank_sizing.max_sigma(0.2, 0.99, 8)


# ---------------------------------------------------------------------------
# Error files
# ---------------------------------------------------------------------------

def test_errors_read_in_order(tmp_path):
    data = tmp_path / "errors.txt"
    data.write_text("0.3\n-0.3\n0.25\n")
    assert bank_sizing.read_errors(data) == [0.3, -0.3, 0.25]


def test_errors_report(tmp_path, capsys):
    data = tmp_path / "errors.txt"
    data.write_text("# seed error\n1 0.1\n2 -0.1\n3 0.2\n4 -0.2\n")
    assert bank_sizing.main(["errors", str(data)]) == 0
    out = capsys.readouterr().out
    assert "samples = 4" in out
    assert "sigma_pct = 0.1826" in out


@pytest.mark.parametrize("text", ["", "0.1\n", "0.1\nabc\n", "0.1\nnan\n"])
def test_bad_error_file(tmp_path, text):
    data = tmp_path / "errors.txt"
    data.write_text(text)
    with pytest.raises(ValueError):
        bank_sizing.read_errors(data)
    assert bank_sizing.main(["errors", str(data)]) == 1


def test_missing_file(tmp_path):
    assert bank_sizing.main(["errors", str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("args", [(0.2, 1.5, 8), (0.2, 0.99, 0), (-0.2, 0.99, 8)])
def test_bad_rule_input(args):
    with pytest.raises(ValueError):
        bank_sizing.max_sigma(*args)


# ---------------------------------------------------------------------------
# Budget against the mismatch runs
# ---------------------------------------------------------------------------

def write_spread(path, spread):
    # 30 values with a sample sigma of exactly spread
    values = [spread * (1 if i % 2 else -1) * (30 / 29) ** -0.5 for i in range(30)]
    path.write_text("".join(f"{seed} {value}\n" for seed, value in enumerate(values, 1)))


def test_upper_bound_thirty_samples():
    # one-sided 95%, chi-square of 29 degrees of freedom at 0.05 is 17.708
    assert bank_sizing.sigma_upper_bound(0.3, 30) == pytest.approx(0.3 * (29 / 17.708) ** 0.5, rel=1e-4)


def test_budget_within(tmp_path, capsys):
    data = tmp_path / "errors.txt"
    write_spread(data, 0.25)
    assert bank_sizing.main(["budget", str(data)]) == 0
    out = capsys.readouterr().out
    assert "samples = 30" in out
    assert "sigma_pct = 0.2500" in out
    assert "sigma_allowed_pct = 0.3452" in out
    assert "within_budget = 1" in out


def test_budget_doubled_spread(tmp_path, capsys):
    data = tmp_path / "errors.txt"
    write_spread(data, 0.5)
    assert bank_sizing.main(["budget", str(data)]) == 0
    assert "within_budget = 0" in capsys.readouterr().out


def test_budget_tighter_yield_allows_less(tmp_path, capsys):
    data = tmp_path / "errors.txt"
    write_spread(data, 0.3)
    bank_sizing.main(["budget", str(data), "--P", "0.999"])
    assert "within_budget = 0" in capsys.readouterr().out


def test_budget_bad_file(tmp_path):
    data = tmp_path / "errors.txt"
    data.write_text("1 0.1\n2 garbled\n")
    assert bank_sizing.main(["budget", str(data)]) == 1
    assert bank_sizing.main(["budget", str(tmp_path / "none.txt")]) == 1
