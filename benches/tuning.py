"""Tuning range of the trimmed band and the overlap of every pair of adjacent bands, converged frequencies."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402

VTUNE_ENDS = (0.2, 1.3)


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    tail = codes["tail"]

    ends = {vtune: [] for vtune in VTUNE_ENDS}
    for band in range(16):
        for vtune in VTUNE_ENDS:
            name = f"band{band}_vtune{vtune:g}".replace(".", "p")
            ends[vtune].append(runs.converged_frequency(corner, band, tail, vtune, folder, name))

    overlap, pair = measure.overlap_pct(ends[0.2], ends[1.3])
    trimmed = [ends[vtune][codes["band"]] for vtune in VTUNE_ENDS]
    print(f"band_code = {codes['band']}")
    print(f"tail_code = {tail}")
    print(f"low_ghz = {min(trimmed) / 1e9:.4f}")
    print(f"high_ghz = {max(trimmed) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"least overlap between bands {pair[0]} and {pair[1]}")


if __name__ == "__main__":
    main()
