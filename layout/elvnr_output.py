import json
import os
import sys

import klayout.db as db

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "elvnr_output.gds")
WIRING = OUTPUT.replace(".gds", ".wiring.json")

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
    half.place("rhigh", {"w": "1u", "l": "1.75u"}, BIAS_X, base.bottom + 0.47)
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

# dummy load resistor under the dummy cap's outer corner, to ground on the trunk
label("TM1", "outi", feed["p"]["emitter"].left, OUT_TOP + 1.6, feed["p"]["emitter"].right, OUT_TOP + 3.24)

# trickle resistors under the hold caps, whose bottom plates are on ground
# each 100 um rhigh is five straight 20 um segments in series, signal end outside and ground end inside
SEGMENT = 20.0
FIELD_X = -32.01
FIELD_TOP = -1.3
FIELD_PITCH = 1.32
SIGNAL_STEP = 0.7


def field(half, resistors):
    """Rows of segments from the top; returns the signal end of each resistor on metal4."""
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
                                            ("sg", 5, SEGMENT), ("bqn", 1, 20.7)])

# detector follower and its bleed sink beside the left hold cap
DETECTOR_Y = -32.6
follower = place("npn13G2", {"Nx": 1}, -51.1, DETECTOR_Y)
base, collector, emitter = bands(follower, False)
vias(2, 6, emitter.left, emitter.bottom, emitter.right, emitter.top)
rect("TM1", emitter.left, emitter.bottom, emitter.right, CAP_Y + 0.6)
bleed = place("npn13G2", {"Nx": 1}, -43.5, DETECTOR_Y)
bleed_base, bleed_collector, bleed_emitter = bands(bleed, False)

# det: bleed collector onto the follower emitter stack, and out to the left edge
rect("M1", -47.2, bleed_collector.bottom, bleed_collector.right, bleed_collector.top)
via_at(1, 3, -47.0, bleed_collector.center().y)
rect("M3", -EDGE_X, -31.9, -46.8, -31.2)
label("M3", "det", -EDGE_X, -31.9, -EDGE_X + 1.0, -31.2)

# sd: bleed emitter to the enable switch and up to its trickle
switch = mos("nmos", 2.0, 0.13, 1, -39.6, DETECTOR_Y - 1.0)
drain, source = sd_strips(switch)
strip_via(drain, DETECTOR_Y)
rect("M2", bleed_emitter.left, DETECTOR_Y - 0.35, drain.center().x, DETECTOR_Y + 0.35)
vwire("M2", bleed_emitter.center().x, bleed_emitter.top, -30.3, 0.3)
via_at(2, 4, bleed_emitter.center().x, -30.5)
x, y = left_ends["sd"]
vwire("M4", x, -30.65, y, 0.3)
hwire("M4", x, bleed_emitter.center().x, -30.5, 0.3)
rect("M1", source.left, TRUNK_Y1 + 0.35, source.right, source.bottom + 0.01)
via_at(1, 3, source.center().x, (TRUNK_Y1 + TRUNK_Y2) / 2)

# outi trickle onto the emitter stack of the output follower
x, y = left_ends["outi"]
vwire("M4", x, -34.3, y, 0.3)
via_at(3, 4, x, -34.3)
hwire("M3", x, feed["p"]["emitter"].left + 0.5, -34.3, 0.3)

# bd: coupling cap beside the gate cap, bottom plate up to the follower base
LEFT.place("cmim", {"w": "8.2u", "l": "8.2u"}, -55.2, OUT_TOP - 8.2)
rect("TM1", -47.6, OUT_TOP - 7.8, -44.0, OUT_TOP - 0.4)
rect("M1", -51.4, OUT_TOP - 1.2, -50.8, base.top)
vias(1, 5, -51.4, OUT_TOP - 1.2, -50.8, OUT_TOP - 0.2)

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
