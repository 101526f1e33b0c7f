"""Run folders for tools outside sign-off: the header and cells of one corner of the limits file."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORE_CELLS = ("elvnr_core", "elvnr_stage", "elvnr_bank", "elvnr_tail")
OUTPUT_CELLS = ("elvnr_output", "elvnr_buffer", "elvnr_detector")
EXTRACTED = [ROOT / "build" / "extracted_own" / f"{cell}.spice" for cell in ("elvnr_core", "elvnr_output")]
CORNER_LIBRARIES = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "elvnr.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def prepare(name, folder, extracted=False, corner=None):
    """Write header, cells and .spiceinit for a corner and set the variables a bench reads.

    extracted=True takes the core and the output cell from make extract in place of their schematics. corner, when
    given, is a corner of the limits file's form that the file does not hold, such as a crossing.
    """
    corner = corners()[name] if corner is None else corner
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = MODELS / "models"
    process = corner["process"]
    resistor = corner.get("res", "typ")
    capacitor = corner.get("cap", "typ")
    bipolar = corner.get("hbt", "typ")
    header = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{resistor}",
        f".lib {models}/cornerCAP.lib cap_{capacitor}",
        f".lib {models}/cornerHBT.lib hbt_{bipolar}",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".option seed=1 reltol=1e-4 klu",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ] + [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    drawn = EXTRACTED if extracted else [ROOT / "circuits" / f"{cell}.sp" for cell in CORE_CELLS + OUTPUT_CELLS]
    sources = drawn + [ROOT / "circuits" / "elvnr_coil.sp"]
    (folder / "cells.spice").write_text("\n".join(source.read_text() for source in sources))
    osdi = MODELS / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    os.environ.update(
        SIGNOFF_CORNER=name,
        SIGNOFF_VDD=str(corner["vdd"]),
        SIGNOFF_VDIG=str(corner.get("params", {}).get("vdig", 1.2)),
        SIGNOFF_TEMP=str(corner["temp"]),
        SIGNOFF_HEADER=str(folder / "header.spice"),
        SIGNOFF_NETLIST=str(folder / "cells.spice"),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_SEED="",
        SPICE_USERINIT_DIR=str(folder),
    )
    return corner


if __name__ == "__main__":
    import sys

    arguments = [argument for argument in sys.argv[1:] if argument != "--extracted"]
    if len(arguments) != 2:
        sys.exit("usage: corners.py CORNER FOLDER [--extracted]")
    prepare(arguments[0], arguments[1], "--extracted" in sys.argv[1:])
    print(f"wrote header.spice, cells.spice and .spiceinit for {sys.argv[1]} in {sys.argv[2]}")
