#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bank_sizing.py  Survivor bank sizing rule, both directions
# ---------------------------------------------------------------------------
"""A pair is good when its mirror error lies within +-r. With a Gaussian
error of sigma, p = erf(r / (sigma * sqrt 2)), and a bank of n pairs
holds at least one good pair with P = 1 - (1 - p)^n. Errors in percent."""

import argparse
import math
import statistics
import sys


def pair_probability(sigma, r):
    if sigma <= 0 or r <= 0:
        raise ValueError("sigma and r must be positive")
    return math.erf(r / (sigma * math.sqrt(2)))


def bank_yield(sigma, r, n):
    if n < 1:
        raise ValueError("n must be at least 1")
    return 1 - (1 - pair_probability(sigma, r)) ** n


def erf_inverse(value):
    # bisection, because math has no erfinv
    if not 0 < value < 1:
        raise ValueError("erf argument out of (0, 1)")
    low, high = 0.0, 6.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.erf(middle) < value:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def max_sigma(r, yield_target, n):
    if r <= 0 or n < 1 or not 0 < yield_target < 1:
        raise ValueError("need r > 0, n >= 1 and 0 < P < 1")
    p = 1 - (1 - yield_target) ** (1 / n)
    return r / (math.sqrt(2) * erf_inverse(p))


def read_errors(path):
    errors = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            try:
                value = float(text.split()[-1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}")
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: not finite: {text!r}")
            errors.append(value)
    if len(errors) < 2:
        raise ValueError(f"{path}: need at least two pair errors, found {len(errors)}")
    return errors


def sigma_upper_bound(spread, samples, confidence=0.95):
    """One-sided upper confidence bound of sigma from a sample spread."""
    from scipy import stats
    if samples < 2 or not 0 < confidence < 1:
        raise ValueError("need two samples and 0 < confidence < 1")
    return spread * math.sqrt((samples - 1) / stats.chi2.ppf(1 - confidence, samples - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="mode", required=True)

    sigma = sub.add_parser("sigma", help="largest sigma for r, P and n")
    sigma.add_argument("--r", type=float, default=0.2)
    sigma.add_argument("--P", type=float, default=0.99)
    sigma.add_argument("--n", type=int, default=8)

    yield_ = sub.add_parser("yield", help="P for sigma, r and n")
    yield_.add_argument("--sigma", type=float, required=True)
    yield_.add_argument("--r", type=float, default=0.2)
    yield_.add_argument("--n", type=int, default=8)

    errors = sub.add_parser("errors", help="sigma and P from per-seed pair errors")
    errors.add_argument("file")
    errors.add_argument("--r", type=float, default=0.2)
    errors.add_argument("--n", type=int, default=8)

    budget = sub.add_parser("budget", help="measured sigma against the sigma allowed")
    budget.add_argument("file")
    budget.add_argument("--r", type=float, default=0.2)
    budget.add_argument("--P", type=float, default=0.99)
    budget.add_argument("--n", type=int, default=8)

    args = parser.parse_args(argv)
    try:
        if args.mode == "sigma":
            print(f"sigma_max_pct = {max_sigma(args.r, args.P, args.n):.4f}")
        elif args.mode == "yield":
            print(f"bank_yield = {bank_yield(args.sigma, args.r, args.n):.5f}")
        elif args.mode == "budget":
            values = read_errors(args.file)
            spread = statistics.stdev(values)
            allowed = max_sigma(args.r, args.P, args.n)
            print(f"samples = {len(values)}")
            print(f"sigma_pct = {spread:.4f}")
            print(f"sigma_upper95_pct = {sigma_upper_bound(spread, len(values)):.4f}")
            print(f"sigma_allowed_pct = {allowed:.4f}")
            print(f"within_budget = {int(spread <= allowed)}")
        else:
            values = read_errors(args.file)
            spread = statistics.stdev(values)
            print(f"samples = {len(values)}")
            print(f"mean_pct = {statistics.mean(values):.4f}")
            print(f"sigma_pct = {spread:.4f}")
            print(f"bank_yield = {bank_yield(spread, args.r, args.n):.5f}")
    except (OSError, ValueError) as error:
        print(f"bank_sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
