import math

import numpy as np
import pytest
from scipy.optimize import brentq

from elvnr import model

# MOS stage of Yun and Hong, "Accurate Equation Analysis for RF Negative
# Resistance circuit at High Frequency Operation Range", section III
WIDE = {"lg": 268e-12, "cgs": 7.66e-15, "rg": 27.7, "gm": 13.35e-3, "cs": 15e-15}
NARROW = {"lg": 280e-12, "cgs": 3.97e-15, "rg": 42.3, "gm": 7.48e-3, "cs": 15e-15}

# oscillation frequency printed for the two sizes, section III, third part (Fig. 8(b))
PRINTED_WIDE = 144e9
PRINTED_NARROW = 167e9


def gate_resonance(admittance, lg, low=50e9, high=400e9):
    """First rising zero of Im{Y + 1/(s Lg)}, the gate node being the resonant node."""

    def susceptance(frequency):
        omega = 2 * math.pi * frequency
        return (admittance(omega) + 1 / (1j * omega * lg)).imag

    grid = np.linspace(low, high, 3501)
    values = susceptance(grid)
    k = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0][0]
    return brentq(susceptance, grid[k], grid[k + 1], xtol=1.0)


def exact_gate(device, ro):
    return lambda omega: model.gate_admittance(omega, device["rg"], device["cgs"], device["cs"], device["gm"], ro)


def printed_gate(device, ro):
    """Equations (9) to (11) as printed, with B = (gm + Rg)Cgs + ro Cs."""

    def admittance(omega):
        a = model.coefficient_a(omega, device["rg"], device["cgs"], device["cs"], device["gm"], ro)
        b = (device["gm"] + device["rg"]) * device["cgs"] + ro * device["cs"]
        return model.admittance_from_coefficients(omega, device["cgs"], device["cs"], ro, a, b)

    return admittance


# published MOS figures


def test_exact_analysis_lands_near_the_printed_frequencies():
    wide = gate_resonance(exact_gate(WIDE, math.inf), WIDE["lg"])
    narrow = gate_resonance(exact_gate(NARROW, math.inf), NARROW["lg"])

    # 151.7 and 173.7 GHz against 144 and 167 GHz read off the figure
    assert wide == pytest.approx(PRINTED_WIDE, rel=0.06)
    assert narrow == pytest.approx(PRINTED_NARROW, rel=0.05)
    assert narrow / wide == pytest.approx(PRINTED_NARROW / PRINTED_WIDE, rel=0.02)

    # the gate shows a negative resistance at both
    assert exact_gate(WIDE, math.inf)(2 * math.pi * wide).real < 0
    assert exact_gate(NARROW, math.inf)(2 * math.pi * narrow).real < 0


@pytest.mark.parametrize("device, spread", [(WIDE, 1.005), (NARROW, 1.02)])
def test_exact_frequency_barely_depends_on_ro(device, spread):
    frequencies = [gate_resonance(exact_gate(device, ro), device["lg"]) for ro in (300.0, 1e3, 1e4, math.inf)]
    assert max(frequencies) / min(frequencies) < spread


def test_printed_equations_give_the_printed_frequencies():
    # the paper prints no ro, 150 ohm is the value at which its printed equations meet both figures
    wide = gate_resonance(printed_gate(WIDE, 150.0), WIDE["lg"])
    narrow = gate_resonance(printed_gate(NARROW, 150.0), NARROW["lg"])
    assert wide == pytest.approx(PRINTED_WIDE, rel=0.01)
    assert narrow == pytest.approx(PRINTED_NARROW, rel=0.01)


def test_negative_region_ends_where_the_condition_says_and_shrinks_with_size():
    ro = 1e3
    limits = []
    for device in (WIDE, NARROW):
        limit = model.negative_conductance_limit(device["rg"], device["cgs"], device["cs"], device["gm"], ro)
        admittance = exact_gate(device, ro)
        assert admittance(limit * (1 - 1e-6)).real < 0 < admittance(limit * (1 + 1e-6)).real
        limits.append(limit / (2 * math.pi))
    assert limits[0] == pytest.approx(319.5e9, rel=1e-3)
    assert limits[1] == pytest.approx(269.2e9, rel=1e-3)


