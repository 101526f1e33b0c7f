"""Start of the PTAT tail reference on a vcc ramp, and the vcc-first power-up sequence."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvnr import measure, netlist, peaks, runs, spice  # noqa: E402

RAMP = 1e-6
CHECK = RAMP + 0.5e-6
RAMP_STOP = RAMP + 1e-6
RAMP_TAIL = 7

# the slow limit of the ramp, a dc sweep of vcc from 0 that follows its own solution up, because a
# microsecond ramp kicks the ptat core out of its zero-current state through junction capacitance
SWEEP_STEP = 0.01

# collector current of the reference's nx=8 device, in the schematic tail or flat in the extracted core
REFERENCE_SCHEMATIC = "@q.xdut.xcore.xtail.xqr2.qnpn13g2[ic]"
REFERENCE_EXTRACTED = "@q.xdut.xcore.xtail_xqr2.qnpn13g2[ic]"
BIAS = "v(xdut.vbias)"
TOP_NODES = "vcc vdig 0 en band0 band1 band2 band3 tail0 tail1 tail2 vtune out det det_ref".split()


def reference_probe(run_corner):
    return REFERENCE_SCHEMATIC if spice.has_subcircuit(run_corner, "elvnr_tail") else REFERENCE_EXTRACTED

# vcc first, then vdig with en and the codes
SEQUENCE_CORNER = "fast_cold"
SEQUENCE_TAIL = 7
SEQUENCE_BAND = 15
DIGITAL_START = 0.2e-9
DIGITAL_RAMP = 10e-9
SEQUENCE_STOP = DIGITAL_START + DIGITAL_RAMP + 20e-9
OPTIONS = ".option trtol=1"
MAX_STEP = 0.5e-12


def sources(run_corner, supply, digital, enable, band, tail):
    lines = [
        f"vsupply vsrc 0 {supply}",
        "rsupply vsrc vcc 0.5",
        f"vdigital dsrc 0 {digital}",
        "rdigital dsrc vdig 1",
    ]
    if enable == "vdig":
        lines.append("renable vdig en 200")
    else:
        lines += [f"venable esrc 0 {run_corner['vdig']}", "renable esrc en 200"]
    for index, level in enumerate(spice.bits(band, 4)):
        lines.append(f"rband{index} {'vdig' if level else '0'} band{index} 1k")
    for index, level in enumerate(spice.bits(tail, 3)):
        lines.append(f"rtail{index} {'vdig' if level else '0'} tail{index} 1k")
    return lines


def deck(run_corner, title, body, control, damped):
    lines = [
        title,
        f".include {run_corner['header']}",
        f".include {run_corner['netlist']}",
        *spice.core_include(run_corner),
        f".include {Path.cwd() / 'circuits' / 'elvnr.sp'}",
        ".option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10",
        runs.temperature_line(run_corner),
        "",
        *body,
        "vtune vtsrc 0 0.75",
        "rtune vtsrc vtune 1k",
        "",
        " ".join(["xdut", *TOP_NODES, "elvnr"]),
        "rload out 0 50",
        "rdet det 0 1meg",
        "cdet det 0 10p",
        "rdetref det_ref 0 1meg",
        "cdetref det_ref 0 10p",
    ]
    if damped:
        # 10 ohm across the tank holds the core below its oscillation threshold, so the
        # microsecond ramp needs no picosecond steps and the bias network keeps all its loads
        lines.append("rdamp xdut.bp xdut.bn 10")
    lines += ["", ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(run_corner, folder, name, body):
    """Reference current and bias line at the operating point of body.

    A solve that stops is tried again with the guides of the kick start (spice.OP_GUIDES): the plain
    solve at fast_hot stopped on a NaN in the self-heating node of the reference's nx=8 device.
    """
    probe = reference_probe(run_corner)
    control = ["op", f"print {probe} {BIAS}"]

    def build(guide):
        guided = body + spice.guide_lines(guide, run_corner["vdd"], ("xdut.bp", "xdut.bn"))
        return deck(run_corner, f"elvnr reference, {name}", guided, control, damped=True)

    log = spice.run_with_guides(build, spice.OP_GUIDES, folder, name)
    try:
        values = measure.printed_values(log, [probe, BIAS])
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    return values[probe], values[BIAS]


def ramp_case(run_corner, folder):
    vdd = run_corner["vdd"]
    steady = sources(run_corner, vdd, run_corner["vdig"], "high", 0, RAMP_TAIL)
    settled_current, settled_bias = operating_point(run_corner, folder, "ramp_settled", steady)
    if not settled_current > 0:
        raise spice.SimulationError(f"reference operating point carries {settled_current:.3g} A")

    ramp = sources(run_corner, f"pwl(0 0 {RAMP:g} {vdd})", run_corner["vdig"], "high", 0, RAMP_TAIL)
    vectors = f"v(vcc) {BIAS} {reference_probe(run_corner)}"
    control = [f"save {vectors}", f"tran 2n {RAMP_STOP:g}", f"wrdata ramp.txt {vectors}"]
    spice.run(deck(run_corner, "elvnr reference, vcc ramp", ramp, control, damped=True), folder, "ramp")
    time, (supply, bias, current) = measure.read_wrdata(Path(folder) / "ramp.txt")

    after = measure.level_at(time, current, CHECK)
    swept = quasi_static_current(run_corner, folder)
    ratios = (after / settled_current, swept / settled_current)
    print(f"reference_settled_ua = {settled_current * 1e6:.2f}")
    print(f"reference_swept_ua = {swept * 1e6:.2f}")
    print(f"reference_after_ramp_ua = {after * 1e6:.2f}")
    print(f"bias_settled_v = {settled_bias:.4f}")
    print(f"bias_after_ramp_v = {measure.level_at(time, bias, CHECK):.4f}")
    print(f"bias_headroom_min_v = {float(numpy.min((supply - bias)[time >= RAMP])):.4f}")
    print(f"ramp_ratio = {ratios[0]:.4f}")
    print(f"swept_ratio = {ratios[1]:.4f}")
    print(f"start_ratio = {measure.farthest_from_one(ratios):.4f}")


def quasi_static_current(run_corner, folder):
    """Reference current at full vcc after a dc sweep of vcc up from 0."""
    body = sources(run_corner, 0, run_corner["vdig"], "high", 0, RAMP_TAIL)
    probe = reference_probe(run_corner)
    control = [f"save v(vcc) {probe}", f"dc vsupply 0 {run_corner['vdd']:g} {SWEEP_STEP:g}", f"wrdata swept.txt v(vcc) {probe}"]
    spice.run(deck(run_corner, "elvnr reference, dc sweep of vcc", body, control, damped=True), folder, "swept")
    supply, (_, current) = measure.read_wrdata(Path(folder) / "swept.txt")
    if abs(supply[-1] - run_corner["vdd"]) > SWEEP_STEP:
        raise spice.SimulationError(f"the vcc sweep stopped at {supply[-1]:.3f} V")
    return float(current[-1])


def macro_devices(run_corner):
    text = "\n".join(
        path.read_text()
        for path in (run_corner["netlist"], *spice.core_files(run_corner), Path("circuits/elvnr.sp"))
    )
    return netlist.kit_devices(netlist.parse_subcircuits(text), "elvnr", TOP_NODES, "xdut")


def sequence_case(run_corner, folder):
    vdd, vdig = run_corner["vdd"], run_corner["vdig"]
    found = macro_devices(run_corner)
    nodes = sorted({node for _, _, terminals in found for node in terminals.values()} - {"0"})
    probes = " ".join(f"v({node})" for node in nodes)

    # vcc ramps with vdig at ground, so every code and en sit low
    supply_first = sources(run_corner, f"pwl(0 0 {RAMP:g} {vdd})", 0, "vdig", SEQUENCE_BAND, SEQUENCE_TAIL)
    probe = reference_probe(run_corner)
    control = [f"save {probes} {probe}", f"tran 2n {RAMP_STOP:g}", f"wrdata sequence_supply.txt {probes} {probe}"]
    spice.run(deck(run_corner, "elvnr reference, vcc first", supply_first, control, damped=False), folder, "sequence_supply")
    time, waves = measure.read_wrdata(Path(folder) / "sequence_supply.txt")
    voltage = dict(zip(nodes, waves[:-1]))
    voltage["0"] = numpy.zeros_like(time)
    supply_vce, supply_mos = peaks.terminal_peaks(found, voltage)
    supply_current = float(waves[-1][-1])
    ramped = time >= RAMP
    headroom = float(numpy.min((voltage["vcc"] - voltage["xdut.vbias"])[ramped]))
    held_bias = float(voltage["xdut.vbias"][-1])

    # the picosecond part starts from the operating point that the ramp reached
    held = sources(run_corner, vdd, 0, "vdig", SEQUENCE_BAND, SEQUENCE_TAIL)
    held_current, _ = operating_point(run_corner, folder, "sequence_held", held)
    if abs(supply_current - held_current) > 0.01 * held_current:
        raise spice.SimulationError(
            f"reference after the vcc ramp ({supply_current * 1e6:.2f} uA) differs from the held point ({held_current * 1e6:.2f} uA)"
        )

    digital = f"pwl(0 0 {DIGITAL_START:g} 0 {DIGITAL_START + DIGITAL_RAMP:g} {vdig})"
    body = sources(run_corner, vdd, digital, "vdig", SEQUENCE_BAND, SEQUENCE_TAIL)
    sigma = spice.noise_sigma(run_corner["temp"])
    body += ["", f"inoise xdut.bp xdut.bn dc 0 trrandom(2 {spice.NOISE_STEP:g} 0 {sigma:.4g} 0)"]
    vectors = f"v(xdut.bp) v(xdut.bn) {probes}"
    control = [f"save {vectors}", f"tran 1p {SEQUENCE_STOP:g} 0 {MAX_STEP:g}", f"wrdata sequence_digital.txt {vectors}"]
    text = deck(run_corner, "elvnr reference, vdig and en after vcc", body + ["", OPTIONS], control, damped=False)
    spice.run(text, folder, "sequence_digital")
    time, waves = measure.read_wrdata(Path(folder) / "sequence_digital.txt")
    voltage = dict(zip(nodes, waves[2:]))
    voltage["0"] = numpy.zeros_like(time)
    digital_vce, digital_mos = peaks.terminal_peaks(found, voltage)
    headroom = min(headroom, float(numpy.min(voltage["vcc"] - voltage["xdut.vbias"])))
    amplitude, change = measure.amplitude_change(time, waves[0] - waves[1], runs.STARTUP_WINDOW)

    vce_peak = max(supply_vce, digital_vce)
    mos_peak = max(supply_mos, digital_mos)
    print(f"worst npn13G2 in sequence: {vce_peak[1]}")
    print(f"worst lv MOS pair in sequence: {mos_peak[1]}")
    print(f"sequence_reference_ua = {held_current * 1e6:.2f}")
    print(f"sequence_bias_vdig_low_v = {held_bias:.4f}")
    print(f"sequence_bias_headroom_min_v = {headroom:.4f}")
    print(f"sequence_amplitude_v = {amplitude:.4f}")
    print(f"sequence_vce_peak_v = {vce_peak[0]:.4f}")
    print(f"sequence_mos_peak_v = {mos_peak[0]:.4f}")
    print(f"sequence_settle_pct = {100 * change:.3f}")


def main():
    corner = spice.corner()
    folder = corner["folder"]
    ramp_case(corner, folder)
    if corner["name"] == SEQUENCE_CORNER:
        sequence_case(corner, folder)


if __name__ == "__main__":
    main()
