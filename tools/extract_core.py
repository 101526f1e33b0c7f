"""Extracted netlist of the drawn core, with the varactor and the tank wiring resistance."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "elvnr_core.gds"
WIRING = ROOT / "build" / "layout" / "elvnr_core.wiring.json"
WORK = ROOT / "build" / "extract_core"
OUTPUT = ROOT / "build" / "extracted_own" / "elvnr_core.spice"
BLOCKS = ["elvnr_core", "elvnr_stage", "elvnr_bank", "elvnr_tail"]
TANK_NETS = ["bp", "bn", "emp", "emn", "vbias"]

# typical sheet resistance in ohm a square and resistance a cut, from the extraction
# section of the kit's Magic technology file
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
CUT = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}
CUT_LAYERS = {"V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0)}
METAL_LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0)}
MIM_LAYER = (36, 0)
VMIM_LAYER = (129, 0)
# each cut joins the metal below to the metal above
JOINS = [("V1", "M1", "M2"), ("V2", "M2", "M3"), ("V3", "M3", "M4"), ("V4", "M4", "M5"), ("TV1", "M5", "TM1"), ("TV2", "TM1", "TM2")]
# share by which metal beside a section box may lower its figure before it is called an upper bound
LEFT_OUT = 0.05

UNIT_CAP = "l=3.1u w=3.1u"
C1_CAP = "l=14.3u w=14.3u"
CE_CAP = "l=15.2u w=15.2u"
COUPLING_CAP = "l=40u w=40u"

# couplings under this value between two nets that carry no rf are moved to ground at both ends,
# which keeps each net's total capacitance and takes most of Magic's capacitors out of the matrix
SMALL_COUPLING = 0.3e-15
QUIET_EXCEPTIONS = ("gnd", "vcc", "vdig")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class ExtractionError(RuntimeError):
    pass


def varactor_nodes(bank_text):
    """Name and nodes of every svaricap instance in the bank schematic, which must share their nodes."""
    found = []
    for line in bank_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "sg13_hv_svaricap" in words:
            found.append((words[0].lower(), words[1:words.index("sg13_hv_svaricap")]))
    if not found:
        raise ExtractionError("the bank schematic holds no sg13_hv_svaricap")
    if any(nodes != found[0][1] for _, nodes in found):
        raise ExtractionError("the bank's varactors do not share their nodes")
    return found


def prepare(work):
    """Copies without the varactor, which Magic cannot extract, and their configuration."""
    # klayout is imported where it is used, so that the netlist rewrite is testable without it
    import klayout.db as db

    work.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    removed = 0
    for instance in list(top.each_inst()):
        if instance.cell.name.startswith("SVaricap"):
            instance.delete()
            removed += 1
    layout.write(str(work / "elvnr_core.gds"))

    varactor = None
    for block in BLOCKS:
        text = (ROOT / "circuits" / f"{block}.sp").read_text()
        if block == "elvnr_bank":
            varactor = varactor_nodes(text)
            text = "\n".join(line for line in text.splitlines() if "sg13_hv_svaricap" not in line) + "\n"
        (work / f"{block}.sp").write_text(text)
    if removed != len(varactor):
        raise ExtractionError(f"expected {len(varactor)} SVaricap in the layout, found {removed}")

    cell_configuration(work, "elvnr_core", BLOCKS)
    return varactor


def cell_configuration(work, cell, blocks):
    """Sign-off configuration of the copied cell and schematics in work, for its extraction."""
    relative = work.relative_to(ROOT)
    schematics = ", ".join(f'"{relative / (block + ".sp")}"' for block in blocks)
    (work / f"{cell}.toml").write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\n'
        f'cells = ["{cell}"]\n\n'
        f'[[cell]]\nname = "{cell}"\nlayout = "{relative / (cell + ".gds")}"\n'
        f"schematic = [{schematics}]\n"
    )


def magic_netlist(work, cell="elvnr_core", what="the core"):
    out = work / "out"
    shutil.rmtree(out, ignore_errors=True)
    done = subprocess.run(
        ["signoff", "extract", str((work / f"{cell}.toml").relative_to(ROOT)), cell, "--to", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    path = out / f"{cell}.spice"
    if done.returncode != 0 or not path.exists():
        raise ExtractionError(f"extraction of {what} failed: {(done.stdout + done.stderr).strip()}")
    return path.read_text()


def region(layout, number, datatype):
    import klayout.db as db

    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def to_region(box, dbu):
    import klayout.db as db

    return db.Region(db.Box(*(round(value / dbu) for value in box)))


def boxes(shapes, dbu):
    """Rectangles of a manhattan region in um."""
    out = []
    for polygon in shapes.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return out


class Geometry:
    """Merged metal and cut layers of the drawn core."""

    def __init__(self, layout):
        self.dbu = layout.dbu
        self.metals = {name: region(layout, *number) for name, number in METAL_LAYERS.items()}
        mim = region(layout, *MIM_LAYER)
        self.cuts = {name: region(layout, *number) for name, number in CUT_LAYERS.items()}
        # a mim plate is reached from metal5 below and through vmim from topmetal1 above
        self.plates = {"M5": mim, "TM1": region(layout, *VMIM_LAYER)}

    def net(self, seed):
        """Metal of the net through the seed point, traced through every cut."""
        import klayout.db as db

        name, x, y = seed
        point = to_region([x - 0.01, y - 0.01, x + 0.01, y + 0.01], self.dbu)
        net = {metal: db.Region() for metal in self.metals}
        net[name] = self.metals[name].interacting(point)
        if net[name].is_empty():
            raise ExtractionError(f"no {name} at the net seed {x}, {y}")
        while True:
            grown = False
            for cut, below, above in JOINS:
                joined = self.cuts[cut].interacting(net[below]) + self.cuts[cut].interacting(net[above])
                for metal in (below, above):
                    reached = self.metals[metal].interacting(joined)
                    if reached.count() > net[metal].count():
                        net[metal] = reached
                        grown = True
            if not grown:
                return net

    def joined_span(self, net, metal, axis):
        """The net's metal on one layer, limited to the run between its outermost cuts to other layers."""
        import klayout.db as db

        if metal == "TM2":
            return net[metal]
        kept = db.Region()
        for polygon in net[metal].each():
            piece = db.Region(polygon)
            cuts = db.Region()
            for cut, below, above in JOINS:
                if metal == below:
                    cuts += self.cuts[cut].interacting(piece).interacting(net[above])
                elif metal == above:
                    cuts += self.cuts[cut].interacting(piece).interacting(net[below])
            # a capacitor plate takes current too, so it ends the run as a cut does
            if metal in self.plates:
                cuts += self.plates[metal] & piece
            if cuts.is_empty():
                continue
            extent = cuts.bbox()
            box = polygon.bbox()
            if axis == "y":
                span = db.Box(box.left, extent.bottom, box.right, extent.top)
            else:
                span = db.Box(extent.left, box.bottom, extent.right, box.top)
            kept += piece & db.Region(span)
        return kept

    def section(self, net, pieces, axis):
        """Series resistance along a run of boxes, every joined layer of the net in parallel.

        The figure is an upper bound when the net's metal beside the boxes would lower it
        by more than LEFT_OUT.
        """
        total = wide = 0.0
        for piece in pieces:
            if axis == "y":
                band = [-1e4, piece[1], 1e4, piece[3]]
            else:
                band = [piece[0], -1e4, piece[2], 1e4]
            inside, beside = {}, {}
            for metal in self.metals:
                shapes = self.joined_span(net, metal, axis)
                inside[metal] = boxes(shapes & to_region(piece, self.dbu), self.dbu)
                beside[metal] = boxes(shapes & to_region(band, self.dbu), self.dbu)
            total += slice_resistance(inside, piece, axis)
            wide += slice_resistance(beside, band, axis)
        return total, wide < (1.0 - LEFT_OUT) * total


