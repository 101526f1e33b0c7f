"""Every band at 12 vtune points at every corner, from the schematic; too long for CI."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import corners  # noqa: E402
from elvnr import measure, runs, spice  # noqa: E402

VTUNE = numpy.linspace(0.2, 1.3, 12)
TAIL = 4


def band_row(job):
    name, band, folder = job
    os.chdir(ROOT)
    corners.prepare(name, folder, extracted=True)
    corner = spice.corner()
    row = []
    for vtune in VTUNE:
        try:
            row.append(runs.frequency(corner, band, TAIL, round(float(vtune), 3), folder, f"vtune{vtune:.2f}"))
        except (spice.SimulationError, ValueError) as error:
            print(f"{name} band {band} vtune {vtune:.2f}: {error}", file=sys.stderr)
            row.append(float("nan"))
    return name, band, row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="doc/results/sweep.txt")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--build", default="build/sweep")
    arguments = parser.parse_args()

    jobs = [(name, band, ROOT / arguments.build / name / f"band{band}") for name in corners.corners() for band in range(16)]
    table = {}
    with ProcessPoolExecutor(arguments.workers) as pool:
        for name, band, row in pool.map(band_row, jobs):
            table[(name, band)] = row

    lines = [
        "# Every band at 12 vtune points, tail code 4, extracted core and output cell, from tools/sweep.py (make sweep).",
        "# Frequencies in GHz; nan marks a run that failed, with its reason printed by the tool.",
        "corner band " + " ".join(f"{vtune:.2f}" for vtune in VTUNE),
    ]
    failed = 0
    for name in corners.corners():
        for band in range(16):
            row = table[(name, band)]
            failed += sum(1 for value in row if value != value)
            lines.append(f"{name} {band} " + " ".join(f"{value / 1e9:.4f}" for value in row))
        frequencies = numpy.array([table[(name, band)] for band in range(16)])
        if numpy.all(numpy.isfinite(frequencies)):
            overlap, pair = measure.overlap_pct(frequencies[:, 0], frequencies[:, -1])
            lines.append(f"# {name}: least overlap {overlap:.1f}% between bands {pair}")
    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"{output}: {failed} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
