import os
import sys
import klayout.db as db

# device sizes as in the schematic (w and l in um); each is drawn as `units` equal parts in parallel
SIZES = {
    "ota1.tail": dict(kind="pmos", w=400, l=0.5, ng=80, units=10),
    "ota1.pair": dict(kind="pmos", w=160, l=0.2, ng=16, units=4),
    "ota1.load": dict(kind="nmos", w=24, l=0.5, ng=4, units=2),
    "ota1.sense": dict(kind="rppd", w=2, l=309.3, bars=12),
    "ota1.bridge": dict(kind="cmim", w=12, l=12),
    "ota1.pd_pull": dict(kind="nmos", w=1, l=0.13, ng=1, units=1),
    "ota2.driver": dict(kind="nmos", w=86.4, l=0.5, ng=12, units=6),
    "ota2.load": dict(kind="pmos", w=153.6, l=0.3, ng=16, units=4),
    "ota2.zero_high": dict(kind="rppd", w=2, l=12.5, bars=1),
    "ota2.zero_low": dict(kind="rppd", w=2, l=6, bars=1),
    "ota2.switch": dict(kind="nmos", w=80, l=1, ng=8, units=1),
    "ota2.cc_high": dict(kind="cmim", w=20.6, l=20.6),
    "ota2.cc_low": dict(kind="cmim", w=32.7, l=32.7),
    "ota2.pd_tie": dict(kind="nmos", w=1, l=0.13, ng=1, units=1),
    "cmfb.sense": dict(kind="rppd", w=2, l=309.3, bars=12),
    "cmfb.bypass": dict(kind="cmim", w=13.5, l=13.5),
    "cmfb.tail": dict(kind="pmos", w=40, l=0.5, ng=8, units=2),
    "cmfb.degeneration": dict(kind="rppd", w=2, l=15.5, bars=1),
    "cmfb.pair": dict(kind="pmos", w=128, l=0.5, ng=8, units=2),
    "cmfb.nmirror": dict(kind="nmos", w=32, l=2, ng=4, units=2),
    "cmfb.ncascode": dict(kind="nmos", w=8, l=0.5, ng=2, units=2),
    "cmfb.cascode_bias": dict(kind="rppd", w=1, l=31, bars=2),
    "cmfb.pmirror": dict(kind="pmos", w=16, l=0.6, ng=2, units=2),
    "cmfb.miller": dict(kind="cmim", w=17, l=17),
    "cmfb.pd_load": dict(kind="pmos", w=4, l=0.13, ng=1, units=1),
    "cmfb.keep": dict(kind="pmos", w=0.3, l=36, ng=1, units=1),
    "cmfb.pd_mirror": dict(kind="pmos", w=1, l=0.13, ng=1, units=1),
    "cmfb.pd_sink": dict(kind="nmos", w=1, l=0.13, ng=1, units=1),
}

GDS = "build/layout/frivga_core.gds"

# spacing between units, chosen so that no two stubs of different nets meet in a channel
GAPS = dict(pair=0.4, switch=0.2, cmfb_pair=0.4)

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "nwell": (31, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal2.pin": (10, 2), "psd": (14, 0),
}
WIRE = 0.3
VIA = 0.19
PAD = 0.4
TRACK_PITCH = 0.8
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("frivga_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
net_shapes = {}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x0, y0, x1, y1, net=None):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer[name]).insert(box)
    if net is not None:
        region = net_shapes.setdefault(name, {}).setdefault(net, db.Region())
        region.insert(box.to_itype(layout.dbu))


def square(name, x, y, size, net=None):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def via(lower, x, y, net):
    # one via between metal(lower) and metal(lower + 1), with square pads on both
    square("via%d" % lower, x, y, VIA)
    square("metal%d" % lower, x, y, PAD, net)
    square("metal%d" % (lower + 1), x, y, PAD, net)


