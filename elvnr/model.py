"""Model of the core: base-terminal admittance, steady-state frequency, negative conductance and noise.

The analysis follows Yun and Hong, "Accurate Equation Analysis for RF Negative
Resistance circuit at High Frequency Operation Range", section II.2, which
looks into the gate of a MOS stage with Rg, Cs and ro kept. Here it is applied
at the base of an npn13G2: Rg becomes rb, Cgs becomes Cpi, Cs becomes Ce, and
C1 is an added base-emitter capacitor.
"""

import math

import numpy as np
from scipy import special
from scipy.optimize import brentq, least_squares

FREQUENCY_RANGE = (1e9, 200e9)


def base_admittance(omega, rb, cpi, ce, gm, ro, c1=0.0, cmu=0.0, rpi=math.inf):
    """Admittance into the base terminal of the stage, solved exactly by nodal analysis.

    rb runs from the terminal to the internal base b'. Cpi and rpi sit across
    b'-e, Cmu from b' to the collector, C1 from the terminal to the emitter, Ce
    and ro from the emitter to AC ground. The collector is at AC ground and the
    tail is an ideal current sink on the emitter.
    """
    s = 1j * np.asarray(omega, dtype=float)
    y_pi = 1 / rpi + s * cpi
    y_emitter = y_pi + gm + s * c1 + 1 / ro + s * ce

    if rb == 0:
        v_emitter = (y_pi + gm + s * c1) / y_emitter
        return s * cmu + (y_pi + s * c1) * (1 - v_emitter)

    # unknowns v(b') and v(e), with the terminal held at 1 V
    g_rb = 1 / rb
    a11 = g_rb + s * cmu + y_pi
    a12 = -y_pi
    a21 = -(y_pi + gm)
    a22 = y_emitter
    determinant = a11 * a22 - a12 * a21
    v_base = (g_rb * a22 - a12 * s * c1) / determinant
    v_emitter = (a11 * s * c1 - a21 * g_rb) / determinant
    return g_rb * (1 - v_base) + s * c1 * (1 - v_emitter)


def gate_admittance(omega, rg, cgs, cs, gm, ro):
    """Admittance into the gate of the MOS stage of section II.2 (exact)."""
    return base_admittance(omega, rg, cgs, cs, gm, ro)


def coefficient_a(omega, rg, cgs, cs, gm, ro):
    """A of the gate-terminal admittance, as printed in section II.2."""
    return 1 + gm * ro - omega**2 * rg * ro * cgs * cs


def coefficient_b(rg, cgs, cs, ro):
    """B of the gate-terminal admittance as derived here.

    Printed as (gm + Rg)Cgs + ro Cs, which adds a conductance to a resistance.
    Nodal analysis gives (ro + Rg)Cgs + ro Cs.
    """
    return (ro + rg) * cgs + ro * cs


def admittance_from_coefficients(omega, cgs, cs, ro, a, b):
    """Y = s Cgs (1 + s ro Cs) / (A + s B), the closed form of section II.2."""
    s = 1j * np.asarray(omega, dtype=float)
    return s * cgs * (1 + s * ro * cs) / (a + s * b)


def gate_admittance_closed_form(omega, rg, cgs, cs, gm, ro):
    """Closed-form gate admittance with the corrected B (finite ro only)."""
    a = coefficient_a(omega, rg, cgs, cs, gm, ro)
    b = coefficient_b(rg, cgs, cs, ro)
    return admittance_from_coefficients(omega, cgs, cs, ro, a, b)


def negative_conductance_limit(rg, cgs, cs, gm, ro):
    """Highest omega at which the gate (base) terminal shows a negative real part.

    From Re{Y} < 0 when B < ro Cs A, with the corrected B.
    """
    bound = (gm * ro**2 * cs - (ro + rg) * cgs) / (rg * ro**2 * cgs * cs**2)
    if bound <= 0:
        raise ValueError("no negative conductance at any frequency")
    return math.sqrt(bound)


def source_impedance(omega, gm, cgs, lg):
    """Impedance into the source (emitter) terminal, the conventional formula.

    Z = (1 + s^2 Lg Cgs) / (gm + s Cgs), zero at omega^2 = 1/(Lg Cgs). For the
    bipolar stage Cgs reads Cpi and Lg the base inductance.
    """
    s = 1j * np.asarray(omega, dtype=float)
    return (1 + s**2 * lg * cgs) / (gm + s * cgs)


def source_admittance(omega, gm, cgs, lg):
    """Admittance into the source (emitter) terminal, Y = (gm + s Cgs) / (1 + s^2 Lg Cgs)."""
    s = 1j * np.asarray(omega, dtype=float)
    return (gm + s * cgs) / (1 + s**2 * lg * cgs)


def tank_admittance(omega, tank):
    """One side of the tank: coil L with series R, shunt C and G."""
    s = 1j * np.asarray(omega, dtype=float)
    return 1 / (tank["R"] + s * tank["L"]) + tank["G"] + s * tank["C"]


