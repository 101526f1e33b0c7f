"""Phase noise at 1 MHz offset, a Leeson estimate from .noise of the loaded core and the tank.

ngspice has no periodic noise analysis, so this is an estimate: the noise current density
across the tank comes from .noise at the bias point, and the phase noise follows from the
tank capacitance and the oscillation amplitude of a transient.
"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, model, runs, spice  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET = 1e6


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)

    time, (base_p, base_n) = runs.settled(
        corner, codes["band"], codes["tail"], 0.75, folder, "amplitude", ("v(xdut.bp)", "v(xdut.bn)"), runs.SETTLED_STOP, "kick"
    )
    stop = time[-1]
    amplitude = measure.settled_amplitude(time, base_p - base_n, runs.SETTLED_WINDOW)
    frequency = measure.frequency(time, base_p - base_n, stop - 2 * runs.SETTLED_WINDOW, stop)

    # noise current of the loaded core, referred to a differential source across the bases
    # ngspice has no .noise with the KLU solver that the header selects
    control = ["option sparse", f"noise v(bp,bn) idrive lin 1 {frequency:.6g} {frequency:.6g}", "setplot noise1", "print inoise_spectrum"]
    deck = runs.small_signal_deck(
        corner, codes["band"], codes["tail"], runs.LOADED_CORE, runs.DIFFERENTIAL_DRIVE, control, "elvnr noise"
    )
    log = spice.run(deck, folder, "noise")
    density = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "inoise_spectrum" and words[1] == "=":
            density = float(words[2]) ** 2
    if density is None or not numpy.isfinite(density):
        raise spice.SimulationError("no inoise_spectrum value in the noise log")

    # the coil adds its own thermal noise, 4kT Re(Y) of its differential admittance
    coil_side = runs.side_admittance(corner, codes["band"], codes["tail"], runs.COIL, frequency, folder, "coil")
    coil_differential = coil_side / 2
    density += 4 * BOLTZMANN * (corner["temp"] + 273.15) * coil_differential.real

    omega = 2 * numpy.pi * frequency
    inductance = -1.0 / (omega * coil_differential.imag)
    capacitance = 1.0 / (omega**2 * inductance)
    quality = 1.0 / (omega * inductance * coil_differential.real)
    phase_noise = model.leeson(density, capacitance, amplitude, OFFSET)

    print(f"band_code = {codes['band']}")
    print(f"tail_code = {codes['tail']}")
    print(f"fosc_ghz = {frequency / 1e9:.4f}")
    print(f"amplitude_v = {amplitude:.4f}")
    print(f"coil_q = {quality:.2f}")
    print(f"noise_pa_rthz = {numpy.sqrt(density) * 1e12:.3f}")
    print(f"pn_1mhz_dbc = {phase_noise:.2f}")


if __name__ == "__main__":
    main()
