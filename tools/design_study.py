"""Design study of the tank with the core model, at every corner at the trimmed codes, too long for CI."""

import argparse
import datetime
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import corners  # noqa: E402
from elvnr import model, model_fit, runs, spice  # noqa: E402

GENERATOR = "tools/design_study.py"
WORKERS = 3
BOLTZMANN_OVER_Q = 8.617333e-5
OFF_GM = 1e-9

# on-state Q of one bank unit at 24 GHz, from 0.21 mS a unit over its 10.8 fF
UNIT_Q_TODAY = 7.5

# supply at tail code 7, typical, from the supply bench of the closing CI run of a408a93
SUPPLY_CODE7_MA = 23.814

# candidate: C1 and Ce scale, stage Nx and parallel devices, tail DAC scale, tail law exponent
# (current as T^n, the PTAT tail is n = 1), ground-like base wiring cut (fF a side) and bank unit Q;
# with swing_mv the DAC scale is found that gives that model base swing at typical, today's 241 mV
CANDIDATES = {
    "today": dict(c1=1.0, ce=1.0, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=None),
    "wiring 30 fF": dict(c1=1.0, ce=1.0, nx=10, devices=1, dac=1.0, law=1.0, wiring=30, unit_q=None),
    "unit Q 15": dict(c1=1.0, ce=1.0, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=15),
    "tail x1.3": dict(c1=1.0, ce=1.0, nx=10, devices=1, dac=1.3, law=1.0, wiring=0, unit_q=None),
    "C x1.3": dict(c1=1.3, ce=1.3, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=None),
    "C x1.3, tail x1.3": dict(c1=1.3, ce=1.3, nx=10, devices=1, dac=1.3, law=1.0, wiring=0, unit_q=None),
    "C x1.5, tail x1.5": dict(c1=1.5, ce=1.5, nx=10, devices=1, dac=1.5, law=1.0, wiring=0, unit_q=None),
    "C x1.5, tail x1.5, 2 devices": dict(c1=1.5, ce=1.5, nx=10, devices=2, dac=1.5, law=1.0, wiring=0, unit_q=None),
    "Ce x1.6, C1 x1.3, tail x1.4": dict(c1=1.3, ce=1.6, nx=10, devices=1, dac=1.4, law=1.0, wiring=0, unit_q=None),
    "C x1.3, tail x1.3, law T^1.5": dict(c1=1.3, ce=1.3, nx=10, devices=1, dac=1.3, law=1.5, wiring=0, unit_q=None),
    "C x1.3, tail x1.3, Q 15, wiring 30": dict(c1=1.3, ce=1.3, nx=10, devices=1, dac=1.3, law=1.0, wiring=30, unit_q=15),
    "C x1.5, tail x1.5, Q 15, wiring 30": dict(c1=1.5, ce=1.5, nx=10, devices=1, dac=1.5, law=1.0, wiring=30, unit_q=15),
    "C x1.5, tail x1.5, Q 15, wiring 30, T^1.5": dict(c1=1.5, ce=1.5, nx=10, devices=1, dac=1.5, law=1.5, wiring=30, unit_q=15),
    "C x1.8, tail x1.8, Q 15, wiring 30": dict(c1=1.8, ce=1.8, nx=10, devices=1, dac=1.8, law=1.0, wiring=30, unit_q=15),
    "C x1.8, tail x1.2, Q 15, wiring 30": dict(c1=1.8, ce=1.8, nx=10, devices=1, dac=1.2, law=1.0, wiring=30, unit_q=15),
    "C x2.0, tail x1.2, Q 15, wiring 30": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.2, law=1.0, wiring=30, unit_q=15),
    "C x2.0, tail x1.2, Q 15": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.2, law=1.0, wiring=0, unit_q=15),
    "C x2.2, tail x1.2, Q 15": dict(c1=2.2, ce=2.2, nx=10, devices=1, dac=1.2, law=1.0, wiring=0, unit_q=15),
    "C x2.0, tail x1.0, Q 15": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=15),
    "C1 x1.6, Ce x2.4, tail x1.2, Q 15": dict(c1=1.6, ce=2.4, nx=10, devices=1, dac=1.2, law=1.0, wiring=0, unit_q=15),
    "C1 x2.4, Ce x1.6, tail x1.2, Q 15": dict(c1=2.4, ce=1.6, nx=10, devices=1, dac=1.2, law=1.0, wiring=0, unit_q=15),
    "C x2.0, tail x1.2, Q 15, T^1.3": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.2, law=1.3, wiring=0, unit_q=15),
    "C x1.5, tail x1.2, Q 15, T^1.8": dict(c1=1.5, ce=1.5, nx=10, devices=1, dac=1.2, law=1.8, wiring=0, unit_q=15),
    "C x1.8, tail x1.2, Q 15, T^1.8": dict(c1=1.8, ce=1.8, nx=10, devices=1, dac=1.2, law=1.8, wiring=0, unit_q=15),
    "C x1.8, tail x1.2, Q 15, wiring 30, T^1.8": dict(c1=1.8, ce=1.8, nx=10, devices=1, dac=1.2, law=1.8, wiring=30, unit_q=15),
    "C x1.8, tail x1.2, Q 15, wiring 30, T^2.5": dict(c1=1.8, ce=1.8, nx=10, devices=1, dac=1.2, law=2.5, wiring=30, unit_q=15),

    "C x1.3, Q 15": dict(c1=1.3, ce=1.3, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=15),
    "C x1.3, tail x1.2, Q 15": dict(c1=1.3, ce=1.3, nx=10, devices=1, dac=1.2, law=1.0, wiring=0, unit_q=15),
    "C x1.5, tail x1.2, Q 15": dict(c1=1.5, ce=1.5, nx=10, devices=1, dac=1.2, law=1.0, wiring=0, unit_q=15),
    "C1 x1.8, Ce x1.3, tail x1.2, Q 15": dict(c1=1.8, ce=1.3, nx=10, devices=1, dac=1.2, law=1.0, wiring=0, unit_q=15),
    "C x1.5, tail x1.2, Q 15, 2 devices": dict(c1=1.5, ce=1.5, nx=10, devices=2, dac=1.2, law=1.0, wiring=0, unit_q=15),
    "C x1.5, tail x1.2, Q 15, wiring 30, 2 devices": dict(c1=1.5, ce=1.5, nx=10, devices=2, dac=1.2, law=1.0, wiring=30, unit_q=15),

    "swing 241, C x1.5, Q 15": dict(c1=1.5, ce=1.5, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=15, swing_mv=241),
    "swing 241, C x1.5, Q 15, 2 devices": dict(c1=1.5, ce=1.5, nx=10, devices=2, dac=1.0, law=1.0, wiring=0, unit_q=15, swing_mv=241),
    "swing 241, C x1.5, Q 15, wiring 30, 2 devices": dict(c1=1.5, ce=1.5, nx=10, devices=2, dac=1.0, law=1.0, wiring=30, unit_q=15, swing_mv=241),
    "swing 241, C x2.0, Q 15, wiring 30, 2 devices": dict(c1=2.0, ce=2.0, nx=10, devices=2, dac=1.0, law=1.0, wiring=30, unit_q=15, swing_mv=241),
    "swing 241, C1 x2.0, Ce x1.5, Q 15, wiring 30, 2 devices": dict(c1=2.0, ce=1.5, nx=10, devices=2, dac=1.0, law=1.0, wiring=30, unit_q=15, swing_mv=241),
    "swing 260, C x1.5, Q 15, wiring 30, 2 devices": dict(c1=1.5, ce=1.5, nx=10, devices=2, dac=1.0, law=1.0, wiring=30, unit_q=15, swing_mv=260),

    "swing 241, C x2.0, Q 15": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=15, swing_mv=241),
    "swing 241, C x2.5, Q 15": dict(c1=2.5, ce=2.5, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=15, swing_mv=241),
    "swing 241, C x2.0, Q 15, 2 devices": dict(c1=2.0, ce=2.0, nx=10, devices=2, dac=1.0, law=1.0, wiring=0, unit_q=15, swing_mv=241),
    "swing 241, C x1.5, Q 15, T^1.3": dict(c1=1.5, ce=1.5, nx=10, devices=1, dac=1.0, law=1.3, wiring=0, unit_q=15, swing_mv=241),
    "swing 270, C x1.5, Q 15": dict(c1=1.5, ce=1.5, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=15, swing_mv=270),
    "swing 270, C x2.0, Q 15, T^1.3": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.0, law=1.3, wiring=0, unit_q=15, swing_mv=270),

    "swing 270, C x2.0, Q 15": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.0, law=1.0, wiring=0, unit_q=15, swing_mv=270),
    "swing 270, C x2.0, Q 15, wiring 30": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.0, law=1.0, wiring=30, unit_q=15, swing_mv=270),
    "swing 270, C x2.0, Q 15, wiring 30, T^1.3": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.0, law=1.3, wiring=30, unit_q=15, swing_mv=270),
    "swing 280, C x2.0, Q 15, T^1.3": dict(c1=2.0, ce=2.0, nx=10, devices=1, dac=1.0, law=1.3, wiring=0, unit_q=15, swing_mv=280),
    "swing 270, C x1.8, Q 15, T^1.5": dict(c1=1.8, ce=1.8, nx=10, devices=1, dac=1.0, law=1.5, wiring=0, unit_q=15, swing_mv=270),

}


