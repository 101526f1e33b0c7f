"""Parameters of the core model from block simulations at one corner."""

import math
import re
from pathlib import Path

import numpy
from scipy.optimize import least_squares

from elvnr import measure, model, runs, spice

ROOT = Path(__file__).resolve().parent.parent
STAGE_CELL = ROOT / "circuits" / "elvnr_stage.sp"
BANK_CELL = ROOT / "circuits" / "elvnr_bank.sp"

NOMINAL = 24e9
SWEEP = "dec 20 1g 100g"
TRIM_VTUNE = 0.75

# the varactor pair with its coupling caps and gate bias, as the bank draws it
VARACTOR_DEVICES = ("xcvp", "xcvn", "xrvp", "xrvn", "xrwell", "xvar", "xvar2", "xrgvcc", "xrgtop", "xrgbot")


def stage_device():
    """Nx of the stage transistors in the schematic."""
    text = STAGE_CELL.read_text().lower()
    found = re.search(r"^xq1 .* npn13g2 nx=(\d+)", text, re.M)
    if found is None:
        raise ValueError(f"{STAGE_CELL}: no npn13G2 xq1 with its Nx")
    return int(found.group(1))


def tail(corner, code, folder, name="tail"):
    """Emitter current a side at this code, and the tail's capacitance on the emitter."""
    control = [
        "op",
        "print -i(vemitter)",
        f"ac lin 1 {NOMINAL:g} {NOMINAL:g}",
        f"wrdata {name}_ac.txt real(-i(vemitter)) imag(-i(vemitter))",
    ]
    body = "vemitter emp 0 dc 0.6 ac 1\nvemittern emn 0 0.6\nxtail emp emn vbias en tail0 tail1 tail2 vcc vdig 0 elvnr_tail"
    deck = runs.small_signal_deck(corner, 0, code, body, "", control, "elvnr tail current")
    log = spice.run(deck, folder, name)
    current = None
    for line in log.splitlines():
        if line.strip().startswith("-i(vemitter)"):
            current = float(line.split("=")[1])
    if current is None:
        raise spice.SimulationError("no tail current in the log")
    _, (_, imag) = measure.read_wrdata(Path(folder) / f"{name}_ac.txt")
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


def capacitors(corner, folder):
    """C1 and Ce a side: the stage's emitter-side capacitors at this corner, from .ac of copies."""
    text = STAGE_CELL.read_text().lower()
    values = []
    for name in ("xc1p", "xcep"):
        size = re.search(rf"^{name} \S+ \S+ cap_cmim w=(\S+) l=(\S+)", text, re.M)
        if size is None:
            raise ValueError(f"{STAGE_CELL}: no cap_cmim {name}")
        body = f"vdrive top 0 dc 0 ac 1\nxcap top 0 cap_cmim w={size.group(1)} l={size.group(2)}"
        control = [f"ac lin 1 {NOMINAL:g} {NOMINAL:g}", f"wrdata cap_{name}.txt real(-i(vdrive)) imag(-i(vdrive))"]
        deck = runs.small_signal_deck(corner, 0, 0, body, "", control, f"elvnr capacitor {name}")
        spice.run(deck, folder, f"cap_{name}")
        _, (real, imag) = measure.read_wrdata(Path(folder) / f"cap_{name}.txt")
        values.append(imag[0] / (2 * math.pi * NOMINAL))
    return values[0], values[1]


def device_fit(corner, nx, current, folder, name):
    """Hybrid-pi fit of one stage device at a current, with Cje and tf from a second fit at half of it."""
    fits = []
    for share in (1.0, 0.5):
        frequency, y11, y12, y21, y22 = transistor_y(corner, nx, current * share, folder, f"{name}_{share:g}")
        fits.append(model.fit_hybrid_pi(frequency, y11, y12, y21, y22))
    cje, tf = model.fit_cpi_line([fit["gm"] for fit in fits], [fit["cpi"] for fit in fits])
    return fits[0], cje, tf


def stage_parameters(corner, code, folder, emitter_capacitors, nx=None, name="device"):
    """Stage dict of the model at a tail code.

    The device is fitted at the code's current and at half of it, which gives
    Cje and tf. emitter_capacitors holds C1 and Ce from capacitors().
    """
    nx = stage_device() if nx is None else nx
    current, tail_capacitance = tail(corner, code, folder, f"tail_code{code}")
    device, cje, tf = device_fit(corner, nx, current, folder, f"{name}_code{code}")
    c1, ce = emitter_capacitors
    return {
        "rb": device["rb"],
        "cje": cje,
        "tf": tf,
        "gm": device["gm"],
        "ro": device["ro"],
        "cmu": device["cmu"],
        "c1": c1,
        "ce": ce + tail_capacitance,
        "beta": device["gm"] * device["rpi"],
        "tail_current": current,
    }


