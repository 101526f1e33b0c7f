"""ngspice runs of the whole macro for the command benches."""

import fcntl
import hashlib
import math
import os
import random
import re
import shutil
import subprocess
from pathlib import Path

BOLTZMANN = 1.380649e-23

# log lines that void a run
FAILURES = (
    "Timestep too small",
    "simulation(s) aborted",
    "Transient op",
    "no simulations run",
    "fatal error",
    "Error on line",
    "could not find a valid modelname",
    "unknown subckt",
)


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner of this run, from the variables that signoff sets."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdig": float(os.environ["SIGNOFF_VDIG"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SimulationError(f"signoff variable {missing} is not set") from None


def check_log(text):
    """Raise when an ngspice log shows a failed or non-converged run."""
    if not text.strip():
        raise SimulationError("empty ngspice log")

    # a singular first attempt at the operating point is harmless once a stepping method converges
    recovered = "stepping completed" in text.lower()
    for line in text.splitlines():
        if "singular matrix" in line.lower() and not recovered:
            raise SimulationError(f"ngspice: {line.strip()}")
        for failure in FAILURES:
            if failure.lower() in line.lower():
                raise SimulationError(f"ngspice: {line.strip()}")
        if line.lstrip().lower().startswith("error"):
            raise SimulationError(f"ngspice: {line.strip()}")


# the bank's sg13_hv_svaricap instances
VARACTORS = ("xvar", "xvar2")


def varactor_fixes(deck):
    """altermod lines for the well diode of every sg13_hv_svaricap in the deck.

    The kit gives this diode vj = 0.1 V and the default temperature law, under
    which its junction potential goes negative above about 50 C. ngspice then
    returns NaN for its capacitance and stops at the first timepoint. The model
    card carries cta, the coefficient of the linear law (tlevc = 1), so that law
    is selected at every corner. The bank is xbank in elvnr_core, and the core
    is xcore in elvnr.
    """
    paths = []
    inside = False
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and head.startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            prefix = {"elvnr": ".xcore.xbank", "elvnr_core": ".xbank", "elvnr_bank": ""}.get(cell)
            if prefix is not None:
                paths.append(head + prefix)
    return [f"altermod {path}.{name}:dsubw tlevc=1" for path in paths for name in VARACTORS]


def with_varactor_fixes(deck):
    """The deck with the varactor fixes placed first in its .control block."""
    fixes = varactor_fixes(deck)
    if not fixes:
        return deck
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[: index + 1] + fixes + lines[index + 1 :]) + "\n"
    raise SimulationError("a deck with the varactor needs a .control block for its fix")


# finished runs kept by the digest of their whole input, so that a run which several benches
# make alike, such as the trim of one corner at test conditions, is simulated once
RUN_STORE = Path(__file__).resolve().parent.parent / "build" / "runs"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE)


def input_digest(text):
    """Digest of a deck and of every file it includes, read without comment lines.

    The kit's model files are taken as they are named, under PDK_ROOT. The
    .spiceinit that signoff writes, which loads the compiled models, is read too.
    """
    digest = hashlib.sha256()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    def add(body):
        for line in body.splitlines():
            if line.lstrip().startswith("*"):
                continue
            found = INCLUDE.match(line)
            if found and not found.group(1).startswith(pdk_root):
                included = Path(found.group(1))
                if not included.is_absolute():
                    raise ValueError(f"relative include {included} in a kept run")
                add(included.read_text())
                continue
            digest.update(line.encode() + b"\n")

    add(text)
    init = Path(os.environ.get("SPICE_USERINIT_DIR", ".")) / ".spiceinit"
    digest.update(init.read_bytes() if init.is_file() else b"no spiceinit")

    # the simulator itself, so that a new ngspice never reads an old run
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise SimulationError("ngspice is not on PATH")
    status = Path(simulator).resolve().stat()
    digest.update(f"{Path(simulator).resolve()} {status.st_size} {status.st_mtime_ns}".encode())
    return digest.hexdigest()


def written_files(text):
    """Files that the deck writes with wrdata, which a kept run must hold."""
    names = [found.group(1) for line in text.splitlines() if (found := WRDATA.match(line))]
    if not names:
        raise ValueError("a kept run must write its results with wrdata")
    return names


