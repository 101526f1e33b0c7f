"""Simulated readings of the macro: frequency, output, detector, and the trim on them."""

from pathlib import Path

import numpy

from elvnr import detector_table, measure, spice, trim

# production test conditions: the trim runs here, whatever the corner's process
TEST_CONDITIONS = {"vdd": 1.5, "vdig": 1.2, "temp": 27.0}

# frequency runs start from the bias point with a charge kick, settle for 0.75 ns and measure over 0.5 ns
# a start with the bases held 0.4 V apart left the varactor gates off their bias, which relaxes
# through the gate resistors over about 56 ns and still read 6 to 26 MHz off after 20 ns; from the
# kick the first windows read within 4 MHz (0.02%) of the window at 19.5 ns (typical, band 8, doc/run-time.md)
SETTLE = 0.75e-9
MEASURE = 0.5e-9

# gear at 1 ps read 0.75% low at 24 GHz; trapezoidal at 0.5 ps reads (w h)^2/12, about 0.05%, low;
# converged_frequency corrects for that and lands within 1 MHz of the converged frequency (doc/frequency-step.md)
FREQUENCY_METHOD = "trap"
FREQUENCY_STEP = 0.5e-12

# start-up runs: en edge, then long enough that the last two windows can agree
STARTUP_STOP = 20e-9
STARTUP_WINDOW = 2e-9
ENABLE_TIME = 0.2e-9

# amplitude and detector runs must agree over their last two windows
# trapezoidal at 2 ps reads the settled amplitude within 0.1% of a 0.5 ps run, where gear at 1 ps
# read 2% low from its numerical damping (doc/run-time.md)
SETTLED_METHOD = "trap"
SETTLED_STEP = 2e-12
SETTLED_WINDOW = 1e-9

# output and base amplitude runs start from the bias point with a charge kick; the class-AB buffer's
# bias follows the amplitude with a time constant near 2 ns, so the output still fell 1.3% a ns at
# 5 ns at slow_cold and 0.25% a ns at 8 ns (doc/failures/buffer-lean.md)
SETTLED_STOP = 8e-9

# the detector hold node charges the 10 pF tester input with a time constant of about 3 ns;
# the start near full swing reaches its level sooner than the kick, which leaves it 0.4% low at 18 ns
DETECTOR_STOP = 16e-9


def at_test_conditions(run_corner):
    return dict(run_corner, **TEST_CONDITIONS)


def temperature_line(run_corner):
    return f".temp {run_corner['temp']:g}"


def frequency(run_corner, band, tail, vtune, folder, name, method=FREQUENCY_METHOD, step=FREQUENCY_STEP, settle=SETTLE, measure_time=MEASURE, start="kick", load=spice.OUTPUT_LOAD):
    """Oscillation frequency in Hz of a run that starts from the bias point with a charge kick, load on out.

    This is the run's own reading, which the trapezoidal rule puts about 0.05% low at 0.5 ps; the trim
    decides on it (trim.TARGET_FREQUENCY), and converged_frequency gives the figure a limit is judged on.
    """
    def build(op_guide):
        return spice.macro_deck(
            run_corner,
            band,
            tail,
            vtune,
            settle + measure_time,
            start=start,
            step=step,
            method=method,
            save=("v(xdut.bp)", "v(xdut.bn)"),
            record_from=settle - 0.2e-9,
            extra=temperature_line(run_corner),
            wrdata=f"{name}.txt",
            title=f"elvnr frequency at band {band}, tail {tail}, vtune {vtune}",
            op_guide=op_guide,
            load=load,
        )

    spice.run_guided(build, start, folder, name)
    time, (base_p, base_n) = measure.read_wrdata(Path(folder) / f"{name}.txt")
    return measure.frequency(time, base_p - base_n, settle, settle + measure_time)


def converged_frequency(run_corner, band, tail, vtune, folder, name):
    """Frequency in Hz of the trapezoidal frequency run, corrected for the rule's known fall."""
    reading = frequency(run_corner, band, tail, vtune, folder, name, "trap", FREQUENCY_STEP)
    return measure.trapezoidal_frequency(reading, FREQUENCY_STEP)


