"""Output peak into 50 ohm after trim, at the corner or for one mismatch sample."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    time, (out,) = runs.startup(corner, codes["band"], codes["tail"], 0.75, folder, "output", save=("v(out)",))

    # a record that has not settled raises here
    measure.t90(time, out, runs.ENABLE_TIME, runs.STARTUP_WINDOW)
    peak = measure.peak_amplitude(time, out, time[-1] - runs.STARTUP_WINDOW, time[-1])
    print(f"band_code = {codes['band']}")
    print(f"tail_code = {codes['tail']}")
    print(f"out_peak_mv = {peak * 1e3:.2f}")


if __name__ == "__main__":
    main()