def stack(x, y, low, high, net):
    for level in range(low, high):
        via(level, x, y, net)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        values = {k: ("%gu" % v if k in ("w", "l") else v) for k, v in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", values)
    return pcells[key]


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))


def boxes(cell, name):
    found = {(round(s.dbox.left, 3), round(s.dbox.bottom, 3), round(s.dbox.right, 3), round(s.dbox.top, 3))
             for s in cell.shapes(layer[name]).each() if s.is_box()}
    return sorted(found)


class Channel:
    # horizontal metal2 tracks, one a net, top to bottom in the order given; None keeps a track empty
    def __init__(self, name, nets):
        self.name = name
        self.nets = list(nets)
        self.height = 2 * 0.5 + len(self.nets) * TRACK_PITCH
        self.top = None
        self.reach = {}
        self.vias = {}

    def place(self, top_y):
        self.top = top_y
        return top_y - self.height

    def y(self, net):
        return self.top - 0.5 - TRACK_PITCH * (self.nets.index(net) + 0.5)

    def attach(self, net, x):
        self.reach.setdefault(net, []).append(x)

    def draw(self):
        for net, xs in self.reach.items():
            y = self.y(net)
            rect("metal2", min(xs) - PAD / 2, y - WIRE / 2, max(xs) + PAD / 2, y + WIRE / 2, net)


def stub(net, x, y, channel):
    # metal3 from a metal2 bar up or down to the net's track
    track = channel.y(net)
    rect("metal3", x - WIRE / 2, y, x + WIRE / 2, track, net)
    via(2, x, y, net)
    landing(net, x, track, y, channel)


def landing(net, x, track, start, channel):
    # a second via of the same net within reach of one already on the track would break
    # the via spacing, so the stub joins the first one on metal3 instead
    near = [(xv, yv) for xv, yv in channel.vias.get(net, []) if abs(xv - x) < 0.6]
    if near:
        xv, yv = near[0]
        rect("metal3", min(x, xv) - PAD / 2, track - PAD / 2, max(x, xv) + PAD / 2, track + PAD / 2, net)
        if (yv - track) * (start - track) > 0:
            reach = min(abs(yv - track), abs(start - track)) * (1 if start > track else -1)
            rect("metal3", min(x, xv), track, max(x, xv), track + reach, net)
    else:
        via(2, x, track, net)
        channel.vias.setdefault(net, []).append((x, start))
    channel.attach(net, x)


def trunk(net, x, channels):
    # metal4 column joining the net's tracks in several channels
    ys = [channel.y(net) for channel in channels]
    rect("metal4", x - WIRE / 2, min(ys), x + WIRE / 2, max(ys), net)
    for channel, y in zip(channels, ys):
        stack(x, y, 3, 4, net)
        landing(net, x, y, y, channel)


# devices

