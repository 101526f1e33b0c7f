"""Production trim of band and tail codes from two frequency readings and one detector reading."""

import math

import numpy as np

# 50 MHz above the band centre, because a part trimmed at 27 C and vtune 0.75 V tunes about that much
# further down than up at the corners (tuning bench of the drawn core)
TARGET_FREQUENCY = 24.2e9
TARGET_PEAK = 0.315
BANDS = 16
MEASURED_TAIL = 4
TRIM_VTUNE = 0.75

# tail current law a side per code, in the ratio of the DAC's legs; the trim reads only the ratios,
# and the drawn core runs about 1.55 times these currents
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
    return nearest_code(predicted, target)


def nearest_code(values, target):
    """Code whose value lies nearest target, the lower code on a tie (as numpy's argmin keeps)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError("nearest code needs a table of at least one value")
    return int(np.argmin(np.abs(values - target)))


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


def checked_curves(curves, codes):
    """Output table as an array of log peaks, one row a curve.

    curves maps a name (a process) to the output peak at every tail code.
    """
    try:
        rows = [np.asarray(curve, dtype=float) for curve in dict(curves).values()]
    except (TypeError, ValueError):
        raise ValueError("output table must map names to sequences of peaks") from None
    if len(rows) < 2:
        raise ValueError("output table needs at least two curves")
    for row in rows:
        if row.shape != (codes,):
            raise ValueError(f"every curve of the output table needs {codes} peaks, one a tail code")
        if not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise ValueError("output table holds a peak that is not a positive number")
        if np.any(np.diff(row) <= 0):
            raise ValueError("every curve of the output table must rise strictly with the tail code")
    return np.log(np.array(rows))


def predicted_peaks(peak, curves, measured_code=MEASURED_TAIL, currents=TAIL_CURRENTS):
    """Output peak of every tail code for a part whose measured code gives peak.

    Between the two curves whose peaks at the measured code bracket peak, each
    code's peak is interpolated between them on log scales. Beyond the outermost
    curve the part is taken to run that curve at a scaled tail current, found on
    the curve itself, and a code whose scaled current lies outside the curve's
    codes is returned as NaN.
    """
    peak = _positive(peak, "peak")
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < 2 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("tail currents must be positive numbers")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("tail currents must rise with the code")
    if not 0 <= measured_code < len(currents):
        raise ValueError(f"measured code {measured_code} outside the current table")

    table = checked_curves(curves, len(currents))
    table = table[np.argsort(table[:, measured_code])]
    at_measured = table[:, measured_code]
    if np.any(np.diff(at_measured) <= 0):
        raise ValueError("two curves of the output table give the same peak at the measured code")
    level = math.log(peak)

    if at_measured[0] <= level <= at_measured[-1]:
        upper = min(max(int(np.searchsorted(at_measured, level)), 1), len(table) - 1)
        lower = upper - 1
        weight = (level - at_measured[lower]) / (at_measured[upper] - at_measured[lower])
        return np.exp((1 - weight) * table[lower] + weight * table[upper])

    curve = table[0] if level < at_measured[0] else table[-1]
    if not curve[0] <= level <= curve[-1]:
        raise ValueError(
            f"peak {peak:.6g} V outside the output table ({math.exp(curve[0]):.6g} to {math.exp(curve[-1]):.6g} V)"
        )
    log_currents = np.log(currents)
    scaled = log_currents + np.interp(level, curve, log_currents) - log_currents[measured_code]
    inside = (scaled >= log_currents[0]) & (scaled <= log_currents[-1])
    predicted = np.full(len(currents), math.nan)
    predicted[inside] = np.exp(np.interp(scaled[inside], log_currents, curve))
    return predicted


def tail_from_peak(peak, curves, measured_code=MEASURED_TAIL, target=TARGET_PEAK, currents=TAIL_CURRENTS):
    """Tail code whose predicted peak is closest to target on a log scale."""
    target = _positive(target, "target peak")
    predicted = predicted_peaks(peak, curves, measured_code, currents)
    known = np.flatnonzero(np.isfinite(predicted))
    distance = np.abs(np.log(predicted[known] / target))
    code = int(known[np.argmin(distance)])

    # a code the table cannot predict may lie closer to the target than the best known one
    toward = code + 1 if predicted[code] < target else code - 1
    if 0 <= toward < len(predicted) and not np.isfinite(predicted[toward]):
        raise ValueError(f"peak {peak:.6g} V needs tail code {toward}, which lies beyond the output table")
    return code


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
    output_peaks,
    target_frequency=TARGET_FREQUENCY,
    target_peak=TARGET_PEAK,
    currents=TAIL_CURRENTS,
):
    """Trim band and tail codes.

    read_frequency(band, tail, vtune) returns the output frequency in Hz and
    read_detector(band, tail) returns det minus det_ref in volts. Both are
    supplied by the caller, a tester or a simulation. transfer_peak and
    transfer_reading are the detector table, output_peaks the output table.
    """
    f_band0 = read_frequency(0, MEASURED_TAIL, TRIM_VTUNE)
    f_band15 = read_frequency(BANDS - 1, MEASURED_TAIL, TRIM_VTUNE)
    band = band_from_frequencies(f_band0, f_band15, target_frequency, BANDS)

    reading = read_detector(band, MEASURED_TAIL)
    peak = peak_from_detector(reading, transfer_peak, transfer_reading)
    tail = tail_from_peak(peak, output_peaks, MEASURED_TAIL, target_peak, currents)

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
