import math
import runpy
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0e

from elvnr import trim

BOLTZMANN_OVER_CHARGE = 8.617333e-5
INDUCTANCE = 110e-12
UNIT = 4e-15
CASES = Path(__file__).parent / "cases"
COMPRESSIVE = runpy.run_path(str(CASES / "output_table_compressive.py"))["PEAKS"]
GARBLED = runpy.run_path(str(CASES / "output_table_garbled.py"))["GARBLED"]


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def detector_reading(peak, celsius):
    """EF peak detector with bleed current: VT ln I0(A/VT), written with i0e to stay finite."""
    vt = thermal_voltage(celsius)
    return peak + vt * np.log(i0e(peak / vt))


def detector_transfer(celsius):
    peaks = np.linspace(0.10, 0.50, 81)
    return peaks, detector_reading(peaks, celsius)


def band_frequency(code, floor):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (floor + code * UNIT)))


def floor_for(code):
    """Fixed capacitance that puts the target exactly at a (fractional) band code."""
    total = 1 / ((2 * math.pi * trim.TARGET_FREQUENCY) ** 2 * INDUCTANCE)
    return total - code * UNIT


# band


def test_band_from_known_capacitances():
    for code in (0, 3, 7, 12, 15):
        floor = floor_for(code + 0.2)
        assert trim.band_from_frequencies(band_frequency(0, floor), band_frequency(15, floor)) == code


def test_band_target_between_two_codes():
    floor = floor_for(7.5)
    f7, f8 = band_frequency(7, floor), band_frequency(8, floor)
    readings = band_frequency(0, floor), band_frequency(15, floor)
    assert trim.band_from_frequencies(*readings, target=f7 + 0.45 * (f8 - f7)) == 7
    assert trim.band_from_frequencies(*readings, target=f7 + 0.55 * (f8 - f7)) == 8


def test_band_moves_one_code_for_a_reading_one_step_off():
    floor = floor_for(7.2)
    nominal = trim.band_from_frequencies(band_frequency(0, floor), band_frequency(15, floor))
    assert nominal == 7

    # both readings one unit of capacitance low in frequency
    assert trim.band_from_frequencies(band_frequency(1, floor), band_frequency(16, floor)) == 6

    # one end reading off by a step
    high_end_off = trim.band_from_frequencies(band_frequency(1, floor), band_frequency(15, floor))
    low_end_off = trim.band_from_frequencies(band_frequency(0, floor), band_frequency(14, floor))
    assert abs(high_end_off - nominal) <= 1
    assert abs(low_end_off - nominal) == 1


@pytest.mark.parametrize(
    "f_band0, f_band15",
    [
        (22.9e9, 25.3e9),
        (25.3e9, 25.3e9),
        (float("nan"), 22.9e9),
        (25.3e9, 0.0),
        ("25.3 GHz", 22.9e9),
        (None, 22.9e9),
    ],
)
def test_band_rejects_garbled_readings(f_band0, f_band15):
    with pytest.raises(ValueError):
        trim.band_from_frequencies(f_band0, f_band15)


# detector inversion


@pytest.mark.parametrize("celsius", [27.0, 105.0])
def test_detector_inversion_both_directions(celsius):
    peaks, readings = detector_transfer(celsius)
    for peak in (0.2, 0.315, 0.4):
        assert trim.peak_from_detector(detector_reading(peak, celsius), peaks, readings) == pytest.approx(peak, abs=2e-4)
    for reading in (0.15, 0.25, 0.33):
        peak = trim.peak_from_detector(reading, peaks, readings)
        assert detector_reading(peak, celsius) == pytest.approx(reading, abs=2e-4)


def test_detector_reads_low_by_the_expected_amount():
    # 315 mV reads about 56 mV low at 27 C and about 66 mV low at 105 C
    assert 0.315 - detector_reading(0.315, 27.0) == pytest.approx(0.0558, abs=5e-4)
    assert 0.315 - detector_reading(0.315, 105.0) == pytest.approx(0.0665, abs=5e-4)


def test_detector_table_in_either_order():
    peaks, readings = detector_transfer(27.0)
    reading = detector_reading(0.3, 27.0)
    assert trim.peak_from_detector(reading, peaks[::-1], readings[::-1]) == pytest.approx(0.3, abs=2e-4)


@pytest.mark.parametrize("celsius", [27.0, 105.0])
def test_inverted_reading_picks_a_different_code_than_the_raw_one(celsius):
    peaks, readings = detector_transfer(celsius)
    reading = detector_reading(0.30801, celsius)

    raw = trim.tail_from_peak(reading, COMPRESSIVE)
    inverted = trim.tail_from_peak(trim.peak_from_detector(reading, peaks, readings), COMPRESSIVE)
    assert inverted == 4
    assert raw == 7


def test_transfer_of_the_wrong_temperature_misreads():
    cold_peaks, cold_readings = detector_transfer(27.0)
    reading = detector_reading(0.315, 105.0)
    assert trim.peak_from_detector(reading, cold_peaks, cold_readings) < 0.305


