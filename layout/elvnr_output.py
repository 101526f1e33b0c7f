import json
import os
import sys

import klayout.db as db

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

from lef import write_lef  # noqa: E402

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "elvnr_output.gds")
WIRING = OUTPUT.replace(".gds", ".wiring.json")
ABSTRACT = OUTPUT.replace(".gds", ".lef")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("elvnr_output")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0),
    "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
PIN_LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126, "TM2": 134}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# cut size, spacing in arrays, enclosure below and above
CUTS = {
    1: ("V1", 0.19, 0.29, 0.05, 0.05),
    2: ("V2", 0.19, 0.29, 0.05, 0.05),
    3: ("V3", 0.19, 0.29, 0.05, 0.05),
    4: ("V4", 0.19, 0.29, 0.05, 0.05),
    5: ("TV1", 0.42, 0.42, 0.1, 0.42),
    6: ("TV2", 0.9, 1.06, 0.5, 0.5),
}
MIN_WIDTH = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64, "TM2": 2.0}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    return box


def hwire(name, x1, x2, y, width):
    return rect(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    return rect(name, x - width / 2, y1, x + width / 2, y2)


def vias(low, high, x1, y1, x2, y2):
    """Cut arrays and metal from METALS[low-1] up to METALS[high-1] over one box; returns the cuts a level."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    counts = {}
    for level in range(low, high):
        cut, size, space, below, above = CUTS[level]
        margin = max(below, above)
        for metal in (METALS[level - 1], METALS[level]):
            grow_x = max(0.0, (MIN_WIDTH[metal] - (x2 - x1)) / 2)
            grow_y = max(0.0, (MIN_WIDTH[metal] - (y2 - y1)) / 2)
            rect(metal, x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
        rows = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
        start_x = (x1 + x2) / 2 - (columns * pitch - space) / 2
        start_y = (y1 + y2) / 2 - (rows * pitch - space) / 2
        for column in range(columns):
            for row in range(rows):
                cx = snap(start_x + column * pitch)
                cy = snap(start_y + row * pitch)
                rect(cut, cx, cy, cx + size, cy + size)
        counts[cut] = columns * rows
    return counts


def via_at(low, high, x, y):
    """Smallest stack at one point."""
    for level in range(low, high):
        cut, size, space, below, above = CUTS[level]
        half = max(size / 2 + max(below, above), 0.195)
        vias(level, level + 1, x - half, y - half, x + half, y + half)


def label(metal, net, x1, y1, x2, y2):
    number = PIN_LAYERS[metal]
    box = rect(metal, x1, y1, x2, y2)
    top.shapes(layout.layer(number, 2)).insert(box)
    text = db.DText(net, db.DTrans(box.center().x, box.center().y))
    top.shapes(layout.layer(number, 25)).insert(text)


class Device:
    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans

    def boxes(self, name, purpose=0):
        number = LAYERS[name][0] if name in LAYERS else name
        index = layout.find_layer(number, purpose)
        if index is None:
            return []
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        out = [self.trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        return sorted(out, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    def bbox(self):
        return self.trans * self.cell.dbbox()


FLIP_X = db.DCplxTrans(1.0, 180, True, 0, 0)


def place(kind, params, x, y, rotation=0, mirror=False, side=-1):
    """One PCell; side +1 reflects the left-hand placement about the centre line."""
    cell = layout.create_cell(kind, "SG13_dev", params)
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    if side > 0:
        trans = FLIP_X * trans
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return Device(cell, trans)


def um(value):
    return f"{value:g}u"


def mos(kind, w, l, ng, x, y, rotation=0, mirror=False, side=-1):
    return place(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y, rotation, mirror, side)


def sd_strips(device):
    """Source and drain strips of an upright MOS from left to right."""
    strips = [box for box in device.boxes("M1") if box.height() > 0.25]
    return sorted(strips, key=lambda box: box.left)


def gate_strap(device, above=True):
    """Poly strap over every finger end, contacted, with its Metal1 pad."""
    fingers = [box for box in device.boxes("GatPoly") if box.height() > 0.3]
    active = device.boxes("Activ")[0]
    left = min(box.left for box in fingers)
    right = max(box.right for box in fingers)
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    if above:
        edge = active.top
        rect("GatPoly", left, edge + 0.1, right, edge + 0.62)
        contact_y = edge + 0.3
        pad = rect("M1", left, edge + 0.25, right, edge + 0.51)
    else:
        edge = active.bottom
        rect("GatPoly", left, edge - 0.62, right, edge - 0.1)
        contact_y = edge - 0.46
        pad = rect("M1", left, edge - 0.51, right, edge - 0.25)
    count = max(1, int((right - left - 0.14 + 0.18) / 0.36))
    first = (left + right) / 2 - (count * 0.36 - 0.2) / 2
    for index in range(count):
        cx = first + index * 0.36
        rect("Cont", cx, contact_y, cx + 0.16, contact_y + 0.16)
    return pad


def strip_via(strip, y, level_top=2):
    """Via from a 0.16 um strip to Metal2 at height y, with the Metal1 widened."""
    cx = strip.center().x
    rect("M1", cx - 0.145, y - 0.145, cx + 0.145, y + 0.145)
    via_at(1, level_top, cx, y)


class Half:
    """Drawing calls for one side; coordinates are written for the left half."""

    def __init__(self, side):
        self.side = side

    def x(self, value):
        return value if self.side < 0 else -value

    def rect(self, name, x1, y1, x2, y2):
        return rect(name, self.x(x1), y1, self.x(x2), y2)

    def vias(self, low, high, x1, y1, x2, y2):
        return vias(low, high, self.x(x1), y1, self.x(x2), y2)

    def via_at(self, low, high, x, y):
        via_at(low, high, self.x(x), y)

    def hwire(self, name, x1, x2, y, width):
        return hwire(name, self.x(x1), self.x(x2), y, width)

    def vwire(self, name, x, y1, y2, width):
        return vwire(name, self.x(x), y1, y2, width)

    def place(self, kind, params, x, y, rotation=0, mirror=False):
        return place(kind, params, x, y, rotation, mirror, self.side)

    def mos(self, kind, w, l, ng, x, y, rotation=0, mirror=False):
        return mos(kind, w, l, ng, x, y, rotation, mirror, self.side)

    def label(self, metal, net, x1, y1, x2, y2):
        label(metal, net, min(self.x(x1), self.x(x2)), y1, max(self.x(x1), self.x(x2)), y2)

    def local(self, box):
        """A drawn box in the coordinates of the left half."""
        return box if self.side < 0 else db.DBox(-box.right, box.bottom, -box.left, box.top)


LEFT, RIGHT = Half(-1), Half(1)


def bands(device, flipped):
    """Base and collector bands on metal1 and the emitter bar on metal2 of an npn13G2."""
    strips = sorted([box for box in device.boxes("M1") if box.height() < 0.5], key=lambda box: box.bottom)
    low, high = strips[0], strips[-1]
    emitter = device.boxes("M2")[0]
    return (high, low, emitter) if flipped else (low, high, emitter)


# coupling and hold caps along the top edge, base pins on the coupling cap top plates
CAP = 26.0
CAP_Y = -27.0
COUPLING_X = -28.0
HOLD_X = -57.4
PIN_X1, PIN_X2 = -25.0, -5.0
pin_cuts = {}
for half, net in ((LEFT, "bp"), (RIGHT, "bn")):
    half.place("cmim", {"w": um(CAP), "l": um(CAP)}, COUPLING_X, CAP_Y)
    half.place("cmim", {"w": um(CAP), "l": um(CAP)}, HOLD_X, CAP_Y)
    pin_cuts[net] = half.vias(6, 7, PIN_X1, -9.0, PIN_X2, -1.4)
    half.rect("TM2", PIN_X1, -9.0, PIN_X2, 0.0)
    half.label("TM2", net, PIN_X1, -2.0, PIN_X2, 0.0)

# stoppers and followers under the coupling caps
# the follower and the dummy share one centre, so their bases see the same feed
STOPPER_W = 13.1
FOLLOWER_X = -15.0
STOPPER_Y = -30.0
FOLLOWER_Y = -34.34
BIAS_X = -2.4
OUT_TOP = -40.0
SINK_X, SINK_Y = -33.0, -37.0
SOURCE_BAR_Y = -31.3

# ground trunk and the two sink gate tracks between the followers and the output caps
TRUNK_Y1, TRUNK_Y2 = -39.3, -38.6
GN_Y, GP_Y = -38.15, -37.4
feed = {}
for half, net, nx, sink_w, sink_ng in ((LEFT, "p", 10, 40.0, 8), (RIGHT, "n", 8, 14.0, 3)):
    stopper = half.place("rppd", {"w": um(STOPPER_W), "l": "0.5u"}, FOLLOWER_X - STOPPER_W / 2, STOPPER_Y)
    lower, upper = sorted(stopper.boxes("M1"), key=lambda box: box.bottom)

    # bottom plate down onto the stopper
    rect("M1", upper.left, upper.bottom, upper.right, CAP_Y - 0.4)
    rect("M5", upper.left, STOPPER_Y + 1.15, upper.right, CAP_Y)
    plate_cuts = vias(1, 5, upper.left, STOPPER_Y + 1.15, upper.right, CAP_Y - 0.4)

    # stopper onto the base band, and the band on to the bias resistor
    follower = half.place("npn13G2", {"Nx": nx}, FOLLOWER_X - (nx - 1) * 0.925, FOLLOWER_Y, mirror=True)
    base, collector, emitter = bands(follower, True)
    rect("M1", lower.left, base.bottom, lower.right, lower.top)
    bias = half.place("rhigh", {"w": "1u", "l": "1.75u"}, BIAS_X, base.bottom + 0.47)
    vrep_end = max(bias.boxes("M1"), key=lambda box: box.top)
    rect("M1", vrep_end.left, vrep_end.bottom, vrep_end.right, STOPPER_Y + 1.56)
    half.rect("M1", -8.0, base.bottom, BIAS_X + 0.98, base.bottom + 0.32)

    # emitter stacked to topmetal1 and straight down onto the output cap
    emitter_cuts = vias(2, 6, emitter.left, emitter.bottom, emitter.right, emitter.top)
    rect("TM1", emitter.left, OUT_TOP - 0.6, emitter.right, emitter.top)

    # class-ab sink at the outer end of the emitter bar, gate below and sources up to a bar
    sink = half.mos("nmos", sink_w, 0.13, sink_ng, SINK_X, SINK_Y)
    strips = sd_strips(sink)
    for strip in strips[1::2]:
        cx = strip.center().x
        rect("M1", cx - 0.145, emitter.bottom + 0.1, cx + 0.145, emitter.top - 0.15)
        for y in (emitter.bottom + 0.4, emitter.top - 0.45):
            via_at(1, 2, cx, y)
    outer = min(strip.left for strip in strips) if half is LEFT else max(strip.right for strip in strips)
    inner = emitter.left if half is LEFT else emitter.right
    rect("M2", outer, emitter.bottom + 0.1, inner, emitter.top - 0.15)
    for strip in strips[0::2]:
        rect("M1", strip.left, strip.top - 0.01, strip.right, SOURCE_BAR_Y + 0.2)
    span = [half.x(strip.center().x) for strip in strips]
    half.rect("M1", SINK_X - 1.9, SOURCE_BAR_Y - 0.2, max(span) + 0.08, SOURCE_BAR_Y + 0.2)
    half.place("ptap1", {}, SINK_X - 1.9, SOURCE_BAR_Y - 0.2)

    # sources down the outer side to the ground trunk
    half.vias(1, 2, SINK_X - 1.8, SOURCE_BAR_Y - 0.2, SINK_X - 0.9, SOURCE_BAR_Y + 0.2)
    half.rect("M2", SINK_X - 1.8, TRUNK_Y1, SINK_X - 0.9, SOURCE_BAR_Y + 0.2)
    half.vias(2, 3, SINK_X - 1.8, TRUNK_Y1, SINK_X - 0.9, TRUNK_Y2)
    gate_pad = gate_strap(sink, above=False)
    feed[net] = dict(stopper=(lower, upper), base=base, collector=collector, emitter=emitter, sink=sink,
                     gate=gate_pad, plate_cuts=plate_cuts, emitter_cuts=emitter_cuts)

# base bias feed, vrep on the centre line
rect("M1", -BIAS_X - 0.02, STOPPER_Y + 1.3, BIAS_X + 0.02, STOPPER_Y + 1.56)

# follower collectors joined across the centre, onto vcc
collector = feed["p"]["collector"]
rect("M1", collector.right - 0.3, collector.bottom, feed["n"]["collector"].left + 0.3, collector.top)
rect("M1", -1.0, collector.bottom - 2.0, 3.0, collector.top)

# output cap and dummy load cap under the followers
LEFT.place("cmim", {"w": "32u", "l": "32u"}, -33.9, OUT_TOP - 32.0)
RIGHT.place("cmim", {"w": "18.7u", "l": "18.7u"}, FOLLOWER_X - 9.35, OUT_TOP - 18.7)

# output line, from the bottom plate of the output cap to the pin on the bottom edge
OUT_X1, OUT_X2 = -33.9, -1.9
BOTTOM_Y = -82.0
rect("M5", OUT_X1, OUT_TOP - 36.0, OUT_X2, OUT_TOP - 32.0)
out_cuts = vias(5, 7, OUT_X1 + 0.4, OUT_TOP - 36.0, OUT_X2 - 0.4, OUT_TOP - 33.7)
rect("TM2", OUT_X1 + 0.4, BOTTOM_Y, OUT_X2 - 0.4, OUT_TOP - 33.7)
label("TM2", "out", OUT_X1 + 0.4, BOTTOM_Y, OUT_X2 - 0.4, BOTTOM_Y + 2.0)

# ground trunk, rails and the pins of the supplies and controls
EDGE_X = 58.5
GND_RAIL = (-83.4, -82.6)
VCC_RAIL = (-84.8, -84.0)
VBIAS_Y, EN_Y = -81.95, -81.3
BOTTOM = -85.0
rect("M3", -EDGE_X, TRUNK_Y1, EDGE_X, TRUNK_Y2)
rect("M3", -EDGE_X, GND_RAIL[0], EDGE_X, GND_RAIL[1])
rect("M3", -EDGE_X, VCC_RAIL[0], EDGE_X, VCC_RAIL[1])
hwire("M3", -EDGE_X, EDGE_X, VBIAS_Y, 0.3)
hwire("M3", -EDGE_X, EDGE_X, EN_Y, 0.3)
label("M3", "gnd", -EDGE_X, GND_RAIL[0], -EDGE_X + 1.0, GND_RAIL[1])
label("M3", "vcc", -EDGE_X, VCC_RAIL[0], -EDGE_X + 1.0, VCC_RAIL[1])
label("M3", "vbias", -EDGE_X, VBIAS_Y - 0.15, -EDGE_X + 1.0, VBIAS_Y + 0.15)
label("M3", "en", -EDGE_X, EN_Y - 0.15, -EDGE_X + 1.0, EN_Y + 0.15)

# trunk down to the ground rail at both edges
for half in (LEFT, RIGHT):
    half.rect("M4", -EDGE_X, GND_RAIL[0], -EDGE_X + 1.0, TRUNK_Y2)
    half.vias(3, 4, -EDGE_X, TRUNK_Y1, -EDGE_X + 1.0, TRUNK_Y2)
    half.vias(3, 4, -EDGE_X, GND_RAIL[0], -EDGE_X + 1.0, GND_RAIL[1])


def drop(x, y, rail_y, low=1):
    """Metal4 line from a point down to a bottom line on metal3."""
    via_at(low, 4, x, y)
    vwire("M4", x, rail_y, y, 0.3)
    via_at(3, 4, x, rail_y)


# sink gates: gp on the left pad, gn from the right pad, both to the right-hand generator
gp_pad, gn_pad = feed["p"]["gate"], feed["n"]["gate"]
via_at(1, 3, gp_pad.center().x, GP_Y)
via_at(1, 2, gn_pad.center().x, gn_pad.center().y)
vwire("M2", gn_pad.center().x, GN_Y, gn_pad.center().y, 0.3)
via_at(2, 3, gn_pad.center().x, GN_Y)

# vrep down the centre, vcc beside it
VREP_X, VCC_X, GP_X = -0.3, 2.2, 3.6
via_at(1, 4, VREP_X, STOPPER_Y + 1.43)
vwire("M4", VREP_X, -59.85, STOPPER_Y + 1.43, 0.3)
via_at(3, 4, VREP_X, -59.85)
hwire("M3", VREP_X, 30.0, -59.85, 0.3)
vias(1, 4, 0.6, collector.bottom - 1.1, 2.8, collector.bottom - 0.2)
vwire("M4", VCC_X, VCC_RAIL[0], collector.bottom - 0.2, 0.6)
vias(3, 4, VCC_X - 0.3, VCC_RAIL[0], VCC_X + 0.3, VCC_RAIL[1])

# coupling of the sink gates, each top plate on its own follower output
GATE_CAP_X = -44.6
LEFT.place("cmim", {"w": "8.2u", "l": "8.2u"}, GATE_CAP_X, OUT_TOP - 8.2)
rect("TM1", -37.0, OUT_TOP - 7.8, -33.3, OUT_TOP - 0.4)
vias(4, 5, -37.4, OUT_TOP - 1.4, -36.6, OUT_TOP - 0.6)
vwire("M4", -37.0, OUT_TOP - 1.0, GN_Y, 0.3)
via_at(3, 4, -37.0, GN_Y)
hwire("M3", -37.0, 33.0, GN_Y, 0.3)

GP_CAP_Y = -81.0
RIGHT.place("cmim", {"w": "20u", "l": "20u"}, -25.0, GP_CAP_Y)
rect("TM1", 8.0, GP_CAP_Y + 19.0, 22.0, OUT_TOP - 17.5)
rect("M5", GP_X - 0.3, GP_CAP_Y + 18.5, 5.0, GP_CAP_Y + 19.5)
via_at(4, 5, GP_X, GP_CAP_Y + 19.0)
vwire("M4", GP_X, GP_CAP_Y + 19.0, GP_Y, 0.3)
via_at(3, 4, GP_X, GP_Y)
hwire("M3", gp_pad.center().x, GP_X, GP_Y, 0.3)

label("TM1", "outi", feed["p"]["emitter"].left, OUT_TOP + 1.6, feed["p"]["emitter"].right, OUT_TOP + 3.24)

# trickle resistors under the hold caps, whose bottom plates are on ground
# each 100 um rhigh is five straight 20 um segments in series, signal end outside and ground end inside
SEGMENT = 20.0
FIELD_X = -32.01
FIELD_TOP = -1.3
FIELD_PITCH = 1.32
SIGNAL_STEP = 0.7
PLATE_STACK_X = -56.3


def field(half, resistors, inward=()):
    """Rows of segments from the top; returns the signal end of each resistor on metal4.

    A one-segment resistor named in inward is turned round: its inner end, returned as a box,
    carries the signal and its outer end goes up into the bottom plate.
    """
    row = 0
    ends = {}
    ground = []
    for index, (net, count, length) in enumerate(resistors):
        terminals = []
        for segment in range(count):
            y = FIELD_TOP - FIELD_PITCH * row
            device = half.place("rhigh", {"w": "0.5u", "l": um(length)}, FIELD_X, y, rotation=90)
            terminals.append(sorted(device.boxes("M1"), key=lambda box: half.x(box.left)))
            row += 1
        for segment in range(count - 1):
            end = 1 if segment % 2 == 0 else 0
            first, second = terminals[segment][end], terminals[segment + 1][end]
            rect("M1", first.left, second.bottom, first.right, first.top)
        outer = terminals[0][0]
        if net in inward:
            half.rect("M1", PLATE_STACK_X - 0.3, outer.bottom, half.x(outer.center().x), outer.top)
            half.vias(1, 5, PLATE_STACK_X - 0.3, outer.bottom, PLATE_STACK_X + 0.3, outer.top)
            ends[net] = half.local(terminals[0][1])
            continue
        x = -52.9 - SIGNAL_STEP * index
        y = outer.center().y
        half.rect("M1", x - 0.2, outer.bottom, half.x(outer.center().x), outer.top)
        half.via_at(1, 4, x, y)
        ends[net] = (x, y)
        ground.append(terminals[-1][1])
    # ground ends on a metal2 line down to the source bar of the sink
    x = half.x(FIELD_X + 0.28)
    for box in ground:
        via_at(1, 2, x, box.center().y)
    vwire("M2", x, SOURCE_BAR_Y, ground[0].center().y, 0.3)
    via_at(1, 2, x, SOURCE_BAR_Y)
    return ends, x


left_ends, left_ground_x = field(LEFT, [("sd", 5, SEGMENT), ("outi", 5, SEGMENT), ("bb", 5, SEGMENT)])
right_ends, right_ground_x = field(RIGHT, [("sr", 5, SEGMENT), ("outn", 5, SEGMENT), ("qc", 5, SEGMENT),
                                            ("sg", 5, SEGMENT), ("bqn", 1, 20.7)], inward=("bqn",))

# detector and replica followers beside the hold caps, each with its bleed sink and enable switch
DETECTOR_Y = -32.6
VCC_LINE_X = -57.09
VBIAS_LINE_X, EN_LINE_X = -46.05, -45.4
VDB_Y = -80.6


def detector(half, net, sink_end):
    """Follower, bleed sink and switch of one side; returns the follower base band."""
    follower = half.place("npn13G2", {"Nx": 1}, -51.1, DETECTOR_Y)
    base, collector, emitter = (half.local(box) for box in bands(follower, False))
    half.vias(2, 6, emitter.left, emitter.bottom, emitter.right, emitter.top)
    half.rect("TM1", emitter.left, emitter.bottom, emitter.right, CAP_Y + 0.6)
    bleed = half.place("npn13G2", {"Nx": 1}, -43.5, DETECTOR_Y)
    bleed_base, bleed_collector, bleed_emitter = (half.local(box) for box in bands(bleed, False))

    # output: bleed collector onto the follower emitter stack, and out to the edge
    half.rect("M1", -47.2, bleed_collector.bottom, bleed_collector.right, bleed_collector.top)
    half.via_at(1, 3, -47.0, bleed_collector.center().y)
    half.rect("M3", -EDGE_X, -31.9, -46.8, -31.2)
    half.label("M3", net, -EDGE_X, -31.9, -EDGE_X + 1.0, -31.2)

    # follower collector out to the vcc line at the edge
    half.rect("M1", VCC_LINE_X - 0.2, collector.bottom, collector.left, collector.top)
    half.rect("M1", VCC_LINE_X - 0.2, collector.bottom, VCC_LINE_X + 0.2, -30.0)
    drop(half.x(VCC_LINE_X), -30.2, (VCC_RAIL[0] + VCC_RAIL[1]) / 2)

    # bleed emitter to the enable switch and up to its trickle
    switch = half.mos("nmos", 2.0, 0.13, 1, -39.6, DETECTOR_Y - 1.0)
    drain, source = sorted(sd_strips(switch), key=lambda box: half.x(box.center().x))
    strip_via(drain, DETECTOR_Y)
    drain, source = half.local(drain), half.local(source)
    half.rect("M2", bleed_emitter.left, DETECTOR_Y - 0.35, drain.center().x, DETECTOR_Y + 0.35)
    half.vwire("M2", bleed_emitter.center().x, bleed_emitter.top, -30.3, 0.3)
    half.via_at(2, 4, bleed_emitter.center().x, -30.5)
    x, y = sink_end
    half.vwire("M4", x, -30.65, y, 0.3)
    half.hwire("M4", x, bleed_emitter.center().x, -30.5, 0.3)
    half.rect("M1", source.left, TRUNK_Y1 + 0.35, source.right, source.bottom + 0.01)
    half.via_at(1, 3, source.center().x, (TRUNK_Y1 + TRUNK_Y2) / 2)

    # switch gate over the bleed sink and down to en
    pad = half.local(gate_strap(switch, above=True))
    half.via_at(1, 2, pad.center().x, pad.center().y)
    half.rect("M2", pad.center().x - 0.15, pad.center().y - 0.15, -38.05, pad.center().y + 0.15)
    half.vwire("M2", -38.2, -36.35, pad.center().y + 0.15, 0.3)
    half.hwire("M2", EN_LINE_X, -38.05, -36.2, 0.3)
    drop(half.x(EN_LINE_X), -36.2, EN_Y, low=2)

    # bleed base to vbias
    half.rect("M1", VBIAS_LINE_X - 0.2, bleed_base.bottom, bleed_base.left, bleed_base.top)
    half.rect("M1", VBIAS_LINE_X - 0.2, -37.2, VBIAS_LINE_X + 0.2, bleed_base.top)
    drop(half.x(VBIAS_LINE_X), -37.0, VBIAS_Y)
    return base


detector_base = detector(LEFT, "det", left_ends["sd"])
replica_base = detector(RIGHT, "det_ref", right_ends["sr"])

# trickles of outi and outn onto the emitter stacks of the followers
for half, net, end in ((LEFT, "p", left_ends["outi"]), (RIGHT, "n", right_ends["outn"])):
    x, y = end
    half.vwire("M4", x, -34.3, y, 0.3)
    half.via_at(3, 4, x, -34.3)
    half.hwire("M3", x, half.local(feed[net]["emitter"]).left + 0.5, -34.3, 0.3)

# bqn trickle from its inner end onto the base band of the dummy follower
BQN_Y = -29.6
inner = right_ends["bqn"]
base = RIGHT.local(feed["n"]["base"])
RIGHT.rect("M1", inner.left, inner.bottom, -30.8, inner.top)
RIGHT.rect("M1", -31.2, BQN_Y - 0.2, -30.8, inner.top)
RIGHT.via_at(1, 3, -31.0, BQN_Y)
RIGHT.hwire("M3", -31.0, base.left - 0.55, BQN_Y, 0.3)
RIGHT.via_at(1, 3, base.left - 0.55, BQN_Y)
RIGHT.rect("M1", base.left - 0.75, base.bottom, base.left - 0.35, BQN_Y + 0.2)
RIGHT.rect("M1", base.left - 0.75, base.bottom, base.left + 0.1, base.top)

# bd: coupling cap beside the gate cap, bottom plate up to the follower base
LEFT.place("cmim", {"w": "8.2u", "l": "8.2u"}, -55.2, OUT_TOP - 8.2)
rect("TM1", -47.6, OUT_TOP - 7.8, -44.0, OUT_TOP - 0.4)
rect("M1", -51.4, OUT_TOP - 1.2, -50.8, detector_base.top)
vias(1, 5, -51.4, OUT_TOP - 1.2, -50.8, OUT_TOP - 0.2)

# br: replica cap in the same place, top plate down to the follower base, bottom plate on the trunk
RIGHT.place("cmim", {"w": "8.2u", "l": "8.2u"}, -55.2, OUT_TOP - 8.2)
RIGHT.rect("TM1", -51.92, OUT_TOP - 0.5, -50.28, -37.04)
RIGHT.vias(5, 6, -51.73, -38.3, -50.47, -37.04)
RIGHT.vias(1, 5, -51.4, -38.0, -50.8, -37.4)
RIGHT.rect("M1", -51.4, -38.0, -50.8, replica_base.top)
RIGHT.rect("M5", -49.6, OUT_TOP + 0.5, -47.6, TRUNK_Y2)
RIGHT.vias(3, 5, -49.6, TRUNK_Y1, -47.6, TRUNK_Y2)

# xrr from the replica base to vdb, which comes up beside the vcc line
replica_bias = RIGHT.place("rhigh", {"w": "1u", "l": "4u"}, -52.0, -37.7, rotation=90)
vdb_end, br_end = sorted((RIGHT.local(box) for box in replica_bias.boxes("M1")), key=lambda box: box.left)
RIGHT.rect("M1", br_end.left, br_end.bottom, -50.8, br_end.top)
RIGHT.rect("M1", -56.7, vdb_end.bottom, vdb_end.right, vdb_end.top)
drop(56.5, vdb_end.center().y, VDB_Y)

# detector bias chain below the detector cap: xrbt, the xqb diode, xrbb and the en switch xmb
BB_LINE_X = -56.5
x, y = left_ends["bb"]
vwire("M4", x, -37.65, y, 0.3)
hwire("M4", BB_LINE_X - 0.15, x + 0.15, -37.5, 0.3)
lower_resistor = place("rppd", {"w": "1u", "l": "24u"}, -56.0, -76.0)
bb_end, xb_end = sorted(lower_resistor.boxes("M1"), key=lambda box: box.bottom)
vwire("M4", BB_LINE_X, bb_end.center().y, -37.5, 0.3)
rect("M1", BB_LINE_X - 0.2, bb_end.bottom, bb_end.right, bb_end.top)
via_at(1, 4, BB_LINE_X, bb_end.center().y)

diode = place("npn13G2", {"Nx": 1}, -50.0, -55.0)
diode_base, diode_collector, diode_emitter = bands(diode, False)
rect("M1", -51.35, diode_base.bottom, -50.85, diode_collector.top)
rect("M2", xb_end.left, diode_emitter.center().y - 0.3, diode_emitter.left, diode_emitter.center().y + 0.3)
vwire("M2", xb_end.center().x, diode_emitter.center().y, xb_end.center().y, 0.3)
via_at(1, 2, xb_end.center().x, xb_end.center().y)

# vdb: xrd up to the detector cap, xrbt down to the vcc rail, and the track to the replica
detector_bias = place("rhigh", {"w": "1u", "l": "4u"}, -53.5, -50.0)
vdb_low, bd_high = sorted(detector_bias.boxes("M1"), key=lambda box: box.bottom)
rect("M1", bd_high.left, bd_high.bottom, bd_high.right, bd_high.top + 0.3)
vias(1, 5, bd_high.left, bd_high.bottom, bd_high.right, bd_high.top + 0.3)
rect("M1", vdb_low.left, diode_collector.bottom, vdb_low.right, vdb_low.top)
rect("M1", vdb_low.left, diode_collector.bottom, -50.85, diode_collector.top)
upper_resistor = place("rppd", {"w": "1u", "l": "12u"}, -45.5, -66.0)
vcc_end, vdb_end = sorted(upper_resistor.boxes("M1"), key=lambda box: box.bottom)
rect("M1", diode_collector.right - 0.1, diode_collector.bottom, vdb_end.right, vdb_end.top)
rect("M1", vcc_end.left + 0.18, VCC_RAIL[0] + 0.2, vcc_end.right - 0.18, vcc_end.top)
via_at(1, 3, vcc_end.center().x, (VCC_RAIL[0] + VCC_RAIL[1]) / 2)
via_at(1, 2, -48.2, vdb_end.center().y)
vwire("M2", -48.2, VDB_Y, vdb_end.center().y, 0.3)
via_at(2, 3, -48.2, VDB_Y)
hwire("M3", -48.4, 56.7, VDB_Y, 0.3)

# xmb: drain on bb, gate on the en rail, source onto a tie and the ground rail
switch = mos("nmos", 1.0, 0.13, 1, -54.0, -79.0)
drain, source = sd_strips(switch)
rect("M1", drain.left, drain.top - 0.01, drain.right, bb_end.top)
rect("M1", bb_end.left, bb_end.bottom, drain.right, bb_end.top)
pad = gate_strap(switch, above=False)
rect("M1", pad.left, EN_Y - 0.2, pad.right, pad.top)
via_at(1, 3, pad.center().x, EN_Y)
tie = place("ptap1", {}, -52.7, -79.0)
tie_metal = tie.boxes("M1")[0]
rect("M1", source.left, tie_metal.bottom, tie_metal.right, tie_metal.top)
rect("M1", tie_metal.left, GND_RAIL[0] + 0.2, tie_metal.right, tie_metal.top)
via_at(1, 3, tie_metal.center().x, (GND_RAIL[0] + GND_RAIL[1]) / 2)

# generators beside the dummy side: the vrep clamp and the sink gate bias, npn row over the rails
NPN_Y = -75.5
GROUND_BAR_Y = -70.98
QC_Y = -72.9
VG_Y = -58.0
RIGHT_GROUND_X = EDGE_X - 0.5
RIGHT_VCC_X = -VCC_LINE_X
row = {}
for name, x in (("qd", 29.75), ("qc", 36.8), ("qs", 43.85), ("sg", 50.9)):
    row[name] = bands(place("npn13G2", {"Nx": 1}, x, NPN_Y), False)

# ground bar over the npn row, onto the ground line at the right edge
hwire("M3", 33.5, EDGE_X, GROUND_BAR_Y, 0.3)
via_at(3, 4, RIGHT_GROUND_X, GROUND_BAR_Y)

# bases of xqs and xsg down to the vbias rail, emitter of xqc down to the ground rail
for name in ("qs", "sg"):
    base = row[name][0]
    rect("M1", base.center().x - 0.3, VBIAS_Y - 0.2, base.center().x + 0.3, base.top)
    via_at(1, 3, base.center().x, VBIAS_Y)
emitter = row["qc"][2]
vwire("M2", emitter.center().x, GND_RAIL[0] + 0.2, emitter.top, 0.3)
via_at(2, 3, emitter.center().x, (GND_RAIL[0] + GND_RAIL[1]) / 2)

# qc: xqd emitter onto the xqc collector, and over to its trickle
qd_base, qd_collector, qd_emitter = row["qd"]
qc_base, qc_collector = row["qc"][:2]
vwire("M2", qd_emitter.center().x, QC_Y - 0.15, qd_emitter.top, 0.3)
hwire("M2", qd_emitter.center().x - 0.15, qc_collector.center().x + 0.2, QC_Y, 0.3)
rect("M1", qc_collector.center().x - 0.3, qc_collector.bottom, qc_collector.center().x + 0.3, QC_Y + 0.2)
via_at(1, 3, qc_collector.center().x, QC_Y)
x, y = right_ends["qc"]
RIGHT.vwire("M4", x, QC_Y, y, 0.3)
RIGHT.via_at(3, 4, x, QC_Y)
hwire("M3", qc_collector.center().x, -x, QC_Y, 0.3)

# vrep: xqd as a diode, up to the vrep line
rect("M1", qd_base.left - 0.65, qd_base.bottom, qd_base.left + 0.15, qd_collector.top)
VREP_DROP_X = qd_base.left - 0.45
via_at(1, 2, VREP_DROP_X, qd_collector.bottom)
vwire("M2", VREP_DROP_X, qd_collector.bottom, -59.85, 0.3)
via_at(2, 3, VREP_DROP_X, -59.85)

# tc: xqc base round to the xqs collector, and up to xrs and xrg
TC_X = 40.15
qs_collector = row["qs"][1]
rect("M1", qc_base.right - 0.1, qc_base.bottom, TC_X + 0.15, qc_base.top)
vwire("M1", TC_X, qc_base.bottom, -70.85, 0.3)
rect("M1", TC_X - 0.15, qs_collector.bottom, qs_collector.left + 0.1, qs_collector.top)

# xrs and xrg from tc, xrg in two 9 um halves with both ends at the bottom
divider = place("rhigh", {"w": "0.5u", "l": "6u"}, 39.9, -70.7)
divider_tc, divider_vrep = sorted(divider.boxes("M1"), key=lambda box: box.bottom)
segments = [place("rhigh", {"w": "0.5u", "l": "9u"}, x, -70.7) for x in (41.22, 42.54)]
(first_tc, first_join), (second_ground, second_join) = (
    sorted(segment.boxes("M1"), key=lambda box: box.bottom) for segment in segments)
rect("M1", divider_tc.left, divider_tc.bottom, first_tc.right, divider_tc.top)
rect("M1", first_join.left, first_join.bottom, second_join.right, first_join.top)
via_at(1, 3, second_ground.center().x, GROUND_BAR_Y)

# es: xqs emitter up to xres, whose other end is on the ground bar
emitter = row["qs"][2]
emitter_resistor = place("rhigh", {"w": "0.5u", "l": "2u"}, 45.2, -70.7)
es_ground, es_end = sorted(emitter_resistor.boxes("M1"), key=lambda box: box.bottom)
vwire("M2", emitter.center().x, emitter.top, es_end.center().y, 0.3)
via_at(1, 2, emitter.center().x, es_end.center().y)
rect("M1", emitter.center().x - 0.2, es_end.bottom, es_end.right, es_end.top)
via_at(1, 3, es_ground.center().x, GROUND_BAR_Y)

# xrtop from vcc, and the vrep line across xrs to it
clamp_resistor = place("rppd", {"w": "2u", "l": "2u"}, 46.5, -67.0)
clamp_vcc, clamp_vrep = sorted(clamp_resistor.boxes("M1"), key=lambda box: box.bottom)
hwire("M2", VREP_DROP_X - 0.15, clamp_vrep.center().x + 0.2, divider_vrep.center().y, 0.3)
via_at(1, 2, divider_vrep.center().x, divider_vrep.center().y)
via_at(1, 2, clamp_vrep.center().x, divider_vrep.center().y)
rect("M1", clamp_vrep.center().x - 0.2, divider_vrep.bottom, clamp_vrep.center().x + 0.2, clamp_vrep.top)
via_at(1, 3, clamp_vcc.center().x, clamp_vcc.center().y)
hwire("M3", clamp_vcc.center().x, RIGHT_VCC_X, clamp_vcc.center().y, 0.3)
via_at(3, 4, RIGHT_VCC_X, clamp_vcc.center().y)

# xcrep over the vrep wiring, bottom plate onto the ground bar, top plate down to the vrep line
place("cmim", {"w": "10u", "l": "10u"}, 27.5, -70.0)
rect("M5", 33.5, GROUND_BAR_Y - 0.15, 36.5, -70.0)
vias(3, 5, 33.5, GROUND_BAR_Y - 0.15, 36.5, GROUND_BAR_Y + 0.15)
rect("TM1", 29.18, -60.5, 30.82, -57.84)
vias(5, 6, 29.37, -59.1, 30.63, -57.84)
vias(3, 5, 29.7, -58.8, 30.3, -58.2)
rect("M3", 29.7, -60.0, 30.3, -58.2)

# sg: xsg emitter to the enable switch xmsg and its trickle
SG_Y = -76.0
emitter = row["sg"][2]
switch = mos("nmos", 2.0, 0.13, 1, 54.75, -77.5)
drain, source = sd_strips(switch)
strip_via(drain, SG_Y)
x, y = right_ends["sg"]
hwire("M2", emitter.center().x, -x + 0.195, SG_Y, 0.3)
RIGHT.vwire("M4", x, SG_Y, y, 0.3)
RIGHT.via_at(2, 4, x, SG_Y)
pad = gate_strap(switch, above=False)
rect("M1", pad.left, EN_Y - 0.2, pad.right, pad.top)
via_at(1, 3, pad.center().x, EN_Y)
tie = place("ptap1", {}, 55.85, -77.5)
tie_metal = tie.boxes("M1")[0]
rect("M1", source.left, tie_metal.bottom, tie_metal.right, tie_metal.top)
rect("M1", tie_metal.left, GND_RAIL[0] + 0.2, tie_metal.right, tie_metal.top)
via_at(1, 3, tie_metal.center().x, (GND_RAIL[0] + GND_RAIL[1]) / 2)

# pd: xsg collector up to the gates of the pmos pair, xmpd as its diode
pmos_diode = mos("pmos", 4.0, 0.13, 1, 47.0, -57.0)
mirror_pmos = mos("pmos", 8.0, 0.13, 4, 48.6, -57.0)
diode_pad = gate_strap(pmos_diode, above=False)
mirror_pad = gate_strap(mirror_pmos, above=False)
diode_source, diode_drain = sd_strips(pmos_diode)
rect("M1", diode_pad.left, diode_pad.bottom, mirror_pad.left, diode_pad.top)
rect("M1", diode_drain.left, diode_pad.bottom, diode_drain.right, diode_drain.bottom + 0.01)
rect("M1", diode_pad.left, diode_pad.bottom, diode_drain.right, diode_pad.top)
sg_collector = row["sg"][1]
vwire("M1", mirror_pad.right - 0.15, sg_collector.bottom, mirror_pad.top, 0.3)

# vcc: sources and well tap on a bar to the vcc line
VCC_BAR_Y = -52.5
strips = sd_strips(mirror_pmos)
for strip in [diode_source] + strips[0::2]:
    rect("M1", strip.left, strip.top - 0.01, strip.right, VCC_BAR_Y + 0.15)
well_tap = place("ntap1", {"w": "1u", "l": "1u"}, 51.5, -54.5)
tap_metal = well_tap.boxes("M1")[0]
rect("M1", tap_metal.left + 0.2, tap_metal.top - 0.01, tap_metal.right - 0.2, VCC_BAR_Y + 0.15)
rect("NWell", 46.69, -57.31, 52.74, -52.69)
hwire("M1", diode_source.left, RIGHT_VCC_X + 0.2, VCC_BAR_Y, 0.3)
via_at(1, 4, RIGHT_VCC_X, VCC_BAR_Y)

# vg: mirror drains, the xmd diode and both gate resistors on one metal2 track
for strip in strips[1::2]:
    strip_via(strip, -56.0)
    vwire("M2", strip.center().x, VG_Y, -56.0, 0.3)
sink_diode = mos("nmos", 2.2, 0.13, 1, 54.2, -57.0)
drain, source = sd_strips(sink_diode)
pad = gate_strap(sink_diode, above=False)
rect("M1", drain.left, pad.bottom, pad.right, pad.top)
rect("M1", drain.left, pad.bottom, drain.right, drain.bottom + 0.01)
rect("M1", pad.left, VG_Y - 0.2, pad.left + 0.3, pad.top)
via_at(1, 2, pad.left + 0.15, VG_Y)
tie = place("ptap1", {}, 55.3, -57.0)
tie_metal = tie.boxes("M1")[0]
rect("M1", source.left, tie_metal.bottom, EDGE_X - 0.3, tie_metal.top)
via_at(1, 4, RIGHT_GROUND_X, tie_metal.center().y)

# xrgp under the corner of the gp cap, its bottom end up into the plate
gp_resistor = place("rppd", {"w": "1u", "l": "7.5u"}, 24.0, -70.5)
gp_end, gp_vg_end = sorted(gp_resistor.boxes("M1"), key=lambda box: box.bottom)
vias(1, 5, gp_end.left, gp_end.bottom, gp_end.right, gp_end.top)
via_at(1, 2, gp_vg_end.center().x, gp_vg_end.center().y)
vwire("M2", gp_vg_end.center().x, gp_vg_end.center().y, VG_Y + 0.15, 0.3)
hwire("M2", gp_vg_end.center().x - 0.15, pad.left + 0.3, VG_Y, 0.3)

# xrgn up to the gn track
gn_resistor = place("rppd", {"w": "1u", "l": "7.5u"}, 32.25, -48.5)
gn_vg_end, gn_end = sorted(gn_resistor.boxes("M1"), key=lambda box: box.bottom)
via_at(1, 2, gn_vg_end.center().x, gn_vg_end.center().y)
vwire("M2", gn_vg_end.center().x, VG_Y, gn_vg_end.center().y, 0.3)
via_at(1, 4, gn_end.center().x, gn_end.center().y)
vwire("M4", gn_end.center().x, gn_end.center().y, GN_Y, 0.3)
via_at(3, 4, gn_end.center().x, GN_Y)

# dummy load resistor under the dummy cap's outer corner, to ground on the trunk
dummy = place("rppd", {"w": "3.5u", "l": "1.65u"}, 20.5, -42.3)
dum_end, ground_end = sorted(dummy.boxes("M1"), key=lambda box: box.bottom)
vias(1, 5, dum_end.left, dum_end.bottom, dum_end.right, dum_end.top)
rect("M1", 21.95, ground_end.bottom, 22.55, TRUNK_Y1 + 0.545)
via_at(1, 3, 22.25, (TRUNK_Y1 + TRUNK_Y2) / 2)

# hold cap bottom plates onto the ground line of their trickle field
for x in (left_ground_x, right_ground_x):
    vias(2, 5, x - 0.15, -26.0, x + 0.15, -8.0)

# series runs of the base feeds and the output line, for the resistance of the extracted netlist;
# a run is a list of [layer, length, width] strips in the direction of the current, with its cuts
def run_strip(name, start, end, width):
    return [name, round(abs(end - start), 3), round(width, 3)]


pin_y = -1.0
pin_array_y = (-9.0 - 1.4) / 2
plate_array_y = (STOPPER_Y + 1.15 + CAP_Y - 0.4) / 2
out_array_y = OUT_TOP - 36.0 + (36.0 - 33.7) / 2
wiring = {}
for net, side in (("p", "bp"), ("n", "bn")):
    run = feed[net]
    lower, upper = run["stopper"]
    base, emitter = run["base"], run["emitter"]
    wiring[side] = {
        "runs": [run_strip("TM2", pin_y, pin_array_y, PIN_X2 - PIN_X1)],
        "cuts": pin_cuts[side],
    }
    wiring["a" + net] = {
        "runs": [run_strip("M5", CAP_Y - 0.6, plate_array_y, upper.width()),
                 run_strip("M1", plate_array_y, upper.center().y, upper.width())],
        "cuts": run["plate_cuts"],
        "stopper": {"w": um(STOPPER_W), "l": "0.5u"},
        "to_base": [run_strip("M1", lower.center().y, base.center().y, lower.width())],
    }
    wiring["out" + ("i" if net == "p" else "n")] = {
        "runs": [run_strip("TM1", emitter.center().y, OUT_TOP - 0.4, emitter.width())],
        "cuts": run["emitter_cuts"],
    }
wiring["out"] = {
    "runs": [run_strip("M5", OUT_TOP - 32.6, out_array_y, OUT_X2 - OUT_X1),
             run_strip("TM2", out_array_y, BOTTOM_Y + 1.0, OUT_X2 - OUT_X1 - 0.8)],
    "cuts": out_cuts,
}

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
with open(WIRING, "w") as handle:
    json.dump(wiring, handle, indent=1)

# abstract for the integrator
ports = {"vcc": "inout power", "gnd": "inout ground", "bp": "inout analog", "bn": "inout analog"}
ports.update({name: "output analog" for name in ("out", "outi", "det", "det_ref")})
ports["vbias"] = "input analog"
ports["en"] = "input signal"
write_lef(layout, top, ABSTRACT, ports)