def prepared(name, folder):
    os.chdir(ROOT)
    corners.prepare(name, folder, extracted=True)
    return spice.corner()


def measured_corner(name, folder):
    """The conductance bench's split at the trimmed codes, and the blocks the model needs, at one corner."""
    corner = prepared(name, folder)
    codes = runs.trimmed_codes(corner, folder)
    band, code = codes["band"], codes["tail"]
    frequency = runs.frequency(corner, band, code, 0.75, folder, "oscillation")

    def admittance(body, at_band, label):
        return runs.side_admittance(corner, at_band, code, body, frequency, folder, label)

    core_on = admittance(runs.CORE_ON, band, "core_on")
    core_off = admittance(runs.CORE_OFF, band, "core_off")
    core_off_band0 = admittance(runs.CORE_OFF, 0, "core_off_band0")
    loaded = admittance(runs.LOADED_CORE, band, "loaded_core")
    coil = admittance(runs.COIL, band, "coil")
    varactor = model_fit.varactor_admittance(corner, 0.75, folder, "varactor")

    capacitors = model_fit.capacitors(corner, folder)
    stage = model_fit.stage_parameters(corner, code, folder, capacitors)
    top_current, _ = model_fit.tail(corner, 7, folder, "tail_code7")
    return {
        "top_current": top_current,
        "corner": corner,
        "band": band,
        "code": code,
        "frequency": frequency,
        "stage_bench": core_on - core_off,
        "tank_rest": loaded - (core_on - core_off),
        "units": core_off - core_off_band0,
        "varactor": varactor,
        "coil": coil,
        "capacitors": capacitors,
        "stage": stage,
    }