def test_larger_rg_shrinks_the_negative_region():
    ro = 1e3
    limits = [model.negative_conductance_limit(rg, WIDE["cgs"], WIDE["cs"], WIDE["gm"], ro) for rg in (27.7, 55.4, 110.8)]
    assert limits[0] > limits[1] > limits[2]


# conventional source-terminal formula


def test_source_terminal_formula_gives_zero_at_resonance():
    omega0 = 1 / math.sqrt(WIDE["lg"] * WIDE["cgs"])
    impedance = model.source_impedance(omega0, WIDE["gm"], WIDE["cgs"], WIDE["lg"])
    assert abs(impedance.real) < 1e-12
    assert abs(impedance.imag) < 1e-12

    # real part changes sign through resonance, and the admittance is its inverse
    below = model.source_impedance(0.9 * omega0, WIDE["gm"], WIDE["cgs"], WIDE["lg"])
    above = model.source_impedance(1.1 * omega0, WIDE["gm"], WIDE["cgs"], WIDE["lg"])
    assert below.real > 0 > above.real
    admittance = model.source_admittance(0.9 * omega0, WIDE["gm"], WIDE["cgs"], WIDE["lg"])
    assert admittance == pytest.approx(1 / below, rel=1e-12)
    assert admittance.real == pytest.approx(WIDE["gm"] / (1 - 0.81), rel=1e-12)


def test_gate_terminal_keeps_a_negative_real_part_at_that_resonance():
    omega0 = 1 / math.sqrt(WIDE["lg"] * WIDE["cgs"])
    total = exact_gate(WIDE, math.inf)(omega0) + 1 / (1j * omega0 * WIDE["lg"])
    assert total.real < -1e-4


# corrected B term


@pytest.mark.parametrize("ro", [150.0, 1e3, 5e3])
def test_corrected_b_matches_the_exact_admittance(ro):
    omega = 2 * math.pi * np.geomspace(1e9, 400e9, 60)
    exact = exact_gate(WIDE, ro)(omega)
    closed = model.gate_admittance_closed_form(omega, WIDE["rg"], WIDE["cgs"], WIDE["cs"], WIDE["gm"], ro)
    assert np.allclose(closed, exact, rtol=1e-10, atol=0)


@pytest.mark.parametrize("ro", [150.0, 1e3, 5e3])
def test_printed_b_misses_the_exact_admittance(ro):
    omega = 2 * math.pi * np.geomspace(20e9, 400e9, 60)
    exact = exact_gate(WIDE, ro)(omega)
    printed = printed_gate(WIDE, ro)(omega)
    assert np.max(np.abs(printed / exact - 1)) > 0.1


def test_corrected_b_is_dimensionally_consistent():
    # scale every resistance by k and every conductance and capacitance by 1/k,
    # which keeps every time constant, so a consistent admittance scales by 1/k.
    # k is small because gm Cgs only shows against Rg Cgs once gm exceeds Rg in number.
    k = 0.01
    omega = 2 * math.pi * np.array([30e9, 144e9, 300e9])
    ro = 1e3
    scaled = {"rg": WIDE["rg"] * k, "cgs": WIDE["cgs"] / k, "cs": WIDE["cs"] / k, "gm": WIDE["gm"] / k}

    exact = exact_gate(WIDE, ro)(omega)
    assert np.allclose(exact_gate(scaled, ro * k)(omega), exact / k, rtol=1e-12)

    closed = model.gate_admittance_closed_form(omega, WIDE["rg"], WIDE["cgs"], WIDE["cs"], WIDE["gm"], ro)
    closed_scaled = model.gate_admittance_closed_form(omega, scaled["rg"], scaled["cgs"], scaled["cs"], scaled["gm"], ro * k)
    assert np.allclose(closed_scaled, closed / k, rtol=1e-12)

    printed = printed_gate(WIDE, ro)(omega)
    assert not np.allclose(printed_gate(scaled, ro * k)(omega), printed / k, rtol=1e-3)


