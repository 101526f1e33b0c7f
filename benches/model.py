"""The model's oscillation frequency against the transistor transient, at three band codes.

The model takes its parameters from block simulations at this corner: .ac of one
npn13G2 of the stage at two bias currents (rb, Cpi, Cmu, gm, ro, then Cje and tf),
.ac of the coil, .ac of the stage with its tail, and .ac of the loaded core at each band code.
The tank is the coil plus the loaded core less the simulated stage.
"""

import math
import re
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, model, runs, spice  # noqa: E402

BANDS = (0, 8, 15)
NOMINAL = 24e9
SWEEP = "dec 20 1g 100g"


def stage_device():
    """Nx and the cap sizes of the stage, as the schematic gives them."""
    text = Path("circuits/elvnr_stage.sp").read_text().lower()
    nx = int(re.search(r"^xq1 .* npn13g2 nx=(\d+)", text, re.M).group(1))
    return nx


def tail(corner, code, folder):
    """Emitter current a side at this code, and the tail's capacitance on the emitter."""
    control = [
        "op",
        "print -i(vemitter)",
        f"ac lin 1 {NOMINAL:g} {NOMINAL:g}",
        "wrdata tail_ac.txt real(-i(vemitter)) imag(-i(vemitter))",
    ]
    body = "vemitter emp 0 dc 0.6 ac 1\nvemittern emn 0 0.6\nxtail emp emn vbias en tail0 tail1 tail2 vcc vdig 0 elvnr_tail"
    deck = runs.small_signal_deck(corner, 0, code, body, "", control, "elvnr tail current")
    log = spice.run(deck, folder, "tail")
    current = None
    for line in log.splitlines():
        if line.strip().startswith("-i(vemitter)"):
            current = float(line.split("=")[1])
    if current is None:
        raise spice.SimulationError("no tail current in the log")
    _, (_, imag) = measure.read_wrdata(Path(folder) / "tail_ac.txt")
    return current, imag[0] / (2 * math.pi * NOMINAL)


def transistor_y(corner, nx, current, folder, name):
    """Common-emitter Y-parameters of one stage device at a bias current."""
    lines = []
    for port in ("base", "collector"):
        base_ac = 1 if port == "base" else 0
        body = "\n".join(
            [
                f"vb b 0 dc {corner['vdd'] - 0.005} ac {base_ac}",
                f"vc c 0 dc {corner['vdd']} ac {1 - base_ac}",
                f"xq c b e 0 npn13G2 Nx={nx}",
                f"ie e 0 dc {current:.6g}",
                "ce e 0 1",
            ]
        )
        control = [f"ac {SWEEP}", f"wrdata {name}_{port}.txt real(-i(vb)) imag(-i(vb)) real(-i(vc)) imag(-i(vc))"]
        deck = runs.small_signal_deck(corner, 0, 0, body, "", control, f"elvnr stage device, {port} drive")
        spice.run(deck, folder, f"{name}_{port}")
        frequency, columns = measure.read_wrdata(Path(folder) / f"{name}_{port}.txt")
        lines.append((frequency, columns))
    frequency = lines[0][0]
    base_in, base_out = (lines[0][1][0] + 1j * lines[0][1][1]), (lines[0][1][2] + 1j * lines[0][1][3])
    collector_in, collector_out = (lines[1][1][0] + 1j * lines[1][1][1]), (lines[1][1][2] + 1j * lines[1][1][3])
    return frequency, base_in, collector_in, base_out, collector_out


def coil_fit(corner, band, tail, folder):
    """Series L and R with a shunt C and G, a side, from the coil's .ac at two frequencies."""
    frequencies = (18e9, 30e9)
    values = [runs.side_admittance(corner, band, tail, runs.COIL, f, folder, f"coil_{f / 1e9:.0f}") for f in frequencies]

    def residuals(x):
        tank = {"L": x[0] * 1e-12, "R": x[1], "C": x[2] * 1e-15, "G": x[3] * 1e-3}
        errors = [model.tank_admittance(2 * math.pi * f, tank) - y for f, y in zip(frequencies, values)]
        return numpy.array([part for error in errors for part in (error.real * 1e3, error.imag * 1e3)])

    fit = least_squares(residuals, [110, 1, 10, 0.1])
    return {"L": fit.x[0] * 1e-12, "R": fit.x[1], "C": fit.x[2] * 1e-15, "G": fit.x[3] * 1e-3}


