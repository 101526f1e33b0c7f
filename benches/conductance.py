"""Negative conductance of the stage against the tank's loss, .ac at the oscillation frequency."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, runs, spice  # noqa: E402

COMMON_DRIVE = "idrivep 0 xdut.bp dc 0 ac 1\nidriven 0 xdut.bn dc 0 ac 1"


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    band, tail = codes["band"], codes["tail"]
    frequency = runs.frequency(corner, band, tail, 0.75, folder, "oscillation")

    core_on = runs.side_admittance(corner, band, tail, runs.CORE_ON, frequency, folder, "core_on")
    core_off = runs.side_admittance(corner, band, tail, runs.CORE_OFF, frequency, folder, "core_off")
    loaded = runs.side_admittance(corner, band, tail, runs.LOADED_CORE, frequency, folder, "loaded_core")
    coil = runs.side_admittance(corner, band, tail, runs.COIL, frequency, folder, "coil")

    # the core with its tail off holds the bank, varactor, wiring and idle stage, which go to the tank
    # with the buffer and detector, and what the tail adds is the stage's own conductance
    tail_off_stage = core_on - core_off
    tail_off_ratio = measure.conductance_ratio(tail_off_stage, loaded, coil)

    # a schematic core also gives the stage with its tail alone, whose own passive loss then stays with it
    if spice.has_subcircuit(corner, "elvnr_stage"):
        split = "stage and tail alone"
        stage = runs.side_admittance(corner, band, tail, runs.STAGE, frequency, folder, "stage")
    else:
        split = "tail off"
        stage = tail_off_stage
    tank = loaded - stage + coil
    ratio = measure.conductance_ratio(stage, loaded, coil)

    # common mode: the whole macro driven on both bases together
    control = ["ac dec 200 0.1g 200g", "wrdata common_mode.txt real(v(xdut.bp)) imag(v(xdut.bp))"]
    deck = runs.small_signal_deck(corner, band, tail, runs.MACRO, COMMON_DRIVE, control, "elvnr common mode")
    spice.run(deck, folder, "common_mode")
    _, (real_p, imag_p) = measure.read_wrdata(folder / "common_mode.txt")
    common = 1.0 / (real_p + 1j * imag_p)

    resonances, unstable = measure.unstable_resonances(common)

    print(f"band_code = {band}")
    print(f"tail_code = {tail}")
    print(f"fosc_ghz = {frequency / 1e9:.4f}")
    print(f"stage_g_ms = {stage.real * 1e3:.3f}")
    print(f"split: {split}")
    print(f"idle_core_g_ms = {core_off.real * 1e3:.3f}")
    print(f"tank_g_ms = {tank.real * 1e3:.3f}")
    print(f"gneg_ratio = {ratio:.3f}")
    print(f"tail_off_ratio = {tail_off_ratio:.3f}")
    print(f"cm_resonances = {resonances}")
    print(f"cm_unstable_resonances = {unstable}")

if __name__ == "__main__":
    main()