def device_stage(measured, candidate, folder):
    """Stage dict of a candidate at the corner's trimmed code, from a fit of its device at the candidate's current."""
    corner = measured["corner"]
    base = measured["stage"]
    kelvin = corner["temp"] + 273.15
    current = base["tail_current"] * candidate["dac"] * (kelvin / 300.15) ** (candidate["law"] - 1)
    per_device = current / candidate["devices"]
    label = f"device_nx{candidate['nx']}_{per_device * 1e6:.0f}ua"
    device, cje, tf = model_fit.device_fit(corner, candidate["nx"], per_device, folder, label)
    count = candidate["devices"]
    c1, ce = measured["capacitors"]
    tail_capacitance = base["ce"] - ce
    return {
        "rb": device["rb"] / count,
        "cje": cje * count,
        "tf": tf,
        "gm": device["gm"] * count,
        "ro": device["ro"] / count,
        "cmu": device["cmu"] * count,
        "c1": c1 * candidate["c1"],
        "ce": ce * candidate["ce"] + tail_capacitance,
        "beta": device["gm"] * device["rpi"],
        "tail_current": current,
    }


def idle(stage):
    """The stage with its tail off: no transconductance and no rpi from beta."""
    off = dict(stage, gm=OFF_GM)
    off.pop("beta", None)
    return off


