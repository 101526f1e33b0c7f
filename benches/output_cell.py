"""Detector reading and out peak of the drawn output cell against its schematic, bases driven at 24.15 GHz.

The match is taken with the drawn cell's devices and wire resistance but without Magic's wiring
capacitance, so that it judges what was drawn and how it is joined; the loss that the wiring
capacitance adds is printed beside it and judged by the macro's rows, which run the whole extraction.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, spice  # noqa: E402

# a base swing near the trimmed one at typical
AMPLITUDE = 0.34
FREQUENCY = 24.15e9
STOP = 14e-9
WINDOW = 2e-9

SCHEMATIC = ("elvnr_buffer.sp", "elvnr_detector.sp", "elvnr_output.sp")
TAIL = "elvnr_tail.sp"
READINGS = ["reading_mv", "out_peak_mv"]


def deck(run_corner, netlists):
    vdd = run_corner["vdd"]
    vdig = run_corner["vdig"]
    start = STOP - WINDOW
    lines = [
        "elvnr output cell",
        f".include {run_corner['header']}",
        *(f".include {path}" for path in netlists),
        f".include {Path.cwd() / 'circuits' / TAIL}",
        ".option method=gear reltol=1e-4",
        "",
        *spice.supply_lines(run_corner),
        f"venable esrc 0 {vdig}",
        "renable esrc en 200",
        "",
        "* tail at code 0 for vbias, its legs held at vcc - 1 V",
        f"vemitter emp 0 {vdd - 1}",
        "xtail emp emp vbias en 0 0 0 vcc vdig 0 elvnr_tail",
        "",
        "* bases at vcc, antiphase, from ideal sources",
        f"vbp bp 0 sin({vdd} {AMPLITUDE} {FREQUENCY:g} 0 0 0)",
        f"vbn bn 0 sin({vdd} {AMPLITUDE} {FREQUENCY:g} 0 0 180)",
        "xdut bp bn out outi det det_ref vbias en vcc 0 elvnr_output",
        "",
        "* loads",
        "rload out 0 50",
        "rdet det 0 1meg",
        "cdet det 0 10p",
        "rdetref det_ref 0 1meg",
        "cdetref det_ref 0 10p",
        "",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {STOP:g}",
        f"meas tran out_max max v(out) from={start:g} to={STOP:g}",
        f"meas tran out_min min v(out) from={start:g} to={STOP:g}",
        f"meas tran det_avg avg v(det) from={start:g} to={STOP:g}",
        f"meas tran det_ref_avg avg v(det_ref) from={start:g} to={STOP:g}",
        "let out_peak_mv = 500*(out_max - out_min)",
        "let reading_mv = 1e3*(det_avg - det_ref_avg)",
        "print reading_mv out_peak_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def without_wiring_capacitance(corner):
    """A copy of the cells netlist without the capacitors of the extraction, written into the run folder."""
    lines = Path(corner["netlist"]).read_text().splitlines()
    kept = [line for line in lines if not (line.split() and line.split()[0][0].upper() == "C")]
    if len(kept) == len(lines):
        raise ValueError("the cells netlist holds no wiring capacitance, so it is no extraction")
    path = corner["folder"] / "cells_no_wiring_capacitance.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def readings(corner, netlists, name):
    log = spice.run(deck(corner, netlists), corner["folder"], name)
    return measure.printed_values(log, READINGS)


def main():
    corner = spice.corner()
    if not spice.has_subcircuit(corner, "elvnr_output"):
        raise ValueError("the cells netlist holds no elvnr_output")
    drawn = readings(corner, [corner["netlist"]], "drawn")
    devices = readings(corner, [without_wiring_capacitance(corner)], "drawn_devices")
    schematic = readings(corner, [Path.cwd() / "circuits" / name for name in SCHEMATIC], "schematic")
    for key, values in (("", drawn), ("devices_", devices), ("schematic_", schematic)):
        print(f"{key}reading_mv = {values['reading_mv']:.3f}")
        print(f"{key}out_peak_mv = {values['out_peak_mv']:.3f}")
    print(f"reading_match_pct = {measure.relative_error_pct(devices['reading_mv'], schematic['reading_mv']):.3f}")
    print(f"out_peak_match_pct = {measure.relative_error_pct(devices['out_peak_mv'], schematic['out_peak_mv']):.3f}")
    print(f"wiring_reading_loss_pct = {100 * (1 - drawn['reading_mv'] / devices['reading_mv']):.3f}")
    print(f"wiring_out_peak_loss_pct = {100 * (1 - drawn['out_peak_mv'] / devices['out_peak_mv']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"output_cell: {error}")