def run(deck, folder, name, keep=False):
    """Run one deck in batch mode, one thread, and return its log.

    keep=True takes the results from the run store when the same input ran
    before, and stores them otherwise. Only a run that passed its log checks is stored.
    """
    if not keep:
        return _run(deck, folder, name)
    text = with_varactor_fixes(deck)
    stored = RUN_STORE / input_digest(text)
    outputs = written_files(text)
    stored.parent.mkdir(parents=True, exist_ok=True)
    folder = Path(folder)
    with open(stored.with_suffix(".lock"), "w") as lock:
        # one run a digest at a time: a second bench waits here and then copies the results
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (stored / "complete").is_file():
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.sp").write_text(text)
            for output in outputs:
                shutil.copyfile(stored / output, folder / output)
            log = (stored / "run.log").read_text()
            (folder / f"{name}.log").write_text(log)
            check_log(log)
            return log
        log = _run(deck, folder, name)
        stored.mkdir(exist_ok=True)
        for output in outputs:
            shutil.copyfile(folder / output, stored / output)
        (stored / "run.log").write_text(log)
        (stored / "complete").write_text(f"{folder / name}\n")
        return log


def _run(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(with_varactor_fixes(deck))
    environment = dict(os.environ, PDK="ihp-sg13g2")

    # no wall-clock limit: a run's length is set by its time steps, and the sign-off's own time-out
    # catches a stall, where a 900 s limit failed a 30 ns stress run of the extracted core on a loaded machine
    done = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    check_log(log)
    return log


def run_guided(build, start, folder, name):
    """Run and keep the deck that build(op_guide) returns, guiding a kick start's operating point."""
    return run_with_guides(build, OP_GUIDES if start == "kick" else (None,), folder, name, keep=True)


def run_with_guides(build, guides, folder, name, keep=False):
    """Run the deck that build(op_guide) returns with each guide in turn, only while the operating point is what failed.

    Returns the log of the run that completed.
    """
    for guide in guides:
        try:
            return run(build(guide), folder, name, keep=keep)
        except SimulationError:
            log_path = Path(folder) / f"{name}.log"
            log = log_path.read_text() if log_path.is_file() else ""
            if guide == guides[-1] or not operating_point_failed(log):
                raise


def bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def supply_lines(run_corner):
    """vcc and vdig of a bench, each through its source resistance."""
    return [
        "* supplies through their source resistance",
        f"vsupply vsrc 0 {run_corner['vdd']}",
        "rsupply vsrc vcc 0.5",
        f"vdigital dsrc 0 {run_corner['vdig']}",
        "rdigital dsrc vdig 1",
    ]


# new noise sample every 5 ps: 95% of the density at 24 GHz and a reach of 100 GHz,
# with fewer current steps for the solver than samples every 1 ps
NOISE_STEP = 5e-12


# seed of the noise that stops: the samples are drawn here, so that the source ends
NOISE_SEED = 1


def stopping_noise(sigma, stop, step=NOISE_STEP, seed=NOISE_SEED):
    """PWL points of a seeded white noise current sampled every step until stop, then zero.

    ngspice's trrandom source keeps a breakpoint at every sample for the whole run; after
    the start-up the oscillation is far above the noise, and the breakpoints only cost steps.
    """
    if not stop > 0 or not sigma > 0:
        raise ValueError("noise stop and sigma must be positive")
    draw = random.Random(seed)
    count = int(round(stop / step))
    points = [(index * step, draw.gauss(0.0, sigma)) for index in range(count)]
    points.append((count * step, 0.0))
    return points


# guides of the kick start's operating point, tried in turn where the plain solve fails, and which
# one a deck needs changes from deck to deck at slow_hot; each reaches the same bias point within
# what a run reads: a kvco deck at typical read the same frequency to 14 digits with the .nodeset,
# and 2 kHz lower with gmin at 1e-10 (doc/failures/kick-start-operating-point.md)
OP_GUIDES = (None, "nodeset", "gmin")
OP_FAILED = "operating point could not be simulated"
DC_FAILED = "DC solution failed"


def operating_point_failed(log):
    """Whether an ngspice log shows that the operating point of a transient or of an .op failed."""
    return OP_FAILED in log or DC_FAILED in log


def guide_lines(op_guide, vdd, bases=("bp", "bn")):
    """The .nodeset of both bases at vcc and, for "gmin", the raised gmin of an operating-point guide."""
    lines = []
    if op_guide in ("nodeset", "gmin"):
        lines.append(f".nodeset v({bases[0]})={vdd:.3f} v({bases[1]})={vdd:.3f}")
    if op_guide == "gmin":
        lines.append(".option gmin=1e-10")
    return lines


# start kick: 18 mA for 8 ps, a quarter of a period at 24 GHz
KICK_CURRENT = 18e-3
KICK_EDGE = 2e-12
KICK_LENGTH = 10e-12


def noise_sigma(temp_c, conductance=7e-3, step=NOISE_STEP):
    """Standard deviation of a white tank noise current sampled every step.

    The density is 4kTG of a 7 mS tank, the budget's loss at the hot corner, so the
    kick is never larger than the tank's own thermal noise.
    """
    density = 4 * BOLTZMANN * (temp_c + 273.15) * conductance
    return math.sqrt(density / (2 * step))


def has_subcircuit(run_corner, cell):
    """Whether the cells netlist of this run defines the subcircuit."""
    return f".subckt {cell.lower()} " in Path(run_corner["netlist"]).read_text().lower()


def core_files(run_corner):
    """The core's own level, unless the cells netlist holds the core itself, as an extracted one does."""
    if has_subcircuit(run_corner, "elvnr_core"):
        return []
    return [Path.cwd() / "circuits" / "elvnr_core.sp"]


def core_include(run_corner):
    return [f".include {path}" for path in core_files(run_corner)]


PIN_EDGE = 50e-12


def pin_pwl(steps, levels=None, high=1.0):
    """PWL points of a pin that holds each level from its time on, with a PIN_EDGE edge into it.

    steps are (time, level) pairs, the first at 0; levels, where given, replace the second items
    (a bit of a code). Times must rise by more than an edge.
    """
    if not steps or steps[0][0] != 0:
        raise ValueError("pin steps must start at time 0")
    values = [level for _, level in steps] if levels is None else list(levels)
    if len(values) != len(steps) or any(value not in (0, 1) for value in values):
        raise ValueError("pin levels must be 0 or 1, one for each step")
    points = [(0.0, values[0])]
    for (time, _), (next_time, _) in zip(steps, steps[1:]):
        if not next_time > time + PIN_EDGE:
            raise ValueError("pin steps must be more than an edge apart")
    for (time, _), previous, value in zip(steps[1:], values, values[1:]):
        if value != previous:
            points += [(time, previous), (time + PIN_EDGE, value)]
    return " ".join(f"{time:g} {value * high:g}" for time, value in points)


# the macro's instance in every deck that spice.py and runs.py write, and its load on out
MACRO_INSTANCE = "xdut vcc vdig 0 en band0 band1 band2 band3 tail0 tail1 tail2 vtune out det det_ref elvnr"
OUTPUT_LOAD = "rload out 0 50"


def macro_deck(
    run_corner,
    band,
    tail,
    vtune,
    stop,
    start="noise",
    enable_time=0.2e-9,
    step=1e-12,
    save=("v(xdut.bp)", "v(xdut.bn)", "v(out)"),
    record_from=0.0,
    title="elvnr macro run",
    extra="",
    control="",
    wrdata="wave.txt",
    max_step=None,
    method="gear",
    noise_stop=None,
    op_guide=None,
    load=OUTPUT_LOAD,
    enable_edges=(),
    tail_steps=(),
):
    """Deck of the whole macro with its bench sources and loads.

    start="noise": en rises at enable_time and a seeded noise current across the
    tank starts the differential mode; with noise_stop the noise ends at that time.
    start="ic": en is high from the start and the tank begins near full swing,
    with the bases held 0.4 V apart during the operating point, for the detector run.
    start="kick": en is high from the start, the operating point is the macro's own,
    and a short differential charge across the tank starts it near full swing.
    op_guide ("nodeset" or "gmin") helps the kick start's operating point, which the
    plain solve misses in a few decks at slow_hot; see OP_GUIDES.
    load is the element lines on out, 50 ohm to ground unless given.
    enable_edges (time, level) and tail_steps (time, code), with the noise start only,
    move en and the tail pins later in the run, each by a 50 ps edge.
    """
    if op_guide not in OP_GUIDES or (op_guide and start != "kick"):
        raise ValueError(f"operating point guide {op_guide!r} for start {start!r}")
    if (enable_edges or tail_steps) and start != "noise":
        raise ValueError(f"pin edges need the noise start, not {start!r}")
    vdig = run_corner["vdig"]
    lines = [
        title,
        f".include {run_corner['header']}",
        f".include {run_corner['netlist']}",
        *core_include(run_corner),
        f".include {Path.cwd() / 'circuits' / 'elvnr.sp'}",
        # at fast_cold and 1.57 V the core bases swing 0.55 V above the collectors, and with
        # the default tolerances of 1 uV and 1 pA the step of one transistor collapsed in steady state
        f".option method={method} reltol=1e-4 vntol=1e-5 abstol=1e-10",
        "",
        *supply_lines(run_corner),
        "",
        "* enable edge, 50 ps, from a 200 ohm driver",
    ]
    if start == "noise":
        steps = [(0.0, 0), (enable_time, 1), *enable_edges]
        lines.append(f"venable esrc 0 pwl({pin_pwl(steps, high=vdig)})")
    elif start in ("ic", "kick"):
        lines.append(f"venable esrc 0 {vdig}")
    else:
        raise ValueError(f"unknown start {start!r}")
    lines.append("renable esrc en 200")
    lines.append("")
    lines.append("* codes and vtune")
    for index, level in enumerate(bits(band, 4)):
        lines.append(f"vband{index} b{index}src 0 {level * vdig}")
        lines.append(f"rband{index} b{index}src band{index} 1k")
    tail_codes = [(0.0, tail), *tail_steps]
    for index in range(3):
        levels = [bits(code, 3)[index] for _, code in tail_codes]
        if tail_steps:
            lines.append(f"vtail{index} t{index}src 0 pwl({pin_pwl(tail_codes, levels, vdig)})")
        else:
            lines.append(f"vtail{index} t{index}src 0 {levels[0] * vdig}")
        lines.append(f"rtail{index} t{index}src tail{index} 1k")
    lines += [
        f"vtune vtsrc 0 {vtune}",
        "rtune vtsrc vtune 1k",
        "",
        MACRO_INSTANCE,
        "",
        "* loads on out, tester inputs on det and det_ref",
        load,
        "rdet det 0 1meg",
        "cdet det 0 10p",
        "rdetref det_ref 0 1meg",
        "cdetref det_ref 0 10p",
    ]
    if start == "noise" and noise_stop is None:
        sigma = noise_sigma(run_corner["temp"])
        lines += [
            "",
            "* seeded tank noise, the thermal noise that a transient leaves out",
            f"inoise xdut.bp xdut.bn dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma:.4g} 0)",
        ]
    elif start == "noise":
        points = stopping_noise(noise_sigma(run_corner["temp"]), noise_stop)
        lines += [
            "",
            f"* seeded tank noise until {noise_stop * 1e9:g} ns, then none, once the oscillation stands far above it",
            "inoise xdut.bp xdut.bn pwl(",
            *(f"+ {time:.6g} {value:.4g}" for time, value in points),
            "+ )",
        ]
    elif start == "kick":
        lines += [
            "",
            "* differential charge of 144 fC across the tank, about 0.25 V a side",
            "* every coupling capacitor keeps the charge of the bias point, so the follower bases start settled",
        ]
        if op_guide in ("nodeset", "gmin"):
            lines.append("* the bases are guided to vcc on the way to the operating point, and then let go")
        lines += guide_lines(op_guide, run_corner["vdd"], ("xdut.bp", "xdut.bn"))
        lines += [
            f"ikick xdut.bn xdut.bp pwl(0 0 {KICK_EDGE:g} {KICK_CURRENT:g} {KICK_LENGTH - KICK_EDGE:g} {KICK_CURRENT:g} {KICK_LENGTH:g} 0)",
        ]
    else:
        # 0.3 V put about 1.07 V across the base-emitter of a core transistor at
        # fast_cold with tail code 7, and the first step failed
        swing = 0.2
        lines += [
            "",
            "* differential start near full swing",
            f".ic v(xdut.bp)={run_corner['vdd'] + swing:.3f} v(xdut.bn)={run_corner['vdd'] - swing:.3f}",
        ]
    if extra:
        lines += ["", extra]
    vectors = " ".join(save)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {vectors}" if save else "",
        f"tran {step:g} {stop:g} {record_from:g}" + (f" {max_step:g}" if max_step else ""),
        f"wrdata {wrdata} {vectors}" if save else "",
        control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