def startup(run_corner, band, tail, vtune, folder, name, save=("v(xdut.bp)", "v(xdut.bn)", "v(out)", "v(det)", "v(det_ref)"), stop=STARTUP_STOP, options="", max_step=None, method="gear", step=1e-12, noise_stop=None, enable_edges=(), tail_steps=()):
    """A run from the en edge with the seeded tank noise; returns its waveforms.

    enable_edges and tail_steps move en and the tail code later in the run (spice.macro_deck).
    """
    deck = spice.macro_deck(
        run_corner,
        band,
        tail,
        vtune,
        stop,
        start="noise",
        enable_time=ENABLE_TIME,
        step=step,
        method=method,
        save=save,
        extra="\n".join(line for line in (temperature_line(run_corner), options) if line),
        wrdata=f"{name}.txt",
        title=f"elvnr start-up at band {band}, tail {tail}, vtune {vtune}",
        max_step=max_step,
        noise_stop=noise_stop,
        enable_edges=enable_edges,
        tail_steps=tail_steps,
    )
    spice.run(deck, folder, name)
    return measure.read_wrdata(Path(folder) / f"{name}.txt")


def settled(run_corner, band, tail, vtune, folder, name, save, stop, start):
    """A run that starts near full swing with en high and lasts until the amplitude has settled."""
    def build(op_guide):
        return spice.macro_deck(
            run_corner,
            band,
            tail,
            vtune,
            stop,
            start=start,
            step=SETTLED_STEP,
            method=SETTLED_METHOD,
            save=save,
            extra=temperature_line(run_corner),
            wrdata=f"{name}.txt",
            title=f"elvnr settled run at band {band}, tail {tail}, vtune {vtune}",
            op_guide=op_guide,
        )

    spice.run_guided(build, start, folder, name)
    return measure.read_wrdata(Path(folder) / f"{name}.txt")


def output_wave(run_corner, band, tail, folder, name):
    """Time and v(out) of the settled output run into 50 ohm."""
    time, (out,) = settled(run_corner, band, tail, 0.75, folder, name, ("v(out)",), SETTLED_STOP, "kick")
    return time, out


def output_peak(run_corner, band, tail, folder, name):
    """Settled output peak into 50 ohm, in volts."""
    time, out = output_wave(run_corner, band, tail, folder, name)
    return measure.settled_amplitude(time, out, SETTLED_WINDOW)


def detector_reading(run_corner, band, tail, folder, name):
    """det minus det_ref once both the oscillation and the hold node have settled."""
    time, (out, det, det_ref) = settled(run_corner, band, tail, 0.75, folder, name, ("v(out)", "v(det)", "v(det_ref)"), DETECTOR_STOP, "ic")
    measure.settled_amplitude(time, out, SETTLED_WINDOW)
    return measure.settled_level(time, det - det_ref, SETTLED_WINDOW)


def trimmed_codes(run_corner, folder):
    """Band and tail codes from the production trim, run at test conditions."""
    # imported here, because tools/output_table.py runs the macro before the table exists
    from elvnr import output_table

    test = at_test_conditions(run_corner)
    folder = Path(folder)

    def read_frequency(band, tail, vtune):
        return frequency(test, band, tail, vtune, folder, f"trim_band{band}")

    def read_detector(band, tail):
        return detector_reading(test, band, tail, folder, f"trim_detector_band{band}")

    return trim.trim(
        read_frequency,
        read_detector,
        detector_table.TRANSFER_PEAK,
        detector_table.TRANSFER_READING,
        output_table.PEAKS,
    )


# small-signal decks around the core, at fixed codes, en high and vtune 0.75 V

# the core alone, bases fed through ideal chokes from the centre tap, with en high or its own en low
CORE_ON = """xcore vcc vdig 0 bp bn ct vtune band0 band1 band2 band3 tail0 tail1 tail2 en vbias elvnr_core
lchokep bp ct 1
lchoken bn ct 1"""

CORE_OFF = """xcore vcc vdig 0 bp bn ct vtune band0 band1 band2 band3 tail0 tail1 tail2 enoff vbias elvnr_core
venoff enoff 0 0
lchokep bp ct 1
lchoken bn ct 1"""

# the schematic stage with its tail, for the model's own blocks
STAGE = """xstage vcc bp bn emp emn ct 0 elvnr_stage
xtail emp emn vbias en tail0 tail1 tail2 vcc vdig 0 elvnr_tail
lchokep bp ct 1
lchoken bn ct 1"""


