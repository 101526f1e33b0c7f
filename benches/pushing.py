"""Frequency change over vcc from 1.43 to 1.57 V at the trimmed codes, vtune 0.75 V and the corner's temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402

SUPPLIES = (1.43, 1.57)
VTUNE = 0.75


def run_name(corner, supply):
    # the run at the corner's own vcc is the conductance bench's, so it keeps that bench's name and digest
    if supply == corner["vdd"]:
        return "oscillation"
    return f"vcc{supply:g}".replace(".", "p")


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    band, tail = codes["band"], codes["tail"]

    frequencies = []
    for supply in SUPPLIES:
        at_supply = dict(corner, vdd=supply)
        frequencies.append(runs.frequency(at_supply, band, tail, VTUNE, folder, run_name(corner, supply)))

    slope = measure.pushing(SUPPLIES, frequencies)
    print(f"band_code = {band}")
    print(f"tail_code = {tail}")
    for supply, frequency in zip(SUPPLIES, frequencies):
        label = f"{supply:g}".replace(".", "p")
        print(f"fosc_{label}v_ghz = {frequency / 1e9:.5f}")
    print(f"pushing_mhz_per_v = {abs(slope) / 1e6:.1f}")
    direction = "rises" if slope >= 0 else "falls"
    print(f"sign: the frequency {direction} as vcc rises, {slope / 1e6:+.1f} MHz/V")


if __name__ == "__main__":
    main()
