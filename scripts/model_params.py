# ---------------------------------------------------------------------------
# model_params.py  model parameters from the block runs
# ---------------------------------------------------------------------------
"""Block-run figures into the real-number model's parameters, and its agreement."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import temperature  # noqa: E402

TEMPERATURES  = (-40, 27, 125)
PAIRS         = 8
EMITTER_RATIO = 8

# Sanity windows: outside them a block run did not reach its operating point
NF_RANGE      = (0.95, 1.10)
ALPHA_RANGE   = (0.95, 1.0)
MIRROR_RANGE  = (0.98, 1.02)
RATIO_RANGE   = (6.9, 7.1)
OFFSET_LIMIT  = 0.01           # V
PAIR_LIMIT    = 5.0            # percent
R1_RANGE      = (5e3, 50e3)    # Ohm
READY_LEVEL   = 1.5            # V, start-up released
ALPHA_SPREAD  = 0.002          # straight against crossed


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Log reader
# ---------------------------------------------------------------------------

def read_figures(text, source="log"):
    """Every 'name = value' line of an ngspice log, each under the last 'section X' line as name@X.

    Values are kept in lists, so that need() can refuse a name printed twice.
    A garbled value is an error.
    """
    figures = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "section":
            section = words[1]
            continue
        if len(words) != 3 or words[1] != "=":
            continue
        name = words[0] if section is None else f"{words[0]}@{section}"
        try:
            number = float(words[2])
        except ValueError:
            raise ModelError(f"{source}: {name} is not a number: {words[2]!r}")
        if not math.isfinite(number):
            raise ModelError(f"{source}: {name} is not finite")
        figures.setdefault(name, []).append(number)
    return figures


def need(figures, name, source="log"):
    """The one value of a figure; a missing figure or one printed twice is an error."""
    values = figures.get(name, [])
    if not values:
        raise ModelError(f"{source}: no {name}")
    if len(values) > 1:
        raise ModelError(f"{source}: {name} printed {len(values)} times")
    return values[0]


def within(value, bounds, what):
    low, high = bounds
    if not low <= value <= high:
        raise ModelError(f"{what} is {value:.6g}, outside {low} to {high}")
    return value


def tag(celsius):
    """Figure suffix of a temperature, as the decks print it."""
    return celsius if isinstance(celsius, str) else f"{celsius:g}"


# ---------------------------------------------------------------------------
# Core: nf, the boot pair's error and the current gain
# ---------------------------------------------------------------------------

def core_point(straight, crossed, r1, celsius):
    """nf, boot pair error and alpha = Ic2/Ie2 from the core straight and crossed.

    Straight, Ic1/Ic2 = 1/(1+e), crossed 1+e, so the two ΔVbe sum to
    2 nf Vt ln 8 whatever the boot pair's error is. Each of straight and
    crossed is a (ΔVbe, Ic2, ready) triple.
    """
    for name, (dvbe, _, ready) in (("straight", straight), ("crossed", crossed)):
        if dvbe <= 0:
            raise ModelError(f"core {name} at {celsius} C: ΔVbe is not positive, the core is not live")
        if ready < READY_LEVEL:
            raise ModelError(f"core {name} at {celsius} C: ready is {ready:.3g} V, the start-up is still on")
    thermal = temperature.thermal_voltage(celsius)
    nf = (straight[0] + crossed[0]) / (2 * thermal * math.log(EMITTER_RATIO))
    within(nf, NF_RANGE, f"nf at {celsius} C")
    boot = math.exp((crossed[0] - straight[0]) / (2 * nf * thermal)) - 1
    alpha = straight[1] * r1 / straight[0]
    alpha_crossed = crossed[1] * r1 / crossed[0]
    if abs(alpha_crossed / alpha - 1) > ALPHA_SPREAD:
        raise ModelError(f"core at {celsius} C: Ic2/Ie2 is {alpha:.5f} straight and {alpha_crossed:.5f} crossed, "
                         "one operating point is not the live one")
    within(alpha, ALPHA_RANGE, f"current gain Ic2/Ie2 at {celsius} C")
    return {"nf": nf, "boot_error_pct": 100 * boot, "alpha": alpha}


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------

def parameters(core, bank, output, resistor, threshold_pct, search_celsius):
    """All parameters from the parsed figures of the four block decks."""
    table = {"threshold_pct": threshold_pct, "search_celsius": search_celsius}
    if not math.isfinite(threshold_pct) or abs(threshold_pct) > 1:
        raise ModelError(f"comparator threshold {threshold_pct} % is not a measured figure")

    for celsius in TEMPERATURES:
        key = tag(celsius)
        r1 = within(need(resistor, f"r1_ohm@{key}", "resistor"), R1_RANGE, f"R1 at {celsius} C")
        straight, crossed = (tuple(need(core, f"{name}_{side}{unit}@{key}", "core")
                                   for name, unit in (("dvbe", "_v"), ("ic2", "_a"), ("ready", "_v")))
                             for side in ("straight", "crossed"))
        point = core_point(straight, crossed, r1, celsius)
        table[f"nf@{key}"] = point["nf"]
        table[f"alpha@{key}"] = point["alpha"]
        table[f"boot_error_pct@{key}"] = point["boot_error_pct"]
        table[f"r1_ohm@{key}"] = r1
        table[f"ratio@{key}"] = within(need(resistor, f"ratio@{key}", "resistor"),
                                       RATIO_RANGE, f"Rout/R1 at {celsius} C")
        table[f"mirror@{key}"] = within(need(output, f"mirror@{key}", "output"),
                                        MIRROR_RANGE, f"output mirror ratio at {celsius} C")
        offset = need(output, f"offset_v@{key}", "output")
        if abs(offset) > OFFSET_LIMIT:
            raise ModelError(f"buffer offset at {celsius} C is {offset:.6g} V, the buffer is not settled")
        table[f"offset_v@{key}"] = offset

    for pair in range(PAIRS):
        for name in [f"pair_error_pct_{pair}@{tag(celsius)}" for celsius in TEMPERATURES + ("search",)]:
            value = need(bank, name, "bank")
            if abs(value) > PAIR_LIMIT:
                raise ModelError(f"{name} is {value:.6g} %, the pair is not conducting")
            table[name] = value
    return table


def include_text(table, corner):
    """SystemVerilog assignments that the model's initial block includes."""
    lines = [
        "// ---------------------------------------------------------------------------",
        "// model_parameters.svh  block-run parameters of the model",
        "// ---------------------------------------------------------------------------",
        f"// Generated by scripts/model_bench.py from the block runs at {corner}; do not edit.",
        "",
    ]
    for index, celsius in enumerate(TEMPERATURES):
        key = tag(celsius)
        lines += [
            f"point_celsius[{index}] = {float(celsius):.1f};",
            f"nf[{index}]            = {table[f'nf@{key}']:.9f};",
            f"alpha[{index}]         = {table[f'alpha@{key}']:.9f};",
            f"r1[{index}]            = {table[f'r1_ohm@{key}']:.6f};",
            f"ratio[{index}]         = {table[f'ratio@{key}']:.9f};",
            f"mirror[{index}]        = {table[f'mirror@{key}']:.9f};",
            f"offset[{index}]        = {table[f'offset_v@{key}']:.9e};",
        ]
        for pair in range(PAIRS):
            lines.append(f"pair_error_at[{index}][{pair}] = {table[f'pair_error_pct_{pair}@{key}']:.9e};")
    lines.append(f"search_celsius = {float(table['search_celsius']):.1f};")
    for pair in range(PAIRS):
        lines.append(f"search_error[{pair}] = {table[f'pair_error_pct_{pair}@search']:.9e};")
    lines.append(f"threshold = {table['threshold_pct']:.9e};")
    a0, a1, a2 = temperature.CURVE
    lines += [f"curve_a0 = {a0!r};", f"curve_a1 = {a1!r};", f"curve_a2 = {a2!r};", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def agreement(model_vout, whole_vout, curve=temperature.CURVE):
    """Model against transistors at 27 C, in C through the datasheet curve (signed)."""
    for name, value in (("model", model_vout), ("whole-IP", whole_vout)):
        if not math.isfinite(value) or not 0.3 < value < 1.5:
            raise ModelError(f"{name} output {value} V is not a sensor reading")
    return temperature.read_temperature(model_vout, curve) - temperature.read_temperature(whole_vout, curve)
