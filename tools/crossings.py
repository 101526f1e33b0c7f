"""The function bench at the crossings of process, passives and supplies that the corners leave out,
and the output bench at the crossing where a trimmed part's output falls furthest."""

import argparse
import datetime
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import corners  # noqa: E402
from elvnr import measure, runs, spice  # noqa: E402

GENERATOR = "tools/crossings.py"
DECK = ROOT / "benches" / "function.sp"
POST = ROOT / "benches" / "function_post.py"
WORKERS = 2


def crossing(process, passives, hbt, vdd, temp, vdig):
    return {"process": process, "res": passives, "cap": passives, "hbt": hbt, "vdd": vdd, "temp": temp, "params": {"vdig": vdig}}


# passives against transistors, each process at the other end of vcc, and vdig at the other end from vcc
CROSSINGS = {
    "ss_bcs_cold": crossing("ss", "bcs", "wcs", 1.43, -40, 1.14),
    "ss_bcs_hot": crossing("ss", "bcs", "wcs", 1.43, 105, 1.14),
    "ff_wcs_cold": crossing("ff", "wcs", "bcs", 1.57, -40, 1.26),
    "ff_wcs_hot": crossing("ff", "wcs", "bcs", 1.57, 105, 1.26),
    "ss_157_cold": crossing("ss", "wcs", "wcs", 1.57, -40, 1.26),
    "ss_157_hot": crossing("ss", "wcs", "wcs", 1.57, 105, 1.26),
    "ff_143_cold": crossing("ff", "bcs", "bcs", 1.43, -40, 1.14),
    "typical_vdig_114": crossing("tt", "typ", "typ", 1.5, 27, 1.14),
    "typical_vdig_126": crossing("tt", "typ", "typ", 1.5, 27, 1.26),
    "slow_cold_vdig_126": crossing("ss", "wcs", "wcs", 1.43, -40, 1.26),
    "slow_hot_vdig_126": crossing("ss", "wcs", "wcs", 1.43, 105, 1.26),
    "fast_cold_vdig_114": crossing("ff", "bcs", "bcs", 1.57, -40, 1.14),
    "fast_hot_vdig_126": crossing("ff", "bcs", "bcs", 1.43, 105, 1.26),
}


# a fast part with slow passives, trimmed at test conditions with its own process, then held cold at
# vtune 0.2 V, where each drift of the output takes it down, at both ends of vcc and vdig
OUTPUT_CROSSINGS = {
    "ff_wcs_cold_trimmed": (crossing("ff", "wcs", "bcs", 1.57, -40, 1.14), 0.2),
    "ff_wcs_cold_143_114_trimmed": (crossing("ff", "wcs", "bcs", 1.43, -40, 1.14), 0.2),
    "ff_wcs_cold_143_126_trimmed": (crossing("ff", "wcs", "bcs", 1.43, -40, 1.26), 0.2),
}

# a fast part, trimmed at test conditions, then held hot at the top of vcc and the bottom of vdig with
# vtune at its low end, where the band bottom rises furthest; the frequency is the converged reading
TUNING_CROSSINGS = {
    "ff_bcs_hot_157_114_trimmed": (crossing("ff", "bcs", "bcs", 1.57, 105, 1.14), 0.2),
}


def spec_row(name):
    limits = tomllib.loads((ROOT / "signoff" / "elvnr.limits.toml").read_text())
    return next(spec for spec in limits["spec"] if spec["name"] == name)


def output_limits():
    """min and max of the output rows, from the limits file."""
    row = spec_row("output_corners")
    return float(row["min"]), float(row["max"])


OUTPUT_LIMITS = output_limits()
# the band's lowest frequency must reach down to this, from the limits file
TUNING_LOW_MAX = float(spec_row("tuning_low")["max"])


def trimmed_part(name, folder, setting):
    """The crossing's run corner and the codes that the production trim picks for its process."""
    os.chdir(ROOT)
    corners.prepare(name, folder, extracted=True, corner=setting)
    corner = spice.corner()
    return corner, runs.trimmed_codes(corner, folder)


def run_output_crossing(job):
    name, folder = job
    setting, vtune = OUTPUT_CROSSINGS[name]
    corner, codes = trimmed_part(name, folder, setting)
    time, (out,) = runs.settled(corner, codes["band"], codes["tail"], vtune, folder, "output", ("v(out)",), runs.SETTLED_STOP, "kick")
    peak = measure.settled_amplitude(time, out, runs.SETTLED_WINDOW) * 1e3
    return name, {"band": codes["band"], "tail": codes["tail"], "vtune": vtune, "out_peak_mv": peak}


def output_line(name, figures):
    setting = OUTPUT_CROSSINGS[name][0]
    low, high = OUTPUT_LIMITS
    verdict = "met" if low <= figures["out_peak_mv"] <= high else "missed"
    return (
        f"{name} {setting['process']} {setting['res']} {setting['hbt']} {setting['vdd']:g} {setting['temp']:g} "
        f"{setting['params']['vdig']:g} {figures['vtune']:g} {figures['band']} {figures['tail']} "
        f"{figures['out_peak_mv']:.2f} {low:g}-{high:g} {verdict}"
    )