def loaded_core(load=spice.OUTPUT_LOAD):
    """Everything on the tank nodes but the coil: core, buffer and detector, with load on out."""
    return f"""xcore vcc vdig 0 bp bn ct vtune band0 band1 band2 band3 tail0 tail1 tail2 en vbias elvnr_core
xoutput bp bn out outi det det_ref vbias en vcc 0 elvnr_output
{load}
rdet det 0 1meg
cdet det 0 10p
rdetref det_ref 0 1meg
cdetref det_ref 0 10p
lchokep bp ct 1
lchoken bn ct 1"""


LOADED_CORE = loaded_core()

COIL = """xcoil bp bn ct 0 elvnr_coil
rfloat ct 0 1g"""

# the whole macro with the coil
MACRO = f"""{spice.MACRO_INSTANCE}
{spice.OUTPUT_LOAD}
rdet det 0 1meg
cdet det 0 10p
rdetref det_ref 0 1meg
cdetref det_ref 0 10p"""

DIFFERENTIAL_DRIVE = "idrive bn bp dc 0 ac 1"


def schematic_includes(run_corner, body):
    """Schematics of the core's blocks that a deck names and an extracted core no longer holds."""
    lines = []
    for cell in ("elvnr_stage", "elvnr_tail"):
        if f" {cell}" in body.lower() and not spice.has_subcircuit(run_corner, cell):
            lines.append(f".include {Path.cwd() / 'circuits' / (cell + '.sp')}")
    return lines


def small_signal_deck(run_corner, band, tail, body, drive, control, title):
    vdig = run_corner["vdig"]
    lines = [
        title,
        f".include {run_corner['header']}",
        f".include {run_corner['netlist']}",
        *spice.core_include(run_corner),
        f".include {Path.cwd() / 'circuits' / 'elvnr.sp'}",
        *schematic_includes(run_corner, body),
        temperature_line(run_corner),
        f"vsupply vcc 0 {run_corner['vdd']}",
        f"vdigital vdig 0 {vdig}",
        f"venable en 0 {vdig}",
        "vtune vtsrc 0 0.75",
        "rtune vtsrc vtune 1k",
    ]
    lines += [f"vband{index} band{index} 0 {level * vdig}" for index, level in enumerate(spice.bits(band, 4))]
    lines += [f"vtail{index} tail{index} 0 {level * vdig}" for index, level in enumerate(spice.bits(tail, 3))]
    lines += ["", body, "", drive, ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def side_admittance(run_corner, band, tail, body, frequency, folder, name):
    """Admittance of one side to the differential virtual ground, at one frequency."""
    control = [
        f"ac lin 1 {frequency:.6g} {frequency:.6g}",
        f"wrdata {name}.txt real(v(bp)) imag(v(bp)) real(v(bn)) imag(v(bn))",
    ]
    deck = small_signal_deck(run_corner, band, tail, body, DIFFERENTIAL_DRIVE, control, f"elvnr admittance, {name}")
    spice.run(deck, folder, name)
    _, (real_p, imag_p, real_n, imag_n) = measure.read_wrdata(Path(folder) / f"{name}.txt")
    differential = (real_p[0] - real_n[0]) + 1j * (imag_p[0] - imag_n[0])
    return 2.0 / differential


def conductance_ratio(run_corner, band, tail, frequency, folder, name, load=spice.OUTPUT_LOAD):
    """Stage negative conductance over tank conductance at one frequency, with load on out.

    The stage is split from the tank as the conductance bench splits it: the schematic
    stage with its tail where the cells hold it, else the core with its tail on less the
    core with it off.
    """
    loaded = side_admittance(run_corner, band, tail, loaded_core(load), frequency, folder, f"{name}_loaded_core")
    coil = side_admittance(run_corner, band, tail, COIL, frequency, folder, f"{name}_coil")
    if spice.has_subcircuit(run_corner, "elvnr_stage"):
        stage = side_admittance(run_corner, band, tail, STAGE, frequency, folder, f"{name}_stage")
    else:
        core_on = side_admittance(run_corner, band, tail, CORE_ON, frequency, folder, f"{name}_core_on")
        core_off = side_admittance(run_corner, band, tail, CORE_OFF, frequency, folder, f"{name}_core_off")
        stage = core_on - core_off
    return measure.conductance_ratio(stage, loaded, coil)
