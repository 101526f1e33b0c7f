"""Tail current of the drawn core at code 7 against its schematic, from operating points of the vcc source."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, spice  # noqa: E402

BAND = 8
TAIL = 7
VTUNE = 0.75
SUPPLY = "i(vsupply)"


SCHEMATIC = ("elvnr_stage.sp", "elvnr_bank.sp", "elvnr_tail.sp", "elvnr_core.sp")


def deck(run_corner, enabled, netlists, guide=None):
    vdig = run_corner["vdig"]
    lines = [
        "elvnr core tail current",
        f".include {run_corner['header']}",
        *(f".include {path}" for path in netlists),
        f".include {Path.cwd() / 'circuits' / 'elvnr_coil.sp'}",
        ".option reltol=1e-4 vntol=1e-5 abstol=1e-10",
        *spice.guide_lines(guide, run_corner["vdd"]),
        "",
        *spice.supply_lines(run_corner),
        "",
        "* control pins from 200 ohm drivers",
        f"venable esrc 0 {vdig if enabled else 0}",
        "renable esrc en 200",
    ]
    codes = [(f"band{bit}", value) for bit, value in enumerate(spice.bits(BAND, 4))]
    codes += [(f"tail{bit}", value) for bit, value in enumerate(spice.bits(TAIL, 3))]
    for name, value in codes:
        lines.append(f"v{name} {name}_src 0 {vdig * value}")
        lines.append(f"r{name} {name}_src {name} 200")
    lines += [
        f"vvtune vtune_src 0 {VTUNE}",
        "rvtune vtune_src vtune 1k",
        "",
        "* the core on its coil, which closes the base bias through the centre tap",
        "xdut vcc vdig 0 bp bn ct vtune band0 band1 band2 band3 tail0 tail1 tail2 en vbias elvnr_core",
        "xcoil bp bn ct 0 elvnr_coil",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"print {SUPPLY}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tail_current(corner, netlists, name):
    readings = {}
    for enabled in (True, False):
        state = "enabled" if enabled else "disabled"
        # the operating point takes the kick start's guides where its plain solve fails
        log = spice.run_with_guides(lambda guide: deck(corner, enabled, netlists, guide), spice.OP_GUIDES, corner["folder"], f"{name}_{state}")
        readings[state] = measure.printed_values(log, [SUPPLY])[SUPPLY]
    return measure.tail_per_side(readings["enabled"], readings["disabled"])


def main():
    corner = spice.corner()
    drawn = tail_current(corner, [corner["netlist"]], "drawn")
    schematic = tail_current(corner, [Path.cwd() / "circuits" / name for name in SCHEMATIC], "schematic")
    print(f"tail_ma = {drawn * 1e3:.4f}")
    print(f"schematic_tail_ma = {schematic * 1e3:.4f}")
    print(f"match_pct = {measure.relative_error_pct(drawn, schematic):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"core_tail: {error}")