class Mos:
    def __init__(self, size, nets, up=("g", "s", "d")):
        spec = SIZES[size]
        self.kind = spec["kind"]
        self.l = spec["l"]
        self.ng = max(1, spec["ng"] // spec["units"])
        self.w = spec["w"] / spec["units"]
        self.nets = nets
        self.up = up
        self.cell = pcell(self.kind, w=self.w, l=self.l, ng=self.ng)
        active = max(boxes(self.cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width = active[2] - active[0]
        self.height = active[3] - active[1]
        self.strips = sorted({(b[0], b[2]) for b in boxes(self.cell, "metal1")})
        self.gates = sorted({(b[0], b[2]) for b in boxes(self.cell, "gatpoly")})
        self.slot = max(self.width + 0.6, 2.3)
        # a narrow device's gate bar is lifted clear of its drain bar
        self.lift = snap(max(0.0, 0.45 - self.height))

    def top_extent(self):
        return self.height + 0.6 + self.lift

    def bottom_extent(self):
        return -0.95

    def draw(self, left, y):
        x = snap(left + (self.slot - self.width) / 2)
        place(self.cell, x, y)
        h = self.height
        if self.kind == "pmos":
            # p+ implant across the whole slot, so neighbouring units share one region
            rect("psd", left, y - 0.3, left + self.slot, y + h + 0.3)
        g, d, s = self.nets["g"], self.nets["d"], self.nets["s"]
        bar_left, bar_right = left + 0.15, left + self.slot - 0.15

        # gate bar
        poly_left = x + self.gates[0][0] - 0.1
        poly_right = x + self.gates[-1][1] + 0.1
        top = y + h + self.lift
        if self.lift:
            for a, b in self.gates:
                rect("gatpoly", x + a, y + h, x + b, top + 0.18)
        rect("gatpoly", poly_left, top + 0.18, poly_right, top + 0.56)
        centres = [x + (a + b) / 2 for a, b in self.gates]
        m1_left = min(centres[0] - 0.13, (centres[0] + centres[-1]) / 2 - 0.3)
        m1_right = max(centres[-1] + 0.13, (centres[0] + centres[-1]) / 2 + 0.3)
        rect("metal1", m1_left, top + 0.23, m1_right, top + 0.53, g)
        for c in centres:
            square("cont", c, top + 0.38, 0.16)
            square("via1", c, top + 0.38, VIA)
        rect("metal2", bar_left, top + 0.23, bar_right, top + 0.53, g)

        # drain bar across the middle
        ym = y + snap(h / 2)
        for a, b in self.strips[1::2]:
            c = x + (a + b) / 2
            # taller on a narrow device, whose own strip is too short for the metal1 area rule
            half = 0.15 if h > 0.5 else 0.19
            rect("metal1", c - 0.13, ym - half, c + 0.13, ym + half, d)
            square("via1", c, ym, VIA)
        rect("metal2", bar_left, ym - 0.15, bar_right, ym + 0.15, d)

        # sources down to a bar under the device
        for a, b in self.strips[0::2]:
            rect("metal1", x + a, y - 0.6, x + b, y + 0.01, s)
            square("via1", x + (a + b) / 2, y - 0.75, VIA)
        rect("metal1", bar_left, y - 0.9, bar_right, y - 0.6, s)
        rect("metal2", bar_left, y - 0.9, bar_right, y - 0.6, s)

        return [
            (g, left + 0.5, y + h + self.lift + 0.38, "g" in self.up),
            (d, left + self.slot / 2, ym, "d" in self.up),
            (s, left + self.slot - 0.5, y - 0.75, "s" in self.up),
        ]


class Tap:
    def __init__(self, kind, net, up=True):
        self.cell = pcell(kind, w=1.0, l=1.0)
        self.net = net
        self.up = up
        self.slot = 2.4

    def top_extent(self):
        return 1.0

    def bottom_extent(self):
        return 0.0

    def draw(self, left, y):
        x = left + 0.7
        place(self.cell, x, y)
        via(1, x + 0.5, y + 0.5, self.net)
        return [(self.net, x + 0.5, y + 0.5, self.up)]


class Resistor:
    # one rppd bar, upright or laid on its side
    def __init__(self, size, nets, length=None, flat=False, up=(True, True)):
        spec = SIZES[size]
        self.l = length or spec["l"]
        self.nets = nets
        self.flat = flat
        self.up = up
        self.cell = pcell("rppd", w=spec["w"], l=self.l, b=0)
        self.slot = self.l + 2.6 if flat else 3.8

    def top_extent(self):
        return 2.0 if self.flat else self.l + 0.45

    def bottom_extent(self):
        return 0.0 if self.flat else -0.45

    def draw(self, left, y):
        a, b = self.nets
        if self.flat:
            # rotated by 90 degrees: body from x - l to x, terminals at both ends
            x = left + self.l + 1.3
            place(self.cell, x, y, rotation=1)
            ends = [(b, x - self.l - 0.28), (a, x + 0.28)]
            terminals = []
            for (net, xe), up in zip(ends, self.up):
                square("via1", xe, y + 1.0, VIA)
                rect("metal2", xe - 0.15, y + 0.5, xe + 0.15, y + 1.5, net)
                terminals.append((net, xe, y + 1.0, up))
            return terminals
        x = left + 0.9
        place(self.cell, x, y)
        terminals = []
        for net, ye, up in ((a, y - 0.28, self.up[0]), (b, y + self.l + 0.28, self.up[1])):
            square("via1", x + 1.0, ye, VIA)
            rect("metal2", x + 0.5, ye - 0.15, x + 1.5, ye + 0.15, net)
            terminals.append((net, x + 1.0, ye, up))
        return terminals


class Capacitor:
    # bottom plate (metal5) to the left, top plate (topmetal1) up through a topvia1
    def __init__(self, size, top_net, bottom_net):
        spec = SIZES[size]
        self.s = spec["w"]
        self.cell = pcell("cmim", w=spec["w"], l=spec["l"])
        self.top_net = top_net
        self.bottom_net = bottom_net
        self.slot = self.s + 1.2 + 2.2

    def top_extent(self):
        return self.s + 1.2 + 2.6

    def bottom_extent(self):
        return 0.0

    def draw(self, left, y):
        x0 = left + 1.9
        place(self.cell, x0 + 0.6, y + 0.6)
        plate_top = y + self.s + 1.2

        xb = x0 - 0.6
        rect("metal5", x0 - 1.2, plate_top - 1.2, x0 + 0.1, plate_top + 1.0, self.bottom_net)
        stack(xb, plate_top + 0.5, 2, 5, self.bottom_net)

        xt = x0 + self.s + 0.38 - 1.0
        rect("topmetal1", xt - 1.0, plate_top - 2.0, xt + 1.0, plate_top + 2.6)
        square("topvia1", xt, plate_top + 1.8, 0.42)
        square("metal5", xt, plate_top + 1.8, 1.0, self.top_net)
        stack(xt, plate_top + 1.8, 2, 5, self.top_net)
        return [(self.bottom_net, xb, plate_top + 0.5, True), (self.top_net, xt, plate_top + 1.8, True)]


class Spacer:
    def __init__(self, width):
        self.slot = width

    def top_extent(self):
        return 0.0

    def bottom_extent(self):
        return 0.0

    def draw(self, left, y):
        return []


class Row:
    # items side by side, centred on the axis; wells lists (first, last) item indices under one n-well
    def __init__(self, name, items, wells=(), gap=0.0, centre=0.0):
        self.name = name
        self.items = items
        self.wells = [(0, len(items) - 1)] if wells is True else wells
        self.gap = gap
        self.centre = centre
        self.width = sum(item.slot for item in items) + gap * (len(items) - 1)
        self.top_extent = max(item.top_extent() for item in items)
        self.bottom_extent = min(item.bottom_extent() for item in items)
        self.height = self.top_extent - self.bottom_extent + 1.0

    def place(self, top_y):
        self.y = top_y - 0.5 - self.top_extent
        return top_y - self.height

    def draw(self, above, below):
        left = self.centre - self.width / 2
        edges = []
        for item in self.items:
            for net, x, y, up in item.draw(left, self.y):
                stub(net, x, y, above if up else below)
            edges.append((left, left + item.slot))
            left += item.slot + self.gap
        for first, last in self.wells:
            top = max(self.items[i].top_extent() for i in range(first, last + 1))
            rect("nwell", edges[first][0] - 0.2, self.y - 0.4, edges[last][1] + 0.2, self.y + top - 0.29)


def label(net, channel):
    xs = channel.reach[net]
    x = (min(xs) + max(xs)) / 2
    y = channel.y(net)
    rect("metal2.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(layer["metal2.pin"]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


class Chain:
    # rppd bars in series, joined on metal1 at alternate ends; both ends come out on top
    CLEARANCE = 0.9

    def __init__(self, size, start, end, resistors=1):
        spec = SIZES[size]
        self.length = spec["l"] / spec["bars"]
        self.count = spec["bars"] * resistors
        self.start, self.end = start, end
        self.centre = spec["w"] / 2
        self.pitch = spec["w"] + self.CLEARANCE
        self.cell = pcell("rppd", w=spec["w"], l=self.length, b=0)
        self.slot = self.count * self.pitch

    def top_extent(self):
        return self.length + 0.45

    def bottom_extent(self):
        return -0.45

    def draw(self, left, y):
        xs = [left + 0.45 + i * self.pitch + self.centre for i in range(self.count)]
        for x in xs:
            place(self.cell, x - self.centre, y)
        names = [self.start] + ["%s_%s_%d" % (self.start, self.end, i) for i in range(1, self.count)] + [self.end]
        for i in range(self.count - 1):
            ye = y - 0.43 if i % 2 == 0 else y + self.length + 0.13
            rect("metal1", xs[i], ye, xs[i + 1], ye + 0.3, names[i + 1])
        terminals = []
        for x, net in ((xs[0], self.start), (xs[-1], self.end)):
            ye = y + self.length + 0.28
            square("via1", x, ye, VIA)
            rect("metal2", x - 0.5, ye - 0.15, x + 0.5, ye + 0.15, net)
            terminals.append((net, x, ye, True))
        return terminals


def place_downwards(rows_and_channels, top_y):
    # stack rows and channels downwards from top_y
    y = top_y
    for part in rows_and_channels:
        y = part.place(y)
    return y


# ota1 tail and input pair

def tail():
    return Mos("ota1.tail", dict(g="vbp", d="cs1", s="vdd"), up=("g", "s"))


pair = {
    "A": lambda: Mos("ota1.pair", dict(g="sum_p", d="o1p", s="cs1"), up=("g", "s")),
    "B": lambda: Mos("ota1.pair", dict(g="sum_n", d="o1n", s="cs1"), up=("g", "s")),
    "D": lambda: Mos("ota1.pair", dict(g="cs1", d="cs1", s="cs1"), up=("g", "s", "d")),
}
second = {
    "A": lambda: Mos("ota2.driver", dict(g="o1p", d="outp", s="vss"), up=("g",)),
    "B": lambda: Mos("ota2.driver", dict(g="o1n", d="outn", s="vss"), up=("g",)),
    "C": lambda: Mos("ota1.load", dict(g="mid", d="o1p", s="vss"), up=("g", "d")),
    "D": lambda: Mos("ota1.load", dict(g="mid", d="o1n", s="vss"), up=("g", "d")),
}
loads = {
    "A": lambda: Mos("ota2.load", dict(g="vload", d="outp", s="vdd"), up=("g", "d")),
    "B": lambda: Mos("ota2.load", dict(g="vload", d="outn", s="vdd"), up=("g", "d")),
}


def switch(gate, drain, source):
    return Mos("ota2.switch", dict(g=gate, d=drain, s=source), up=("g", "s"))


def zero(size, node, o1):
    return Resistor(size, (node, o1), up=(False, True))


c_top = Channel("c_top", ["vdd", "vbp"])
r_tail = Row("tail", [Tap("ntap1", "vdd")] + [tail() for _ in range(3)] + [Tap("ntap1", "vdd")]
             + [tail() for _ in range(2)] + [Tap("ntap1", "vdd")] + [tail() for _ in range(2)]
             + [Tap("ntap1", "vdd")] + [tail() for _ in range(3)] + [Tap("ntap1", "vdd")], wells=True)
c0 = Channel("c0", ["sum_p", "cs1", "sum_n"])
r_pair = Row("pair", [Tap("ntap1", "cs1")] + [pair[k]() for k in "DABBAABBAD"] + [Tap("ntap1", "cs1")], wells=True, gap=GAPS["pair"])
c1 = Channel("c1", ["o1p", "o1n", "mid"])

# ota2 drivers interdigitated around the ota1 loads
r_second = Row("second", [Tap("ptap1", "vss", up=False)] + [second[k]() for k in "ABBAAB"] + [Tap("ptap1", "vss", up=False)]
               + [second[k]() for k in "CDDC"] + [Tap("ptap1", "vss", up=False)] + [second[k]() for k in "BAABBA"]
               + [Tap("ptap1", "vss", up=False)])
c2 = Channel("c2", ["vss", "outp", "outn", None, "vload"])
r_loads = Row("loads", [Tap("ntap1", "vdd", up=False)] + [loads[k]() for k in "ABBAABBA"]
              + [Tap("ntap1", "vdd", up=False)], wells=True)
c3 = Channel("c3", ["vdd", None, "outp", "outn", "cc_high", "cc_low", "o1p", "o1n", "pd", "mid"])


def pd_tie(plate, output):
    return Mos("ota2.pd_tie", dict(g="pd", d=plate, s=output), up=("g", "s"))


def pd_pull(node):
    return Mos("ota1.pd_pull", dict(g="pd", d=node, s="vss"), up=("g", "d"))


# the bridge capacitors sit in the middle between their own ties, the pulls beside their nodes
r_switch = Row("switch", [Tap("ptap1", "vss", up=False), pd_pull("o1p"), zero("ota2.zero_low", "zlp", "o1p"),
                          pd_tie("clp", "outp"), switch("cc_low", "clp", "outp"), Tap("ptap1", "vss", up=False),
                          pd_tie("chp", "outp"), zero("ota2.zero_high", "zhp", "o1p"), switch("cc_high", "chp", "outp"),
                          Tap("ptap1", "vss", up=False), Capacitor("ota1.bridge", "o1p", "mid"),
                          Capacitor("ota1.bridge", "o1n", "mid"), Tap("ptap1", "vss", up=False),
                          switch("cc_high", "chn", "outn"), zero("ota2.zero_high", "zhn", "o1n"), pd_tie("chn", "outn"),
                          Tap("ptap1", "vss", up=False), switch("cc_low", "cln", "outn"), pd_tie("cln", "outn"),
                          zero("ota2.zero_low", "zln", "o1n"), pd_pull("o1n"), Tap("ptap1", "vss", up=False)],
               gap=GAPS["switch"])
c4 = Channel("c4", ["vss", "clp", "chp", "chn", "cln", "zlp", "zhp", "zhn", "zln"])
r_miller = Row("miller", [Capacitor("ota2.cc_low", "zlp", "clp"), Capacitor("ota2.cc_high", "zhp", "chp"),
                          Capacitor("ota2.cc_high", "zhn", "chn"), Capacitor("ota2.cc_low", "zln", "cln")], gap=0.6)

# cmfb
c5 = Channel("c5", ["vdd", "vbp", "pd_n", "pg"])
cmfb_tail = {
    "S": lambda: Mos("cmfb.tail", dict(g="vbp", d="ccs", s="vdd"), up=("g", "s")),
    "R": lambda: Mos("cmfb.tail", dict(g="vbp", d="ccr", s="vdd"), up=("g", "s")),
}
pmirror = {
    "7": lambda: Mos("cmfb.pmirror", dict(g="pg", d="pg", s="vdd")),
    "8": lambda: Mos("cmfb.pmirror", dict(g="pg", d="vcmfb", s="vdd"), up=("g", "s")),
}
r_cmfb_top = Row("cmfb_top", [Tap("ntap1", "vdd"),
                              Mos("cmfb.keep", dict(g="pd_n", d="ccs", s="vdd"), up=("g", "s")),
                              Tap("ntap1", "vdd"),
                              Mos("cmfb.pd_mirror", dict(g="pd_n", d="pg", s="vdd"))]
                 + [cmfb_tail[k]() for k in "SR"] + [pmirror[k]() for k in "7887"] + [cmfb_tail[k]() for k in "RS"]
                 + [Mos("cmfb.pd_load", dict(g="pd_n", d="vcmfb", s="vdd"), up=("g", "s")),
                    Tap("ntap1", "vdd"),
                    Mos("cmfb.keep", dict(g="pd_n", d="ccr", s="vdd"), up=("g", "s")),
                    Tap("ntap1", "vdd")], wells=True)
c6 = Channel("c6", ["vcmfb", "ccs", "ccr", "sense_gate", "vocm"])
cmfb_pair = {
    "A": lambda: Mos("cmfb.pair", dict(g="sense_gate", d="dt", s="ccs"), up=("g", "s")),
    "B": lambda: Mos("cmfb.pair", dict(g="vocm", d="drt", s="ccr"), up=("g", "s")),
}
r_cmfb_pair = Row("cmfb_pair", [Tap("ntap1", "ccs"), cmfb_pair["A"](), Spacer(1.6),
                                cmfb_pair["B"](), Tap("ntap1", "ccr"), cmfb_pair["B"](), Spacer(1.6),
                                cmfb_pair["A"](), Tap("ntap1", "ccs"), Spacer(1.0),
                                Resistor("cmfb.degeneration", ("ccs", "ccr"), flat=True)],
                  wells=[(0, 1), (3, 5), (7, 8)], gap=GAPS["cmfb_pair"])
c7 = Channel("c7", ["dt", "drt", "ds", "dr", "vcmfb", "pg", "pd"])

# each output cascode stands beside the mirror output it sits on
mirror = {
    "3": lambda: Mos("cmfb.nmirror", dict(g="ds", d="ds", s="vss"), up=("g", "d")),
    "4": lambda: Mos("cmfb.nmirror", dict(g="ds", d="s", s="vss"), up=("g",)),
    "5": lambda: Mos("cmfb.nmirror", dict(g="dr", d="dr", s="vss"), up=("g", "d")),
    "6": lambda: Mos("cmfb.nmirror", dict(g="dr", d="s6", s="vss"), up=("g",)),
    "c4": lambda: Mos("cmfb.ncascode", dict(g="dt", d="vcmfb", s="s"), up=("g", "d")),
    "c6": lambda: Mos("cmfb.ncascode", dict(g="drt", d="pg", s="s6"), up=("g", "d")),
}


def mirror_half(keys):
    return [mirror[key]() for key in keys]


r_cmfb_mirror = Row("cmfb_mirror", [Tap("ptap1", "vss", up=False),
                                    Mos("cmfb.pd_sink", dict(g="pd", d="ds", s="vss"), up=("g", "d")),
                                    Mos("cmfb.pd_sink", dict(g="pd", d="s", s="vss"), up=("g",)),
                                    Chain("cmfb.cascode_bias", "dt", "ds")]
                    + mirror_half(["3", "4", "c4"]) + [Tap("ptap1", "vss", up=False)]
                    + mirror_half(["c4", "4", "3"]) + [Tap("ptap1", "vss", up=False)]
                    + mirror_half(["5", "6", "c6"]) + [Tap("ptap1", "vss", up=False)]
                    + mirror_half(["c6", "6", "5"])
                    + [Chain("cmfb.cascode_bias", "dr", "drt"),
                       Mos("cmfb.pd_sink", dict(g="pd", d="dr", s="vss"), up=("g", "d")),
                       Tap("ptap1", "vss", up=False)])
c8 = Channel("c8", ["vss", "s6", "s", "sense", None, "outp", "outn", None, "vcmfb"])
r_cmfb_caps = Row("cmfb_caps", [Capacitor("cmfb.miller", "s", "outp"),
                                Capacitor("cmfb.miller", "vcmfb", "outp"),
                                Capacitor("cmfb.bypass", "outp", "sense"),
                                Capacitor("cmfb.bypass", "outn", "sense"),
                                Capacitor("cmfb.miller", "vcmfb", "outn"),
                                Capacitor("cmfb.miller", "s", "outn")], gap=0.6)
c9 = Channel("c9", ["sense", None, "outp", "outn"])
# output sense resistors, 12 bars of 25.775 um a side, outp on the left and outn on the right
r_sense = Row("sense", [Chain("cmfb.sense", "outp", "sense"), Spacer(2.0), Chain("cmfb.sense", "sense", "outn")])

stack_order = [c_top, r_tail, c0, r_pair, c1, r_second, c2, r_loads, c3, r_switch, c4, r_miller,
               c5, r_cmfb_top, c6, r_cmfb_pair, c7, r_cmfb_mirror, c8, r_cmfb_caps, c9, r_sense]
place_downwards(stack_order, 0.0)
for index, part in enumerate(stack_order):
    if isinstance(part, Row):
        part.draw(stack_order[index - 1], stack_order[index + 1] if index + 1 < len(stack_order) else None)

# ota1 common-mode sense resistors beside the second stage, top ends up to c1
half = r_second.width / 2
sense_p = Chain("ota1.sense", "o1p", "mid")
sense_n = Chain("ota1.sense", "mid", "o1n")
sense_y = c1.top - c1.height - 0.5 - sense_p.top_extent()
for chain, left in ((sense_p, -half - 1.6 - sense_p.slot), (sense_n, half + 1.6)):
    for net, xt, yt, up in chain.draw(left, sense_y):
        stub(net, xt, yt, c1)

# columns between channels
edge = 66.0
trunk("o1p", -half - 0.8, [c1, c3])
trunk("o1n", half + 0.8, [c1, c3])
trunk("vdd", -edge - 1.2, [c_top, c3, c5])
trunk("vbp", -edge - 2.4, [c_top, c5])
trunk("outp", -edge, [c2, c3, c8, c9])
trunk("outn", edge, [c2, c3, c8, c9])
trunk("vss", edge + 1.2, [c2, c4, c8])
trunk("vcmfb", -edge + 9, [c6, c7, c8])
trunk("pg", edge - 12, [c5, c7])
trunk("sense", -edge + 7, [c8, c9])
trunk("mid", 0.0, [c1, c3])
trunk("pd", edge - 1.2, [c3, c7])

for part in stack_order:
    if isinstance(part, Channel):
        part.draw()

# ports
for net, channel in (("vdd", c_top), ("vbp", c_top), ("sum_p", c0), ("sum_n", c0), ("vss", c2), ("outp", c2),
                     ("outn", c2), ("vload", c2), ("cc_high", c3), ("cc_low", c3), ("pd_n", c5),
                     ("vcmfb", c6), ("vocm", c6), ("sense_gate", c6), ("pd", c7), ("sense", c9)):
    label(net, channel)


# shorts and spacing between different nets on the metals drawn here
problems = 0
for name, nets in net_shapes.items():
    space = 0.18 if name == "metal1" else 0.21
    grown = {net: region.sized(int(space * 1000 / 2) - 1) for net, region in nets.items()}
    keys = sorted(grown)
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            clash = grown[a] & grown[b]
            if not clash.is_empty():
                problems += 1
                if problems <= 40:
                    print("clash %s %s/%s at %s" % (name, a, b, clash.bbox().to_dtype(layout.dbu)))
print("clashes = %d" % problems)
if problems:
    if os.path.exists(GDS):
        os.remove(GDS)
    # klayout exits 0 on a SystemExit that carries a message, so give it a number
    print("frivga_core: %d clashes between nets, no GDS written" % problems, file=sys.stderr)
    sys.exit(1)

bbox = top.dbbox()
print("area_um2 = %.0f (%.1f x %.1f)" % (bbox.width() * bbox.height(), bbox.width(), bbox.height()))
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