def slice_resistance(layers, box, axis):
    """Resistance of rectangles per layer along one box, slice by slice, layers in parallel."""
    along = (1, 3) if axis == "y" else (0, 2)
    across = (0, 2) if axis == "y" else (1, 3)
    start, stop = box[along[0]], box[along[1]]
    if stop <= start:
        raise ExtractionError(f"empty section box {box}")
    marks = {start, stop}
    for rectangles in layers.values():
        for rectangle in rectangles:
            for edge in (rectangle[along[0]], rectangle[along[1]]):
                if start < edge < stop:
                    marks.add(edge)
    marks = sorted(marks)

    total = 0.0
    for low, high in zip(marks, marks[1:]):
        if high - low < 1e-6:
            continue
        middle = (low + high) / 2
        conductance = 0.0
        for metal, rectangles in layers.items():
            for rectangle in rectangles:
                if rectangle[along[0]] <= middle <= rectangle[along[1]]:
                    width = min(rectangle[across[1]], box[across[1]]) - max(rectangle[across[0]], box[across[0]])
                    conductance += max(0.0, width) / SHEET[metal]
        if conductance <= 0.0:
            raise ExtractionError(f"no metal across {box} at {middle:.3f} um")
        total += (high - low) / conductance
    return total


def cut_counts(geometry, box):
    counts = {}
    for name, cuts in geometry.cuts.items():
        counts[name] = (cuts & to_region(box, geometry.dbu)).count()
    return counts


