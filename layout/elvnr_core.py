import json
import os
import sys

import klayout.db as db

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

from lef import write_lef  # noqa: E402

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "elvnr_core.gds")
WIRING = OUTPUT.replace(".gds", ".wiring.json")
ABSTRACT = OUTPUT.replace(".gds", ".lef")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("elvnr_core")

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
    """Cut arrays and metal from METALS[low-1] up to METALS[high-1] over one box."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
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


def via_at(low, high, x, y):
    """Smallest stack at one point."""
    for level in range(low, high):
        cut, size, space, below, above = CUTS[level]
        half = max(size / 2 + max(below, above), 0.195)
        vias(level, level + 1, x - half, y - half, x + half, y + half)


def label(metal, net, x1, y1, x2, y2):
    number = PIN_LAYERS[metal]
    rect(metal, x1, y1, x2, y2)
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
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


def mirror_box(box):
    return [-box[2], box[1], -box[0], box[3]]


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


# mos helpers

def mos(kind, w, l, ng, x, y, rotation=0, mirror=False, side=-1):
    return place(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y, rotation, mirror, side)


def sd_strips(device):
    """Source and drain strips of an upright MOS from left to right."""
    strips = [box for box in device.boxes("M1") if box.height() > 0.25]
    return sorted(strips, key=lambda box: box.left)


def gate_strap(device, above=True):
    """Poly strap over every finger end, contacted, with its Metal1 pad."""
    fingers = [box for box in device.boxes("GatPoly") if box.height() > 0.3]
    active = device.boxes("Activ")
    active = active[0] if len(active) == 1 else db.DBox(
        min(box.left for box in active), min(box.bottom for box in active),
        max(box.right for box in active), max(box.top for box in active))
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


def tap(kind, x, y, size=1.0):
    return place(kind, {"w": um(size), "l": um(size)}, x, y)


class Half:
    """Drawing calls for one side; coordinates are written for the left half."""

    def __init__(self, side):
        self.side = side

    def x(self, value):
        return value if self.side < 0 else -value

    def rect(self, name, x1, y1, x2, y2):
        return rect(name, self.x(x1), y1, self.x(x2), y2)

    def vias(self, low, high, x1, y1, x2, y2):
        vias(low, high, self.x(x1), y1, self.x(x2), y2)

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


LEFT, RIGHT = Half(-1), Half(1)


# stage
NX_CORE = 10
STAGE_Y = 0.0
stretch = (NX_CORE - 8) * 1.85
core_x = -2.0 - (16.3 + stretch)
base_x1, base_x2 = core_x - 0.975, core_x + 13.925 + stretch
emitter_x1, emitter_x2 = core_x - 0.925, core_x + 13.875 + stretch
C1_SIZE, CE_SIZE = 14.3, 15.2
c1_x = (emitter_x1 + emitter_x2) / 2 - C1_SIZE / 2
c1_y = STAGE_Y - 5.1 - C1_SIZE
# the emitter strap on metal5 beside c1 runs from here to c1's plate
strap_x1 = c1_x - 3.875
# ce's metal5 plate reaches 0.6 um past the cap and keeps 0.625 um from the strap: a plate
# wider than 10 um needs 0.6 um of space over a run of more than 10 um (M5.f)
ce_x = strap_x1 - 0.625 - 0.6 - CE_SIZE
ce_y = c1_y
EMITTER_BOTTOM = STAGE_Y - 4.4
COLLECTOR_BOTTOM = STAGE_Y - 2.1
BASE_TOP = STAGE_Y + 3.5
STACK_TOP = STAGE_Y + 5.6

for half in (LEFT, RIGHT):
    half.place("npn13G2", {"Nx": NX_CORE}, core_x, STAGE_Y, mirror=True)
    c1 = half.place("cmim", {"w": um(C1_SIZE), "l": um(C1_SIZE)}, c1_x, c1_y)
    half.place("cmim", {"w": um(CE_SIZE), "l": um(CE_SIZE)}, ce_x, ce_y)

    # base band up to the top metals
    # only the levels from metal4 up stand 2.1 um higher, because raising metal1 to metal3 as well
    # tripled the added capacitance, most of it to ground, for 0.1 ohm
    half.rect("M1", base_x1, STAGE_Y + 1.02, base_x2, BASE_TOP)
    half.vias(1, 2, base_x1, STAGE_Y + 1.3, base_x2, BASE_TOP)
    half.vias(2, 4, base_x1, STAGE_Y + 1.3, base_x2, BASE_TOP)
    half.vias(4, 7, base_x1, STAGE_Y + 1.45, base_x2, STACK_TOP)

    # emitter bar to metal5 over the collector band, down to c1
    half.vias(2, 5, emitter_x1, EMITTER_BOTTOM, emitter_x2, STAGE_Y + 0.785)
    half.rect("M5", emitter_x1, c1_y + C1_SIZE, emitter_x2, STAGE_Y + 0.785)

    # c1 top plate joins the base band on topmetal1
    inset = (C1_SIZE - c1.boxes("TM1")[0].width()) / 2
    half.rect("TM1", max(base_x1, c1_x + inset), c1_y + C1_SIZE / 2, min(base_x2, c1_x + C1_SIZE - inset), BASE_TOP)

    # emitter onto the ce top plate
    half.rect("M5", strap_x1, c1_y - 0.6, c1_x - 0.6, c1_y + C1_SIZE + 0.6)
    half.vias(5, 6, strap_x1, c1_y - 0.2, c1_x - 1.6, c1_y + C1_SIZE + 0.2)
    half.rect("TM1", ce_x + CE_SIZE - 1.0, c1_y - 0.2, strap_x1, c1_y + C1_SIZE + 0.2)

    # collector band on metal1 under the emitter stack, up to metal3 at both ends
    ends = ((emitter_x1 - 3.0, emitter_x1 - 0.3), (emitter_x2 + 0.3, -2.0))
    half.rect("M1", ends[0][0], COLLECTOR_BOTTOM, ends[1][1], STAGE_Y - 1.02)
    for left, right in ends:
        half.rect("M1", left, STAGE_Y - 5.0, right, STAGE_Y - 1.02)
        half.vias(1, 3, left, STAGE_Y - 5.0, right, STAGE_Y - 1.1)
    half.rect("M3", emitter_x2 + 0.3, STAGE_Y - 3.6, 0.0, STAGE_Y - 1.1)

# centre-tap feed
place("rppd", {"w": "2u", "l": "2.2u"}, -1.0, STAGE_Y - 0.9)
via_at(1, 3, 0.0, STAGE_Y - 1.18)
vias(1, 7, -1.0, STAGE_Y + 1.43, 1.0, STAGE_Y + 3.5)


# bank units
UNIT_PITCH = 5.0
CONTROL_Y = STAGE_Y + 6.0
CONTROL_PITCH = 7.0
UNITS_Y = CONTROL_Y + 4 * CONTROL_PITCH + 0.5
UNIT_BITS = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
GATE_TRACKS = [-1.2, -0.6, 0.6, 1.2]
BIAS_TRACKS = [-52.5 - 0.8 * bit for bit in range(4)]
SPINE_X1, SPINE_X2 = -10.6, -6.6
# the topmetal1 strap covers the unit caps, whose top plates are on the base
STRAP_X2 = -6.7
UNIT_SIZE = 3.1
UNIT_X1 = -10.2
UNIT_MIDDLE = 0.6 + UNIT_SIZE / 2
SWITCH_X = -1.68

# via stack from a bottom plate down to its switch, left for node a and mirrored for b
STACK_X1, STACK_X2 = -6.3, -1.885
STACK_Y1, STACK_Y2 = 0.6, 4.0
DRAIN_CUTS = 5
DRAIN_BUS_Y1, DRAIN_BUS_Y2 = 3.12, 3.98
SOURCE_BAR_Y1, SOURCE_BAR_Y2 = -0.15, 0.49
GATE_VIA_DY = 4.42
# the decoupling links cross the stack column in the gap above a unit row
LINK_DY = 4.7

# the coupling cap bottom plates reach the base through a metal5 strip over the top of the bank,
# outside the unit plates
BASE_M5_X1, BASE_M5_X2 = -14.3, -11.1
BASE_M5_LENGTH = 20.0

# topmetal2 spine widths by region: bank column, drivers, coupling caps
BANK_OUTER = -14.5
DRIVER_OUTER = base_x1
COUPLING_OUTER, COUPLING_INNER = -20.0, -5.0

for row, bit in enumerate(UNIT_BITS):
    y0 = UNITS_Y + row * UNIT_PITCH
    # six 2.33 um fingers, because fewer and wider ones would not fit the unit pitch
    switch = mos("nmos", 14.0, 0.13, 6, SWITCH_X, y0 + 0.7)
    strips = sd_strips(switch)
    sources, drains = strips[0::2], strips[1::2]

    # b: the sources on a metal1 bar under the device, out to the right-hand stack
    for strip in sources:
        rect("M1", strip.left, y0 + SOURCE_BAR_Y1, strip.right, strip.bottom + 0.01)
    rect("M1", sources[0].left, y0 + SOURCE_BAR_Y1, -STACK_X1, y0 + SOURCE_BAR_Y2)
    vias(1, 5, -STACK_X2, y0 + STACK_Y1, -STACK_X1, y0 + STACK_Y2)
    rect("M1", -STACK_X2, y0 + SOURCE_BAR_Y1, -STACK_X1, y0 + STACK_Y2)

    # a: cuts along every drain onto a metal2 finger, the fingers joined over the gate strap
    for strip in drains:
        cx = strip.center().x
        rect("M1", cx - 0.145, strip.bottom, cx + 0.145, strip.top)
        rect("M2", cx - 0.145, strip.bottom, cx + 0.145, y0 + DRAIN_BUS_Y2)
        for index in range(DRAIN_CUTS):
            cy = strip.bottom + 0.05 + 0.48 * index
            rect("V1", cx - 0.095, cy, cx + 0.095, cy + 0.19)
    rect("M2", STACK_X2 - 0.5, y0 + DRAIN_BUS_Y1, drains[-1].center().x + 0.145, y0 + DRAIN_BUS_Y2)
    vias(2, 5, STACK_X1, y0 + STACK_Y1, STACK_X2, y0 + STACK_Y2)

    # gate to its bit track, above the drain bus
    pad = gate_strap(switch)
    track = GATE_TRACKS[bit]
    vwire("M1", track, pad.bottom, y0 + GATE_VIA_DY + 0.195, 0.3)
    via_at(1, 3, track, y0 + GATE_VIA_DY)

    for half in (LEFT, RIGHT):
        # bottom plate on the switch side, top plate on the base strap and spine
        half.place("cmim", {"w": um(UNIT_SIZE), "l": um(UNIT_SIZE)}, UNIT_X1, y0 + 0.6)
        half.rect("M5", UNIT_X1 + UNIT_SIZE, y0 + STACK_Y1, STACK_X2, y0 + STACK_Y2)
        # two rows of topvia2 over the cap
        half.vias(6, 7, SPINE_X1, y0 + UNIT_MIDDLE - 1.93, STRAP_X2, y0 + UNIT_MIDDLE + 1.93)

        # bias resistor from the switch node out to its bit line
        half.place("rppd", {"w": "0.5u", "l": "40u"}, -7.43, y0 + 0.3, rotation=90)
        half.rect("M1", BIAS_TRACKS[bit] - 0.2, y0 + 0.4, -47.56, y0 + 0.7)
        half.via_at(1, 2, BIAS_TRACKS[bit], y0 + 0.55)

        # substrate tie onto the ground line beside the spine
        half.place("ptap1", {}, -9.0, y0 + 1.6)
        half.via_at(1, 2, -8.61, y0 + 1.99)

    # bias links, a onto the metal2 of its stack and b onto the metal1 of its own
    rect("M1", -7.3, y0 + 0.4, -2.2, y0 + 0.7)
    via_at(1, 2, -2.4, y0 + 0.55)
    rect("M1", 1.85, y0 + 0.4, 7.3, y0 + 0.7)

units_top = UNITS_Y + len(UNIT_BITS) * UNIT_PITCH
for track in GATE_TRACKS:
    vwire("M3", track, CONTROL_Y + 4 * CONTROL_PITCH, units_top, 0.3)
for half in (LEFT, RIGHT):
    for track in BIAS_TRACKS:
        half.vwire("M2", track, CONTROL_Y, units_top, 0.3)
    half.vwire("M2", -8.61, CONTROL_Y, units_top, 0.3)

    # base spine
    half.rect("TM1", SPINE_X1, UNITS_Y, STRAP_X2, units_top)
    half.rect("TM2", BANK_OUTER, UNITS_Y, SPINE_X2, units_top)
    half.rect("TM2", DRIVER_OUTER, STAGE_Y + 1.45, SPINE_X2, UNITS_Y)

    # base metal5 strip up to the coupling cap
    half.vias(5, 6, BASE_M5_X1, units_top - BASE_M5_LENGTH, BASE_M5_X2, units_top)
    half.vias(6, 7, BASE_M5_X1, units_top - BASE_M5_LENGTH, BASE_M5_X2, units_top)
    half.rect("TM1", BASE_M5_X1, units_top - BASE_M5_LENGTH, STRAP_X2, units_top)


# bank bit drivers and bias dividers
GROUND_X = 60.0
VDIG_X = 63.0
VDIG_LEFT_X = -61.5
VCC_X = -63.0
EDGE_X = 74.0
BOTTOM_Y = -107.0


def inverter(x, y, mirror, wn=0.5, wp=1.0, gap=3.4):
    """nmos under pmos with a shared gate; returns the two devices."""
    side = 1 if mirror else -1
    place_x = -(x + 0.81) if mirror else x
    lower = mos("nmos", wn, 0.13, 1, place_x, y + 1.2, side=side)
    upper = mos("pmos", wp, 0.13, 1, place_x, y + gap, side=side)
    finger = [box for box in lower.boxes("GatPoly")][0]
    rect("GatPoly", finger.left, y + 1.2 + wn + 0.15, finger.right, y + gap - 0.15)
    lower_strips, upper_strips = sd_strips(lower), sd_strips(upper)
    drain_index = 0 if mirror else 1
    source_index = 1 - drain_index
    drain = lower_strips[drain_index]
    rect("M1", drain.left, drain.top - 0.01, drain.right, upper_strips[drain_index].bottom + 0.01)
    middle = lower_strips[source_index].center().x
    ptap = place("ptap1", {}, middle - 0.39, y)
    source = lower_strips[source_index]
    rect("M1", source.left, ptap.boxes("M1")[0].top - 0.05, source.right, source.bottom + 0.01)
    source = upper_strips[source_index]
    if wp > 1.0:
        return lower, upper, finger, drain, ptap, None
    ntap = tap("ntap1", middle - 0.5, y + 5.0)
    rect("NWell", x - 0.35, y + 3.09, x + 1.15, y + 6.24)
    rect("M1", source.left, source.top - 0.01, source.right, ntap.boxes("M1")[0].bottom + 0.05)
    return lower, upper, finger, drain, ptap, ntap


def gate_pad(finger, y, toward, reach=0.7):
    """Contacted poly pad off the shared gate, on the side given by toward."""
    if toward < 0:
        rect("GatPoly", finger.left - reach, y - 0.15, finger.right, y + 0.15)
        contact = finger.left - reach + 0.1
        pad = rect("M1", contact - 0.25, y - 0.13, contact + 0.21, y + 0.13)
    else:
        rect("GatPoly", finger.left, y - 0.15, finger.right + 0.7, y + 0.15)
        contact = finger.right + 0.44
        pad = rect("M1", contact - 0.05, y - 0.13, contact + 0.41, y + 0.13)
    rect("Cont", contact, y - 0.08, contact + 0.16, y + 0.08)
    return pad


for bit in range(4):
    y = CONTROL_Y + bit * CONTROL_PITCH
    bias_left = BIAS_TRACKS[bit]
    bias_right = -BIAS_TRACKS[bit]

    # band inverter, drain facing the divider
    lower, upper, finger, drain, _, ntap_b = inverter(-3.2, y, mirror=True)
    pad = gate_pad(finger, y + 2.15, 1)
    via_at(1, 3, pad.center().x, y + 2.15)
    hwire("M3", -EDGE_X, pad.center().x, y + 2.15, 0.3)
    label("M3", f"band{bit}", -EDGE_X, y + 2.0, -EDGE_X + 1.0, y + 2.3)
    hwire("M1", -4.87, drain.right, y + 2.25, 0.3)
    via_at(1, 2, drain.center().x, y + 2.95)
    band_drain_x = drain.center().x

    # gate inverter, output onto its track
    lower, upper, finger, drain, _, ntap_g = inverter(2.4, y, mirror=False)
    pad = gate_pad(finger, y + 2.95, -1)
    via_at(1, 2, pad.center().x, y + 2.95)
    hwire("M2", band_drain_x, pad.center().x, y + 2.95, 0.3)
    output = sd_strips(upper)[1]
    strip_via(output, y + 3.9)
    hwire("M2", GATE_TRACKS[bit], output.center().x, y + 3.9, 0.3)
    via_at(2, 3, GATE_TRACKS[bit], y + 3.9)
    vwire("M3", GATE_TRACKS[bit], y + 3.9, CONTROL_Y + 4 * CONTROL_PITCH, 0.3)

    # wells and supplies
    hwire("M1", ntap_b.boxes("M1")[0].left, ntap_g.boxes("M1")[0].right, y + 5.45, 0.4)
    via_at(1, 3, ntap_g.boxes("M1")[0].center().x, y + 5.45)
    hwire("M3", ntap_g.boxes("M1")[0].center().x, VDIG_X, y + 5.45, 0.4)
    via_at(2, 3, VDIG_X, y + 5.45)
    hwire("M1", -8.8, 8.8, y + 0.4, 0.3)
    for x in (-8.61, 8.61):
        via_at(1, 3, x, y + 0.4)
    hwire("M3", -GROUND_X, -8.61, y + 0.4, 0.4)
    hwire("M3", 8.61, GROUND_X, y + 0.4, 0.4)

    # divider, top half to the left bias line and bottom half from the right one
    place("rppd", {"w": "0.5u", "l": "40u"}, -5.0, y + 2.0, rotation=90)
    hwire("M1", bias_left - 0.2, -45.13, y + 2.25, 0.3)
    via_at(1, 2, bias_left, y + 2.25)
    place("rppd", {"w": "0.5u", "l": "40u"}, 45.0, y + 2.0, rotation=90)
    vwire("M1", 4.72, y + 0.4, y + 2.3, 0.3)
    vwire("M1", 45.28, y + 2.3, y + 3.15, 0.3)
    hwire("M1", 45.13, bias_right + 0.2, y + 3.0, 0.3)
    via_at(1, 2, bias_right, y + 3.0)

    # one bias net across the column
    hwire("M4", bias_left, bias_right, y + 6.5, 0.3)
    via_at(2, 4, bias_left, y + 6.5)
    via_at(2, 4, bias_right, y + 6.5)


# varactor pair and its bias
NX_VARACTOR = 10
NX_VARACTOR_LOWER = 4
VARACTOR_TOP = units_top + 30.0
TOP_Y = units_top + 47.0
place("SVaricap", {"w": "9.74u", "l": "0.3u", "Nx": NX_VARACTOR}, -5.385, VARACTOR_TOP, rotation=270)

# second varactor under the first, on the same gate bars and well
lower = place("SVaricap", {"w": "9.74u", "l": "0.3u", "Nx": NX_VARACTOR_LOWER}, -5.385, VARACTOR_TOP - 13.55, rotation=270)
lower_box = lower.bbox()
vwire("M1", 0.0, lower_box.top - 0.45, lower_box.top + 0.8, 0.3)
via_at(1, 2, 0.0, lower_box.top + 0.5)
vwire("M2", 0.0, lower_box.top + 0.5, VARACTOR_TOP + 1.0, 0.3)
via_at(1, 2, 0.0, VARACTOR_TOP + 1.0)
feed_y = units_top + 2.02
gate_bias_y = feed_y - 80.56

for half in (LEFT, RIGHT):
    half.place("cmim", {"w": "40u", "l": "40u"}, -47.2, units_top + 1.6)
    half.rect("M5", BASE_M5_X1, units_top - 1.0, BASE_M5_X2, units_top + 2.0)

    # over the coupling cap the spine lies on its top plate, so that the added capacitance
    # goes across the coupling cap rather than to ground
    half.rect("TM2", COUPLING_OUTER, units_top, COUPLING_INNER, TOP_Y)

    # coupling cap top plate onto the varactor gate bar
    half.vias(1, 4, -5.375, VARACTOR_TOP - 10.5, -5.115, VARACTOR_TOP - 1.7)
    half.vias(1, 3, -5.375, lower_box.bottom + 0.45, -5.115, lower_box.top - 0.45)
    half.vias(4, 5, -5.555, VARACTOR_TOP - 8.0, -4.935, VARACTOR_TOP - 4.0)
    half.vias(5, 6, -5.555, VARACTOR_TOP - 8.0, -4.935, VARACTOR_TOP - 4.0)
    half.rect("TM1", -9.0, VARACTOR_TOP - 8.0, -4.425, VARACTOR_TOP - 4.0)

    # gate feed resistor down the column outside the bias lines
    half.place("rppd", {"w": "0.5u", "l": "80u"}, -56.3, gate_bias_y + 0.28)
    half.vwire("M3", -5.245, feed_y, VARACTOR_TOP - 9.0, 0.3)
    half.hwire("M3", -56.05, -5.245, feed_y, 0.3)
    half.via_at(1, 3, -56.05, feed_y)
    half.via_at(1, 4, -56.05, gate_bias_y)

# gate bias divider beside it, one vgbias net across: vdig, ground and vcc legs in three columns
GATE_TOP, GATE_BOTTOM, GATE_VCC = 90.4, 17.43, 59.0
place("rppd", {"w": "0.5u", "l": um(GATE_TOP)}, -57.9, gate_bias_y + 0.28)
place("rppd", {"w": "0.5u", "l": um(GATE_BOTTOM)}, -59.5, gate_bias_y + 0.28)
place("rppd", {"w": "0.5u", "l": um(GATE_VCC)}, -61.1, gate_bias_y + 0.28)
hwire("M1", -61.08, -55.82, gate_bias_y, 0.3)
hwire("M1", VCC_X, -60.52, gate_bias_y + GATE_VCC + 0.56, 0.3)
via_at(1, 2, VCC_X, gate_bias_y + GATE_VCC + 0.56)
hwire("M4", -56.05, 56.05, gate_bias_y, 0.3)
via_at(1, 3, -57.65, gate_bias_y + GATE_TOP + 0.56)
hwire("M3", VDIG_LEFT_X, -57.65, gate_bias_y + GATE_TOP + 0.56, 0.3)
via_at(2, 3, VDIG_LEFT_X, gate_bias_y + GATE_TOP + 0.56)
hwire("M1", -GROUND_X, -58.92, gate_bias_y + GATE_BOTTOM + 0.56, 0.3)
via_at(1, 2, -GROUND_X, gate_bias_y + GATE_BOTTOM + 0.56)
hwire("M3", VDIG_LEFT_X, VDIG_X, TOP_Y - 1.0, 0.3)
via_at(2, 3, VDIG_LEFT_X, TOP_Y - 1.0)
via_at(2, 3, VDIG_X, TOP_Y - 1.0)

# well feed from vtune
place("rppd", {"w": "0.5u", "l": "40u"}, 41.5, VARACTOR_TOP + 3.0, rotation=90)
vwire("M1", 0.0, VARACTOR_TOP - 0.45, VARACTOR_TOP + 3.25, 0.3)
hwire("M1", -0.15, 1.37, VARACTOR_TOP + 3.25, 0.3)
vwire("M1", 41.78, VARACTOR_TOP + 3.1, TOP_Y, 0.3)
label("M1", "vtune", 41.63, TOP_Y - 0.6, 41.93, TOP_Y)

# unit gate decoupling, grouped by bit and split between the sides; the single cap of
# bit 0 is matched on the right by a dummy with both plates on ground
DECOUPLING_SIZE = 9.7
DECOUPLING_X = [-36.0, -25.5]
DECOUPLING_Y = [UNITS_Y + 10.0 + 10.6 * row for row in range(5)]
ISLAND_X = -38.0
GROUPS = [(3, [(0, 0), (1, 0), (0, 1), (1, 1)], 2), (2, [(0, 2), (1, 2)], 6), (1, [(1, 3)], 8), (0, [(1, 4)], 10)]
for half in (LEFT, RIGHT):
    for bit, spots, link_row in GROUPS:
        for column, row in spots:
            size = {"w": um(DECOUPLING_SIZE), "l": um(DECOUPLING_SIZE)}
            half.place("cmim", size, DECOUPLING_X[column], DECOUPLING_Y[row])
        columns = [column for column, row in spots]
        rows = [row for column, row in spots]
        # the block plate covers the cell's own top plates, which sit 0.44 um inside a 9.7 um cap
        x1, x2 = DECOUPLING_X[min(columns)] + 0.4, DECOUPLING_X[max(columns)] + DECOUPLING_SIZE - 0.4
        y1, y2 = DECOUPLING_Y[min(rows)] + 0.4, DECOUPLING_Y[max(rows)] + DECOUPLING_SIZE - 0.4
        half.rect("TM1", x1, y1, x2, y2)
        if bit == 0 and half is RIGHT:
            half.rect("TM1", DECOUPLING_X[0] + 1.0, y1, x1, y1 + 3.0)
            half.vias(5, 6, DECOUPLING_X[0] + 1.0, y1, DECOUPLING_X[0] + 5.0, y1 + 3.0)
            continue

        # top plates to the bit's gate track through an island at the outer edge of the
        # block, so that the spine has no other topmetal1 beside it
        link_y = UNITS_Y + link_row * UNIT_PITCH + LINK_DY
        half.rect("TM1", ISLAND_X - 0.82, link_y - 0.82, x1, link_y + 0.82)
        half.vias(5, 6, ISLAND_X - 0.31, link_y - 0.31, ISLAND_X + 0.31, link_y + 0.31)
        half.via_at(4, 5, ISLAND_X, link_y)
        hwire("M4", half.x(ISLAND_X), GATE_TRACKS[bit], link_y, 0.3)
        via_at(3, 4, GATE_TRACKS[bit], link_y)

    # bottom plates on ground
    half.rect("M5", DECOUPLING_X[0] - 0.6, DECOUPLING_Y[0] - 0.6, DECOUPLING_X[1] + DECOUPLING_SIZE + 0.6,
              DECOUPLING_Y[-1] + DECOUPLING_SIZE + 0.6)
    # the ground stack stays clear of the island links that pass under it on metal4
    half.vias(3, 5, DECOUPLING_X[0] - 0.6, DECOUPLING_Y[1], DECOUPLING_X[0] + 0.2, DECOUPLING_Y[1] + 7.5)
    half.hwire("M3", -GROUND_X, DECOUPLING_X[0] - 0.2, DECOUPLING_Y[1] + 4.0, 0.4)
    half.via_at(2, 3, -GROUND_X, DECOUPLING_Y[1] + 4.0)

# lift resistors in columns outside the right-hand trickles
# each 380 um resistor is drawn as two straight 190 um halves in series, because the cell is not
# 380 um tall and a bent one does not match; both decks add the lengths of resistors in series
LIFT_HALF = 190.0
for bit in range(4):
    column = 73.5 + 3.2 * bit
    top_y = units_top + 3.0 + 0.8 * bit
    bottom_y = top_y - LIFT_HALF - 0.56
    for offset in (0.0, 1.6):
        place("rppd", {"w": "0.5u", "l": um(LIFT_HALF)}, column + offset, top_y - LIFT_HALF - 0.28)
    hwire("M1", column + 0.25, column + 1.85, bottom_y, 0.3)

    # bias end
    bias_x = -BIAS_TRACKS[bit]
    vwire("M2", bias_x, units_top, top_y, 0.3)
    via_at(2, 3, bias_x, top_y)
    hwire("M3", bias_x, column + 0.25, top_y, 0.3)
    via_at(1, 3, column + 0.25, top_y)

    # vdig end, on a track above the bias ends
    vdig_y = units_top + 6.2 + 0.8 * bit
    vwire("M1", column + 1.85, top_y, vdig_y, 0.3)
    via_at(1, 3, column + 1.85, vdig_y)
    hwire("M3", VDIG_X, column + 1.85, vdig_y, 0.3)
    via_at(2, 3, VDIG_X, vdig_y)

# tank and centre-tap pins
label("TM2", "bp", SPINE_X1, TOP_Y - 4.0, SPINE_X2, TOP_Y)
label("TM2", "bn", -SPINE_X2, TOP_Y - 4.0, -SPINE_X1, TOP_Y)
vwire("TM2", 0.0, STAGE_Y + 1.43, TOP_Y, 2.0)
label("TM2", "ct", -1.0, TOP_Y - 4.0, 1.0, TOP_Y)

# tail legs in common centroid: every device is centred at x = +-LEG_X, and the
# emp side sits left in rows b and 0 and right in rows 2 and 1, so both sides
# have their centroid on the centre line
LEG_X = 14.0
LEG_PITCH = 9.0
LEG_TOP = c1_y - 0.6 - 6.0
LEGS = [("b", 10, 20.0, 4, "en", -1), ("2", 8, 16.0, 4, "g2", 1), ("1", 4, 8.0, 2, "g1", 1), ("0", 2, 4.0, 1, "g0", -1)]
# the enable lines alternate with ground shields, because an off gate line that ran between two
# falling ones took 46 fF from them and was pulled 0.17 V below ground when en fell
SIGNAL_X = {"en": -30.3, "g2": -31.5, "g1": -32.7, "g0": -33.9}
SHIELD_X = [-30.9, -32.1, -33.3]
EMP_X, EMN_X, VBIAS_X = -1.6, 1.6, 0.0
legs_bottom = LEG_TOP - (len(LEGS) - 1) * LEG_PITCH - 4.0

for row, (name, nx, width, fingers, signal, emp_side) in enumerate(LEGS):
    y = LEG_TOP - row * LEG_PITCH
    centre = (nx - 1) * 0.925
    bar_outer, bar_inner = -LEG_X - centre - 0.975, -LEG_X + centre + 0.975
    for half in (LEFT, RIGHT):
        half.place("npn13G2", {"Nx": nx}, -LEG_X - centre, y)

        # base band onto the shared vbias strap
        half.rect("M1", bar_outer, y - 2.2, bar_inner, y - 1.02)
        half.vias(1, 2, bar_outer, y - 2.2, bar_inner, y - 1.4)

        # collector bar on metal3
        half.vias(1, 3, bar_outer, y + 1.02, bar_inner, y + 1.46)

        # emitter switch and its trickle at the outer end
        height = width / fingers
        active_width = {1: 0.81, 2: 1.32, 4: 2.34}[fingers]
        switch = half.mos("nmos", width, 0.13, fingers, -27.5 - active_width, y - height / 2)
        strips = sd_strips(switch)
        for strip in strips[1::2]:
            strip_via(strip, y)
        for strip in strips[0::2]:
            rect("M1", strip.left, y - 3.4, strip.right, strip.bottom + 0.01)
        half.rect("M2", -35.4, y - 0.3, bar_outer + 1.0, y + 0.3)
        half.rect("M1", -27.5 - active_width, y - 3.4, -27.5, y - 3.1)
        pad = gate_strap(switch)
        pad_y = pad.center().y
        half.via_at(1, 3, -27.5 - active_width / 2, pad_y)
        half.hwire("M3", SIGNAL_X[signal], -27.5 - active_width / 2, pad_y, 0.3)
        half.via_at(3, 4, SIGNAL_X[signal], pad_y)
        half.place("ptap1", {}, -33.3, y - 3.64)
        half.rect("M1", -33.3, y - 3.4, -27.5 - active_width, y - 3.1)
        half.via_at(1, 3, -27.5 - active_width / 2, y - 3.25)

        # trickle up its own column outside the supply lines, to ground at the top
        column = -67.0 - 1.6 * row
        half.place("rhigh", {"w": "0.5u", "l": "100u"}, column, y + 0.28)
        half.via_at(2, 3, -35.2, y)
        half.hwire("M3", column + 0.25, -35.2, y, 0.3)
        half.via_at(1, 3, column + 0.25, y)
        half.via_at(1, 3, column + 0.25, y + 100.56)
        half.hwire("M3", -GROUND_X, column + 0.25, y + 100.56, 0.3)
        half.via_at(2, 3, -GROUND_X, y + 100.56)
    hwire("M3", -GROUND_X, GROUND_X, y - 3.25, 0.4)

    # base strap across, onto the vbias line
    rect("M2", bar_inner, y - 2.2, -bar_inner, y - 1.4)
    via_at(2, 4, VBIAS_X, y - 1.8)

    # collectors: the left one at bar height, the right one stepped up
    left_bus, right_bus = (EMP_X, EMN_X) if emp_side < 0 else (EMN_X, EMP_X)
    rect("M3", bar_inner, y + 1.02, left_bus + 0.2, y + 1.46)
    via_at(3, 4, left_bus, y + 1.24)
    rect("M3", -bar_inner - 0.4, y + 1.02, -bar_inner, y + 2.6)
    rect("M3", right_bus - 0.2, y + 2.2, -bar_inner, y + 2.6)
    via_at(3, 4, right_bus, y + 2.4)

# emitter buses up to the c1 bottom plates
for half, bus in ((LEFT, EMP_X), (RIGHT, -EMN_X)):
    half.vwire("M4", bus, legs_bottom, c1_y + 1.0, 0.3)
    half.hwire("M4", bus, c1_x + 1.0, c1_y + 1.0, 0.4)
    half.via_at(4, 5, c1_x + 1.0, c1_y + 1.0)
vwire("M4", VBIAS_X, legs_bottom, LEG_TOP, 0.3)
for half in (LEFT, RIGHT):
    for signal, x in SIGNAL_X.items():
        half.vwire("M4", x, legs_bottom, LEG_TOP + 3.5, 0.3)

# ptat reference: pmos row over the npn row
PMOS_TOP = -63.0
NPN_Y = -76.0
RAIL_Y = -87.5
pmos_row = {}
for name, width, length, fingers, x in (
    ("mss", 2.0, 0.5, 1, -14.0), ("mr1", 10.0, 0.5, 2, -10.0), ("mr3", 60.0, 0.5, 12, -5.43),
    ("mr2", 10.0, 0.5, 2, 7.94), ("msu", 0.5, 2.0, 1, 12.5),
):
    height = width / fingers
    device = mos("pmos", width, length, fingers, x, PMOS_TOP - height)
    strips = sd_strips(device)
    for strip in strips[0::2]:
        rect("M1", strip.left, -69.3, strip.right, strip.bottom + 0.01)
    pmos_row[name] = (device, strips, gate_strap(device))

# wells, taps and the vcc bar
rect("NWell", -14.5, -70.8, 15.6, -62.3)
for x in (-12.0, -6.0, 0.0, 6.0, 12.0):
    tap("ntap1", x - 0.5, -70.5)
hwire("M1", -14.2, 15.4, -69.3, 0.6)
vias(1, 5, -14.2, -69.5, -13.0, -69.0)
hwire("M5", VCC_X, -13.0, -69.25, 0.5)

# pg: gates of the mirror and the diode of mr1
pads = [pmos_row[name][2] for name in ("mss", "mr1", "mr3", "mr2")]
rect("M1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
device, strips, pad = pmos_row["mr1"]
rect("M1", strips[1].left, strips[1].top - 0.01, strips[1].right, pad.bottom + 0.01)

# vbias from mr3, onto the leg bias line
device, strips, pad = pmos_row["mr3"]
for strip in strips[1::2]:
    strip_via(strip, -65.5)
hwire("M2", strips[1].left, strips[-2].right, -65.5, 0.3)
via_at(2, 4, VBIAS_X, -65.5)
vwire("M4", VBIAS_X, NPN_Y, legs_bottom + 0.5, 0.3)

# vr from mr2 and msu
device, strips, pad = pmos_row["mr2"]
vr_x = strips[1].center().x
strip_via(strips[1], -65.5)
device, strips, pad = pmos_row["msu"]
strip_via(strips[1], -63.25)
hwire("M2", vr_x, strips[1].center().x, -63.25, 0.3)
vwire("M2", vr_x, -65.5, -63.25, 0.3)
via_at(2, 3, vr_x, -65.5)
vwire("M3", vr_x, NPN_Y - 1.8, -65.5, 0.3)
via_at(2, 3, vr_x, NPN_Y - 1.8)
msu_pad = pad

# ss from mss, to the msu gate and down to the start-up resistors
device, strips, pad = pmos_row["mss"]
ss_x = strips[1].center().x
strip_via(strips[1], -64.0)
vwire("M2", ss_x, -64.0, -61.7, 0.3)
hwire("M2", ss_x, msu_pad.center().x, -61.7, 0.3)
via_at(1, 2, msu_pad.center().x, msu_pad.center().y)
vwire("M2", msu_pad.center().x, msu_pad.center().y, -61.7, 0.3)
hwire("M2", ss_x, -12.2, -64.0, 0.3)
via_at(2, 4, -12.2, -64.0)
vwire("M4", -12.2, -101.5, -64.0, 0.3)

# npn row: qr1 diode, qr2 against it, qr3 as the bias diode
place("npn13G2", {"Nx": 1}, -16.0, NPN_Y)
place("npn13G2", {"Nx": 8}, -6.475, NPN_Y)
place("npn13G2", {"Nx": 2}, 16.0, NPN_Y)

# qr1 and qr2 bases on vr
rect("M1", -17.5, NPN_Y + 1.02, -16.9, NPN_Y + 1.46)
rect("M1", -17.5, NPN_Y - 1.26, -16.9, NPN_Y - 1.02)
rect("M1", -17.5, NPN_Y - 1.26, -17.2, NPN_Y + 1.46)
rect("M1", -16.975, NPN_Y - 2.2, -15.025, NPN_Y - 1.02)
rect("M1", -7.45, NPN_Y - 2.2, 7.45, NPN_Y - 1.02)
vias(1, 2, -16.975, NPN_Y - 2.2, -15.025, NPN_Y - 1.4)
vias(1, 2, -7.45, NPN_Y - 2.2, 7.45, NPN_Y - 1.4)
rect("M2", -16.975, NPN_Y - 2.2, vr_x + 0.2, NPN_Y - 1.4)

# qr2 collector up to pg
vias(1, 3, -7.45, NPN_Y + 1.02, 7.45, NPN_Y + 1.46)
vwire("M3", -3.0, NPN_Y + 1.24, pads[2].center().y, 0.3)
via_at(1, 3, -3.0, pads[2].center().y)

# qr1 emitter to ground, qr2 emitter through xrr2
rect("M2", -19.0, NPN_Y - 0.4, -16.9, NPN_Y + 0.4)
via_at(2, 3, -18.6, NPN_Y)
vwire("M3", -18.6, RAIL_Y, NPN_Y, 0.3)
rect("M2", 7.3, NPN_Y - 0.4, 11.3, NPN_Y + 0.4)
RR2_LENGTH = 2.54
place("rppd", {"w": "1u", "l": um(RR2_LENGTH)}, 10.5, NPN_Y - RR2_LENGTH - 0.28)
via_at(1, 2, 11.0, NPN_Y)
via_at(1, 3, 11.0, NPN_Y - RR2_LENGTH - 0.56)
vwire("M3", 11.0, RAIL_Y, NPN_Y - RR2_LENGTH - 0.56, 0.3)

# qr3 diode onto vbias, emitter through the replica switch
rect("M1", 18.7, NPN_Y + 1.02, 19.6, NPN_Y + 1.46)
rect("M1", 18.7, NPN_Y - 1.26, 19.6, NPN_Y - 1.02)
rect("M1", 19.3, NPN_Y - 1.26, 19.6, NPN_Y + 1.46)
via_at(1, 4, 19.45, NPN_Y + 1.24)
vwire("M4", 19.45, NPN_Y, NPN_Y + 1.24, 0.3)
hwire("M4", VBIAS_X, 27.0, NPN_Y, 0.3)
rect("M2", 18.7, NPN_Y - 0.4, 22.65, NPN_Y + 0.4)
# the replica on en beside the one on the standby gate, which is on while en is low
replica = mos("nmos", 4.0, 0.13, 1, 22.5, NPN_Y - 2.0)
standby = mos("nmos", 4.0, 0.13, 1, 24.2, NPN_Y - 2.0)
for device in (replica, standby):
    left_strip, right_strip = sd_strips(device)
    strip_via(left_strip, NPN_Y)
    rect("M1", right_strip.left, RAIL_Y, right_strip.right, right_strip.bottom + 0.01)
    via_at(1, 3, right_strip.center().x, RAIL_Y)
rect("M2", 22.4, NPN_Y - 0.2, left_strip.center().x, NPN_Y + 0.2)
replica_pad = gate_strap(replica)
standby_pad = gate_strap(standby)

# standby gate inverter: rg while en is low, ground while en is high, well and source on rg
MUX_X, MUX_Y = 26.0, -86.0
lower, upper, finger, drain, mux_ptap, mux_ntap = inverter(MUX_X, MUX_Y, False)
mux_pad = gate_pad(finger, MUX_Y + 2.5, -1)
rect("M1", mux_ptap.boxes("M1")[0].left, RAIL_Y - 0.3, mux_ptap.boxes("M1")[0].right, mux_ptap.boxes("M1")[0].top)
via_at(1, 3, mux_ptap.boxes("M1")[0].center().x, RAIL_Y)
output = sd_strips(upper)[1]
strip_via(output, MUX_Y + 3.9)
vwire("M2", output.center().x, MUX_Y + 3.9, standby_pad.center().y, 0.3)
hwire("M2", standby_pad.center().x, output.center().x, standby_pad.center().y, 0.3)
via_at(1, 2, standby_pad.center().x, standby_pad.center().y)

# standby gate cap over the inverter, bottom plate on the gate line, top plate to the ground rail
place("cmim", {"w": "2.6u", "l": "2.6u"}, 25.6, NPN_Y - 2.6)
via_at(2, 5, output.center().x, NPN_Y - 1.0)
rect("TM1", 25.6, NPN_Y - 5.7, 28.2, NPN_Y - 2.0)
vias(5, 6, 26.2, NPN_Y - 5.2, 26.8, NPN_Y - 4.6)
rect("M5", 25.9, RAIL_Y - 0.3, 27.1, NPN_Y - 4.0)
vias(3, 5, 25.9, RAIL_Y - 0.3, 27.1, RAIL_Y + 0.3)

# en down from its crossing line to both gates
EN_DROP_X = 28.5
via_at(3, 4, EN_DROP_X, -58.2)
vwire("M4", EN_DROP_X, MUX_Y + 2.5, -58.2, 0.3)
via_at(1, 4, mux_pad.center().x, MUX_Y + 2.5)
hwire("M4", mux_pad.center().x, EN_DROP_X, MUX_Y + 2.5, 0.3)
via_at(1, 3, replica_pad.center().x, replica_pad.center().y)
hwire("M3", replica_pad.center().x, EN_DROP_X, replica_pad.center().y, 0.3)
via_at(3, 4, EN_DROP_X, replica_pad.center().y)

# bias line decoupling behind xrvb
place("rppd", {"w": "2u", "l": "1u"}, 26.0, -70.0)
vwire("M4", 27.0, NPN_Y, -70.28, 0.3)
via_at(1, 4, 27.0, -70.28)
vias(1, 6, 26.18, -69.4, 27.82, -68.0)
rect("TM1", 26.18, -69.4, 31.0, -67.76)
place("cmim", {"w": "24u", "l": "24u"}, 30.0, -87.0)
vias(3, 5, 30.0, RAIL_Y - 0.3, 54.0, RAIL_Y + 0.3)

# replica gate chain, five rhigh from vcc, serpentine
chain = [-96.0, -94.5, -93.0, -91.5, -90.0]
for y in chain:
    place("rhigh", {"w": "0.5u", "l": "40u"}, 64.5, y, rotation=90)
contact_y = [y + 0.25 for y in chain]
vwire("M1", 64.78, contact_y[0], contact_y[1], 0.3)
vwire("M1", 24.22, contact_y[1], contact_y[2], 0.3)
vwire("M1", 64.78, contact_y[2], contact_y[3], 0.3)
vwire("M1", 24.22, contact_y[3], contact_y[4], 0.3)
hwire("M1", 64.78, 65.6, contact_y[0] + 0.5, 0.3)
vwire("M1", 64.78, contact_y[0], contact_y[0] + 0.5, 0.3)
via_at(1, 2, 65.4, contact_y[0] + 0.5)
# onto the left end of the tap, clear of the standby gate line
mux_tap = mux_ntap.boxes("M1")[0]
tap_x, tap_y = mux_tap.left + 0.2, mux_tap.center().y
vwire("M2", 65.4, contact_y[0] + 0.5, tap_y, 0.3)
via_at(2, 3, 65.4, tap_y)
hwire("M3", 23.0, 65.4, tap_y, 0.3)
via_at(1, 3, tap_x, tap_y)

# rg reservoir under the reference, bottom plate on the ground rail, top plate to rg at its right end
place("cmim", {"w": "12u", "l": "4.4u"}, 9.0, RAIL_Y + 0.6)
vias(3, 5, 9.0, RAIL_Y - 0.3, 21.0, RAIL_Y + 0.3)
rect("TM1", 20.0, RAIL_Y + 0.9, 23.9, tap_y + 0.6)
rect("M5", 22.3, tap_y - 1.4, 23.7, tap_y + 0.3)
vias(5, 6, 22.7, tap_y - 1.2, 23.3, tap_y - 0.6)
via_at(3, 5, 23.0, tap_y)
vwire("M1", 64.78, contact_y[4], RAIL_Y, 0.3)
via_at(1, 3, 64.78, RAIL_Y)
vwire("M1", 24.22, -99.5, contact_y[0], 0.3)
via_at(1, 5, 24.22, -99.5)
hwire("M5", VCC_X, 24.22, -99.5, 0.5)

# start-up resistors along the bottom edge
place("rhigh", {"w": "0.5u", "l": "100u"}, 46.0, -103.3, rotation=90)
place("rhigh", {"w": "0.5u", "l": "100u"}, 46.0, -105.3, rotation=90)
hwire("M4", -54.28, -12.2, -101.5, 0.3)
via_at(1, 4, -54.28, -101.5)
vwire("M1", -54.28, -103.05, -101.5, 0.3)
vwire("M1", 46.28, -105.05, -103.05, 0.3)
hwire("M1", -GROUND_X, -54.13, -105.05, 0.3)
via_at(1, 2, -GROUND_X, -105.05)

hwire("M3", -GROUND_X, 64.98, RAIL_Y, 0.6)

# tail bit enables: nand of en and the bit, then an inverter, one row a bit
LOGIC_X = -50.0
ENABLE_X = -57.0
LOGIC_ROWS = {0: -85.5, 1: -77.0, 2: -68.5}
MID_CAP, MID_CAP_X = 4.5, -56.0
for bit, y in LOGIC_ROWS.items():
    x0, x1 = LOGIC_X, LOGIC_X + 3.8
    signal = f"g{bit}"

    # nand: series nmos, parallel pmos
    na = mos("nmos", 1.0, 0.13, 1, x0, y + 1.2)
    nb = mos("nmos", 1.0, 0.13, 1, x0 + 1.6, y + 1.2)
    pa = mos("pmos", 1.0, 0.13, 1, x0, y + 3.6)
    pb = mos("pmos", 1.0, 0.13, 1, x0 + 1.6, y + 3.6)
    for lower, upper in ((na, pa), (nb, pb)):
        finger = lower.boxes("GatPoly")[0]
        rect("GatPoly", finger.left, y + 2.35, finger.right, y + 3.45)
    finger_a, finger_b = na.boxes("GatPoly")[0], nb.boxes("GatPoly")[0]
    pad_a = gate_pad(finger_a, y + 2.6, -1, reach=1.1)
    pad_b = gate_pad(finger_b, y + 3.2, 1)
    (na_left, na_right), (nb_left, nb_right) = sd_strips(na), sd_strips(nb)
    (pa_left, pa_right), (pb_left, pb_right) = sd_strips(pa), sd_strips(pb)
    rect("M1", na_right.left, y + 1.55, nb_left.right, y + 1.85)
    for strip in (pa_right, pb_left):
        rect("M1", strip.left, strip.top - 0.01, strip.right, y + 7.4)
    ptap = place("ptap1", {}, nb_right.center().x - 0.39, y)
    rect("M1", nb_right.left, y + 0.6, nb_right.right, nb_right.bottom + 0.01)
    strip_via(na_left, y + 1.7)
    strip_via(pa_left, y + 4.1)
    strip_via(pb_right, y + 4.1)
    vwire("M2", na_left.center().x, y + 1.7, y + 4.1, 0.3)
    hwire("M2", na_left.center().x, x1 - 0.28, y + 4.1, 0.3)

    # inverter driving the leg switches
    lower, upper, finger, drain, _, _ = inverter(x1, y, False, wn=1.5, wp=3.0, gap=3.6)
    pad = gate_pad(finger, y + 3.15, -1)
    vwire("M2", x1 - 0.28, y + 3.15, y + 4.1, 0.3)
    via_at(1, 2, pad.center().x, y + 3.15)
    source = sd_strips(upper)[0]
    rect("M1", source.left, source.top - 0.01, source.right, y + 7.4)
    output = sd_strips(upper)[1]
    strip_via(output, y + 5.1)
    hwire("M2", output.center().x, SIGNAL_X[signal], y + 5.1, 0.3)
    via_at(2, 4, SIGNAL_X[signal], y + 5.1)

    # series node cap left of the row, bottom plate on the node and top plate on ground
    # a bit falling while en is low leaves the node between two off devices, and the bit's gate
    # kicked it 0.14 V below ground, 1.40 V across the en device
    mid_x = (na_right.center().x + nb_left.center().x) / 2
    place("cmim", {"w": um(MID_CAP), "l": um(MID_CAP)}, MID_CAP_X, y + 1.6)
    via_at(1, 2, mid_x, y + 1.7)
    vwire("M2", mid_x, y + 1.0, y + 1.7, 0.3)
    hwire("M2", MID_CAP_X + 1.0, mid_x, y + 1.0, 0.3)
    via_at(2, 5, MID_CAP_X + 1.0, y + 1.0)
    rect("TM1", MID_CAP_X - 2.6, y + 1.1, MID_CAP_X + MID_CAP - 0.065, y + 1.6 + MID_CAP - 0.065)
    rect("M5", MID_CAP_X - 2.5, y + 0.25, MID_CAP_X - 1.3, y + 2.4)
    vias(5, 6, MID_CAP_X - 2.2, y + 1.5, MID_CAP_X - 1.6, y + 2.1)
    vias(3, 5, MID_CAP_X - 2.5, y + 0.25, MID_CAP_X - 1.3, y + 0.55)

    # nand output cap over the row, bottom plate on the ground rail
    place("cmim", {"w": "2.6u", "l": "2.6u"}, x0 + 0.5, y + 1.0)
    rect("TM1", x0 + 0.565, y + 1.065, x1 + 1.54, y + 4.92)
    vias(5, 6, x1 + 0.41, y + 3.79, x1 + 1.03, y + 4.41)
    via_at(2, 5, x1 + 0.72, y + 4.1)
    hwire("M2", x1 - 0.28, x1 + 0.72, y + 4.1, 0.3)
    hwire("M3", x0 - 0.1, x0 + 0.8, y + 0.4, 0.3)
    vias(3, 5, x0, y + 0.25, x0 + 0.8, y + 0.55)

    # supplies of the row
    rect("NWell", x0 - 0.4, y + 3.29, x1 + 2.7, y + 6.91)
    ntap = tap("ntap1", x1 + 1.4, y + 4.6)
    rect("M1", x1 + 1.7, y + 5.5, x1 + 2.1, y + 7.4)
    hwire("M1", x0 - 0.3, x1 + 2.1, y + 7.25, 0.3)
    via_at(1, 3, x0 - 0.1, y + 7.25)
    hwire("M3", VDIG_LEFT_X, x0 - 0.1, y + 7.25, 0.3)
    via_at(2, 3, VDIG_LEFT_X, y + 7.25)
    hwire("M1", x0 - 0.3, x1 + 1.0, y + 0.4, 0.3)
    via_at(1, 3, x0 - 0.1, y + 0.4)
    hwire("M3", -GROUND_X, x0 - 0.1, y + 0.4, 0.3)

    # inputs from the left edge
    # en reaches the row from its own line at ENABLE_X, because 24 um of en beside the bit input
    # coupled 3.6 fF and kicked the bit 70 mV above vdig at the en edge
    via_at(1, 3, pad_a.center().x, y + 2.6)
    hwire("M3", ENABLE_X, pad_a.center().x, y + 2.6, 0.3)
    via_at(2, 3, ENABLE_X, y + 2.6)
    via_at(1, 3, pad_b.center().x, y + 3.2)
    hwire("M3", -EDGE_X, pad_b.center().x, y + 3.2, 0.3)
    label("M3", f"tail{bit}", -EDGE_X, y + 3.05, -EDGE_X + 1.0, y + 3.35)
# en pin on a track of its own, 1.7 um clear of the bit input
hwire("M3", -EDGE_X, ENABLE_X, LOGIC_ROWS[2] + 1.5, 0.3)
via_at(2, 3, ENABLE_X, LOGIC_ROWS[2] + 1.5)
label("M3", "en", -EDGE_X, LOGIC_ROWS[2] + 1.35, -EDGE_X + 1.0, LOGIC_ROWS[2] + 1.65)

# enables across to the right-hand legs
CROSS_Y = {"en": -58.2, "g2": -59.4, "g1": -60.6, "g0": -61.8}
SHIELD_Y = [-58.8, -60.0, -61.2]
vwire("M2", ENABLE_X, LOGIC_ROWS[0] + 2.6, CROSS_Y["en"], 0.3)
via_at(2, 3, ENABLE_X, CROSS_Y["en"])
for signal, y in CROSS_Y.items():
    start = ENABLE_X if signal == "en" else SIGNAL_X[signal]
    hwire("M3", start, -SIGNAL_X[signal], y, 0.3)
    for x in (SIGNAL_X[signal], -SIGNAL_X[signal]):
        via_at(3, 4, x, y)
    vwire("M4", SIGNAL_X[signal], y, legs_bottom, 0.3)
    vwire("M4", -SIGNAL_X[signal], y, legs_bottom, 0.3)
for bit, y in LOGIC_ROWS.items():
    vwire("M4", SIGNAL_X[f"g{bit}"], y + 5.1, CROSS_Y[f"g{bit}"], 0.3)

# shields across and up both sides, grounded on every leg rail; on the left each one
# reaches down as far as the lower of its two neighbours
leg_rails = [LEG_TOP - row * LEG_PITCH - 3.25 for row in range(len(LEGS))]
shield_bottoms = [SHIELD_Y[0], LOGIC_ROWS[2] + 5.1, LOGIC_ROWS[1] + 5.1]
for x, y, left_bottom in zip(SHIELD_X, SHIELD_Y, shield_bottoms):
    hwire("M3", x, -x, y, 0.3)
    vwire("M4", x, left_bottom, LEG_TOP + 3.5, 0.3)
    vwire("M4", -x, y, LEG_TOP + 3.5, 0.3)
    for side in (x, -x):
        for rail_y in (y, *leg_rails):
            via_at(3, 4, side, rail_y)

# supply and ground lines along both edges
for x in (-GROUND_X, GROUND_X, VDIG_X, VDIG_LEFT_X):
    vwire("M2", x, BOTTOM_Y + 1.0, TOP_Y - 0.5, 0.4)
vwire("M2", VCC_X, BOTTOM_Y + 1.0, TOP_Y - 0.5, 0.4)
vias(2, 5, VCC_X - 0.2, -99.75, VCC_X + 0.2, -99.25)
vias(2, 5, VCC_X - 0.2, -69.5, VCC_X + 0.2, -69.0)
label("M2", "gnd", -GROUND_X - 0.2, BOTTOM_Y + 1.0, -GROUND_X + 0.2, BOTTOM_Y + 2.0)
label("M2", "vcc", VCC_X - 0.2, BOTTOM_Y + 1.0, VCC_X + 0.2, BOTTOM_Y + 2.0)
label("M2", "vdig", VDIG_X - 0.2, BOTTOM_Y + 1.0, VDIG_X + 0.2, BOTTOM_Y + 2.0)
label("M4", "vbias", VBIAS_X - 0.15, -62.0, VBIAS_X + 0.15, -61.5)

# every metal3 ground rail lands on both ground lines
rails = list(leg_rails)
rails += [CONTROL_Y + bit * CONTROL_PITCH + 0.4 for bit in range(4)]
rails += [RAIL_Y]
for y in rails:
    via_at(2, 3, -GROUND_X, y)
    via_at(2, 3, GROUND_X, y)
for y in LOGIC_ROWS.values():
    via_at(2, 3, -GROUND_X, y + 0.4)

# stage collectors on vcc, ce bottom plates on ground
for half in (LEFT, RIGHT):
    half.rect("M3", VCC_X, STAGE_Y - 3.6, emitter_x1 - 0.3, STAGE_Y - 1.1)
    half.vias(3, 5, ce_x - 0.5, c1_y + 1.0, ce_x + 0.5, c1_y + CE_SIZE - 2.0)
    half.hwire("M3", -GROUND_X, ce_x + 0.5, c1_y + CE_SIZE / 2, 0.6)
    half.via_at(2, 3, -GROUND_X, c1_y + CE_SIZE / 2)
vias(2, 5, VCC_X - 0.2, STAGE_Y - 3.6, VCC_X + 0.2, STAGE_Y - 1.1)

# unit series paths, a on the left and b on the right, from the strips of the last row
# boxes are measured from the bottom of each unit row, and a run is the metal between two cut levels
# given as the length and width of a strip of the same resistance, the length being the mean path
device_y1, device_y2 = drains[0].bottom - y0, drains[0].top - y0
cut_middles = [device_y1 + 0.145 + 0.48 * index for index in range(DRAIN_CUTS)]
# an outer source strip carries half the current of an inner one
shares = [1.0 if 0 < index < len(sources) - 1 else 0.5 for index in range(len(sources))]
shares = [share / sum(shares) for share in shares]
stack_box = [STACK_X1, STACK_Y1, STACK_X2, STACK_Y2]
plate_run = ["M5", (STACK_X1 + STACK_X2) / 2 - (UNIT_X1 + UNIT_SIZE), STACK_Y2 - STACK_Y1]
unit_paths = {
    "rows": [UNITS_Y + row * UNIT_PITCH for row in range(len(UNIT_BITS))],
    "bp": {
        "seed": ["M5", (STACK_X1 + STACK_X2) / 2, (STACK_Y1 + STACK_Y2) / 2],
        "cuts": {
            "TV2": [SPINE_X1, 0.0, STRAP_X2, UNIT_PITCH],
            "V4": stack_box, "V3": stack_box, "V2": stack_box,
            "V1": [drains[0].left - 0.2, device_y1, drains[-1].right + 0.2, device_y2],
        },
        "runs": [
            plate_run,
            ["M2", sum(strip.center().x - STACK_X2 for strip in drains) / len(drains), DRAIN_BUS_Y2 - DRAIN_BUS_Y1],
            ["M2", DRAIN_BUS_Y1 - sum(cut_middles) / len(cut_middles), 0.29 * len(drains)],
        ],
    },
    "bn": {
        "seed": ["M5", -(STACK_X1 + STACK_X2) / 2, (STACK_Y1 + STACK_Y2) / 2],
        "cuts": {
            "TV2": [-STRAP_X2, 0.0, -SPINE_X1, UNIT_PITCH],
            "V4": mirror_box(stack_box), "V3": mirror_box(stack_box), "V2": mirror_box(stack_box),
            "V1": mirror_box(stack_box),
        },
        "runs": [
            plate_run,
            ["M1", sum(share * (-STACK_X2 - strip.center().x) for share, strip in zip(shares, sources)),
             SOURCE_BAR_Y2 - SOURCE_BAR_Y1],
            # current enters a source strip all along it, which counts as a third of its length
            ["M1", (device_y2 - device_y1) / 3 + device_y1 - SOURCE_BAR_Y2,
             sources[0].width() / sum(share * share for share in shares)],
        ],
    },
}

# tank wiring for the series resistance of the extracted netlist, left half; every
# section is a list of boxes along its run, and the seeds name the nets
coupling_y = units_top + 21.6
bank_y = (UNITS_Y + units_top) / 2
emitter_mid = (emitter_x1 + emitter_x2) / 2
wiring = {
    "spine": {
        "pin": [[COUPLING_OUTER, coupling_y, COUPLING_INNER, TOP_Y]],
        "coupling": [[COUPLING_OUTER, units_top, COUPLING_INNER, coupling_y], [BANK_OUTER, bank_y, SPINE_X2, units_top]],
        "bank": [[BANK_OUTER, UNITS_Y, SPINE_X2, bank_y], [DRIVER_OUTER, STACK_TOP, SPINE_X2, UNITS_Y]],
    },
    "base_seed": ["TM2", (SPINE_X1 + SPINE_X2) / 2, TOP_Y - 2.0],
    "emitter_seed": ["M5", emitter_mid, EMITTER_BOTTOM - 0.3],
    "base": [base_x1, STAGE_Y + 1.02, base_x2, STACK_TOP],
    "emitter": [emitter_x1, EMITTER_BOTTOM, emitter_x2, STAGE_Y + 0.785],
    "emitter_sheet": [emitter_x1, c1_y + C1_SIZE, emitter_x2, EMITTER_BOTTOM],
    "ce_feed": [strap_x1, c1_y - 0.2, c1_x - 1.6, c1_y + C1_SIZE + 0.2],
    "ce_strip": [ce_x + CE_SIZE - 1.0, c1_y - 0.2, strap_x1, c1_y + C1_SIZE + 0.2],
    "units": unit_paths,
    "varactor": [{"w": "9.74u", "l": "0.3u", "Nx": NX_VARACTOR}, {"w": "9.74u", "l": "0.3u", "Nx": NX_VARACTOR_LOWER}],
}

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
with open(WIRING, "w") as handle:
    json.dump(wiring, handle, indent=1)

# abstract for the integrator
ports = {"vcc": "inout power", "vdig": "inout power", "gnd": "inout ground"}
ports.update({name: "inout analog" for name in ("bp", "bn", "ct")})
ports["vtune"] = "input analog"
ports.update({name: "input signal" for name in ("band0", "band1", "band2", "band3", "tail0", "tail1", "tail2", "en")})
ports["vbias"] = "output analog"
write_lef(layout, top, ABSTRACT, ports)