def core_admittance(omega, stage, gm):
    """Base admittance of one stage half at transconductance gm.

    Cpi follows the transconductance, Cpi = Cje + tf gm. rpi follows it too
    when the stage gives beta.
    """
    rpi = stage["beta"] / gm if "beta" in stage else math.inf
    return base_admittance(
        omega,
        stage["rb"],
        stage["cje"] + stage["tf"] * gm,
        stage["ce"],
        gm,
        stage["ro"],
        c1=stage["c1"],
        cmu=stage["cmu"],
        rpi=rpi,
    )


def junction_voltage(omega, stage, gm):
    """Voltage across the internal base-emitter junction for 1 V at the base terminal, at gm.

    Solves the same two node equations as base_admittance.
    """
    s = 1j * float(omega)
    rpi = stage["beta"] / gm if "beta" in stage else math.inf
    y_pi = 1 / rpi + s * (stage["cje"] + stage["tf"] * gm)
    c1, cmu = stage["c1"], stage["cmu"]
    y_emitter = y_pi + gm + s * c1 + 1 / stage["ro"] + s * stage["ce"]
    if stage["rb"] == 0:
        v_emitter = (y_pi + gm + s * c1) / y_emitter
        return 1 - v_emitter
    g_rb = 1 / stage["rb"]
    a11 = g_rb + s * cmu + y_pi
    a12 = -y_pi
    a21 = -(y_pi + gm)
    determinant = a11 * y_emitter - a12 * a21
    v_base = (g_rb * y_emitter - a12 * s * c1) / determinant
    v_emitter = (a11 * s * c1 - a21 * g_rb) / determinant
    return v_base - v_emitter


def compression(x):
    """Fundamental large-signal gm over the bias-point gm of an exponential junction, 2 I1(x) / (x I0(x)).

    x is the junction's peak amplitude over VT, with the emitter current held by the tail.
    """
    x = float(x)
    if not (math.isfinite(x) and x >= 0):
        raise ValueError("the amplitude over VT must be a finite number at least 0")
    if x < 1e-6:
        return 1.0
    return 2 * special.i1e(x) / (x * special.i0e(x))


def junction_amplitude(ratio):
    """Peak junction amplitude over VT at which compression(x) equals ratio (0 < ratio <= 1)."""
    ratio = float(ratio)
    if not (math.isfinite(ratio) and 0 < ratio <= 1):
        raise ValueError(f"large-signal over small-signal gm {ratio:.4g} is not in (0, 1]")
    if ratio == 1:
        return 0.0
    return brentq(lambda x: compression(x) - ratio, 1e-6, 2 / ratio + 10, xtol=1e-12)


def oscillation_frequency(stage, tank, gm, frequency_range=FREQUENCY_RANGE):
    """Frequency in Hz at which core plus tank has zero imaginary part, at gm."""

    def susceptance(frequency):
        omega = 2 * math.pi * frequency
        return (core_admittance(omega, stage, gm) + tank_admittance(omega, tank)).imag

    # first rising zero of the susceptance, which is the tank resonance
    grid = np.geomspace(*frequency_range, 4001)
    values = susceptance(grid)
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if rising.size == 0:
        raise ValueError("no resonance in the frequency range")
    k = rising[0]
    return brentq(susceptance, grid[k], grid[k + 1], xtol=1e-3, rtol=1e-14)


def net_conductance(stage, tank, gm, frequency_range=FREQUENCY_RANGE):
    """Real part of core plus tank at the resonance for transconductance gm."""
    omega = 2 * math.pi * oscillation_frequency(stage, tank, gm, frequency_range)
    return (core_admittance(omega, stage, gm) + tank_admittance(omega, tank)).real


def steady_state(stage, tank, frequency_range=FREQUENCY_RANGE):
    """Steady state of the oscillation.

    The fundamental large-signal Gm falls from the bias-point gm as the swing
    grows, until the real part of core plus tank is zero at the frequency
    where the imaginary part is zero. Both conditions hold at the returned
    point. stage holds rb, cje, tf, gm, ro, c1, ce, cmu (beta optional), tank
    holds L, R, C and G a side.
    """
    gm_bias = stage["gm"]
    start = net_conductance(stage, tank, gm_bias, frequency_range)
    if not start < 0:
        raise ValueError(f"no start-up: net conductance {start:.4g} S at the bias-point gm")

    # first zero below the bias point, where the loss starts to win as Gm falls
    grid = gm_bias * np.geomspace(1, 1e-3, 401)
    previous = gm_bias
    for gm in grid[1:]:
        if net_conductance(stage, tank, gm, frequency_range) >= 0:
            break
        previous = gm
    else:
        raise ValueError("no steady state above a thousandth of the bias-point gm")

    gm = brentq(lambda x: net_conductance(stage, tank, x, frequency_range), gm, previous, xtol=1e-15, rtol=1e-13)
    frequency = oscillation_frequency(stage, tank, gm, frequency_range)
    omega = 2 * math.pi * frequency
    return {
        "frequency": frequency,
        "gm": gm,
        "cpi": stage["cje"] + stage["tf"] * gm,
        "core_conductance": core_admittance(omega, stage, gm).real,
        "tank_conductance": tank_admittance(omega, tank).real,
    }