def net_cuts(geometry, net, level, box):
    """Cuts of one level inside a box that join the net's metal below and above."""
    below, above = next((low, high) for cut, low, high in JOINS if cut == level)
    inside = geometry.cuts[level] & to_region(box, geometry.dbu)
    return inside.interacting(net[below]).interacting(net[above]).count()


def unit_resistance(geometry, base, side, y0):
    """Series resistance of one unit from the base spine to its switch, on one side.

    The cuts of each level are counted on the unit's own net (on the base net for TopVia2),
    and the runs of metal between the levels add as strips.
    """
    name, x, y = side["seed"]
    node = geometry.net([name, x, y0 + y])
    counts = {}
    for level, box in side["cuts"].items():
        net = base if level == "TV2" else node
        counts[level] = net_cuts(geometry, net, level, [box[0], y0 + box[1], box[2], y0 + box[3]])
    return path_resistance(counts, side["runs"])


def path_resistance(counts, runs):
    """Cut levels in series, each with its cuts in parallel, and runs of metal as strips."""
    return stack_resistance(counts, list(counts)) + sum(strip(metal, length, width) for metal, length, width in runs)


def stack_resistance(counts, levels):
    total = 0.0
    for level in levels:
        if counts[level] == 0:
            raise ExtractionError(f"no {level} cut where the wiring needs one")
        total += CUT[level] / counts[level]
    return total


def strip(metal, length, width):
    return SHEET[metal] * length / width


def mirror(box):
    return [-box[2], box[1], -box[0], box[3]]


