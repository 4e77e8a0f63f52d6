#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-line spacing
# ---------------------------------------------------------------------------

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LU_B_DISTANCE = 20.0

# rule, layer, width above, run above, space
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.3,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0, 10.0, 0.6),
    ("M2.e",   "Metal2",    0.39, 1.0,  0.24),
    ("M2.f",   "Metal2",    10.0, 10.0, 0.6),
    ("M3.e",   "Metal3",    0.39, 1.0,  0.24),
    ("M3.f",   "Metal3",    10.0, 10.0, 0.6),
    ("M4.e",   "Metal4",    0.39, 1.0,  0.24),
    ("M4.f",   "Metal4",    10.0, 10.0, 0.6),
    ("M5.e",   "Metal5",    0.39, 1.0,  0.24),
    ("M5.f",   "Metal5",    10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.0),
]

FRONT_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
                "PWell.block", "Cont.drawing", "Metal1.drawing"]


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def layer_table(path):
    """Layer name to (layer, datatype) from the kit's layer properties file."""
    if not os.path.isfile(path):
        raise RuleError(f"no layer table at {path}")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name.strip()] = (int(layer), int(datatype))
    return table


def kit_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return layer_table(os.path.join(root, LAYER_TABLE))


def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no file {path}")
    layout = db.Layout()
    layout.read(path)
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in {path}")
    return layout, cell


def region(layout, cell, table, name):
    if name not in table:
        raise RuleError(f"layer {name} is not in the kit's layer table")
    index = layout.find_layer(*table[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

def circle(radius, dbu, points=128):
    # The polygon is inscribed in the circle, so the reach is up to 6 nm short
    # of 20 um between vertices and a marginal N+ edge is flagged, not passed.
    scale = radius / dbu
    return db.Polygon([db.Point(round(scale * math.cos(2 * math.pi * k / points)),
                                round(scale * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(layers, dbu):
    """N+ parts outside a well beyond LU_B_DISTANCE of a substrate tie."""
    activ = layers["Activ.drawing"]
    outside_well = activ.not_(layers["NWell.drawing"]).not_(layers["PWell.block"])
    nplus = outside_well.not_(layers["pSD.drawing"] + layers["nSD.block"])
    contacts = layers["Cont.drawing"] & layers["Metal1.drawing"]
    ties = (outside_well & layers["pSD.drawing"]).interacting(contacts)
    reach = ties.minkowski_sum(circle(LU_B_DISTANCE, dbu)).merged()
    return (nplus - reach).merged(), nplus.count()


def wide_spacing(metal, width, run, space, dbu):
    """Gaps under space beside parts wider than width, over a run above run."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because the wide parts coincide with their own metal,
    # whose edges would otherwise hide every gap between two wide lines. A gap
    # seen through a neighbour adds to that neighbour's marker, and the merge
    # joins them, as it joins the two sides of one gap.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    return pairs.polygons().merged(), wide.count()


def check(path, cell_name=None, table=None):
    """Markers and shapes checked for every rule, None where its layer is not drawn."""
    table = table or kit_table()
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    layers = {name: region(layout, cell, table, name) for name in FRONT_LAYERS}
    for name in ("Activ.drawing", "Metal1.drawing"):
        if layers[name].is_empty():
            raise RuleError(f"cell {cell.name} has no {name}")

    markers, nplus = latchup(layers, dbu)
    counts = {"LU.b": (markers.count(), nplus)}
    for rule, metal, width, run, space in WIDE_RULES:
        shapes = region(layout, cell, table, metal + ".drawing")
        if shapes.is_empty():
            counts[rule] = None
        else:
            markers, wide = wide_spacing(shapes, width, run, space, dbu)
            counts[rule] = (markers.count(), wide)
    return cell.name, counts


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        name, counts = check(argv[1], argv[2] if len(argv) == 3 else None)
    except (RuleError, RuntimeError) as error:
        print(f"rules: ERROR {error}", file=sys.stderr)
        return 2

    layers = {rule: metal for rule, metal, *_ in WIDE_RULES}
    for rule, result in counts.items():
        if result is None:
            print(f"{name:8s} {rule:7s} {'-':>6s}  no {layers[rule]} drawn")
            continue
        count, checked = result
        shapes = "N+ areas outside a well" if rule == "LU.b" else "wide parts"
        print(f"{name:8s} {rule:7s} {count:6d}  markers, {checked} {shapes}")
    markers = sum(result[0] for result in counts.values() if result)
    verdict = "FAIL" if markers else "PASS"
    print(f"{name:8s} {verdict}, {markers} markers")
    return 1 if markers else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
