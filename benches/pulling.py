"""Frequency and conductance ratio over four loads on the 2:1 VSWR circle at out, trimmed codes, vtune 0.75 V."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402

VTUNE = 0.75

# the reactive loads are 40 ohm with 30 ohm of series reactance at 24.15 GHz
REACTANCE_FREQUENCY = 24.15e9
REACTANCE = 30.0
INDUCTANCE = REACTANCE / (2 * math.pi * REACTANCE_FREQUENCY)
CAPACITANCE = 1 / (2 * math.pi * REACTANCE_FREQUENCY * REACTANCE)

# out is ac-coupled on chip, so a series capacitor would leave it with no dc path; 100 kohm returns
# it to ground and moves that load by 0.05%
LOADS = (
    ("25 ohm", "load25", "rload out 0 25"),
    ("100 ohm", "load100", "rload out 0 100"),
    ("40+j30 ohm", "load40_inductive", f"rload out load 40\nlload load 0 {INDUCTANCE:.5g}"),
    ("40-j30 ohm", "load40_capacitive", f"rload out load 40\ncload load 0 {CAPACITANCE:.5g}\nrreturn out 0 100k"),
)


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    band, tail = codes["band"], codes["tail"]

    # reference at 50 ohm, the conductance bench's own run
    matched = runs.frequency(corner, band, tail, VTUNE, folder, "oscillation")

    frequencies, ratios = [], []
    for _, name, load in LOADS:
        frequency = runs.frequency(corner, band, tail, VTUNE, folder, name, load=load)
        ratio = runs.conductance_ratio(corner, band, tail, frequency, folder, name, load=load)
        frequencies.append(frequency)
        ratios.append(ratio)

    print(f"band_code = {band}")
    print(f"tail_code = {tail}")
    print(f"fosc_50ohm_ghz = {matched / 1e9:.5f}")
    for (label, name, _), frequency, ratio in zip(LOADS, frequencies, ratios):
        print(f"{name}: {label}, {frequency / 1e9:.5f} GHz, {(frequency - matched) / 1e6:+.1f} MHz from 50 ohm, conductance ratio {ratio:.3f}")
    print(f"pulling_mhz = {measure.spread(frequencies) / 1e6:.1f}")
    print(f"least_gneg_ratio = {measure.least(ratios):.3f}")


if __name__ == "__main__":
    main()
