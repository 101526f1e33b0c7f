"""KVCO of every band over the central 80% of vtune, against its band mean."""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402

VTUNE = (0.2, 0.31, 0.53, 0.75, 0.97, 1.19, 1.3)
TAIL = 4

# gear at 1 ps reads about 0.75% low, but a uniform scale cancels in the ratios to the band
# mean, so this bench keeps the coarser step at about half the run time of the frequency runs
# settling for 1 ns and measuring over 0.5 ns moved the ratios by at most 0.004 at typical
# against 1.5 and 1 ns, at 60% of the run time (doc/run-time.md); gear at 2 ps moved them by 0.25
METHOD = "gear"
STEP = 1e-12
SETTLE = 1e-9
MEASURE = 0.5e-9

# two runs at once, each half of the bands in its own folder, because a run of the extracted core
# takes about 23 s and 112 of them in series would set the wall time of the whole sign-off
WORKERS = 2


def band_rows(corner, bands, folder):
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for band in bands:
        names = [f"band{band}_vtune{vtune:g}".replace(".", "p") for vtune in VTUNE]
        rows.append([runs.frequency(corner, band, TAIL, vtune, folder, name, METHOD, STEP, SETTLE, MEASURE) for vtune, name in zip(VTUNE, names)])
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
