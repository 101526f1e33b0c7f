"""KVCO of every band over the central 80% of vtune, against its band mean."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402

VTUNE = (0.2, 0.31, 0.53, 0.75, 0.97, 1.19, 1.3)
TAIL = 4

# gear at 1 ps reads about 0.75% low, but a uniform scale cancels in the ratios to the band
# mean, so this bench keeps the coarser step at about half the run time of the frequency runs
METHOD = "gear"
STEP = 1e-12


def main():
    corner = spice.corner()
    folder = corner["folder"]
    frequencies = numpy.zeros((16, len(VTUNE)))
    for band in range(16):
        for index, vtune in enumerate(VTUNE):
            name = f"band{band}_vtune{vtune:g}".replace(".", "p")
            frequencies[band, index] = runs.frequency(corner, band, TAIL, vtune, folder, name, METHOD, STEP)
    numpy.savetxt(folder / "kvco_table.txt", frequencies / 1e9, fmt="%.4f", header="GHz, bands by row, vtune " + " ".join(map(str, VTUNE)))
    low, high = measure.kvco_ratios(numpy.array(VTUNE), frequencies)
    print(f"low_ratio = {low:.3f}")
    print(f"high_ratio = {high:.3f}")


if __name__ == "__main__":
    main()