def stage_increment(omega, stage, gm):
    """What the tail adds at the base, as the conductance bench splits it: the stage at gm less the stage off."""
    return model.core_admittance(omega, stage, gm) - model.core_admittance(omega, idle(stage), OFF_GM)


def evaluate(measured, candidate, stage):
    """Conductance ratio, coil, steady state and base swing of a candidate at one corner."""
    omega = 2 * math.pi * measured["frequency"]
    today = measured["stage"]

    # the bench's stage against the model's, which calibrates the candidate's stage
    bench = measured["stage_bench"]
    modelled = stage_increment(omega, today, today["gm"])
    scale = complex(bench.real / modelled.real, bench.imag / modelled.imag)

    def calibrated(value):
        return complex(value.real * scale.real, value.imag * scale.imag)

    # the rest of the tank: the idle stage's change, the wiring cut and the bank unit Q
    rest = measured["tank_rest"]
    rest += model.core_admittance(omega, idle(stage), OFF_GM) - model.core_admittance(omega, idle(today), OFF_GM)
    rest -= 1j * omega * candidate["wiring"] * 1e-15
    units = measured["units"]
    if candidate["unit_q"] is not None:
        rest -= units.real * (1 - UNIT_Q_TODAY / candidate["unit_q"])

    # bank and varactor follow the tank's capacitance, so that the band plan keeps its steps
    total_today = (measured["tank_rest"] + bench).imag / omega
    total_new = (rest + calibrated(stage_increment(omega, stage, stage["gm"]))).imag / omega
    follow = total_new / total_today - 1
    rest += follow * (measured["units"] + measured["varactor"])

    # steady state: the large-signal gm that cancels the loss with the coil re-centred on the same frequency
    coil = measured["coil"]

    def net(gm):
        core = rest + calibrated(stage_increment(omega, stage, gm))
        scale_coil = -core.imag / coil.imag
        return (core + scale_coil * coil).real, scale_coil

    if net(stage["gm"])[0] >= 0:
        large_gm, coil_scale, swing, x = math.nan, net(stage["gm"])[1], math.nan, math.nan
    else:
        large_gm = brentq(lambda gm: net(gm)[0], stage["gm"] * 1e-4, stage["gm"], xtol=1e-12, rtol=1e-10)
        coil_scale = net(large_gm)[1]
        x = model.junction_amplitude(large_gm / stage["gm"])
        thermal = BOLTZMANN_OVER_Q * (measured["corner"]["temp"] + 273.15)
        swing = x * thermal / abs(model.junction_voltage(omega, stage, large_gm))

    stage_small = calibrated(stage_increment(omega, stage, stage["gm"]))
    tank = rest + coil_scale * coil
    return {
        "ratio": -stage_small.real / tank.real,
        "stage_ms": stage_small.real * 1e3,
        "tank_ms": tank.real * 1e3,
        "coil_ms": (coil_scale * coil).real * 1e3,
        "inductance_scale": 1 / coil_scale,
        "x": x,
        "swing_v": swing,
        "tail_ma": stage["tail_current"] * 1e3,
        "r": stage["gm"] / (omega * (stage["c1"] + stage["ce"])),
        "calibration": scale,
    }


def swing_scale(measured, candidate, folder):
    """Tail DAC scale at which the candidate's base swing at this corner meets its swing_mv."""

    def miss(scale):
        trial = dict(candidate, dac=scale)
        return evaluate(measured, trial, device_stage(measured, trial, folder))["swing_v"] * 1e3 - candidate["swing_mv"]

    return brentq(miss, 0.6, 2.5, xtol=1e-3)


def scaled_candidates(folder):
    """Candidates with a base swing to meet get the DAC scale that meets it at typical."""
    measured = measured_corner("typical", folder)
    return {
        label: dict(candidate, dac=round(swing_scale(measured, candidate, folder), 3)) if "swing_mv" in candidate else candidate
        for label, candidate in CANDIDATES.items()
    }


