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

# typical sheet resistance in ohm a square and resistance a cut, from the extraction
# section of the kit's Magic technology file
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
CUT = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}
CUT_LAYERS = {"V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0)}

UNIT_CAP = "l=2.65u w=2.65u"
C1_CAP = "l=16u w=16u"
CE_CAP = "l=17u w=17u"
COUPLING_CAP = "l=30u w=30u"


class ExtractionError(RuntimeError):
    pass


def varactor_nodes(bank_text):
    """Nodes of the svaricap instance in the bank schematic."""
    for line in bank_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "sg13_hv_svaricap" in words:
            return words[1:words.index("sg13_hv_svaricap")]
    raise ExtractionError("the bank schematic holds no sg13_hv_svaricap")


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
    if removed != 1:
        raise ExtractionError(f"expected one SVaricap in the layout, found {removed}")
    layout.write(str(work / "elvnr_core.gds"))

    varactor = None
    for block in BLOCKS:
        text = (ROOT / "circuits" / f"{block}.sp").read_text()
        if block == "elvnr_bank":
            varactor = varactor_nodes(text)
            text = "\n".join(line for line in text.splitlines() if "sg13_hv_svaricap" not in line) + "\n"
        (work / f"{block}.sp").write_text(text)

    relative = work.relative_to(ROOT)
    schematics = ", ".join(f'"{relative / (block + ".sp")}"' for block in BLOCKS)
    (work / "core.toml").write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["elvnr_core"]\n\n'
        f'[[cell]]\nname = "elvnr_core"\nlayout = "{relative / "elvnr_core.gds"}"\n'
        f"schematic = [{schematics}]\n"
    )
    return varactor


def magic_netlist(work):
    out = work / "out"
    shutil.rmtree(out, ignore_errors=True)
    done = subprocess.run(
        ["signoff", "extract", str((work / "core.toml").relative_to(ROOT)), "elvnr_core", "--to", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    path = out / "elvnr_core.spice"
    if done.returncode != 0 or not path.exists():
        raise ExtractionError(f"extraction of the core failed: {(done.stdout + done.stderr).strip()}")
    return path.read_text()


def cut_counts(layout, box):
    import klayout.db as db

    region = db.Region(db.Box(*(round(value / layout.dbu) for value in box)))
    counts = {}
    for name, (number, datatype) in CUT_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            counts[name] = 0
            continue
        cuts = db.Region(layout.top_cell().begin_shapes_rec(index))
        counts[name] = (cuts & region).count()
    return counts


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
    """Series resistances of one side, in ohm; both sides are checked to agree."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(GDS))
    sides = []
    for flip in (False, True):
        place = mirror if flip else (lambda box: box)
        spine = wiring["spine"]
        width = spine["x2"] - spine["x1"]
        values = {
            "pin": strip("TM2", spine["pin"] - spine["coupling"], width),
            "coupling": strip("TM2", spine["coupling"] - spine["bank"], width),
            "bank": strip("TM2", spine["bank"] - spine["stage"], width),
        }
        counts = cut_counts(layout, place(wiring["base"]))
        values["base"] = stack_resistance(counts, ["TV2", "TV1", "V4", "V3", "V2", "V1"])
        counts = cut_counts(layout, place(wiring["emitter"]))
        sheet = wiring["emitter_sheet"]
        values["emitter"] = stack_resistance(counts, ["V4", "V3", "V2"]) + strip(
            "M5", sheet[3] - sheet[1], sheet[2] - sheet[0])
        counts = cut_counts(layout, place(wiring["ce_feed"]))
        feed = wiring["ce_strip"]
        values["ce"] = stack_resistance(counts, ["TV1"]) + strip("TM1", feed[2] - feed[0], feed[3] - feed[1])
        units = []
        for box in wiring["unit_stacks"]:
            counts = cut_counts(layout, place(box))
            units.append(stack_resistance(counts, ["TV1", "V4", "V3", "V2", "V1"]) + strip("M2", wiring["unit_link"], 0.3))
        if max(units) - min(units) > 1e-9:
            raise ExtractionError(f"bank unit stacks differ: {units}")
        values["unit"] = units[0]
        sides.append(values)
    for key in sides[0]:
        if abs(sides[0][key] - sides[1][key]) > 1e-9:
            raise ExtractionError(f"the two sides differ in {key}: {sides[0][key]} and {sides[1][key]}")
    return sides[0]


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
        units += split(body, lambda words: device(words, "cap_cmim", UNIT_CAP) and words[2] == base, 2, f"{base}_bank")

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

    # each unit cap reaches its switch through the via stack beside it
    for index, line in enumerate(body):
        words = line.split()
        if words and device(words, "cap_cmim", UNIT_CAP):
            plate = f"{words[1]}_plate"
            added.append(f"Rwire_{words[0].lower()} {plate} {words[1]} {values['unit']:.4g}")
            words[1] = plate
            body[index] = " ".join(words)

    nodes, parameters = varactor
    parameters = [f"{key}={value}" for key, value in parameters.items()]
    added.append(f"Xbank {' '.join('xbank_' + node if node != 'gnd' else node for node in nodes)} elvnr_core_varactor")
    wrapper = [
        "",
        "* the varactor sits one level down so that its model fix reaches xbank.xvar as in the schematic",
        ".subckt elvnr_core_varactor gate_p well gate_n sub",
        f"xvar gate_p well gate_n sub sg13_hv_svaricap {' '.join(parameters)}",
        ".ends elvnr_core_varactor",
    ]
    return "\n".join(body + ["", "* series resistance of the tank wiring"] + added + tail + wrapper) + "\n"


def main():
    wiring = json.loads(WIRING.read_text())
    # the terminals are the schematic's, the size is what the layout drew
    varactor = (prepare(WORK), wiring["varactor"])
    text = magic_netlist(WORK)
    values = wire_resistances(wiring)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(rewrite(text, varactor, values))
    for key, value in values.items():
        print(f"{key}_ohm = {value:.4g}")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except ExtractionError as error:
        sys.exit(f"extract_core: {error}")