def coil_fit(corner, band, code, folder):
    """Series L and R with a shunt C and G, a side, from the coil's .ac at two frequencies."""
    frequencies = (18e9, 30e9)
    values = [runs.side_admittance(corner, band, code, runs.COIL, f, folder, f"coil_{f / 1e9:.0f}") for f in frequencies]

    def residuals(x):
        tank = {"L": x[0] * 1e-12, "R": x[1], "C": x[2] * 1e-15, "G": x[3] * 1e-3}
        errors = [model.tank_admittance(2 * math.pi * f, tank) - y for f, y in zip(frequencies, values)]
        return numpy.array([part for error in errors for part in (error.real * 1e3, error.imag * 1e3)])

    fit = least_squares(residuals, [110, 1, 10, 0.1])
    return {"L": fit.x[0] * 1e-12, "R": fit.x[1], "C": fit.x[2] * 1e-15, "G": fit.x[3] * 1e-3}


def simulated_stage(corner, band, code, folder, name="stage"):
    """Admittance a side of the schematic stage with its tail, at NOMINAL."""
    return runs.side_admittance(corner, band, code, runs.STAGE, NOMINAL, folder, name)


def rest_of_tank(corner, band, code, folder, stage_admittance, name=None):
    """Bank, varactor, wiring, buffer and detector: the loaded core less the simulated stage."""
    name = name or f"loaded_{band}"
    loaded = runs.side_admittance(corner, band, code, runs.LOADED_CORE, NOMINAL, folder, name)
    return loaded - stage_admittance


def tank(coil, rest, change=0j, frequency=NOMINAL):
    """Tank a side: the coil with the rest and a change of admittance, both read at frequency, as shunt C and G."""
    added = rest + change
    omega = 2 * math.pi * frequency
    return dict(coil, C=coil["C"] + added.imag / omega, G=coil["G"] + added.real)


def varactor_lines(text=None):
    """The bank's lines of the varactor pair, its coupling caps and its gate bias."""
    text = BANK_CELL.read_text() if text is None else text
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in VARACTOR_DEVICES:
            found[words[0].lower()] = line.strip()
    missing = [name for name in VARACTOR_DEVICES if name not in found]
    if missing:
        raise ValueError(f"{BANK_CELL}: no {', '.join(missing)} in the bank")
    for name in spice.VARACTORS:
        if "sg13_hv_svaricap" not in found[name].lower():
            raise ValueError(f"{BANK_CELL}: {name} is not an sg13_hv_svaricap")
    return [found[name] for name in VARACTOR_DEVICES]


def varactor_deck(corner, vtune, name):
    """Deck of the varactor branch alone, driven across bp and bn at NOMINAL."""
    # the bank's own gnd node is the deck's ground
    devices = [re.sub(r"\bgnd\b", "0", line) for line in varactor_lines()]
    lines = [
        f"elvnr varactor at vtune {vtune:g}",
        f".include {corner['header']}",
        runs.temperature_line(corner),
        f"vsupply vcc 0 {corner['vdd']}",
        f"vdigital vdig 0 {corner['vdig']}",
        f"vtune vtsrc 0 {vtune:g}",
        "rtune vtsrc vtune 1k",
        f"vbase base 0 {corner['vdd']}",
        "lchokep bp base 1",
        "lchoken bn base 1",
        "",
        *devices,
        "",
        runs.DIFFERENTIAL_DRIVE,
        ".control",
        "set num_threads=1",
        # the kit's well diode needs the linear temperature law, as in spice.varactor_fixes
        *[f"altermod {name}:dsubw tlevc=1" for name in spice.VARACTORS],
        f"ac lin 1 {NOMINAL:g} {NOMINAL:g}",
        f"wrdata {name}.txt real(v(bp)) imag(v(bp)) real(v(bn)) imag(v(bn))",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def varactor_admittance(corner, vtune, folder, name):
    """Admittance a side of the varactor branch to the differential virtual ground, at NOMINAL."""
    spice.run(varactor_deck(corner, vtune, name), folder, name)
    _, (real_p, imag_p, real_n, imag_n) = measure.read_wrdata(Path(folder) / f"{name}.txt")
    differential = (real_p[0] - real_n[0]) + 1j * (imag_p[0] - imag_n[0])
    return 2.0 / differential


def gneg_ratio(stage_conductance, tank_conductance):
    """Negative conductance over the loss of the rest of the node, -stage_g / tank_g."""
    try:
        stage_conductance, tank_conductance = float(stage_conductance), float(tank_conductance)
    except (TypeError, ValueError):
        raise ValueError("stage and tank conductance must be numbers") from None
    if not (math.isfinite(stage_conductance) and math.isfinite(tank_conductance)):
        raise ValueError("stage and tank conductance must be finite")
    if not tank_conductance > 0:
        raise ValueError(f"tank conductance {tank_conductance:.4g} S is not a loss")
    return -stage_conductance / tank_conductance


def model_conductance(stage, tank_side):
    """Stage and tank conductance at the bias-point gm, at the model's oscillation frequency.

    A code that cannot start has no steady state, so it is read at the
    small-signal resonance with the bias-point gm instead. Returns
    (stage_g, tank_g, frequency, started).
    """
    try:
        frequency = model.steady_state(stage, tank_side)["frequency"]
        started = True
    except ValueError:
        frequency = model.oscillation_frequency(stage, tank_side, stage["gm"])
        started = False
    stage_g, tank_g = model.small_signal_conductance(stage, tank_side, 2 * math.pi * frequency)
    return stage_g, tank_g, frequency, started
