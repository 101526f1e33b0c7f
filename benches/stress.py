"""Peak VCE of every npn13G2 and peak voltage across every lv MOS terminal pair."""

import itertools
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, netlist, runs, spice  # noqa: E402

# steady oscillation and the en rising edge at the highest code, which swings widest
TAIL = 7
CASES = [(band, vtune) for band in (0, 15) for vtune in (0.2, 1.3)]

# en cycled at the codes whose off gate lines lie beside falling ones: at code 5 the off bit-1 line
# runs between bits 0 and 2, and at code 2 the off bit-2 line runs beside en and bit 1; the code
# changes while en is low, so each edge of en falls on a settled oscillation at its code
CYCLE_BAND, CYCLE_VTUNE = 0, 1.3
CYCLE_TAIL = 5
CYCLE_ENABLE = [(14e-9, 0), (16e-9, 1), (28e-9, 0), (30e-9, 1)]
CYCLE_TAIL_STEPS = [(15e-9, 2), (29e-9, 5)]
CYCLE_STOP = 34e-9
CYCLE_STEADY = [(0.0, 14e-9), (16e-9, 28e-9)]

# trapezoidal at 1 ps with the default truncation tolerance read the same peaks as gear with trtol 1
# and a 0.5 ps step limit at fast_cold, where the core bases rise 0.65 V above the collectors,
# in 61% of the run time (doc/run-time.md)
METHOD = "trap"
STEP = 1e-12

# the seeded noise ends 5 ns after the start: ngspice's noise source cut the step at each of its
# samples for the whole run, which cost about a fifth of the run time and, by the first-order
# steps after each cut, read mos_peak 1.3248 V at fast_hot where runs at 0.5 ps read 1.3267 and
# 1.3275 V; with the noise ended it reads 1.3266 V (doc/run-time.md)
NOISE_STOP = 5e-9

# at slow_cold and tail code 7 the swing still fell about 0.3% a nanosecond at 20 ns in a run of
# 20 ns, so these runs last 30 ns
STOP = 30e-9
WORKERS = 2
TOP_NODES = "vcc vdig 0 en band0 band1 band2 band3 tail0 tail1 tail2 vtune out det det_ref".split()


def devices(corner):
    text = "\n".join(
        path.read_text()
        for path in (corner["netlist"], *spice.core_files(corner), Path("circuits/elvnr.sp"))
    )
    found = netlist.kit_devices(netlist.parse_subcircuits(text), "elvnr", TOP_NODES, "xdut")
    if not any(kind == "npn13g2" for _, kind, _ in found) or not any(kind.startswith("sg13_lv") for _, kind, _ in found):
        raise netlist.NetlistError("no npn13G2 or no lv MOS device found in the macro")
    return found


def case_peaks(corner, found, nodes, probes, case, folder):
    """Worst VCE and worst lv MOS pair of one case, each with where it occurs."""
    folder.mkdir(parents=True, exist_ok=True)
    if case == "cycle":
        band, vtune = CYCLE_BAND, CYCLE_VTUNE
        codes = " and ".join(str(code) for code in (CYCLE_TAIL, *(code for _, code in CYCLE_TAIL_STEPS[:-1])))
        where = f"band {band} vtune {vtune} en cycled at tail {codes}"
        time, waves = runs.startup(
            corner, band, CYCLE_TAIL, vtune, folder, "stress_en_cycle", save=probes, stop=CYCLE_STOP,
            method=METHOD, step=STEP, noise_stop=NOISE_STOP, enable_edges=CYCLE_ENABLE, tail_steps=CYCLE_TAIL_STEPS,
        )
        steady = CYCLE_STEADY
    else:
        band, vtune = case
        where = f"band {band} vtune {vtune}"
        name = f"stress_band{band}_vtune{vtune:g}".replace(".", "p")
        time, waves = runs.startup(corner, band, TAIL, vtune, folder, name, save=probes, stop=STOP, method=METHOD, step=STEP, noise_stop=NOISE_STOP)
        steady = [(0.0, time[-1])]

    # every run must reach a steady oscillation before en falls or the run ends, or its peaks mean nothing
    for start, end in steady:
        span = (time >= start) & (time <= end)
        measure.t90(time[span], waves[0][span] - waves[1][span], max(start, runs.ENABLE_TIME), runs.STARTUP_WINDOW)

    voltage = dict(zip(nodes, waves[2:]))
    voltage["0"] = numpy.zeros_like(time)
    vce_peak = (0.0, "")
    mos_peak = (0.0, "")
    for path, kind, terminals in found:
        if kind == "npn13g2":
            value = float(numpy.max(voltage[terminals["c"]] - voltage[terminals["e"]]))
            if value > vce_peak[0]:
                vce_peak = (value, f"{path} {where}")
        else:
            for first, second in itertools.combinations("dgsb", 2):
                value = float(numpy.max(numpy.abs(voltage[terminals[first]] - voltage[terminals[second]])))
                if value > mos_peak[0]:
                    mos_peak = (value, f"{path} {first}{second} {where}")
    return vce_peak, mos_peak


def main():
    corner = spice.corner()
    folder = corner["folder"]
    found = devices(corner)
    nodes = sorted({node for _, _, terminals in found for node in terminals.values()} - {"0"})
    probes = ("v(xdut.bp)", "v(xdut.bn)") + tuple(f"v({node})" for node in nodes)

    # two cases at once, each in its own folder, the longest first
    cases = ["cycle", *CASES]
    folders = [folder / f"case{index}" for index in range(len(cases))]
    count = len(cases)
    with ProcessPoolExecutor(WORKERS) as pool:
        peaks = list(pool.map(case_peaks, [corner] * count, [found] * count, [nodes] * count, [probes] * count, cases, folders))
    vce_peak = max((vce for vce, _ in peaks), key=lambda item: item[0])
    mos_peak = max((mos for _, mos in peaks), key=lambda item: item[0])

    print(f"worst npn13G2: {vce_peak[1]}")
    print(f"worst lv MOS pair: {mos_peak[1]}")
    print(f"vce_peak_v = {vce_peak[0]:.4f}")
    print(f"mos_peak_v = {mos_peak[0]:.4f}")


if __name__ == "__main__":
    main()