# base admittance of the bipolar stage


def test_base_admittance_of_the_capacitive_divider():
    # rb, Cpi, Cmu at zero and ro open: Y = s^2 C1 Ce / (gm + s (C1 + Ce))
    omega = 2 * math.pi * 24.15e9
    c1, ce = 380e-15, 450e-15
    total = c1 + ce
    for gm in (0.01, 0.03, 0.106):
        y = model.base_admittance(omega, 0.0, 0.0, ce, gm, math.inf, c1=c1)
        assert y.real == pytest.approx(-(omega**2) * c1 * ce * gm / (gm**2 + (omega * total) ** 2), rel=1e-12)

    # the largest negative conductance is omega Cs / 2, at gm = omega (C1 + Ce)
    best = model.base_admittance(omega, 0.0, 0.0, ce, omega * total, math.inf, c1=c1)
    assert best.real == pytest.approx(-omega * (c1 * ce / total) / 2, rel=1e-12)

    # at small gm the core is C1 in series with Ce
    small = model.base_admittance(omega, 0.0, 0.0, ce, 1e-9, math.inf, c1=c1)
    assert small.imag / omega == pytest.approx(c1 * ce / total, rel=1e-6)


def test_base_admittance_series_form():
    # with C1 alone the base impedance is 1/sC1 + 1/sCe + gm/(s^2 C1 Ce), so Re{Z} = -gm/(w^2 C1 Ce)
    omega = 2 * math.pi * 24.15e9
    c1, ce, gm = 380e-15, 450e-15, 0.03
    z = 1 / model.base_admittance(omega, 0.0, 0.0, ce, gm, math.inf, c1=c1)
    assert z.real == pytest.approx(-gm / (omega**2 * c1 * ce), rel=1e-12)


def test_base_admittance_places_c1_outside_rb():
    omega = 2 * math.pi * 24.15e9
    merged = model.base_admittance(omega, 0.0, 100e-15, 450e-15, 0.05, 2e3, c1=300e-15)
    split = model.base_admittance(omega, 0.0, 400e-15, 450e-15, 0.05, 2e3, c1=0.0)
    assert merged == pytest.approx(split, rel=1e-12)
    merged = model.base_admittance(omega, 10.0, 100e-15, 450e-15, 0.05, 2e3, c1=300e-15)
    split = model.base_admittance(omega, 10.0, 400e-15, 450e-15, 0.05, 2e3, c1=0.0)
    assert abs(merged / split - 1) > 0.01


def test_base_admittance_adds_cmu_and_rpi():
    omega = 2 * math.pi * 24.15e9
    plain = model.base_admittance(omega, 0.0, 100e-15, 450e-15, 0.05, 2e3, c1=300e-15)
    with_cmu = model.base_admittance(omega, 0.0, 100e-15, 450e-15, 0.05, 2e3, c1=300e-15, cmu=10e-15)
    assert with_cmu - plain == pytest.approx(1j * omega * 10e-15, rel=1e-9)
    with_rpi = model.base_admittance(omega, 0.0, 100e-15, 450e-15, 0.05, 2e3, c1=300e-15, rpi=1e3)
    assert with_rpi.real > plain.real


# steady state

STAGE = {"rb": 8.0, "cje": 60e-15, "tf": 0.4e-12, "gm": 0.106, "ro": 2e3, "c1": 380e-15, "ce": 450e-15, "cmu": 8e-15}