def main():
    corner = spice.corner()
    folder = corner["folder"]
    codes = runs.trimmed_codes(corner, folder)
    code = codes["tail"]
    nx = stage_device()

    # stage device at its bias and at half of it
    current, tail_capacitance = tail(corner, code, folder)
    fits = []
    for share in (1.0, 0.5):
        frequency, y11, y12, y21, y22 = transistor_y(corner, nx, current * share, folder, f"device_{share:g}")
        fits.append(model.fit_hybrid_pi(frequency, y11, y12, y21, y22))
    cje, tf = model.fit_cpi_line([fit["gm"] for fit in fits], [fit["cpi"] for fit in fits])
    device = fits[0]

    # c1 and ce of the schematic at this corner
    c1, ce = capacitors(corner, folder)
    stage = {
        "rb": device["rb"],
        "cje": cje,
        "tf": tf,
        "gm": device["gm"],
        "ro": device["ro"],
        "cmu": device["cmu"],
        "c1": c1,
        "ce": ce + tail_capacitance,
        "beta": device["gm"] * device["rpi"],
    }
    coil = coil_fit(corner, codes["band"], code, folder)

    # the simulated stage, so that an error of the model's own core is never calibrated away
    omega = 2 * math.pi * NOMINAL
    simulated_stage = runs.side_admittance(corner, codes["band"], code, runs.STAGE, NOMINAL, folder, "stage")

    worst = 0.0
    for band in BANDS:
        # bank, varactor, buffer and detector: the loaded core less the simulated stage
        loaded = runs.side_admittance(corner, band, code, runs.LOADED_CORE, NOMINAL, folder, f"loaded_{band}")
        rest = loaded - simulated_stage
        tank = dict(coil, C=coil["C"] + rest.imag / omega, G=coil["G"] + rest.real)

        predicted = model.steady_state(stage, tank)["frequency"]
        simulated = runs.frequency(corner, band, code, 0.75, folder, f"transient_{band}")
        error = 100 * abs(predicted - simulated) / simulated
        worst = max(worst, error)
        print(f"band {band}: model {predicted / 1e9:.3f} GHz, transient {simulated / 1e9:.3f} GHz, error {error:.2f}%")

    print(f"rb_ohm = {stage['rb']:.2f}")
    print(f"cje_ff = {cje * 1e15:.2f}")
    print(f"tf_ps = {tf * 1e12:.3f}")
    print(f"gm_ms = {stage['gm'] * 1e3:.2f}")
    print(f"freq_error_pct = {worst:.3f}")


def capacitors(corner, folder):
    """C1 and Ce a side: the stage's emitter-side capacitors at this corner, from .ac of copies."""
    text = Path("circuits/elvnr_stage.sp").read_text().lower()
    values = []
    for name in ("xc1p", "xcep"):
        size = re.search(rf"^{name} \S+ \S+ cap_cmim w=(\S+) l=(\S+)", text, re.M)
        body = f"vdrive top 0 dc 0 ac 1\nxcap top 0 cap_cmim w={size.group(1)} l={size.group(2)}"
        control = [f"ac lin 1 {NOMINAL:g} {NOMINAL:g}", f"wrdata cap_{name}.txt real(-i(vdrive)) imag(-i(vdrive))"]
        deck = runs.small_signal_deck(corner, 0, 0, body, "", control, f"elvnr capacitor {name}")
        spice.run(deck, folder, f"cap_{name}")
        _, (real, imag) = measure.read_wrdata(Path(folder) / f"cap_{name}.txt")
        values.append(imag[0] / (2 * math.pi * NOMINAL))
    return values[0], values[1]


if __name__ == "__main__":
    main()
