"""Output peak and second harmonic into 50 ohm after trim, at the corner or for one mismatch sample."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice, trim  # noqa: E402


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    time, out = runs.output_wave(corner, codes["band"], codes["tail"], folder, "output")
    peak = measure.settled_amplitude(time, out, runs.SETTLED_WINDOW)
    harmonic = measure.harmonic_dbc(time, out, runs.SETTLED_WINDOW, order=2)
    print(f"band_code = {codes['band']}")
    print(f"tail_code = {codes['tail']}")
    print(f"out_peak_mv = {peak * 1e3:.2f}")
    print(f"trim_landing_steps = {trim.landing_steps(peak, codes['tail']):.3f}")
    print(f"second_harmonic_dbc = {harmonic:.2f}")


if __name__ == "__main__":
    main()
