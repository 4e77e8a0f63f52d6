# ---------------------------------------------------------------------------
# temperature.py  datasheet curve and npn13G2 emission coefficient
# ---------------------------------------------------------------------------
"""The datasheet's fixed curve from output voltage to temperature."""

import math

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
ZERO_CELSIUS     = 273.15           # K
NF_NOMINAL       = 1.018            # npn13G2 emission coefficient at 27 C
NF_TEMPCO        = 1.5e-4           # per K, as ngspice's VBIC applies it

# Datasheet curve T = a0 + a1*Vout + a2*Vout^2 (C, V), fitted once to the
# curve bench at the typical corner without mismatch; see the datasheet, Section 4.
CURVE = (-271.7479, 402.6912, -19.8984)


def emission_coefficient(celsius):
    return NF_NOMINAL * (1.0 + NF_TEMPCO * (celsius - 27.0))


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + ZERO_CELSIUS)


def read_temperature(vout, curve=CURVE):
    a0, a1, a2 = curve
    return a0 + a1 * vout + a2 * vout * vout


def slope_volts_per_kelvin(vout, curve=CURVE):
    _, a1, a2 = curve
    derivative = a1 + 2.0 * a2 * vout
    if derivative <= 0.0:
        raise ValueError(f"the curve does not rise at {vout} V")
    return 1.0 / derivative


def pair_error(vr1_straight, vr1_crossed, celsius):
    """Mirror error e = (I_D2 - I_D1)/I_D1 from V(R1) with the pair straight and crossed."""
    step = emission_coefficient(celsius) * thermal_voltage(celsius)
    return (vr1_crossed - vr1_straight) / (2.0 * step)


def fit_curve(points):
    """Least-squares second-order fit of temperature against output voltage."""
    if len(points) < 3:
        raise ValueError("a second-order curve needs at least three points")
    import numpy
    volts = numpy.array([volt for volt, _ in points], dtype=float)
    celsius = numpy.array([temperature for _, temperature in points], dtype=float)
    if not (numpy.all(numpy.isfinite(volts)) and numpy.all(numpy.isfinite(celsius))):
        raise ValueError("a point is not a number")
    a2, a1, a0 = numpy.polyfit(volts, celsius, 2)
    return float(a0), float(a1), float(a2)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if any(not math.isfinite(value) for value in values):
        raise ValueError("a value is not a number")
    return max(values, key=abs)