@pytest.mark.parametrize(
    "reading, peaks, readings",
    [
        (0.5, [0.1, 0.3, 0.5], [0.05, 0.25, 0.45]),
        (0.01, [0.1, 0.3, 0.5], [0.05, 0.25, 0.45]),
        (0.2, [0.1, 0.3, 0.5], [0.05, 0.25, 0.20]),
        (0.2, [0.1, 0.3, 0.3], [0.05, 0.25, 0.45]),
        (0.2, [0.1, 0.3, 0.5], [0.05, float("nan"), 0.45]),
        (0.2, [0.1, 0.3], [0.05, 0.25, 0.45]),
        (0.2, [0.1], [0.05]),
        (float("nan"), [0.1, 0.3, 0.5], [0.05, 0.25, 0.45]),
    ],
)
def test_detector_rejects_garbled_input(reading, peaks, readings):
    with pytest.raises(ValueError):
        trim.peak_from_detector(reading, peaks, readings)


# tail


def current_ratio_law(peak):
    """Code picked by scaling the code-4 peak with the tail current, which a compressive chain defeats."""
    currents = np.array(trim.TAIL_CURRENTS)
    predicted = peak * currents / currents[trim.MEASURED_TAIL]
    return int(np.argmin(np.abs(np.log(predicted / trim.TARGET_PEAK))))


def test_tail_currents():
    assert trim.TAIL_CURRENTS[0] == pytest.approx(1.5e-3)
    assert trim.TAIL_CURRENTS[4] == pytest.approx(2.7e-3)
    assert trim.TAIL_CURRENTS[7] == pytest.approx(3.6e-3)


def test_part_on_a_curve_gets_that_curve():
    for curve in COMPRESSIVE.values():
        assert trim.predicted_peaks(curve[4], COMPRESSIVE) == pytest.approx(curve, rel=1e-9)


def test_part_between_curves_gets_their_geometric_blend():
    ss, tt = np.array(COMPRESSIVE["ss"]), np.array(COMPRESSIVE["tt"])
    middle = math.sqrt(ss[4] * tt[4])
    assert trim.predicted_peaks(middle, COMPRESSIVE) == pytest.approx(np.sqrt(ss * tt), rel=1e-9)
    quarter = ss[4] ** 0.75 * tt[4] ** 0.25
    assert trim.predicted_peaks(quarter, COMPRESSIVE) == pytest.approx(ss**0.75 * tt**0.25, rel=1e-9)


def test_low_reading_picks_a_higher_code_than_the_current_ratio_law():
    # 280 mV at code 4 lies between ss and tt, whose blend gives 314.9 mV at code 6
    assert trim.tail_from_peak(0.280, COMPRESSIVE) == 6
    assert current_ratio_law(0.280) == 5


def test_high_reading_picks_a_lower_code_than_the_current_ratio_law():
    # 329 mV at code 4 lies between tt and ff, whose blend gives 305.7 mV at code 3
    assert trim.tail_from_peak(0.329, COMPRESSIVE) == 3
    assert current_ratio_law(0.329) == 4


def test_tail_target_between_two_codes():
    # on the ss curve codes 6 and 7 give 309.76 and 323.72 mV, whose geometric middle is 316.66 mV
    curves = {"low": COMPRESSIVE["ss"], "high": COMPRESSIVE["tt"]}
    assert trim.tail_from_peak(COMPRESSIVE["ss"][4], curves, target=0.3160) == 6
    assert trim.tail_from_peak(COMPRESSIVE["ss"][4], curves, target=0.3172) == 7


def test_curves_in_any_order():
    reordered = {name: COMPRESSIVE[name] for name in ("ff", "ss", "tt")}
    assert trim.tail_from_peak(0.280, reordered) == 6
    assert trim.tail_from_peak(0.329, reordered) == 3


def power_law_curves():
    # peak proportional to the square root of the tail current, so log-log interpolation is exact
    currents = np.array(trim.TAIL_CURRENTS)
    return {"low": 5.0 * np.sqrt(currents), "high": 6.0 * np.sqrt(currents)}


def test_part_below_the_curves_runs_the_lowest_at_a_scaled_current():
    curves = power_law_curves()
    currents = np.array(trim.TAIL_CURRENTS)
    predicted = trim.predicted_peaks(5.0 * math.sqrt(0.9 * currents[4]), curves)
    assert math.isnan(predicted[0])
    assert predicted[1:] == pytest.approx(5.0 * np.sqrt(0.9 * currents[1:]), rel=1e-9)


def test_part_above_the_curves_runs_the_highest_at_a_scaled_current():
    curves = power_law_curves()
    currents = np.array(trim.TAIL_CURRENTS)
    predicted = trim.predicted_peaks(6.0 * math.sqrt(1.2 * currents[4]), curves)
    assert predicted[:6] == pytest.approx(6.0 * np.sqrt(1.2 * currents[:6]), rel=1e-9)
    assert np.all(np.isnan(predicted[6:]))


