"""KVCO of every band over the central 80% of vtune, against its band mean."""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402

VTUNE = (0.2, 0.31, 0.53, 0.75, 0.97, 1.19, 1.3)
TAIL = 4

# trapezoidal at 1 ps reads about 0.15% low against trapezoidal at 0.5 ps, a nearly uniform scale
# that cancels in the ratios to the band mean: from the start with the bases held apart both read
# 0.937 to 0.938 and 1.222 at typical, at 58% of the run time (doc/run-time.md); gear at 1 ps read
# 0.934, and gear at 2 ps moved them by 0.25
METHOD = "trap"
STEP = 1e-12

# from the charge kick the ratios read 0.835 and 1.310 at typical after 0.5 ns and after 0.75 ns
# of settling; the start with the bases held apart read 0.937 and 1.222, biased by the varactor
# gates that it leaves off their bias (doc/run-time.md)
SETTLE = 0.5e-9
MEASURE = 0.5e-9
START = "kick"

# two runs at once, each half of the bands in its own folder, because a run of the extracted core
# takes about 5 s and 112 of them in series would set the wall time of the whole sign-off
WORKERS = 2


def band_rows(corner, bands, folder):
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for band in bands:
        names = [f"band{band}_vtune{vtune:g}".replace(".", "p") for vtune in VTUNE]
        rows.append([runs.frequency(corner, band, TAIL, vtune, folder, name, METHOD, STEP, SETTLE, MEASURE, START) for vtune, name in zip(VTUNE, names)])
    return rows


def main():
    corner = spice.corner()
    folder = corner["folder"]
    halves = [range(0, 8), range(8, 16)]
    folders = [folder / f"part{index}" for index in range(len(halves))]
    with ProcessPoolExecutor(WORKERS) as pool:
        parts = list(pool.map(band_rows, [corner] * len(halves), halves, folders))
    frequencies = numpy.array([row for part in parts for row in part])
    numpy.savetxt(folder / "kvco_table.txt", frequencies / 1e9, fmt="%.4f", header="GHz, bands by row, vtune " + " ".join(map(str, VTUNE)))
    low, high = measure.kvco_ratios(numpy.array(VTUNE), frequencies)
    print(f"low_ratio = {low:.3f}")
    print(f"high_ratio = {high:.3f}")


if __name__ == "__main__":
    main()
