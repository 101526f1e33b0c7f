"""Time from the en edge to 90% of the final output amplitude, at trimmed codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    time, (out,) = runs.startup(corner, codes["band"], codes["tail"], 0.75, folder, "startup", save=("v(out)",))
    t90 = measure.t90(time, out, runs.ENABLE_TIME, runs.STARTUP_WINDOW)
    print(f"band_code = {codes['band']}")
    print(f"tail_code = {codes['tail']}")
    print(f"t90_ns = {t90 * 1e9:.3f}")


if __name__ == "__main__":
    main()