def wire_resistances(wiring):
    """Series resistances of one side in ohm, and the names of those that are upper bounds."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(GDS))
    geometry = Geometry(layout)
    sides = []
    for flip in (False, True):
        place = mirror if flip else (lambda box: box)

        def seed(name, x, y):
            return [name, -x if flip else x, y]

        values, bounds = {}, set()
        base = geometry.net(seed(*wiring["base_seed"]))
        for key in ("pin", "coupling", "bank"):
            values[key], bound = geometry.section(base, [place(box) for box in wiring["spine"][key]], "y")
            if bound:
                bounds.add(key)
        counts = cut_counts(geometry, place(wiring["base"]))
        values["base"] = stack_resistance(counts, ["TV2", "TV1", "V4", "V3", "V2", "V1"])

        emitter = geometry.net(seed(*wiring["emitter_seed"]))
        counts = cut_counts(geometry, place(wiring["emitter"]))
        sheet, bound = geometry.section(emitter, [place(wiring["emitter_sheet"])], "y")
        values["emitter"] = stack_resistance(counts, ["V4", "V3", "V2"]) + sheet
        if bound:
            bounds.add("emitter")
        counts = cut_counts(geometry, place(wiring["ce_feed"]))
        feed, bound = geometry.section(emitter, [place(wiring["ce_strip"])], "x")
        values["ce"] = stack_resistance(counts, ["TV1"]) + feed
        if bound:
            bounds.add("ce")

        sides.append((values, bounds, base))
    (left, left_bounds, _), (right, right_bounds, _) = sides
    for key in left:
        if abs(left[key] - right[key]) > 1e-9:
            raise ExtractionError(f"the two sides differ in {key}: {left[key]} and {right[key]}")

    # the unit paths differ between a on the left and b on the right, but not between rows
    values = dict(left)
    for (_, _, base), name in zip(sides, ("bp", "bn")):
        units = [unit_resistance(geometry, base, wiring["units"][name], y0) for y0 in wiring["units"]["rows"]]
        if max(units) - min(units) > 1e-9:
            raise ExtractionError(f"bank unit paths on {name} differ: {units}")
        values[f"unit_{name}"] = units[0]
    return values, left_bounds | right_bounds


def split(lines, wanted, node, new_node, count=None):
    """Move pin number node of every device line that wanted() accepts onto new_node."""
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not wanted(words):
            continue
        words[node] = new_node
        lines[index] = " ".join(words)
        moved += 1
    if count is not None and moved != count:
        raise ExtractionError(f"expected {count} pins onto {new_node}, moved {moved}")
    return moved


def device(words, model, size=None):
    return words[0][0].lower() == "x" and model in words and (size is None or size in " ".join(words))


def rewrite(text, varactor, values):
    lines = text.splitlines()
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends elvnr_core"))
    body, tail = lines[:end], lines[end:]
    added = []
    units = 0
    for base, emitter, core in (("bp", "emp", "xstage_xq1"), ("bn", "emn", "xstage_xq2")):
        split(body, lambda words: words[0].lower() == core and words[2] == base, 2, f"{base}_base", 1)
        split(body, lambda words: device(words, "cap_cmim", C1_CAP) and words[1] == base, 1, f"{base}_stage", 1)
        split(body, lambda words: device(words, "cap_cmim", COUPLING_CAP) and words[2] == base, 2, f"{base}_coupling", 1)
        units += split(body, lambda words: device(words, "cap_cmim", UNIT_CAP) and words[1] == base, 1, f"{base}_bank")

        # the wiring capacitance of the base net is lumped at the bank
        for index, line in enumerate(body):
            words = line.split()
            if words and words[0][0].upper() == "C":
                words[1:3] = [f"{base}_bank" if word == base else word for word in words[1:3]]
                body[index] = " ".join(words)
        for line in body:
            words = line.split()
            if words and words[0][0].lower() == "x" and base in words[1:-1]:
                raise ExtractionError(f"{words[0]} is still on {base}")
        split(body, lambda words: words[0].lower() == core and words[3] == emitter, 3, f"{emitter}_emitter", 1)
        split(body, lambda words: device(words, "cap_cmim", CE_CAP) and words[1] == emitter, 1, f"{emitter}_ce", 1)
        added += [
            f"Rwire_{base}_pin {base} {base}_coupling {values['pin']:.4g}",
            f"Rwire_{base}_coupling {base}_coupling {base}_bank {values['coupling']:.4g}",
            f"Rwire_{base}_bank {base}_bank {base}_stage {values['bank']:.4g}",
            f"Rwire_{base}_base {base}_stage {base}_base {values['base']:.4g}",
            f"Rwire_{emitter}_emitter {emitter}_emitter {emitter} {values['emitter']:.4g}",
            f"Rwire_{emitter}_ce {emitter} {emitter}_ce {values['ce']:.4g}",
        ]
    if units != 30:
        raise ExtractionError(f"expected 30 bank unit caps, found {units}")

    # each unit cap has its top plate on the base and reaches its switch from the bottom plate
    for index, line in enumerate(body):
        words = line.split()
        if words and device(words, "cap_cmim", UNIT_CAP):
            base = words[1].split("_")[0]
            plate = f"{words[2]}_plate"
            added.append(f"Rwire_{words[0].lower()} {plate} {words[2]} {values['unit_' + base]:.4g}")
            words[2] = plate
            body[index] = " ".join(words)

    nodes, devices = varactor
    added.append(f"Xbank {' '.join('xbank_' + node if node != 'gnd' else node for node in nodes)} elvnr_core_varactor")
    wrapper = [
        "",
        "* the varactors sit one level down so that their model fix reaches xbank.xvar as in the schematic",
        ".subckt elvnr_core_varactor gate_p well gate_n sub",
    ]
    for name, parameters in devices:
        sizes = " ".join(f"{key}={value}" for key, value in parameters.items())
        wrapper.append(f"{name} gate_p well gate_n sub sg13_hv_svaricap {sizes}")
    wrapper.append(".ends elvnr_core_varactor")
    return "\n".join(body + ["", "* series resistance of the tank wiring"] + added + tail + wrapper) + "\n"


def si_value(text):
    """A spice number with an optional scale suffix, as Magic writes them."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text[-1].lower() in scales:
            return float(text[:-1]) * scales[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise ExtractionError(f"garbled value {text!r}") from None


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def merge_fingers(lines):
    """One device with m= for each set of parallel MOS fingers of equal width and length.

    Magic writes each finger as its own device, and every finger costs a model evaluation.
    The fingers of a set differ only in their share of the diffusion, and the junction is
    linear in area and perimeter, so each copy takes the mean area and perimeter of its net.
    The kit's subcircuit passes m to the model as mult; nf would change the junction model.
    """
    groups = {}
    order = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].lower() != "x" or len(words) < 6 or words[5] not in MOS_MODELS:
            continue
        drain, gate, source, bulk = words[1:5]
        values = parameters(words[6:])
        if "ng" in values or "m" in values:
            raise ExtractionError(f"fingers or multiplier already set on {words[0]}")
        if drain == source:
            raise ExtractionError(f"{words[0]} has its drain on its source")
        fixed = tuple(sorted((key, value) for key, value in values.items() if key not in ("as", "ad", "ps", "pd")))
        key = (words[5], gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(index)

    merged = list(lines)
    dropped = set()
    for key in order:
        members = groups[key]
        if len(members) == 1:
            continue
        first = lines[members[0]].split()
        drain, source = first[1], first[3]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for index in members:
            words = lines[index].split()
            values = parameters(words[6:])
            area[words[1]] += si_value(values.get("ad", "0"))
            area[words[3]] += si_value(values.get("as", "0"))
            perimeter[words[1]] += si_value(values.get("pd", "0"))
            perimeter[words[3]] += si_value(values.get("ps", "0"))
        count = len(members)
        rest = [word for word in first[6:] if word.split("=", 1)[0] not in ("as", "ad", "ps", "pd")]
        sizes = [
            f"ad={area[drain] / count:.6g}", f"pd={perimeter[drain] / count:.6g}",
            f"as={area[source] / count:.6g}", f"ps={perimeter[source] / count:.6g}",
        ]
        merged[members[0]] = " ".join(first[:6] + sizes + rest + [f"m={count}"])
        dropped.update(members[1:])
    return [line for index, line in enumerate(merged) if index not in dropped]


def rf_nets(lines, tank=TANK_NETS):
    """Tank nets with their pieces, and every net that reaches them through capacitors and wire resistors."""
    links = []
    nets = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head[0] in "cr":
            nets.update(words[1:3])
        if head.startswith("rwire"):
            links.append(words[1:3])
        elif head[0] == "x" and ("cap_cmim" in words or "elvnr_core_varactor" in words):
            links.append([word for word in words[1:] if "=" not in word][:-1])
    found = {net for net in nets if any(net == name or net.startswith(name + "_") for name in tank)}
    while True:
        grown = {net for link in links if found.intersection(link) for net in link} - set(QUIET_EXCEPTIONS)
        if grown <= found:
            return found
        found |= grown


def merge_small_couplings(lines, limit=SMALL_COUPLING, tank=TANK_NETS):
    """Couplings under limit between nets off the rf path moved to ground, one capacitor a net."""
    keep = rf_nets(lines, tank)
    moved = {}
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "C":
            out.append(line)
            continue
        if len(words) < 4:
            raise ExtractionError(f"capacitor line without a value: {line}")
        value = si_value(words[3])
        first, second = words[1:3]
        if "gnd" in (first, second) or first in keep or second in keep or value >= limit:
            out.append(line)
            continue
        for net in (first, second):
            moved[net] = moved.get(net, 0.0) + value
    end = next(index for index, line in enumerate(out) if line.startswith(".ends"))
    added = [f"Cmoved_{net} {net} gnd {value:.6g}" for net, value in sorted(moved.items())]
    return out[:end] + added + out[end:], len(moved)


def net_capacitance(text, nets):
    """Wiring capacitance on each net in F, in total and to gnd, from the capacitors of a netlist."""
    total = {net: 0.0 for net in nets}
    ground = {net: 0.0 for net in nets}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise ExtractionError(f"capacitor line without a value: {line}")
        try:
            value = float(words[3])
        except ValueError:
            raise ExtractionError(f"capacitor line with a garbled value: {line}") from None
        for node, other in ((words[1], words[2]), (words[2], words[1])):
            if node in total:
                total[node] += value
                if other == "gnd":
                    ground[node] += value
    missing = [net for net in nets if total[net] == 0.0]
    if missing:
        raise ExtractionError(f"no wiring capacitance on {', '.join(missing)}")
    return total, ground


def main():
    wiring = json.loads(WIRING.read_text())
    # the terminals are the schematic's, the size is what the layout drew
    found = prepare(WORK)
    if len(found) != len(wiring["varactor"]):
        raise ExtractionError(f"the layout script lists {len(wiring['varactor'])} varactors, the schematic {len(found)}")
    varactor = (found[0][1], [(name, size) for (name, _), size in zip(found, wiring["varactor"])])
    text = magic_netlist(WORK)
    values, bounds = wire_resistances(wiring)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    lines = rewrite(text, varactor, values).splitlines()
    lines = merge_fingers(lines)
    lines, moved = merge_small_couplings(lines)
    OUTPUT.write_text("\n".join(lines) + "\n")
    for key, value in values.items():
        note = "  upper bound, the net's metal beside the section would lower it" if key in bounds else ""
        print(f"{key}_ohm = {value:.4g}{note}")
    total, ground = net_capacitance(text, TANK_NETS)
    for net in TANK_NETS:
        print(f"{net}_fF = {total[net] * 1e15:.1f}, to gnd {ground[net] * 1e15:.1f}")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except ExtractionError as error:
        sys.exit(f"extract_core: {error}")
