#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit_curve.py  datasheet curve from the curve bench's points
# ---------------------------------------------------------------------------
"""Fits T = a0 + a1*Vout + a2*Vout^2 to the points that benches/curve.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import temperature  # noqa: E402


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    points = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}: cannot read '{line}'")
        celsius, volts = (float(word) for word in words)
        points.append((volts, celsius))
    return points


def main():
    try:
        points = read_points(Path(os.environ.get("SIGNOFF_DIR", ".")) / "curve_points.txt")
        curve = temperature.fit_curve(points)
    except ValueError as error:
        print(f"fit_curve: {error}", file=sys.stderr)
        return 1
    residual = max(abs(temperature.read_temperature(volts, curve) - celsius) for volts, celsius in points)
    for name, value in zip(("a0", "a1", "a2"), curve):
        print(f"curve_{name} = {value:.8g}")
    print(f"curve_residual_c = {residual:.4g}")
    print(f"slope_mv_per_k = {1e3 * temperature.slope_volts_per_kelvin(points[len(points) // 2][0], curve):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
