import math

import numpy as np
import pytest
from scipy.special import i0e

from elvnr import trim

BOLTZMANN_OVER_CHARGE = 8.617333e-5
INDUCTANCE = 110e-12
UNIT = 4e-15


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
def test_inverted_reading_picks_a_different_code_than_the_naive_one(celsius):
    peaks, readings = detector_transfer(celsius)
    true_peak = 0.310
    reading = detector_reading(true_peak, celsius)

    naive = trim.tail_from_peak(reading)
    inverted = trim.tail_from_peak(trim.peak_from_detector(reading, peaks, readings))
    assert inverted == 4
    assert naive >= 6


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


def test_tail_currents():
    assert trim.TAIL_CURRENTS[0] == pytest.approx(1.5e-3)
    assert trim.TAIL_CURRENTS[4] == pytest.approx(2.7e-3)
    assert trim.TAIL_CURRENTS[7] == pytest.approx(3.6e-3)


def test_tail_target_between_two_codes():
    # codes 4 and 5 differ by 3.0/2.7, whose geometric middle is 1.0541
    assert trim.tail_from_peak(0.315 / 1.050) == 4
    assert trim.tail_from_peak(0.315 / 1.060) == 5


def test_tail_distance_is_on_a_log_scale():
    # 1.0548 lies above the geometric middle and below the arithmetic one, 1.0556
    assert trim.tail_from_peak(0.315 / 1.0548) == 5


def test_tail_scales_from_the_measured_code():
    assert trim.tail_from_peak(0.315, measured_code=4) == 4
    assert trim.tail_from_peak(0.315 * 2.7 / 2.1, measured_code=4) == 2
    assert trim.tail_from_peak(0.315 * 2.1 / 2.7, measured_code=2) == 4
    assert trim.tail_from_peak(0.1) == 7
    assert trim.tail_from_peak(0.9) == 0


@pytest.mark.parametrize(
    "peak, code, currents",
    [
        (0.0, 4, trim.TAIL_CURRENTS),
        (-0.3, 4, trim.TAIL_CURRENTS),
        (float("nan"), 4, trim.TAIL_CURRENTS),
        (0.3, 8, trim.TAIL_CURRENTS),
        (0.3, 4, (1.5e-3, 1.8e-3, 0.0, 2.4e-3, 2.7e-3)),
    ],
)
def test_tail_rejects_garbled_input(peak, code, currents):
    with pytest.raises(ValueError):
        trim.tail_from_peak(peak, code, currents=currents)


# whole trim


def simulated_tester(floor, peak_per_ampere, celsius, calls):
    def read_frequency(band, tail, vtune):
        calls.append(("frequency", band, tail, vtune))
        return band_frequency(band, floor)

    def read_detector(band, tail):
        calls.append(("detector", band, tail))
        return float(detector_reading(peak_per_ampere * trim.TAIL_CURRENTS[tail], celsius))

    return read_frequency, read_detector


@pytest.mark.parametrize("celsius", [27.0, 105.0])
def test_trim_on_a_simulated_tester(celsius):
    calls = []
    floor = floor_for(9.3)
    peak_per_ampere = 0.31 / trim.TAIL_CURRENTS[4]
    read_frequency, read_detector = simulated_tester(floor, peak_per_ampere, celsius, calls)

    result = trim.trim(read_frequency, read_detector, *detector_transfer(celsius))

    assert result["band"] == 9
    assert result["tail"] == 4
    assert result["peak"] == pytest.approx(0.31, abs=2e-4)
    assert result["f_band0"] == pytest.approx(band_frequency(0, floor))
    assert result["f_band15"] == pytest.approx(band_frequency(15, floor))
    assert calls == [("frequency", 0, 4, 0.75), ("frequency", 15, 4, 0.75), ("detector", 9, 4)]


def test_trim_raises_on_garbled_readings():
    floor = floor_for(7.3)
    good_frequency, good_detector = simulated_tester(floor, 0.31 / 2.7e-3, 27.0, [])

    def bad_frequency(band, tail, vtune):
        return float("nan") if band == 15 else good_frequency(band, tail, vtune)

    def dead_detector(band, tail):
        return 0.0

    with pytest.raises(ValueError):
        trim.trim(bad_frequency, good_detector, *detector_transfer(27.0))
    with pytest.raises(ValueError):
        trim.trim(good_frequency, dead_detector, *detector_transfer(27.0))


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
