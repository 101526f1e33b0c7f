"""Production trim of band and tail codes from two frequency readings and one detector reading."""

import math

import numpy as np

TARGET_FREQUENCY = 24.15e9
TARGET_PEAK = 0.315
BANDS = 16
MEASURED_TAIL = 4
TRIM_VTUNE = 0.75

# tail current a side per code, 1.5 mA plus 0.3 mA a step
TAIL_CURRENTS = tuple(1.5e-3 + 0.3e-3 * code for code in range(8))


def band_from_frequencies(f_band0, f_band15, target=TARGET_FREQUENCY, bands=BANDS):
    """Band code whose predicted frequency is closest to target.

    The bank is binary and linear in capacitance, so 1/f^2 is linear in the
    band code and the readings at the two end codes fix the line.
    """
    f_band0 = _positive(f_band0, "band 0 frequency")
    f_band15 = _positive(f_band15, "last band frequency")
    target = _positive(target, "target frequency")
    if not f_band0 > f_band15:
        raise ValueError("band 0 must read above the last band, a higher code adds capacitance")

    codes = np.arange(bands)
    inverse_square = f_band0**-2 + (f_band15**-2 - f_band0**-2) * codes / (bands - 1)
    predicted = inverse_square**-0.5
    return int(np.argmin(np.abs(predicted - target)))


def peak_from_detector(reading, transfer_peak, transfer_reading):
    """Output peak for a detector reading, by inverse interpolation of the transfer table."""
    reading = _finite(reading, "detector reading")
    peaks = np.asarray(transfer_peak, dtype=float)
    readings = np.asarray(transfer_reading, dtype=float)
    if peaks.ndim != 1 or peaks.shape != readings.shape or len(peaks) < 2:
        raise ValueError("transfer needs two equal tables of at least two points")
    if not (np.all(np.isfinite(peaks)) and np.all(np.isfinite(readings))):
        raise ValueError("transfer table holds NaN or inf")

    order = np.argsort(peaks)
    peaks, readings = peaks[order], readings[order]
    if np.any(np.diff(peaks) <= 0) or np.any(np.diff(readings) <= 0):
        raise ValueError("transfer must rise strictly, reading with peak")
    if not readings[0] <= reading <= readings[-1]:
        raise ValueError(
            f"reading {reading:.6g} V outside the transfer table ({readings[0]:.6g} to {readings[-1]:.6g} V)"
        )
    return float(np.interp(reading, readings, peaks))


def tail_from_peak(peak, measured_code=MEASURED_TAIL, target=TARGET_PEAK, currents=TAIL_CURRENTS):
    """Tail code whose predicted peak is closest to target on a log scale.

    The peak follows the tail current, so each code's peak is the measured one
    scaled by I(code)/I(measured_code).
    """
    peak = _positive(peak, "peak")
    target = _positive(target, "target peak")
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("tail currents must be positive numbers")
    if not 0 <= measured_code < len(currents):
        raise ValueError(f"measured code {measured_code} outside the current table")

    predicted = peak * currents / currents[measured_code]
    return int(np.argmin(np.abs(np.log(predicted / target))))


def landing_steps(peak, code, target=TARGET_PEAK, currents=TAIL_CURRENTS):
    """Distance of a measured peak from the target, in tail steps at the picked code, on a log scale.

    A trim that lands well gives at most 0.5. The step is the current ratio to
    the next code up, or from the code below at the top code.
    """
    peak = _positive(peak, "peak")
    target = _positive(target, "target peak")
    currents = np.asarray(currents, dtype=float)
    if not 0 <= code < len(currents) or len(currents) < 2:
        raise ValueError(f"code {code} outside the current table")
    upper = code + 1 if code + 1 < len(currents) else code
    step = math.log(currents[upper] / currents[upper - 1])
    if not step > 0:
        raise ValueError("tail currents must rise with the code")
    return abs(math.log(peak / target)) / step


def trim(
    read_frequency,
    read_detector,
    transfer_peak,
    transfer_reading,
    target_frequency=TARGET_FREQUENCY,
    target_peak=TARGET_PEAK,
    currents=TAIL_CURRENTS,
):
    """Trim band and tail codes.

    read_frequency(band, tail, vtune) returns the output frequency in Hz and
    read_detector(band, tail) returns det minus det_ref in volts. Both are
    supplied by the caller, a tester or a simulation.
    """
    f_band0 = read_frequency(0, MEASURED_TAIL, TRIM_VTUNE)
    f_band15 = read_frequency(BANDS - 1, MEASURED_TAIL, TRIM_VTUNE)
    band = band_from_frequencies(f_band0, f_band15, target_frequency, BANDS)

    reading = read_detector(band, MEASURED_TAIL)
    peak = peak_from_detector(reading, transfer_peak, transfer_reading)
    tail = tail_from_peak(peak, MEASURED_TAIL, target_peak, currents)

    return {
        "band": band,
        "tail": tail,
        "f_band0": float(f_band0),
        "f_band15": float(f_band15),
        "detector": float(reading),
        "peak": peak,
    }


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value


def _positive(value, what):
    value = _finite(value, what)
    if value <= 0:
        raise ValueError(f"{what} must be positive")
    return value