def corner_job(job):
    name, folder, candidates = job
    measured = measured_corner(name, folder)
    results = {}
    for label, candidate in candidates.items():
        stage = device_stage(measured, candidate, folder)
        results[label] = evaluate(measured, candidate, stage)
    summary = {key: measured[key] for key in ("band", "code", "frequency", "top_current")}
    summary["calibration"] = results["today"]["calibration"]
    summary["stage_bench_ms"] = measured["stage_bench"].real * 1e3
    summary["tank_bench_ms"] = (measured["tank_rest"] + measured["coil"]).real * 1e3
    summary["units_ms"] = measured["units"].real * 1e3
    return name, summary, results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/design_study")
    parser.add_argument("--output", default="doc/results/design_study.txt")
    parser.add_argument("--workers", type=int, choices=range(1, WORKERS + 1), default=WORKERS)
    arguments = parser.parse_args()
    start = time.monotonic()
    names = list(corners.corners())
    build = ROOT / arguments.build
    candidates = scaled_candidates(build / "typical")
    with ProcessPoolExecutor(arguments.workers) as pool:
        found = list(pool.map(corner_job, [(name, build / name, candidates) for name in names]))

    typical = {label: result for name, _, results in found if name == "typical" for label, result in results.items()}
    lines = [
        f"# generated by {GENERATOR}, {datetime.date.today().isoformat()}, extracted core, model",
        "# each corner at its trimmed codes: the conductance bench's split (.ac of the core with its tail on and off,",
        "# the loaded core and the coil at the oscillation frequency), with the model's stage for each candidate,",
        "# calibrated on the bench's stage of today's core; the coil is re-centred on the same frequency at its stated Q",
    ]
    for name, summary, _ in found:
        lines.append(
            f"# {name}: band {summary['band']}, tail code {summary['code']}, {summary['frequency'] / 1e9:.4f} GHz, "
            f"bench stage {summary['stage_bench_ms']:.3f} mS, tank {summary['tank_bench_ms']:.3f} mS, "
            f"on units {summary['units_ms']:.3f} mS, bench over model stage {summary['calibration'].real:.3f} (real) "
            f"{summary['calibration'].imag:.3f} (imaginary), tail code 7 {summary['top_current'] * 1e3:.3f} mA a side"
        )
    top = next(summary["top_current"] for name, summary, _ in found if name == "typical")
    lines.append(f"# supply_ma: the supply bench's {SUPPLY_CODE7_MA} mA at tail code 7, typical, with the tail DAC scaled")
    lines.append("# output_mv: 315 mV times the base swing over that at typical, with the buffer's gain set to land 315 mV there")
    for label, candidate in candidates.items():
        if "swing_mv" in candidate:
            lines.append(f"# {label}: tail DAC scale {candidate['dac']:.3f} for a base swing of {candidate['swing_mv']:g} mV at typical")
    lines.append("candidate corner ratio stage_ms tank_ms coil_ms inductance_scale tail_ma core_ma supply_ma r x swing_v output_mv")
    for label in CANDIDATES:
        for name, _, results in found:
            result = results[label]
            output = 315 * result["swing_v"] / typical[label]["swing_v"]
            candidate = candidates[label]
            supply = SUPPLY_CODE7_MA + 2 * top * 1e3 * (candidate["dac"] - 1)
            lines.append(
                f"{label.replace(' ', '_').replace(',', '')} {name} {result['ratio']:.3f} {result['stage_ms']:.3f} "
                f"{result['tank_ms']:.3f} {result['coil_ms']:.3f} {result['inductance_scale']:.4f} {result['tail_ma']:.4f} "
                f"{2 * result['tail_ma']:.3f} {supply:.2f} "
                f"{result['r']:.3f} {result['x']:.2f} {result['swing_v']:.4f} {output:.1f}"
            )
    path = ROOT / arguments.output
    path.write_text("\n".join(lines) + "\n")
    print(path)
    print(f"design study: {(time.monotonic() - start) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