def tank_for(stage, frequency, gm, inductance=110e-12, quality=15.0):
    """A tank that makes (frequency, gm) the steady state of stage."""
    omega = 2 * math.pi * frequency
    resistance = omega * inductance / quality
    core = model.core_admittance(omega, stage, gm)
    coil = 1 / (resistance + 1j * omega * inductance)
    tank = {"L": inductance, "R": resistance, "G": -(core + coil).real, "C": -(core + coil).imag / omega}
    assert tank["G"] > 0 and tank["C"] > 0
    return tank


@pytest.mark.parametrize("frequency, gm", [(23.0e9, 0.030), (24.15e9, 0.045), (25.0e9, 0.020)])
def test_steady_state_finds_the_known_point(frequency, gm):
    result = model.steady_state(STAGE, tank_for(STAGE, frequency, gm))
    assert result["frequency"] == pytest.approx(frequency, rel=1e-9)
    assert result["gm"] == pytest.approx(gm, rel=1e-7)
    assert result["cpi"] == pytest.approx(STAGE["cje"] + STAGE["tf"] * gm, rel=1e-7)
    assert result["core_conductance"] == pytest.approx(-result["tank_conductance"], rel=1e-6)


def test_bias_point_gm_reads_the_frequency_high():
    tank = tank_for(STAGE, 23.0e9, 0.030)
    steady = model.steady_state(STAGE, tank)["frequency"]
    bias = model.oscillation_frequency(STAGE, tank, STAGE["gm"])
    assert bias / steady - 1 == pytest.approx(0.075, abs=0.01)


def test_steady_state_raises_without_startup():
    tank = tank_for(STAGE, 23.0e9, 0.030)
    lossy = dict(tank, G=tank["G"] + 0.05)
    with pytest.raises(ValueError):
        model.steady_state(STAGE, lossy)


def test_small_signal_conductance_at_the_bias_point():
    tank = tank_for(STAGE, 23.0e9, 0.030)
    omega = 2 * math.pi * 23.0e9
    core, tank_conductance = model.small_signal_conductance(STAGE, tank, omega)
    assert core == pytest.approx(model.core_admittance(omega, STAGE, STAGE["gm"]).real)
    assert tank_conductance == pytest.approx(tank["G"] + (1 / (tank["R"] + 1j * omega * tank["L"])).real)
    assert core < 0
    assert -core / tank_conductance > 2


# hybrid-pi fit

DEVICE = {"rb": 12.0, "cpi": 140e-15, "cmu": 9e-15, "gm": 0.1, "ro": 2.5e3, "rpi": 3e3, "cout": 6e-15}
FREQUENCIES = np.geomspace(1e9, 100e9, 41)


def test_fit_recovers_known_values():
    y = model.hybrid_pi_y(FREQUENCIES, **DEVICE)
    fitted = model.fit_hybrid_pi(FREQUENCIES, *y)
    for name, value in DEVICE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name
    assert fitted["residual"] < 1e-8


@pytest.mark.parametrize("name", ["rb", "cpi", "cmu", "gm", "ro"])
def test_fit_follows_a_factor_of_two(name):
    doubled = dict(DEVICE, **{name: 2 * DEVICE[name]})
    fitted = model.fit_hybrid_pi(FREQUENCIES, *model.hybrid_pi_y(FREQUENCIES, **doubled))
    assert fitted[name] == pytest.approx(2 * DEVICE[name], rel=1e-3)


def test_fit_residual_shows_a_factor_of_two_miss():
    y = model.hybrid_pi_y(FREQUENCIES, **DEVICE)
    fitted = model.fit_hybrid_pi(FREQUENCIES, *y)
    wrong = model.hybrid_pi_y(FREQUENCIES, **dict(DEVICE, rb=2 * DEVICE["rb"]))
    miss = np.max(np.abs(wrong[0] / y[0] - 1))
    assert miss > 0.02
    assert miss > 1e4 * fitted["residual"]


