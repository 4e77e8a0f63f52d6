# ---------------------------------------------------------------------------
# draw.py  Brokaw core and survivor bank leaf cells
# ---------------------------------------------------------------------------

import os

import pya

OUT = os.environ.get("LAYOUT_OUT", "build/layout")
CELLS = os.environ.get("LAYOUT_CELLS", "core bank").split()

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m2pin": (10, 2),
}

VIA = 0.19
PITCH = 0.7          # channel track pitch
TRACK = 0.3          # channel track width, Metal2
STUB = 0.2           # vertical stub width, Metal1 or Metal3
STUB_SPACE = 0.25    # edge space between stubs on one layer


# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.stubs = {"m1": [], "m3": []}
        self.devices = 0

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, x, y, params, rotate=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(),
                                           pya.DCplxTrans(1, rotate, False, x, y)))
        self.devices += 1
        return cell

    def label(self, net, x, y):
        self.square("m2pin", x, y, TRACK)
        self.top.shapes(self.index["m2pin"]).insert(pya.DText(net, x, y))

    # via stacks, pads sized for the minimum metal areas
    def pad(self, layer, x, y):
        half = 0.17 if layer == "m1" else 0.25
        self.box(layer, x - 0.145, y - half, x + 0.145, y + half)

    def via(self, lower, x, y, track=False):
        names = ["m1", "m2", "m3", "m4", "m5"]
        cuts = ["v1", "v2", "v3", "v4"]
        i = names.index(lower)
        self.square(cuts[i], x, y, VIA)
        for layer in names[i:i + 2]:
            if not (track and layer == "m2"):
                self.pad(layer, x, y)

    def stack(self, x, y, lower, upper):
        names = ["m1", "m2", "m3", "m4", "m5"]
        for i in range(names.index(lower), names.index(upper)):
            self.via(names[i], x, y)

    def stub(self, layer, x, y1, y2, net):
        lo, hi = min(y1, y2), max(y1, y2)
        for (ox, olo, ohi, onet) in self.stubs[layer]:
            if onet != net and abs(ox - x) < 0.3 + STUB_SPACE and lo < ohi + 1.0 and olo < hi + 1.0:
                raise RuntimeError(f"{layer} stub {net} at x={x:.2f} hits {onet} at x={ox:.2f}")
        self.stubs[layer].append((x, lo, hi, net))
        self.box(layer, x - STUB / 2, lo, x + STUB / 2, hi)

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.layout.write(os.path.join(OUT, self.top.name + ".gds"))
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.1f} x {box.height():.1f} um, {self.devices} devices")


# ---------------------------------------------------------------------------
# Routing channel
# ---------------------------------------------------------------------------