def run_tuning_crossing(job):
    name, folder = job
    setting, vtune = TUNING_CROSSINGS[name]
    corner, codes = trimmed_part(name, folder, setting)
    frequency = runs.converged_frequency(corner, codes["band"], codes["tail"], vtune, folder, "tuning")
    return name, {"band": codes["band"], "tail": codes["tail"], "vtune": vtune, "fosc_ghz": frequency / 1e9}


def tuning_line(name, figures):
    setting = TUNING_CROSSINGS[name][0]
    verdict = "met" if figures["fosc_ghz"] <= TUNING_LOW_MAX else "missed"
    return (
        f"{name} {setting['process']} {setting['res']} {setting['hbt']} {setting['vdd']:g} {setting['temp']:g} "
        f"{setting['params']['vdig']:g} {figures['vtune']:g} {figures['band']} {figures['tail']} "
        f"{figures['fosc_ghz']:.4f} {TUNING_LOW_MAX:g} {verdict}"
    )


def run_crossing(job):
    name, folder = job
    os.chdir(ROOT)
    corners.prepare(name, folder, extracted=True, corner=CROSSINGS[name])
    folder = Path(folder)
    # as the sign-off runs a deck: its title, the corner's header and cells, then the rest of the deck
    title, _, body = DECK.read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    (folder / DECK.name).write_text("\n".join([title, ".include header.spice", ".include cells.spice", body]))
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "function.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {done.returncode}")
    post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    if post.returncode != 0:
        raise RuntimeError(f"{name}: {post.stderr.strip()}")
    figures = {}
    for line in post.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key.strip()] = float(value)
    for key in ("fosc_ghz", "out_peak_mv", "common_mode_pct"):
        if key not in figures:
            raise RuntimeError(f"{name}: no {key} from the function bench")
    return name, figures


def write_table(path, what, columns, rows, echo=True):
    """A results file of the tool: what it holds, its columns, then one line a crossing."""
    lines = [f"# generated by {GENERATOR}, {datetime.date.today().isoformat()}, extracted core and output cell, {what}", f"# {columns}", *rows]
    path.write_text("\n".join(lines) + "\n")
    print(path)
    if echo:
        print("\n".join(rows))


TRIMMED = "trim at 27 C, 1.5 V and vdig 1.2 V with the crossing's process, codes held"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--output", default="doc/results/crossings.txt")
    parser.add_argument("--output-crossings", default="doc/results/crossings_output.txt")
    parser.add_argument("--tuning-crossings", default="doc/results/crossings_tuning.txt")
    parser.add_argument("--workers", type=int, choices=range(1, WORKERS + 1), default=WORKERS)
    arguments = parser.parse_args()
    start = time.monotonic()
    jobs = [(name, ROOT / arguments.build / name) for name in CROSSINGS]
    output_jobs = [(name, ROOT / arguments.build / name) for name in OUTPUT_CROSSINGS]
    tuning_jobs = [(name, ROOT / arguments.build / name) for name in TUNING_CROSSINGS]
    with ProcessPoolExecutor(arguments.workers) as pool:
        output_results = pool.map(run_output_crossing, output_jobs)
        tuning_results = pool.map(run_tuning_crossing, tuning_jobs)
        results = dict(pool.map(run_crossing, jobs))
        output_results = dict(output_results)
        tuning_results = dict(tuning_results)
    rows = []
    for name, setting in CROSSINGS.items():
        figures = results[name]
        rows.append(
            f"{name} {setting['process']} {setting['res']} {setting['hbt']} {setting['vdd']:g} {setting['temp']:g} "
            f"{setting['params']['vdig']:g} {figures['fosc_ghz']:.4f} {figures['out_peak_mv']:.2f} {figures['common_mode_pct']:.3f}"
        )
    write_table(ROOT / arguments.output, "function bench (band 8, tail code 4, vtune 0.75 V)",
                "crossing process passives hbt vdd temp vdig fosc_ghz out_peak_mv common_mode_pct", rows, echo=False)
    write_table(ROOT / arguments.output_crossings, f"output bench: {TRIMMED}",
                "crossing process passives hbt vdd temp vdig vtune band tail out_peak_mv limit_mv verdict",
                [output_line(name, output_results[name]) for name in OUTPUT_CROSSINGS])
    write_table(ROOT / arguments.tuning_crossings, f"tuning bench's frequency run, converged: {TRIMMED}",
                "crossing process passives hbt vdd temp vdig vtune band tail fosc_ghz limit_max_ghz verdict",
                [tuning_line(name, tuning_results[name]) for name in TUNING_CROSSINGS])
    print(f"crossings: {(time.monotonic() - start) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