def test_fit_rejects_garbled_input():
    y = list(model.hybrid_pi_y(FREQUENCIES, **DEVICE))
    with pytest.raises(ValueError):
        model.fit_hybrid_pi(FREQUENCIES[:-1], *y)
    y_nan = list(y)
    y_nan[2] = y_nan[2].copy()
    y_nan[2][5] = np.nan
    with pytest.raises(ValueError):
        model.fit_hybrid_pi(FREQUENCIES, *y_nan)
    with pytest.raises(ValueError):
        model.fit_hybrid_pi(FREQUENCIES[::-1], *y)
    with pytest.raises(ValueError):
        model.fit_hybrid_pi(FREQUENCIES, y[0], y[1], -y[2], y[3])


def test_cpi_line():
    gm = np.array([0.02, 0.05, 0.1])
    cje, tf = model.fit_cpi_line(gm, 60e-15 + 0.4e-12 * gm)
    assert cje == pytest.approx(60e-15)
    assert tf == pytest.approx(0.4e-12)
    with pytest.raises(ValueError):
        model.fit_cpi_line([0.05, 0.05], [80e-15, 81e-15])


# phase noise


def test_leeson_by_hand():
    # 1e-22 / (4 (400 fF)^2 (2 pi 1 MHz)^2 (0.4 V)^2) = 2.4737e-11
    assert model.leeson(1e-22, 400e-15, 0.4, 1e6) == pytest.approx(-106.0666, abs=1e-3)


def test_leeson_slopes():
    base = model.leeson(1e-22, 400e-15, 0.4, 1e6)
    assert model.leeson(1e-22, 400e-15, 0.8, 1e6) - base == pytest.approx(-6.0206, abs=1e-4)
    assert model.leeson(1e-22, 400e-15, 0.4, 1e7) - base == pytest.approx(-20.0, abs=1e-9)
    assert model.leeson(2e-22, 400e-15, 0.4, 1e6) - base == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("args", [(0.0, 400e-15, 0.4, 1e6), (1e-22, -1.0, 0.4, 1e6), (1e-22, 400e-15, float("nan"), 1e6)])
def test_leeson_rejects_bad_input(args):
    with pytest.raises(ValueError):
        model.leeson(*args)


def test_compression_by_hand():
    # I1(5)/I0(5) = 24.3356/27.2399 from tables of the modified Bessel functions
    assert model.compression(5) == pytest.approx(2 * 24.3356 / 27.2399 / 5, rel=1e-4)
    assert model.compression(0) == 1
    assert model.compression(40) == pytest.approx(2 / 40, rel=0.02)
    assert model.compression(6) < model.compression(4)


@pytest.mark.parametrize("x", [0.5, 3.0, 5.4, 12.0])
def test_junction_amplitude_inverts_compression(x):
    assert model.junction_amplitude(model.compression(x)) == pytest.approx(x, rel=1e-8)


@pytest.mark.parametrize("value", [0.0, -0.2, 1.5, math.nan, "garbled"])
def test_junction_amplitude_rejects_bad_input(value):
    with pytest.raises((ValueError, TypeError)):
        model.junction_amplitude(value)


def test_junction_voltage_of_the_capacitive_divider():
    # with rb, cpi, cmu and gm at zero the junction sees the divider c1 over ce: ce / (c1 + ce)
    stage = {"rb": 0, "cje": 0, "tf": 0, "cmu": 0, "ro": math.inf, "c1": 300e-15, "ce": 100e-15}
    share = model.junction_voltage(2 * math.pi * 24e9, stage, 1e-12)
    assert share.real == pytest.approx(0.25, rel=1e-6)
    assert abs(share.imag) < 1e-6


def test_junction_voltage_falls_as_gm_bootstraps_the_emitter():
    stage = {"rb": 5.0, "cje": 50e-15, "tf": 0.3e-12, "cmu": 10e-15, "ro": 2e3, "c1": 300e-15, "ce": 350e-15}
    omega = 2 * math.pi * 24e9
    low, high = abs(model.junction_voltage(omega, stage, 10e-3)), abs(model.junction_voltage(omega, stage, 200e-3))
    assert high < low / 2