@pytest.mark.parametrize("peak", [0.170, 0.410, 0.0, -0.3, float("nan"), None])
def test_peak_outside_the_output_table_raises(peak):
    with pytest.raises(ValueError):
        trim.tail_from_peak(peak, COMPRESSIVE)


def test_target_beyond_the_reach_of_the_table_raises():
    # the curves never reach 315 mV, and the codes that might are past the top of the scaled curve
    weak = {name: tuple(0.7 * peak for peak in COMPRESSIVE[name]) for name in ("ss", "tt")}
    with pytest.raises(ValueError, match="beyond the output table"):
        trim.tail_from_peak(0.25, weak)


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_output_table_raises(name):
    with pytest.raises(ValueError):
        trim.tail_from_peak(0.3, GARBLED[name])


@pytest.mark.parametrize("table", [None, [0.2, 0.3], "tt 0.2 0.3"])
def test_output_table_of_the_wrong_kind_raises(table):
    with pytest.raises(ValueError):
        trim.tail_from_peak(0.3, table)


@pytest.mark.parametrize("code, currents", [(8, trim.TAIL_CURRENTS), (4, (1.5e-3, 1.8e-3, 0.0, 2.4e-3, 2.7e-3, 3e-3, 3.3e-3, 3.6e-3))])
def test_tail_rejects_a_garbled_code_or_current_table(code, currents):
    with pytest.raises(ValueError):
        trim.tail_from_peak(0.3, COMPRESSIVE, code, currents=currents)


# whole trim


def simulated_tester(floor, curve, celsius, calls):
    def read_frequency(band, tail, vtune):
        calls.append(("frequency", band, tail, vtune))
        return band_frequency(band, floor)

    def read_detector(band, tail):
        calls.append(("detector", band, tail))
        return float(detector_reading(curve[tail], celsius))

    return read_frequency, read_detector


@pytest.mark.parametrize("celsius", [27.0, 105.0])
def test_trim_on_a_simulated_tester(celsius):
    calls = []
    floor = floor_for(9.3)
    read_frequency, read_detector = simulated_tester(floor, COMPRESSIVE["ss"], celsius, calls)

    result = trim.trim(read_frequency, read_detector, *detector_transfer(celsius), COMPRESSIVE)

    assert result["band"] == 9
    assert result["tail"] == 6
    assert result["peak"] == pytest.approx(COMPRESSIVE["ss"][4], abs=2e-4)
    assert result["f_band0"] == pytest.approx(band_frequency(0, floor))
    assert result["f_band15"] == pytest.approx(band_frequency(15, floor))
    assert calls == [("frequency", 0, 4, 0.75), ("frequency", 15, 4, 0.75), ("detector", 9, 4)]


def test_trim_raises_on_garbled_readings():
    floor = floor_for(7.3)
    good_frequency, good_detector = simulated_tester(floor, COMPRESSIVE["tt"], 27.0, [])

    def bad_frequency(band, tail, vtune):
        return float("nan") if band == 15 else good_frequency(band, tail, vtune)

    def dead_detector(band, tail):
        return 0.0

    with pytest.raises(ValueError):
        trim.trim(bad_frequency, good_detector, *detector_transfer(27.0), COMPRESSIVE)
    with pytest.raises(ValueError):
        trim.trim(good_frequency, dead_detector, *detector_transfer(27.0), COMPRESSIVE)
    with pytest.raises(ValueError):
        trim.trim(good_frequency, good_detector, *detector_transfer(27.0), GARBLED["falls_with_code"])


def test_landing_on_target_is_zero_steps():
    assert trim.landing_steps(0.315, 4) == pytest.approx(0.0, abs=1e-12)


def test_landing_half_a_step_either_side():
    step = trim.TAIL_CURRENTS[5] / trim.TAIL_CURRENTS[4]
    assert trim.landing_steps(0.315 * math.sqrt(step), 4) == pytest.approx(0.5)
    assert trim.landing_steps(0.315 / math.sqrt(step), 4) == pytest.approx(0.5)


def test_landing_at_the_top_code_uses_the_step_below():
    step = trim.TAIL_CURRENTS[7] / trim.TAIL_CURRENTS[6]
    assert trim.landing_steps(0.315 * step**2, 7) == pytest.approx(2.0)


def test_landing_of_a_short_output_is_many_steps():
    # 193 mV at code 7 is more than five steps below 315 mV, a factor of 2 in the step would show
    assert trim.landing_steps(0.193, 7) == pytest.approx(math.log(0.315 / 0.193) / math.log(3.6 / 3.3))


@pytest.mark.parametrize("peak, code", [(0.0, 4), (-0.3, 4), (math.nan, 4), (0.3, 8), (0.3, -1)])
def test_landing_rejects_garbled_input(peak, code):
    with pytest.raises(ValueError):
        trim.landing_steps(peak, code)