def small_signal_conductance(stage, tank, omega):
    """Core and tank conductance at omega with the bias-point gm.

    Returns (core, tank) in siemens. The core figure is negative when the
    stage gives gain, and the conductance row reads -core/tank.
    """
    core = core_admittance(omega, stage, stage["gm"]).real
    return float(core), float(tank_admittance(omega, tank).real)


def hybrid_pi_y(freq, rb, cpi, cmu, gm, ro, rpi, cout=0.0):
    """Common-emitter Y-parameters of the hybrid-pi with rb in series with the base.

    cout is the collector capacitance to the emitter and substrate.
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    y11 = 1 / rpi + s * (cpi + cmu)
    y12 = -s * cmu
    y21 = gm - s * cmu
    y22 = 1 / ro + s * (cmu + cout)

    # base resistance in series with port 1
    scale = 1 / (1 + rb * y11)
    return y11 * scale, y12 * scale, y21 * scale, y22 - rb * y12 * y21 * scale


def fit_hybrid_pi(freq, y11, y12, y21, y22):
    """Fit rb, cpi, cmu, gm, ro, rpi and cout to common-emitter Y-parameters.

    The Y-parameters are complex arrays over freq, as an ngspice .ac of the
    biased transistor gives them. Starting values come from the lowest and
    highest frequency, then least squares on the relative error of all four.
    Returns a dict of the parameters and the rms relative residual.
    """
    freq = np.asarray(freq, dtype=float)
    data = [np.asarray(y, dtype=complex) for y in (y11, y12, y21, y22)]
    if freq.ndim != 1 or len(freq) < 4 or any(y.shape != freq.shape for y in data):
        raise ValueError("need at least four frequencies and four Y arrays of the same length")
    if not (np.all(np.isfinite(freq)) and all(np.all(np.isfinite(y)) for y in data)):
        raise ValueError("Y-parameters hold NaN or inf")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")

    # starting values
    low, high = 0, -1
    omega_low = 2 * math.pi * freq[low]
    cmu = max(-data[1][low].imag / omega_low, 1e-18)
    gm = data[2][low].real
    if not gm > 0:
        raise ValueError("no forward transconductance in y21")
    cpi = max(data[0][low].imag / omega_low - cmu, 1e-18)
    rpi = 1 / max(data[0][low].real, 1e-9)
    ro = 1 / max(data[3][low].real, 1e-9)
    rb = max((1 / data[0][high]).real, 1e-3)
    cout = max(data[3][low].imag / omega_low - cmu * (1 + rb * gm), 0.0)
    start = np.array([rb, cpi, cmu, gm, ro, rpi, cout])
    scales = np.where(start > 0, start, cmu)

    weights = [1 / (np.abs(y) + 1e-3 * np.max(np.abs(y))) for y in data]

    def residuals(x):
        model = hybrid_pi_y(freq, *(x * scales))
        errors = [(m - d) * w for m, d, w in zip(model, data, weights)]
        return np.concatenate([np.concatenate((e.real, e.imag)) for e in errors])

    result = least_squares(
        residuals, start / scales, bounds=(0, np.inf), x_scale=1.0, xtol=1e-14, ftol=1e-14, gtol=1e-14
    )
    rb, cpi, cmu, gm, ro, rpi, cout = result.x * scales
    residual = math.sqrt(np.mean(result.fun**2))
    return {"rb": rb, "cpi": cpi, "cmu": cmu, "gm": gm, "ro": ro, "rpi": rpi, "cout": cout, "residual": residual}


def fit_cpi_line(gm_values, cpi_values):
    """Cje and tf from Cpi fitted at several bias points, Cpi = Cje + tf gm."""
    gm_values = np.asarray(gm_values, dtype=float)
    cpi_values = np.asarray(cpi_values, dtype=float)
    if gm_values.shape != cpi_values.shape or gm_values.size < 2 or np.ptp(gm_values) == 0:
        raise ValueError("need Cpi at two or more different gm")
    tf, cje = np.polyfit(gm_values, cpi_values, 1)
    return float(cje), float(tf)


def leeson(noise_current_density, tank_capacitance, amplitude, offset):
    """Phase noise in dBc/Hz at offset, L = 10 log10(S_i / (4 C^2 (2 pi offset)^2 A^2)).

    S_i is the single-sided noise current density at the tank node (A^2/Hz), C
    the tank capacitance and A the peak amplitude at that node. This is an
    estimate from the .noise density and the tank, not a periodic analysis,
    because ngspice has no periodic noise analysis.
    """
    values = (noise_current_density, tank_capacitance, amplitude, offset)
    if not all(math.isfinite(x) and x > 0 for x in values):
        raise ValueError("noise density, capacitance, amplitude and offset must be positive")
    omega = 2 * math.pi * offset
    return 10 * math.log10(noise_current_density / (4 * tank_capacitance**2 * omega**2 * amplitude**2))
