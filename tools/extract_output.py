"""Extracted netlist of the drawn output cell, with the series resistance of its base feeds and output line."""

import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from extract_core import (  # noqa: E402
    ExtractionError,
    cell_configuration,
    device,
    magic_netlist,
    merge_fingers,
    merge_small_couplings,
    net_capacitance,
    path_resistance,
    split,
)

GDS = ROOT / "build" / "layout" / "elvnr_output.gds"
WIRING = ROOT / "build" / "layout" / "elvnr_output.wiring.json"
WORK = ROOT / "build" / "extract_output"
OUTPUT = ROOT / "build" / "extracted_own" / "elvnr_output.spice"
BLOCKS = ["elvnr_output", "elvnr_buffer", "elvnr_detector"]

COUPLING_CAP = "l=26u w=26u"
OUTPUT_CAP = "l=32u w=32u"
DUMMY_CAP = "l=18.7u w=18.7u"
FOLLOWERS = {"p": "nx=10", "n": "nx=8"}

# nets whose small couplings stay where Magic put them: the tank pins and the follower paths
RF_NETS = ["bp", "bn", "outi", "out", "xbuffer_ap", "xbuffer_an", "xbuffer_bqp", "xbuffer_bqn", "xbuffer_outn"]
REPORTED = ["bp", "bn", "outi", "out"]


def run_resistance(run):
    """Series resistance of one run: its metal strips and each cut level's array in series."""
    return path_resistance(run.get("cuts", {}), run["runs"])


def wire_resistances(wiring):
    values = {}
    for net in ("bp", "bn", "outi", "outn", "out"):
        if net not in wiring:
            raise ExtractionError(f"the wiring file has no run {net}")
        values[net] = run_resistance(wiring[net])
    for side in ("p", "n"):
        feed = wiring.get("a" + side)
        if feed is None or "to_base" not in feed:
            raise ExtractionError(f"the wiring file has no base feed a{side}")
        values["a" + side] = run_resistance(feed)
        values["base_" + side] = run_resistance({"runs": feed["to_base"]})
    return values


def prepare(work):
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(GDS, work / "elvnr_output.gds")
    for block in BLOCKS:
        shutil.copyfile(ROOT / "circuits" / f"{block}.sp", work / f"{block}.sp")
    cell_configuration(work, "elvnr_output", BLOCKS)


def move(lines, wanted, node, new_node):
    """Move the one device that wanted() accepts from node onto new_node, on whichever terminal holds it."""
    found = [index for index, line in enumerate(lines) if line.split() and wanted(line.split()) and node in line.split()[1:3]]
    if len(found) != 1:
        raise ExtractionError(f"expected one device between {node} and its run, found {len(found)}")
    words = lines[found[0]].split()
    words[words.index(node, 1)] = new_node
    lines[found[0]] = " ".join(words)


def rewrite(text, values):
    lines = text.splitlines()
    end = next((index for index, line in enumerate(lines) if line.startswith(".ends elvnr_output")), None)
    if end is None:
        raise ExtractionError("the netlist holds no elvnr_output")
    body, tail = lines[:end], lines[end:]
    added = []
    for side, base in (("p", "bp"), ("n", "bn")):
        feed = f"xbuffer_a{side}"
        stopper_end = f"xbuffer_bq{side}"
        split(body, lambda words: device(words, "cap_cmim", COUPLING_CAP) and words[1] == base, 1, f"{base}_plate", 1)
        move(body, lambda words: device(words, "rppd") and stopper_end in words[1:3], feed, f"{feed}_stopper")
        split(body, lambda words: device([word.lower() for word in words], "npn13g2", FOLLOWERS[side]) and words[2] == stopper_end, 2, f"{stopper_end}_base", 1)
        added += [
            f"Rwire_{base} {base} {base}_plate {values[base]:.4g}",
            f"Rwire_{feed} {feed} {feed}_stopper {values['a' + side]:.4g}",
            f"Rwire_{stopper_end} {stopper_end} {stopper_end}_base {values['base_' + side]:.4g}",
        ]
    split(body, lambda words: device(words, "cap_cmim", OUTPUT_CAP) and words[1] == "outi", 1, "outi_plate", 1)
    split(body, lambda words: device(words, "cap_cmim", OUTPUT_CAP) and words[2] == "out", 2, "out_plate", 1)
    split(body, lambda words: device(words, "cap_cmim", DUMMY_CAP) and words[1] == "xbuffer_outn", 1, "xbuffer_outn_plate", 1)
    added += [
        f"Rwire_outi outi outi_plate {values['outi']:.4g}",
        f"Rwire_out out_plate out {values['out']:.4g}",
        f"Rwire_outn xbuffer_outn xbuffer_outn_plate {values['outn']:.4g}",
    ]
    return "\n".join(body + ["", "* series resistance of the base feeds and the output line"] + added + tail) + "\n"


def main():
    wiring = json.loads(WIRING.read_text())
    values = wire_resistances(wiring)
    prepare(WORK)
    text = magic_netlist(WORK, "elvnr_output", "the output cell")
    lines = rewrite(text, values).splitlines()
    lines = merge_fingers(lines)
    lines, moved = merge_small_couplings(lines, tank=RF_NETS)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(lines) + "\n")
    for key, value in values.items():
        print(f"{key}_ohm = {value:.4g}")
    total, ground = net_capacitance(text, REPORTED)
    for net in REPORTED:
        print(f"{net}_fF = {total[net] * 1e15:.1f}, to gnd {ground[net] * 1e15:.1f}")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except ExtractionError as error:
        sys.exit(f"extract_output: {error}")