class Channel:
    """Horizontal Metal2 tracks, one per net, reached by vertical stubs."""

    def __init__(self, canvas, y0, nets):
        self.canvas = canvas
        self.y = {net: y0 + PITCH * (i + 0.5) for i, net in enumerate(nets)}
        self.top = y0 + PITCH * len(nets)
        self.span = {}

    def reach(self, net, x):
        lo, hi = self.span.get(net, (x, x))
        self.span[net] = (min(lo, x), max(hi, x))

    def m3(self, net, x, y):
        """Metal3 stub from a Metal3 pad at (x, y) to the net's track."""
        self.canvas.stub("m3", x, y, self.y[net], net)
        self.canvas.via("m2", x, self.y[net], track=True)
        self.reach(net, x)

    def m1(self, net, x, y):
        """Metal1 stub from Metal1 at (x, y) to the net's track."""
        self.canvas.stub("m1", x, y, self.y[net], net)
        self.canvas.via("m1", x, self.y[net], track=True)
        self.reach(net, x)

    def draw(self, x_left, labels):
        for net, (lo, hi) in self.span.items():
            y = self.y[net]
            lo = min(lo, x_left) if net in labels else lo
            self.canvas.box("m2", lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)
        for net in labels:
            self.canvas.label(net, x_left, self.y[net])


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def mos(canvas, channel, kind, x, y, w, l, drain, gate, source):
    """One-finger sg13_hv device, source left; pins reach the channel below."""
    canvas.pcell("nmosHV" if kind == "n" else "pmosHV", x, y,
                 {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    gate_x = x + 0.34 + l / 2
    canvas.box("poly", x + 0.34, y - 0.56, x + 0.34 + l, y - 0.18)
    canvas.square("cont", gate_x, y - 0.37, 0.16)
    canvas.box("m1", gate_x - 0.13, y - 0.5, gate_x + 0.13, y - 0.24)
    channel.m1(gate, gate_x, y - 0.37)
    for net, pin_x in ((source, x + 0.15), (drain, x + l + 0.53)):
        pin_y = y + min(0.2, w / 2)
        canvas.stack(pin_x, pin_y, "m1", "m3")
        channel.m3(net, pin_x, pin_y)
    return x + l + 0.68


def tap(canvas, kind, x, y, length, height=1.0):
    """Horizontal tap strip with a contact row; Metal1 covers it."""
    canvas.box("activ", x, y, x + length, y + height)
    if kind == "p":
        canvas.box("psd", x - 0.25, y - 0.25, x + length + 0.25, y + height + 0.25)
    columns = int((length - 0.36) / 0.36) + 1
    rows = min(2, int((height - 0.36) / 0.36) + 1) if length > 2 else int((height - 0.36) / 0.36) + 1
    x_first = x + (length - (columns - 1) * 0.36) / 2
    y_first = y + (height - (rows - 1) * 0.36) / 2
    for i in range(columns):
        for j in range(rows):
            canvas.square("cont", x_first + i * 0.36, y_first + j * 0.36, 0.16)
    canvas.box("m1", x + 0.05, y + 0.05, x + length - 0.05, y + height - 0.05)


def cap(canvas, channel, x, y, size, top_net, bottom_net, top_x, bottom_x):
    """cap_cmim with both plates brought down to Metal3 stubs at the given x."""
    canvas.pcell("cmim", x, y, {"w": f"{size}u", "l": f"{size}u"})

    # bottom plate, Metal5 down to Metal3 below the plate
    by = y - 0.35
    canvas.stack(bottom_x, by, "m3", "m5")
    channel.m3(bottom_net, bottom_x, by)

    # top plate, TopMetal1 tab to its own Metal5 island below the plate
    ty = y - 3.2
    canvas.box("tm1", top_x - 0.82, ty - 0.82, top_x + 0.82, y + 1.0)
    canvas.square("tv1", top_x, ty, 0.42)
    canvas.square("m5", top_x, ty, 1.0)
    canvas.stack(top_x, ty, "m3", "m5")
    channel.m3(top_net, top_x, ty)


# ---------------------------------------------------------------------------
# Brokaw core
# ---------------------------------------------------------------------------

def draw_core():
    canvas = Canvas("core")

    nets = ["ve", "e2", "c1", "c2", "vb", "vss", "vdda", "vcas", "vamp", "cl", "cr",
            "vg", "tail", "na", "en_h", "en_hb", "hold", "live", "lref"]
    y_npn = 0.0
    channel = Channel(canvas, y_npn + 5.0, nets)
    y_mos = channel.top + 2.5

    # bipolar row, D, four Q2, Q1, four Q2, D, so Q1 sits on Q2's centroid
    units = ["Q1" if k == 4 else "Q2" for k in range(9)]
    order = ["D"] + units + ["D"]
    pitch = 8.0
    x0 = 6.0
    rows = [y_npn]
    for i, role in enumerate(order):
        cx = x0 + i * pitch
        for y in rows:
            canvas.pcell("npn13G2", cx, y, {"Nx": 1})
            if role == "D":
                canvas.box("m1", cx - 0.3, y - 1.26, cx + 0.3, y + 1.25)
                canvas.box("m1", cx - 0.3, y - 7.0, cx + 0.3, y - 1.2)
                continue
            canvas.box("m1", cx - 1.645, y + 1.01, cx - 0.9, y + 1.25)
            canvas.stack(cx - 1.5, y + 1.13, "m1", "m3")
            canvas.box("m2", cx + 0.9, y - 0.25, cx + 1.645, y + 0.25)
            canvas.via("m2", cx + 1.5, y)
            canvas.box("m1", cx - 0.1, y - 4.5, cx + 0.1, y - 1.1)
            canvas.via("m1", cx, y - 4.5)
        if role != "D":
            collector = "c1" if role == "Q1" else "c2"
            emitter = "ve" if role == "Q1" else "e2"
            channel.m3(collector, cx - 1.5, rows[-1] + 1.13)
            channel.m3(emitter, cx + 1.5, rows[-1])
    x_end = x0 + (len(order) - 1) * pitch

    # base buses, their riser and the substrate tie strips
    riser = x_end - pitch / 2
    for y in rows:
        canvas.box("m2", x0 + pitch - 0.3, y - 4.65, riser + 0.15, y - 4.35)
        canvas.via("m2", riser, y - 4.5)
        tap(canvas, "p", x0 - 4.0, y - 7.6, x_end - x0 + 8.0)
    channel.m3("vb", riser, rows[-1] - 4.5)
    canvas.box("m1", x0 - 3.0, rows[-1] - 7.0, x0 - 2.8, y_npn)
    channel.m1("vss", x0 - 2.9, y_npn)

    # MOS row: NMOS on the substrate, then the PMOS wells
    x = x0 - 3.0
    nmos = [
        ("Mc1", 10, 1, "cl", "vcas", "c1"), ("Mc2", 10, 1, "cr", "vcas", "c2"),
        ("Md", 1, 5, "vcas", "vcas", "ve"), ("Mna", 2, 4, "na", "na", "vss"),
        ("Mnb", 2, 4, "vamp", "na", "vss"), ("Mo1", 1, 0.5, "vb", "hold", "vss"),
        ("Mo5", 0.3, 0.5, "vcas", "hold", "vss"), ("Mo6", 0.3, 0.5, "c1", "hold", "vss"),
        ("Mo7", 0.3, 0.5, "c2", "hold", "vss"), ("Mo9", 0.3, 0.5, "na", "hold", "vss"),
        ("Mo8", 0.3, 0.5, "cl", "hold", "cr"), ("Mh3", 0.3, 0.5, "live", "en_hb", "vss"),
        ("Mg2", 0.3, 10, "hold", "live", "vss"),
    ]
    x_start = x
    for _, w, l, d, g, s in nmos:
        x = mos(canvas, channel, "n", x, y_mos, w, l, d, g, s) + 1.5
    tap(canvas, "p", x_start, y_mos + 11.5, x - x_start)
    canvas.box("m1", x_start - 1.5, y_mos + 11.7, x_start + 0.5, y_mos + 11.9)
    canvas.box("m1", x_start - 1.6, channel.y["vss"], x_start - 1.4, y_mos + 11.9)
    channel.m1("vss", x_start - 1.5, y_mos)

    wells = [
        ("vdda", [("Mk1", 0.5, 10, "vcas", "vg", "vdda"), ("Mt1", 0.5, 10, "tail", "vg", "vdda"),
                  ("Mo2", 1, 0.5, "vg", "en_h", "vdda"), ("Mo3", 0.3, 0.5, "tail", "en_h", "vdda"),
                  ("Mo4", 0.3, 0.5, "cl", "live", "cr"), ("Mh1", 2, 10, "lref", "lref", "vdda"),
                  ("Mh4", 0.3, 2, "live", "hold", "vdda"), ("Mg1", 0.3, 0.5, "hold", "en_h", "vdda")]),
        ("tail", [("Ma", 10, 2, "na", "cl", "tail"), ("Mb", 10, 2, "vamp", "cr", "tail")]),
        ("lref", [("Mh2", 2, 10, "live", "vg", "lref")]),
    ]
    x += 2.0
    for bulk, devices in wells:
        left = x
        for number, (_, w, l, d, g, s) in enumerate(devices):
            if number % 4 == 0:
                tap(canvas, "n", x, y_mos + 1.0, 1.0, 9.0)
                canvas.stack(x + 0.5, y_mos + 1.5, "m1", "m3")
                channel.m3(bulk, x + 0.5, y_mos + 1.5)
                x += 2.0
            x = mos(canvas, channel, "p", x, y_mos, w, l, d, g, s) + 1.0
        tap(canvas, "n", x, y_mos + 1.0, 1.0, 9.0)
        canvas.stack(x + 0.5, y_mos + 1.5, "m1", "m3")
        channel.m3(bulk, x + 0.5, y_mos + 1.5)
        x += 1.0
        canvas.box("nwell", left - 0.8, y_mos - 0.8, x + 0.8, y_mos + 10.8)
        x += 4.0
    canvas.box("tgo", x0 - 5.0, y_mos - 1.0, x, y_mos + 13.0)

    # gate-bus tie
    xt = x + 2.5
    canvas.pcell("rppd", xt, y_mos + 1.0, {"w": "2u", "l": "0.5u", "b": 0})
    canvas.stack(xt + 0.4, y_mos + 1.0 - 0.28, "m1", "m3")
    channel.m3("cr", xt + 0.4, y_mos + 1.0 - 0.28)
    canvas.stack(xt + 1.6, y_mos + 1.5 + 0.28, "m1", "m3")
    channel.m3("vg", xt + 1.6, y_mos + 1.5 + 0.28)
    x += 6.0

    # resistor array: dummy, R1a, R2, R1b, dummy
    xr = x + 2.0
    seg = 12.0
    yr = y_mos + 1.0
    for i in range(5):
        canvas.pcell("rppd", xr + i * seg, yr, {"w": "10u", "l": "258u", "b": 0})
    bottom = {1: "e2", 2: "ve", 3: "ve"}
    for i, net in bottom.items():
        px = xr + i * seg + 2.0
        canvas.stack(px, yr - 0.28, "m1", "m3")
        channel.m3(net, px, yr - 0.28)
    canvas.box("m1", xr + 2 * seg + 5.0, yr - 0.43, xr + 3 * seg + 5.0, yr - 0.13)
    top_y = yr + 258.28
    for i in (1, 3):
        canvas.stack(xr + i * seg + 5.0, top_y, "m1", "m2")
    canvas.box("m2", xr + seg + 4.8, top_y - 0.15, xr + 3 * seg + 5.2, top_y + 0.15)
    # dummies and the top of R2 tie to a substrate strip along the top
    tap(canvas, "p", xr - 1.0, top_y + 2.0, 5 * seg + 1.0)
    for i in (0, 2, 4):
        canvas.box("m1", xr + i * seg + 4.0, top_y, xr + i * seg + 6.0, top_y + 2.5)
    for i in (0, 4):
        canvas.box("m1", xr + i * seg + 4.0, yr - 0.43, xr + i * seg + 6.0, yr + 0.0)
        canvas.stack(xr + i * seg + 5.0, yr - 0.28, "m1", "m3")
        channel.m3("vss", xr + i * seg + 5.0, yr - 0.28)

    # The substrate strip along the top needs a metal path to vss, because a
    # resistor end fed only through the substrate counts as open.
    canvas.box("m1", xr - 1.0, top_y + 2.0, xr + 0.2, top_y + 3.0)
    canvas.stack(xr - 0.6, top_y + 2.5, "m1", "m3")
    channel.m3("vss", xr - 0.6, top_y + 2.5)

    # capacitors over the resistor array
    yc = yr + 30.0
    cap(canvas, channel, xr + 6.0, yc, 30.0, "vb", "cl", xr + 10.0, xr + 30.0)
    cap(canvas, channel, xr + 40.0, yc, 5.0, "live", "vss", xr + 41.5, xr + 44.5)
    cap(canvas, channel, xr + 48.0, yc, 5.0, "hold", "vss", xr + 49.5, xr + 52.0)

    channel.draw(x0 - 6.0, ["vdda", "vss", "en_h", "en_hb", "cl", "cr", "vg", "vb", "vamp"])
    canvas.write()


# ---------------------------------------------------------------------------
# Survivor bank
# ---------------------------------------------------------------------------

class SharedChannel(Channel):
    """Channel whose rows are shared by nets that never overlap in x."""

    def __init__(self, canvas, y0, rows, row_of):
        super().__init__(canvas, y0, rows)
        self.y = {net: self.y[row] for net, row in row_of.items()}

    def draw_labelled(self, ports):
        for net, (lo, hi) in self.span.items():
            y = self.y[net]
            self.canvas.box("m2", lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)
            if net in ports:
                self.canvas.label(net, lo, y)


def well_row(canvas, channel, x, y, bulk, devices, every=4, gap=1.0):
    """PMOS devices in one n-well, a tie column before every few devices."""
    left = x
    for number, (w, l, d, g, s) in enumerate(devices):
        if number % every == 0:
            tap(canvas, "n", x, y + 1.0, 1.0, 9.0)
            canvas.stack(x + 0.5, y + 1.5, "m1", "m3")
            channel.m3(bulk, x + 0.5, y + 1.5)
            x += 2.0
        x = mos(canvas, channel, "p", x, y, w, l, d, g, s) + gap
    tap(canvas, "n", x, y + 1.0, 1.0, 9.0)
    canvas.stack(x + 0.5, y + 1.5, "m1", "m3")
    channel.m3(bulk, x + 0.5, y + 1.5)
    x += 1.0
    canvas.box("nwell", left - 0.8, y - 0.8, x + 0.8, y + 10.8)
    return x + 4.0


def draw_bank():
    canvas = Canvas("bank")

    shared = ["vdda", "sc", "vg", "sl", "sr", "tail_a", "tail_b", "xa", "xb", "ya", "yb", "vss"]
    roles = ["d1", "d2", "p", "m", "s", "sb", "a", "ab", "b", "bb"]
    row_of = {net: net for net in shared}
    for k in range(9):
        for role in roles:
            name = {"d1": f"d1_{k}", "d2": f"d2_{k}", "p": f"p{k}", "m": f"m{k}",
                    "s": f"s{k}", "sb": f"s{k}b", "a": f"a{k}", "ab": f"a{k}b",
                    "b": f"b{k}", "bb": f"b{k}b"}[role]
            row_of[name] = role
    channel = SharedChannel(canvas, 0.0, shared + roles, row_of)
    y = channel.top + 2.5

    x = 4.0
    for k in range(9):
        d1, d2 = f"d1_{k}", f"d2_{k}"
        bulk = f"p{k}" if k < 8 else "sc"

        # pair, D1 D2 D2 D1 as half-width fingers, off dummies at both ends
        half = 7.75
        pair = [(half, 10, bulk, bulk, bulk), (half, 10, d1, "vg", bulk), (half, 10, d2, "vg", bulk),
                (half, 10, d2, "vg", bulk), (half, 10, d1, "vg", bulk), (half, 10, bulk, bulk, bulk)]
        if k < 8:
            pair += [(8, 0.5, bulk, f"a{k}b", "tail_a"), (8, 0.5, bulk, f"b{k}b", "tail_b")]
        # The fingers are 11.7 um long, so a tie every second finger keeps LU.a.
        x = well_row(canvas, channel, x, y, bulk, pair, every=2)

        # source switches, own well on sc
        if k < 8:
            x = well_row(canvas, channel, x, y, "sc",
                         [(8, 0.5, f"p{k}", f"a{k}", f"m{k}"), (8, 0.5, f"m{k}", f"b{k}", "sc")])

        # drain transmission gates
        gates = [(d1, f"s{k}", f"s{k}b", "sl"), (d2, f"s{k}", f"s{k}b", "sr")]
        if k < 8:
            gates += [(d1, f"a{k}", f"a{k}b", "xa"), (d2, f"a{k}", f"a{k}b", "xb"),
                      (d1, f"b{k}", f"b{k}b", "ya"), (d2, f"b{k}", f"b{k}b", "yb")]
        x = well_row(canvas, channel, x, y, "vdda",
                     [(1, 0.5, d, gate_low, bus) for d, _, gate_low, bus in gates])
        start = x
        for d, gate_high, _, bus in gates:
            x = mos(canvas, channel, "n", x, y, 1, 0.5, d, gate_high, bus) + 1.5
        tap(canvas, "p", start, y + 11.5, x - start)
        canvas.box("m1", start - 1.5, y + 11.7, start + 0.5, y + 11.9)
        canvas.box("m1", start - 1.6, channel.y["vss"], start - 1.4, y + 11.9)
        channel.m1("vss", start - 1.5, y)
        x += 4.0

    canvas.box("tgo", 0.0, y - 1.0, x, y + 13.0)
    ports = set(shared)
    for k in range(9):
        ports |= {f"s{k}", f"s{k}b"}
        if k < 8:
            ports |= {f"a{k}", f"a{k}b", f"b{k}", f"b{k}b"}
    channel.draw_labelled(ports)
    canvas.write()


if __name__ == "__main__":
    for name in CELLS:
        {"core": draw_core, "bank": draw_bank}[name]()
