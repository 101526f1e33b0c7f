from pathlib import Path

import numpy as np
import pytest

from elvnr import measure

CASES = Path(__file__).parent / "cases"
F0 = 24.15e9


def uneven_time(stop, step, seed=1):
    """Time points with a spread of step sizes, as an adaptive transient gives."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.5 * step], stop)


# read_wrdata


def test_read_pairs_without_names():
    t, values = measure.read_wrdata(CASES / "wrdata_pairs.txt")
    assert isinstance(values, list) and len(values) == 2
    assert len(t) == 161
    assert t[-1] == pytest.approx(8e-9)
    assert values[0][0] == pytest.approx(0.5)
    assert values[0][1] == pytest.approx(0.576880201)
    assert values[1][-1] == pytest.approx(0.387104852)


def test_read_named_pairs_and_single_scale():
    t, named = measure.read_wrdata(CASES / "wrdata_named.txt")
    t_single, single = measure.read_wrdata(CASES / "wrdata_singlescale.txt")
    assert list(named) == ["v(a)", "v(b)"]
    assert list(single) == ["v(a)", "v(b)"]
    assert np.array_equal(t, t_single)
    for name in named:
        assert np.allclose(named[name], single[name])


def test_read_file_feeds_measurements():
    t, values = measure.read_wrdata(CASES / "wrdata_pairs.txt")
    assert measure.frequency(t, values[0], 0.5e-9, 7.5e-9) == pytest.approx(1e9, rel=1e-3)
    # the file holds points interpolated from coarse steps, 1% inside the 0.25 V sine at its peaks
    assert measure.peak_amplitude(t, values[0], 0.5e-9, 7.5e-9) == pytest.approx(0.25, rel=0.015)


@pytest.mark.parametrize(
    "name",
    [
        "wrdata_missing.txt",
        "wrdata_garbled.txt",
        "wrdata_ragged.txt",
        "wrdata_scale_mismatch.txt",
        "wrdata_nan.txt",
        "wrdata_header_only.txt",
    ],
)
def test_read_rejects_bad_files(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


def test_read_rejects_empty_file_or_no_path(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(empty)
    with pytest.raises(ValueError):
        measure.read_wrdata(None)


# frequency


def trapezoidal_oscillator(frequency, step, stop):
    """An lc oscillator integrated by the trapezoidal rule at a fixed step: time and one state."""
    w = 2 * np.pi * frequency
    a = np.array([[0.0, w], [-w, 0.0]])
    update = np.linalg.solve(np.eye(2) - 0.5 * step * a, np.eye(2) + 0.5 * step * a)
    states = [np.array([1.0, 0.0])]
    for _ in range(int(round(stop / step))):
        states.append(update @ states[-1])
    return step * np.arange(len(states)), np.array(states)[:, 0]


def test_trapezoidal_frequency_undoes_the_rule_at_24_ghz():
    step = 0.5e-12
    t, v = trapezoidal_oscillator(F0, step, 1.2e-9)
    reading = measure.frequency(t, v, 0.1e-9, 1.2e-9)
    # the rule reads low by (w h)^2 / 12, 0.048% here; a factor 2 in the correction misses by as much
    assert reading / F0 - 1 == pytest.approx(-((2 * np.pi * F0 * step) ** 2) / 12, rel=0.02)
    assert measure.trapezoidal_frequency(reading, step) == pytest.approx(F0, rel=2e-5)


def test_trapezoidal_frequency_grows_with_the_step():
    assert measure.trapezoidal_frequency(24e9, 1e-12) > measure.trapezoidal_frequency(24e9, 0.5e-12) > 24e9


@pytest.mark.parametrize("reading, step", [(-24e9, 0.5e-12), (24e9, 0.0), (float("nan"), 0.5e-12), (24e9, -1e-12), (24e9, 20e-12), ("x", 1e-12)])
def test_trapezoidal_frequency_rejects_a_garbled_input(reading, step):
    with pytest.raises(ValueError):
        measure.trapezoidal_frequency(reading, step)


def test_frequency_of_sine_on_uneven_grid():
    t = uneven_time(2e-9, 0.5e-12)
    v = 0.8 + 0.3 * np.sin(2 * np.pi * F0 * t + 0.4)
    assert measure.frequency(t, v, 0.2e-9, 1.9e-9) == pytest.approx(F0, rel=1e-5)


def test_frequency_uses_only_the_window():
    t = uneven_time(4e-9, 0.5e-12)
    slow, fast = 20e9, 25e9
    phase = np.where(t < 2e-9, 2 * np.pi * slow * t, 2 * np.pi * (slow * 2e-9 + fast * (t - 2e-9)))
    v = np.sin(phase)
    assert measure.frequency(t, v, 0.1e-9, 1.9e-9) == pytest.approx(slow, rel=1e-4)
    assert measure.frequency(t, v, 2.1e-9, 3.9e-9) == pytest.approx(fast, rel=1e-4)


def test_rising_crossings_are_rising_edges():
    t = np.linspace(0, 5 / F0, 5001)
    crossings = measure.rising_crossings(t, np.sin(2 * np.pi * F0 * t))
    assert np.allclose(crossings, np.arange(1, 5) / F0, atol=1e-16)
    falling = measure.rising_crossings(t, -np.sin(2 * np.pi * F0 * t))
    assert np.allclose(falling, (np.arange(5) + 0.5) / F0, atol=1e-16)


def test_frequency_ignores_ripple_near_zero():
    t = np.linspace(0, 2e-9, 200001)
    rng = np.random.default_rng(3)
    v = np.sin(2 * np.pi * F0 * t) + 0.01 * rng.standard_normal(t.size)
    assert measure.frequency(t, v, 0.0, 2e-9) == pytest.approx(F0, rel=2e-4)


def test_frequency_needs_five_periods():
    t = np.linspace(0, 4.5 / F0, 4000)
    with pytest.raises(ValueError):
        measure.frequency(t, np.sin(2 * np.pi * F0 * t), 0, t[-1])
    t = np.linspace(0, 5.5 / F0, 4000)
    assert measure.frequency(t, np.sin(2 * np.pi * F0 * t - 0.1), 0, t[-1]) == pytest.approx(F0, rel=1e-6)


@pytest.mark.parametrize(
    "t, v, start, stop",
    [
        (np.linspace(0, 1e-9, 1000), np.full(1000, 0.7), 0, 1e-9),
        (np.linspace(0, 1e-9, 1000), np.sin(np.linspace(0, 100, 999)), 0, 1e-9),
        (np.linspace(0, 1e-9, 1000), np.r_[np.sin(np.linspace(0, 100, 999)), np.nan], 0, 1e-9),
        (np.array([]), np.array([]), 0, 1e-9),
        (np.linspace(0, 1e-9, 1000), np.sin(np.linspace(0, 200, 1000)), 0, 2e-9),
        (np.linspace(0, 1e-9, 1000), np.sin(np.linspace(0, 200, 1000)), 0.6e-9, 0.4e-9),
        (np.linspace(1e-9, 0, 1000), np.sin(np.linspace(0, 200, 1000)), 0, 1e-9),
    ],
)
def test_frequency_rejects_bad_input(t, v, start, stop):
    with pytest.raises(ValueError):
        measure.frequency(t, v, start, stop)


# amplitudes


def test_cycle_amplitudes_follow_each_cycle():
    t = np.linspace(0, 8 / F0, 16001)
    envelope = 0.1 * (1 + np.floor(t * F0))
    middles, amplitudes = measure.cycle_amplitudes(t, envelope * np.sin(2 * np.pi * F0 * t), reference=0.0)
    assert np.allclose(middles, (np.arange(1, 7) + 0.5) / F0, rtol=1e-6)
    assert np.allclose(amplitudes, 0.1 * np.arange(2, 8), rtol=1e-4)


def test_peak_amplitude_is_half_peak_to_peak():
    t = uneven_time(2e-9, 0.2e-12)
    v = 0.9 + 0.315 * np.sin(2 * np.pi * F0 * t)
    assert measure.peak_amplitude(t, v, 0.5e-9, 2e-9) == pytest.approx(0.315, rel=1e-3)


def test_peak_amplitude_uses_only_the_window():
    t = np.linspace(0, 4e-9, 40001)
    amplitude = np.where(t < 2e-9, 0.2, 0.35)
    v = amplitude * np.sin(2 * np.pi * F0 * t)
    assert measure.peak_amplitude(t, v, 0.2e-9, 1.8e-9) == pytest.approx(0.2, rel=1e-3)
    assert measure.peak_amplitude(t, v, 2.2e-9, 3.8e-9) == pytest.approx(0.35, rel=1e-3)


def test_peak_amplitude_rejects_short_or_flat_input():
    t = np.linspace(0, 2.5 / F0, 3000)
    with pytest.raises(ValueError):
        measure.peak_amplitude(t, np.sin(2 * np.pi * F0 * t), 0, t[-1])
    with pytest.raises(ValueError):
        measure.peak_amplitude(t, np.zeros_like(t), 0, t[-1])


# start-up


def startup_record(tau, stop, enable=0.2e-9, final=0.4, delay=1e-4):
    """Logistic start-up: grows as exp(t/tau), then settles at final.

    The 90% point lies tau ln(9/delay) after enable.
    """
    t = np.arange(0, stop, 0.5e-12)
    after = np.clip(t - enable, 0, None)
    envelope = final / (1 + np.exp(-after / tau) / delay)
    envelope[t < enable] = 0
    return t, 1.2 + envelope * np.sin(2 * np.pi * F0 * t)


def test_t90_of_logistic_startup():
    tau, enable = 0.3e-9, 0.2e-9
    t, v = startup_record(tau, 14e-9, enable)
    expected = tau * np.log(9 / 1e-4)
    assert measure.t90(t, v, enable, 2e-9) == pytest.approx(expected, rel=0.01)


def test_t90_scales_with_time_constant():
    first = measure.t90(*startup_record(0.2e-9, 14e-9), 0.2e-9, 2e-9)
    second = measure.t90(*startup_record(0.4e-9, 14e-9), 0.2e-9, 2e-9)
    assert second / first == pytest.approx(2, rel=0.02)


def test_t90_counts_from_enable():
    t, v = startup_record(0.3e-9, 14e-9, enable=1e-9)
    assert measure.t90(t, v, 1e-9, 2e-9) == pytest.approx(0.3e-9 * np.log(9e4), rel=0.01)


def test_t90_of_a_node_whose_bias_still_settles():
    t, v = startup_record(0.3e-9, 14e-9)
    drift = 0.3 * np.exp(-t / 0.8e-9)
    assert measure.t90(t, v - drift, 0.2e-9, 2e-9) == pytest.approx(0.3e-9 * np.log(9e4), rel=0.01)


def test_t90_rejects_a_growing_record():
    t = np.arange(0, 14e-9, 0.5e-12)
    v = 1e-4 * np.exp(t / 2e-9) * np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):
        measure.t90(t, v, 0.2e-9, 2e-9)


def test_t90_rejects_slow_settling():
    t = np.arange(0, 14e-9, 0.5e-12)
    envelope = 0.4 * (1 - np.exp(-t / 3e-9))
    with pytest.raises(ValueError):
        measure.t90(t, envelope * np.sin(2 * np.pi * F0 * t), 0.0, 2e-9)


def test_t90_rejects_record_without_startup():
    t = np.arange(0, 14e-9, 0.5e-12)
    with pytest.raises(ValueError):
        measure.t90(t, 0.4 * np.sin(2 * np.pi * F0 * t), 0.0, 2e-9)
    with pytest.raises(ValueError):
        measure.t90(t[:4000], 0.4 * np.sin(2 * np.pi * F0 * t[:4000]), 0.0, 2e-9)


# common mode


def test_common_mode_ratio_of_known_mix():
    t = uneven_time(2e-9, 0.3e-12)
    phase = 2 * np.pi * F0 * t
    differential, common = 0.4, 0.02
    shared = 1.45 + common * np.sin(phase + 0.7) + 0.05 * np.sin(2 * phase)
    vp = shared + differential * np.sin(phase)
    vn = shared - differential * np.sin(phase)
    assert measure.common_mode_ratio(t, vp, vn, 0.1e-9, 1.9e-9) == pytest.approx(0.05, rel=2e-3)
    assert measure.common_mode_ratio(t, vn, vp, 0.1e-9, 1.9e-9) == pytest.approx(0.05, rel=2e-3)


def test_common_mode_ratio_of_balanced_pair_is_small():
    t = np.linspace(0, 2e-9, 20001)
    phase = 2 * np.pi * F0 * t
    vp = 1.45 + 0.4 * np.sin(phase) + 0.03 * np.sin(2 * phase)
    vn = 1.45 - 0.4 * np.sin(phase) + 0.03 * np.sin(2 * phase)
    assert measure.common_mode_ratio(t, vp, vn, 0.1e-9, 1.9e-9) < 1e-3


def test_common_mode_ratio_rejects_garbled_input():
    t = np.linspace(0, 2e-9, 20001)
    vp = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):
        measure.common_mode_ratio(t, vp, vp, 0.1e-9, 1.9e-9)
    with pytest.raises(ValueError):
        measure.common_mode_ratio(t, vp, -vp[:-1], 0.1e-9, 1.9e-9)


# band overlap


def band_table(centres, widths):
    centres, widths = np.asarray(centres), np.asarray(widths)
    return centres + widths / 2, centres - widths / 2


def test_overlap_of_known_table():
    centres = 24.6e9 - 0.1e9 * np.arange(4)
    low_vtune, high_vtune = band_table(centres, [0.15e9, 0.15e9, 0.15e9, 0.15e9])
    overlap, pair = measure.overlap_pct(low_vtune, high_vtune)
    assert overlap == pytest.approx(50.0)
    assert pair == (0, 1)


def test_overlap_finds_least_pair_first_and_last():
    centres = 24.6e9 - 0.1e9 * np.arange(4)
    low_vtune, high_vtune = band_table(centres, [0.13e9, 0.15e9, 0.15e9, 0.15e9])
    assert measure.overlap_pct(low_vtune, high_vtune) == (pytest.approx(40.0), (0, 1))
    low_vtune, high_vtune = band_table(centres, [0.15e9, 0.15e9, 0.15e9, 0.12e9])
    assert measure.overlap_pct(low_vtune, high_vtune) == (pytest.approx(35.0), (2, 3))


def test_overlap_is_negative_for_a_gap_and_ignores_tuning_direction():
    centres = 24.6e9 - 0.1e9 * np.arange(3)
    low_vtune, high_vtune = band_table(centres, [0.15e9, 0.04e9, 0.17e9])
    assert measure.overlap_pct(low_vtune, high_vtune) == (pytest.approx(-5.0), (0, 1))
    assert measure.overlap_pct(high_vtune, low_vtune) == (pytest.approx(-5.0), (0, 1))


def test_overlap_divides_by_the_centre_step():
    low_vtune, high_vtune = band_table([24.2e9, 24.0e9], [0.3e9, 0.3e9])
    assert measure.overlap_pct(low_vtune, high_vtune)[0] == pytest.approx(50.0)


@pytest.mark.parametrize(
    "low_vtune, high_vtune",
    [
        ([24.0e9], [24.1e9]),
        ([24.0e9, 23.9e9], [24.1e9]),
        ([24.0e9, np.nan], [24.1e9, 24.0e9]),
        ([], []),
        ([24.0e9, 24.1e9], [24.1e9, 24.0e9]),
    ],
)
def test_overlap_rejects_bad_tables(low_vtune, high_vtune):
    with pytest.raises(ValueError):
        measure.overlap_pct(low_vtune, high_vtune)


# kvco

VTUNE = np.array([0.2, 0.31, 0.53, 0.75, 0.97, 1.19, 1.3])


def quadratic_band(f0, slope, curvature):
    return f0 + slope * VTUNE + curvature * VTUNE**2


def quadratic_ratios(slope, curvature):
    """Local over mean KVCO of f0 + k v + c v^2, by hand: k + c (va + vb) over k + c (0.2 + 1.3)."""
    sums = VTUNE[1:5] + VTUNE[2:6]
    return (slope + curvature * sums) / (slope + curvature * 1.5)


def test_kvco_ratios_of_a_straight_band():
    freqs = np.array([quadratic_band(24.5e9, -1.2e9, 0.0)])
    assert measure.kvco_ratios(VTUNE, freqs) == (pytest.approx(1.0), pytest.approx(1.0))


def test_kvco_ratios_of_curved_bands_in_both_orders():
    mild = quadratic_band(24.5e9, -1.5e9, 0.3e9)
    strong = quadratic_band(24.0e9, -2.0e9, 0.8e9)
    expected_low = quadratic_ratios(-2.0e9, 0.8e9).min()
    expected_high = quadratic_ratios(-2.0e9, 0.8e9).max()
    assert expected_low < quadratic_ratios(-1.5e9, 0.3e9).min()
    assert expected_high > quadratic_ratios(-1.5e9, 0.3e9).max()
    for freqs in (np.array([mild, strong]), np.array([strong, mild])):
        low, high = measure.kvco_ratios(VTUNE, freqs)
        assert low == pytest.approx(expected_low)
        assert high == pytest.approx(expected_high)
        assert 0 < low < 1 < high


def test_kvco_ratios_are_positive_for_rising_and_falling_bands():
    for slope, curvature in ((-1.5e9, 0.3e9), (1.5e9, -0.3e9)):
        expected = quadratic_ratios(slope, curvature)
        low, high = measure.kvco_ratios(VTUNE, np.array([quadratic_band(24e9, slope, curvature)]))
        assert (low, high) == (pytest.approx(expected.min()), pytest.approx(expected.max()))
        assert low > 0


def test_kvco_ratio_turns_negative_for_a_fold():
    freqs = quadratic_band(24.5e9, -2.0e9, 1.3e9)
    low, _ = measure.kvco_ratios(VTUNE, np.array([freqs]))
    assert low < 0


@pytest.mark.parametrize(
    "vtune, freqs",
    [
        (VTUNE[:6], np.ones((2, 6))),
        (VTUNE, np.ones((2, 6))),
        (VTUNE, np.full((1, 7), 24e9)),
        (VTUNE[::-1], np.array([quadratic_band(24.5e9, -1.5e9, 0.3e9)])),
        (VTUNE, np.array([np.r_[quadratic_band(24.5e9, -1.5e9, 0.3e9)[:6], np.nan]])),
        (VTUNE, np.empty((0, 7))),
    ],
)
def test_kvco_rejects_bad_tables(vtune, freqs):
    with pytest.raises(ValueError):
        measure.kvco_ratios(vtune, freqs)


def test_settled_amplitude_of_a_steady_tone():
    t = np.arange(0, 6e-9, 0.5e-12)
    v = 1.2 + 0.3 * np.sin(2 * np.pi * 24e9 * t)
    assert measure.settled_amplitude(t, v, 1e-9) == pytest.approx(0.3, rel=0.005)


def test_settled_amplitude_rejects_a_growing_tone():
    t = np.arange(0, 6e-9, 0.5e-12)
    v = 0.3 * (1 - np.exp(-t / 2e-9)) * np.sin(2 * np.pi * 24e9 * t)
    with pytest.raises(ValueError, match="not settled"):
        measure.settled_amplitude(t, v, 1e-9)


def test_settled_amplitude_rejects_a_decaying_tone():
    t = np.arange(0, 6e-9, 0.5e-12)
    v = 0.3 * np.exp(-t / 5e-9) * np.sin(2 * np.pi * 24e9 * t)
    with pytest.raises(ValueError, match="not settled"):
        measure.settled_amplitude(t, v, 1e-9)


def test_settled_amplitude_rejects_a_short_record():
    t = np.arange(0, 1.5e-9, 0.5e-12)
    with pytest.raises(ValueError):
        measure.settled_amplitude(t, np.sin(2 * np.pi * 24e9 * t), 1e-9)


def test_settled_level_of_a_rippled_level():
    t = np.arange(0, 6e-9, 0.5e-12)
    v = 0.25 + 0.002 * np.sin(2 * np.pi * 24e9 * t)
    assert measure.settled_level(t, v, 1e-9) == pytest.approx(0.25, rel=0.002)


def test_settled_level_rejects_a_rising_level_and_a_falling_one():
    t = np.arange(0, 6e-9, 0.5e-12)
    for v in (0.25 * (1 - np.exp(-t / 3e-9)), 0.25 + 0.1 * np.exp(-t / 3e-9)):
        with pytest.raises(ValueError, match="not settled"):
            measure.settled_level(t, v, 1e-9)


def test_settled_level_rejects_nan():
    t = np.arange(0, 6e-9, 0.5e-12)
    v = np.full_like(t, 0.25)
    v[100] = np.nan
    with pytest.raises(ValueError):
        measure.settled_level(t, v, 1e-9)


def parallel_tank(frequency, conductance):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * 400e-15 - 1 / (omega * 110e-12))


def test_unstable_resonance_of_a_tank_with_gain():
    frequency = np.logspace(8, 11.3, 400)
    assert measure.unstable_resonances(parallel_tank(frequency, -2e-3)) == (1, 1)


def test_lossy_tank_resonates_stably():
    frequency = np.logspace(8, 11.3, 400)
    assert measure.unstable_resonances(parallel_tank(frequency, 5e-3)) == (1, 0)


def test_capacitive_port_has_no_resonance():
    frequency = np.logspace(8, 11.3, 400)
    assert measure.unstable_resonances(-1e-3 + 1j * 2 * np.pi * frequency * 100e-15) == (0, 0)


def test_falling_through_zero_is_not_a_resonance():
    frequency = np.logspace(8, 11.3, 400)
    assert measure.unstable_resonances(np.conj(parallel_tank(frequency, -2e-3))) == (0, 0)


def test_resonance_sweep_rejects_nan_and_a_single_point():
    with pytest.raises(ValueError):
        measure.unstable_resonances([1 + 1j, np.nan])
    with pytest.raises(ValueError):
        measure.unstable_resonances([1 + 1j])


# level_at and amplitude_change


def test_level_at_interpolates_a_ramp():
    t = np.array([0.0, 1e-6, 2e-6])
    v = np.array([0.0, 1.5, 1.5])
    assert measure.level_at(t, v, 0.5e-6) == pytest.approx(0.75)
    assert measure.level_at(t, v, 1.5e-6) == pytest.approx(1.5)


def test_level_at_rejects_a_time_outside_the_record_and_nan():
    t = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(ValueError, match="outside"):
        measure.level_at(t, np.ones(3), 3e-6)
    with pytest.raises(ValueError):
        measure.level_at(t, np.array([0.0, np.nan, 1.0]), 1e-6)


def test_amplitude_change_of_a_steady_tone():
    t = np.arange(0, 6e-9, 0.5e-12)
    v = 0.4 * np.sin(2 * np.pi * 24e9 * t)
    amplitude, change = measure.amplitude_change(t, v, 2e-9)
    assert amplitude == pytest.approx(0.4, rel=0.005)
    assert change < 1e-3


def test_amplitude_change_of_a_growing_and_a_decaying_tone():
    t = np.arange(0, 8e-9, 0.5e-12)
    carrier = np.sin(2 * np.pi * 24e9 * t)
    # 2 ns apart, an envelope of exp(t/20 ns) moves by about 10%, either way
    growing = measure.amplitude_change(t, 0.1 * np.exp(t / 20e-9) * carrier, 2e-9)
    decaying = measure.amplitude_change(t, 0.1 * np.exp(-t / 20e-9) * carrier, 2e-9)
    assert growing[1] == pytest.approx(1 - np.exp(-0.1), rel=0.05)
    assert decaying[1] == pytest.approx(np.exp(0.1) - 1, rel=0.05)


def test_amplitude_change_rejects_a_short_or_flat_record():
    t = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(ValueError):
        measure.amplitude_change(t, np.sin(2 * np.pi * 24e9 * t), 2e-9)
    t = np.arange(0, 6e-9, 0.5e-12)
    with pytest.raises(ValueError):
        measure.amplitude_change(t, np.ones_like(t), 2e-9)


# printed_values


def test_printed_values_of_an_operating_point_log():
    text = (CASES / "op_printed.log").read_text()
    names = ["@q.xdut.xcore.xtail.xqr2.qnpn13g2[ic]", "v(xdut.vbias)"]
    values = measure.printed_values(text, names)
    assert values[names[0]] == pytest.approx(4.3997539660e-05)
    assert values[names[1]] == pytest.approx(0.89125509972)


def test_printed_values_reject_a_missing_or_garbled_value():
    text = (CASES / "op_printed.log").read_text()
    with pytest.raises(ValueError, match="not printed"):
        measure.printed_values(text, ["v(xdut.bp)"])
    with pytest.raises(ValueError, match="does not parse"):
        measure.printed_values(text.replace("8.9125509972e-01", "8.91x"), ["v(xdut.vbias)"])
    with pytest.raises(ValueError, match="not finite"):
        measure.printed_values(text.replace("8.9125509972e-01", "nan"), ["v(xdut.vbias)"])


# tail_per_side


def test_tail_per_side_from_the_two_supply_readings():
    # 1.2 mA of reference and bias, 7.2 mA of tail on both sides together
    assert measure.tail_per_side(-8.4e-3, -1.2e-3) == pytest.approx(3.6e-3)


def test_tail_per_side_refuses_swapped_or_positive_readings():
    with pytest.raises(ValueError, match="does not rise"):
        measure.tail_per_side(-1.2e-3, -8.4e-3)
    with pytest.raises(ValueError, match="flows into the source"):
        measure.tail_per_side(8.4e-3, -1.2e-3)
    with pytest.raises(ValueError, match="not finite"):
        measure.tail_per_side(float("nan"), -1.2e-3)


# relative_error_pct

def test_relative_error_of_a_known_pair():
    assert measure.relative_error_pct(3.0e-3, 3.6e-3) == pytest.approx(16.667, abs=1e-3)


def test_relative_error_is_taken_against_the_reference():
    assert measure.relative_error_pct(3.6e-3, 3.0e-3) == pytest.approx(20.0)
    assert measure.relative_error_pct(-3.0, -3.6) == pytest.approx(16.667, abs=1e-3)


def test_relative_error_refuses_a_zero_or_missing_reading():
    with pytest.raises(ValueError):
        measure.relative_error_pct(1.0, 0.0)
    with pytest.raises(ValueError):
        measure.relative_error_pct(float("nan"), 1.0)


def test_farthest_from_one_picks_the_worst_in_both_orders():
    assert measure.farthest_from_one([1.0, 0.02]) == 0.02
    assert measure.farthest_from_one([0.02, 1.0]) == 0.02
    assert measure.farthest_from_one([0.9, 1.2]) == 1.2
    assert measure.farthest_from_one([1.2, 0.9]) == 1.2


def test_farthest_from_one_keeps_a_reading_below_zero():
    assert measure.farthest_from_one([1.0, -1e-9]) == -1e-9


def test_farthest_from_one_refuses_a_missing_or_garbled_reading():
    with pytest.raises(ValueError):
        measure.farthest_from_one([])
    with pytest.raises(ValueError):
        measure.farthest_from_one([1.0, float("nan")])


# pushing


def test_pushing_of_a_falling_line_in_both_orders():
    supplies = [1.43, 1.57]
    frequencies = [24.1e9 - 300e6 * (vcc - 1.5) for vcc in supplies]
    assert measure.pushing(supplies, frequencies) == pytest.approx(-300e6, rel=1e-9)
    assert measure.pushing(supplies[::-1], frequencies[::-1]) == pytest.approx(-300e6, rel=1e-9)


def test_pushing_keeps_a_rising_sign():
    assert measure.pushing([1.57, 1.43], [24.114e9, 24.100e9]) == pytest.approx(100e6, rel=1e-9)


def test_pushing_refuses_missing_or_garbled_readings():
    with pytest.raises(ValueError):
        measure.pushing([1.43], [24e9])
    with pytest.raises(ValueError):
        measure.pushing([1.43, 1.43], [24e9, 24.1e9])
    with pytest.raises(ValueError):
        measure.pushing([1.43, 1.57], [24e9])
    with pytest.raises(ValueError):
        measure.pushing([1.43, 1.57], [24e9, float("nan")])
    with pytest.raises(ValueError):
        measure.pushing([1.43, "vcc"], [24e9, 24.1e9])


# spread and least


def test_spread_in_any_order():
    assert measure.spread([24.05e9, 24.20e9, 24.10e9]) == pytest.approx(150e6)
    assert measure.spread([24.20e9, 24.05e9, 24.10e9]) == pytest.approx(150e6)
    assert measure.spread([24.10e9, 24.20e9, 24.05e9]) == pytest.approx(150e6)


def test_least_in_both_orders():
    assert measure.least([1.9, 1.4, 2.2]) == 1.4
    assert measure.least([2.2, 1.4, 1.9]) == 1.4
    assert measure.least([-0.5, 1.4]) == -0.5


def test_spread_and_least_refuse_missing_or_garbled_readings():
    for bad in ([], [24e9, float("nan")], [24e9, None]):
        with pytest.raises(ValueError):
            measure.spread(bad)
        with pytest.raises(ValueError):
            measure.least(bad)
    with pytest.raises(ValueError):
        measure.spread([24e9])


# conductance_ratio


def test_conductance_ratio_of_known_admittances():
    stage = -16e-3 + 2e-3j
    loaded = -6e-3 + 40e-3j
    coil = 2e-3 - 45e-3j
    # tank: -6 + 16 + 2 = 12 mS
    assert measure.conductance_ratio(stage, loaded, coil) == pytest.approx(16 / 12)


def test_conductance_ratio_turns_negative_for_a_lossy_stage():
    assert measure.conductance_ratio(1e-3, 9e-3, 2e-3) == pytest.approx(-0.1)


def test_conductance_ratio_refuses_a_tank_without_loss_or_nan():
    with pytest.raises(ValueError):
        measure.conductance_ratio(-16e-3, -20e-3, 2e-3)
    with pytest.raises(ValueError):
        measure.conductance_ratio(-16e-3, complex(float("nan"), 0), 2e-3)


# harmonic_dbc


def tone(t, levels, phases=(0.3, 1.1, -0.7), offset=0.4):
    return offset + sum(level * np.sin(2 * np.pi * (k + 1) * F0 * t + phase) for k, (level, phase) in enumerate(zip(levels, phases)))


def test_second_harmonic_of_a_known_tone():
    t = uneven_time(8e-9, 2e-12)
    v = tone(t, (0.3, 0.03, 0.01))
    assert measure.harmonic_dbc(t, v, 1e-9) == pytest.approx(-20.0, abs=0.02)
    assert measure.harmonic_dbc(t, v, 1e-9, order=3) == pytest.approx(-29.54, abs=0.02)


def test_second_harmonic_is_not_the_third():
    t = uneven_time(8e-9, 2e-12)
    v = tone(t, (0.3, 0.0095, 0.095))
    assert measure.harmonic_dbc(t, v, 1e-9) == pytest.approx(-30.0, abs=0.02)


def test_second_harmonic_of_an_inverted_tone():
    t = uneven_time(8e-9, 2e-12)
    v = tone(t, (0.3, 0.03, 0.01))
    assert measure.harmonic_dbc(t, -v, 1e-9) == pytest.approx(-20.0, abs=0.02)


def test_second_harmonic_reads_the_last_window_only():
    t = uneven_time(8e-9, 2e-12)
    early = tone(t, (0.3, 0.15))
    late = tone(t, (0.3, 0.015))
    v = np.where(t < 6.5e-9, early, late)
    assert measure.harmonic_dbc(t, v, 1e-9) == pytest.approx(-26.02, abs=0.02)


def test_second_harmonic_refuses_missing_coarse_or_garbled_records():
    t = uneven_time(8e-9, 2e-12)
    v = tone(t, (0.3, 0.03))
    with pytest.raises(ValueError):
        measure.harmonic_dbc(t, np.where(t > 7.5e-9, np.nan, v), 1e-9)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(t, v[:-1], 1e-9)
    with pytest.raises(ValueError):
        measure.harmonic_dbc([], [], 1e-9)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(t, v, 0.1e-9)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(t, v, 9e-9)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(t, v, 1e-9, order=1)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(t, np.full_like(t, 0.4), 1e-9)
    coarse = uneven_time(8e-9, 8e-12)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(coarse, tone(coarse, (0.3, 0.03)), 1e-9)
