"""Measurements on ngspice waveforms."""

from pathlib import Path

import numpy as np

MIN_PERIODS = 5
MIN_AMPLITUDE_CYCLES = 3
SETTLED_TOLERANCE = 0.01
HYSTERESIS = 0.1


def read_wrdata(path):
    """Read an ngspice wrdata file.

    Returns (time, values). values is a dict keyed by vector name when the file
    has a header line (set wr_vecnames), else a list of arrays in saved order.
    Both the default layout (x y pairs, x repeated) and wr_singlescale are read
    when the header names them. Without a header the pair layout is required.
    """
    try:
        path = Path(path)
    except TypeError:
        raise ValueError(f"{path!r} is not a path") from None
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = None
    if not _is_number(lines[0][0]):
        names = lines[0]
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data rows")

    width = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, start=2 if names else 1):
        if len(fields) != width:
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} does not parse") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data contain NaN or inf")
    if names is not None and len(names) != width:
        raise ValueError(f"{path}: header names {len(names)} columns, data have {width}")

    # column layout
    scale = table[:, 0]
    if names is not None and width >= 2 and names[1:].count(names[0]) == 0:
        vectors = [table[:, column] for column in range(1, width)]
        vector_names = names[1:]
    else:
        if width < 2 or width % 2:
            raise ValueError(f"{path}: {width} columns do not form x y pairs")
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], scale):
                raise ValueError(f"{path}: scale column {column + 1} differs from column 1")
        vectors = [table[:, column] for column in range(1, width, 2)]
        vector_names = names[1::2] if names is not None else None

    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: scale is not monotonic")

    if vector_names is None:
        return scale, vectors
    if len(set(vector_names)) != len(vector_names):
        raise ValueError(f"{path}: repeated vector names")
    return scale, dict(zip(vector_names, vectors))


def frequency(t, v, start, stop):
    """Oscillation frequency in Hz over whole periods in [start, stop]."""
    t, v = _waveform(t, v)
    t, v = _window(t, v, start, stop)
    crossings = rising_crossings(t, v - _time_mean(t, v))
    if len(crossings) < MIN_PERIODS + 1:
        raise ValueError(f"{len(crossings) - 1} whole periods in the window, need {MIN_PERIODS}")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def trapezoidal_frequency(reading, step):
    """Frequency in Hz that a trapezoidal run held at step (s) converges to, from the frequency it read.

    The trapezoidal rule advances a linear oscillator of angular frequency w by 2 atan(w h / 2) a
    step h, so the run reads w (1 - (w h)^2 / 12 + ...); this inverts it: w h / 2 = tan(pi f_read h).
    """
    reading = float(reading)
    step = float(step)
    if not (np.isfinite(reading) and reading > 0):
        raise ValueError(f"frequency reading {reading!r} is not a positive number")
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"time step {step!r} is not a positive number")
    half_phase = np.pi * reading * step
    if half_phase >= 0.25 * np.pi:
        raise ValueError(f"{reading:.6g} Hz at a {step:.3g} s step is under four steps a period")
    return float(np.tan(half_phase) / (np.pi * step))


def rising_crossings(t, v):
    """Times at which v rises through zero, linearly interpolated.

    A crossing counts only after v has been below -10% of its half swing, so
    ripple near zero cannot add crossings.
    """
    t, v = _waveform(t, v)
    threshold = HYSTERESIS * 0.5 * (np.max(v) - np.min(v))
    if threshold <= 0:
        return np.array([])

    candidates = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    below = np.concatenate(([0], np.cumsum(v < -threshold)))
    previous = np.concatenate(([0], candidates[:-1] + 1))
    armed = below[candidates + 1] - below[previous] > 0
    index = candidates[armed]

    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def cycle_amplitudes(t, v, reference=None):
    """Half peak-to-peak of each cycle between consecutive rising crossings.

    reference is the level the crossings are taken about (default the time
    mean of the record). Returns (cycle mid times, amplitudes).
    """
    t, v = _waveform(t, v)
    if reference is None:
        reference = _time_mean(t, v)
    crossings = rising_crossings(t, v - reference)
    if len(crossings) < 2:
        raise ValueError("fewer than two rising crossings, no whole cycle")

    middles = 0.5 * (crossings[:-1] + crossings[1:])
    edges = np.searchsorted(t, crossings)
    amplitudes = np.empty(len(middles))
    for k in range(len(middles)):
        segment = v[edges[k] : edges[k + 1]]
        if segment.size == 0:
            raise ValueError("cycle without samples, record too coarse")
        amplitudes[k] = 0.5 * (segment.max() - segment.min())
    return middles, amplitudes


def peak_amplitude(t, v, start, stop):
    """Mean cycle amplitude in [start, stop], in the unit of v."""
    t, v = _waveform(t, v)
    t, v = _window(t, v, start, stop)
    _, amplitudes = cycle_amplitudes(t, v)
    if len(amplitudes) < MIN_AMPLITUDE_CYCLES:
        raise ValueError(f"{len(amplitudes)} whole cycles in the window, need {MIN_AMPLITUDE_CYCLES}")
    return float(np.mean(amplitudes))


def settled_amplitude(t, v, window):
    """Mean cycle amplitude over the last window, which must agree with the window before within 1%."""
    t, v = _waveform(t, v)
    if not window > 0:
        raise ValueError("window must be positive")
    end = t[-1]
    if end - 2 * window < t[0]:
        raise ValueError("record shorter than two windows")
    settled = t >= end - 2 * window
    middles, amplitudes = cycle_amplitudes(t[settled], v[settled])
    last = middles >= end - window
    before = ~last
    if last.sum() < MIN_AMPLITUDE_CYCLES or before.sum() < MIN_AMPLITUDE_CYCLES:
        raise ValueError("too few cycles in the settling windows")
    final = float(np.mean(amplitudes[last]))
    earlier = float(np.mean(amplitudes[before]))
    if not final > 0 or abs(final - earlier) > SETTLED_TOLERANCE * final:
        raise ValueError(f"amplitude not settled: {earlier:.6g} then {final:.6g}")
    return final


def settled_level(t, v, window):
    """Time mean over the last window, which must agree with the window before within 1%."""
    t, v = _waveform(t, v)
    if not window > 0:
        raise ValueError("window must be positive")
    end = t[-1]
    if end - 2 * window < t[0]:
        raise ValueError("record shorter than two windows")
    final = _time_mean(*_window(t, v, end - window, end))
    earlier = _time_mean(*_window(t, v, end - 2 * window, end - window))
    if not abs(final - earlier) <= SETTLED_TOLERANCE * abs(final):
        raise ValueError(f"level not settled: {earlier:.6g} then {final:.6g}")
    return float(final)


def t90(t, v, enable_time, window):
    """Time from enable_time until the cycle amplitude reaches 90% of final and stays.

    The final amplitude is the mean over the last window of the record. The
    window before it must agree within 1%, else the record has not settled and
    ValueError is raised.
    """
    t, v = _waveform(t, v)
    if not window > 0:
        raise ValueError("window must be positive")
    end = t[-1]
    if end - 2 * window < enable_time:
        raise ValueError("record shorter than enable time plus two windows")

    # crossings about the settled level, because a single-ended node drifts while the bias settles
    settled = t >= end - 2 * window
    middles, amplitudes = cycle_amplitudes(t, v, reference=_time_mean(t[settled], v[settled]))

    last = middles >= end - window
    before = (middles >= end - 2 * window) & ~last
    if last.sum() < MIN_AMPLITUDE_CYCLES or before.sum() < MIN_AMPLITUDE_CYCLES:
        raise ValueError("too few cycles in the settling windows")
    final = np.mean(amplitudes[last])
    earlier = np.mean(amplitudes[before])
    if not final > 0 or abs(final - earlier) > SETTLED_TOLERANCE * final:
        raise ValueError(f"amplitude not settled: {earlier:.6g} then {final:.6g}")

    level = 0.9 * final
    short = np.nonzero(amplitudes < level)[0]
    if short.size == 0:
        raise ValueError("amplitude above 90% from the first cycle, start-up not in the record")
    k = short[-1] + 1
    if k >= len(amplitudes):
        raise ValueError("amplitude below 90% at the last cycle")

    # interpolate between the last short cycle and the first one that stays above
    fraction = (level - amplitudes[k - 1]) / (amplitudes[k] - amplitudes[k - 1])
    crossing = middles[k - 1] + fraction * (middles[k] - middles[k - 1])
    if crossing < enable_time:
        raise ValueError("90% reached before enable")
    return float(crossing - enable_time)


def common_mode_ratio(t, vp, vn, start, stop):
    """Fundamental of (vp + vn)/2 over that of (vp - vn)/2 at the oscillation frequency."""
    t, vp = _waveform(t, vp)
    _, vn = _waveform(t, vn)
    t_window, vp = _window(t, vp, start, stop)
    _, vn = _window(t, vn, start, stop)
    common = 0.5 * (vp + vn)
    differential = 0.5 * (vp - vn)

    crossings = rising_crossings(t_window, differential - _time_mean(t_window, differential))
    if len(crossings) < MIN_PERIODS + 1:
        raise ValueError(f"{len(crossings) - 1} whole periods in the window, need {MIN_PERIODS}")
    first, last = crossings[0], crossings[-1]
    omega = 2 * np.pi * (len(crossings) - 1) / (last - first)

    # whole periods only, so DC and harmonics fall out of the single bin
    inside = (t_window > first) & (t_window < last)
    times = np.concatenate(([first], t_window[inside], [last]))
    common = np.interp(times, t_window, common)
    differential = np.interp(times, t_window, differential)
    phasor = np.exp(-1j * omega * times)
    common_amplitude = abs(np.trapezoid(common * phasor, times))
    differential_amplitude = abs(np.trapezoid(differential * phasor, times))
    if not differential_amplitude > 0:
        raise ValueError("no differential fundamental")
    return float(common_amplitude / differential_amplitude)


def overlap_pct(f_at_low_vtune, f_at_high_vtune):
    """Least overlap of adjacent bands in percent of the band step, and its pair.

    Each band spans the min and max of its two readings. A gap gives a negative
    figure. Returns (overlap, (band, band + 1)).
    """
    low_end = _finite_array(f_at_low_vtune, "frequencies at low vtune")
    high_end = _finite_array(f_at_high_vtune, "frequencies at high vtune")
    if low_end.ndim != 1 or low_end.shape != high_end.shape:
        raise ValueError("both ends need one frequency per band")
    if len(low_end) < 2:
        raise ValueError("need at least two bands")

    bottoms = np.minimum(low_end, high_end)
    tops = np.maximum(low_end, high_end)
    centres = 0.5 * (bottoms + tops)
    steps = np.abs(np.diff(centres))
    if np.any(steps == 0):
        raise ValueError("two adjacent bands share a centre, no band step")
    overlaps = 100 * (np.minimum(tops[:-1], tops[1:]) - np.maximum(bottoms[:-1], bottoms[1:])) / steps

    band = int(np.argmin(overlaps))
    return float(overlaps[band]), (band, band + 1)


def kvco_ratios(vtune, freqs):
    """Least and greatest ratio of local KVCO to band mean KVCO over every band.

    vtune holds 7 points: both ends of the control range and five across its
    central 80%. freqs has one row of 7 frequencies per band. The band mean is
    taken between the two ends, the local slopes between consecutive central
    points.
    """
    vtune = _finite_array(vtune, "vtune")
    freqs = _finite_array(freqs, "frequencies")
    if vtune.shape != (7,):
        raise ValueError("vtune needs exactly 7 points")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("vtune must rise")
    if freqs.ndim != 2 or freqs.shape[1] != 7 or freqs.shape[0] < 1:
        raise ValueError("frequencies need shape (bands, 7)")

    mean_kvco = (freqs[:, -1] - freqs[:, 0]) / (vtune[-1] - vtune[0])
    if np.any(mean_kvco == 0):
        raise ValueError("a band does not tune")
    local_kvco = np.diff(freqs[:, 1:6], axis=1) / np.diff(vtune[1:6])
    ratios = local_kvco / mean_kvco[:, None]
    return float(ratios.min()), float(ratios.max())


def kvco(vtune, freqs):
    """Local KVCO of every band at every vtune point, in Hz/V.

    freqs has one row per band, one column per vtune point. The slope is
    second-order accurate inside and at both ends, so a parabola reads exactly.
    """
    vtune = _finite_array(vtune, "vtune")
    freqs = _finite_array(freqs, "frequencies")
    if vtune.ndim != 1 or len(vtune) < 3:
        raise ValueError("vtune needs at least 3 points")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("vtune must rise")
    if freqs.ndim != 2 or freqs.shape[1] != len(vtune):
        raise ValueError("frequencies need one row per band and one column per vtune point")
    return np.gradient(freqs, vtune, axis=1, edge_order=2)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _finite_array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} are not numbers") from None
    if array.size == 0:
        raise ValueError(f"{what} are empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} contain NaN or inf")
    return array


def _waveform(t, v):
    t = _finite_array(t, "times")
    v = _finite_array(v, "values")
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value arrays differ in shape")
    if len(t) < 3:
        raise ValueError("waveform too short")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _window(t, v, start, stop):
    if not np.isfinite(start) or not np.isfinite(stop) or not start < stop:
        raise ValueError("window start must be before its stop")
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is outside the record")
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 3:
        raise ValueError("window holds fewer than three samples")
    return t[inside], v[inside]


def _time_mean(t, v):
    return np.trapezoid(v, t) / (t[-1] - t[0])


def unstable_resonances(admittance):
    """Resonances of a port admittance swept in rising frequency that have a negative real part.

    A resonance is where Im(Y) rises through zero. Returns (resonances, unstable ones).
    """
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.ndim != 1 or len(admittance) < 2:
        raise ValueError("admittance sweep needs at least two points")
    if not np.all(np.isfinite(admittance)):
        raise ValueError("admittance sweep holds NaN or inf")
    crossings = np.nonzero((admittance.imag[:-1] < 0) & (admittance.imag[1:] >= 0))[0]
    real = 0.5 * (admittance.real[crossings] + admittance.real[crossings + 1])
    return len(crossings), int(np.sum(real < 0))


def level_at(t, v, time):
    """Value of v at time, linearly interpolated; time must lie inside the record."""
    t, v = _waveform(t, v)
    if not np.isfinite(time) or time < t[0] or time > t[-1]:
        raise ValueError(f"{time:.6g} s is outside the record")
    return float(np.interp(time, t, v))


def amplitude_change(t, v, window):
    """Mean cycle amplitude over the last window and its relative change from the window before."""
    t, v = _waveform(t, v)
    if not window > 0:
        raise ValueError("window must be positive")
    end = t[-1]
    if end - 2 * window < t[0]:
        raise ValueError("record shorter than two windows")
    settled = t >= end - 2 * window
    middles, amplitudes = cycle_amplitudes(t[settled], v[settled])
    last = middles >= end - window
    before = ~last
    if last.sum() < MIN_AMPLITUDE_CYCLES or before.sum() < MIN_AMPLITUDE_CYCLES:
        raise ValueError("too few cycles in the settling windows")
    final = float(np.mean(amplitudes[last]))
    earlier = float(np.mean(amplitudes[before]))
    if not final > 0:
        raise ValueError("no amplitude in the last window")
    return final, abs(final - earlier) / final


def printed_values(text, names):
    """Values of the named vectors from the 'name = value' lines that ngspice print writes."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0].lower()] = words[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise ValueError(f"{name} was not printed")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise ValueError(f"{name} = {found[name.lower()]} does not parse") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{name} is not finite")
    return values


def tail_per_side(supply_enabled, supply_disabled):
    """Tail current a side from the vcc source current with en high and with en low.

    ngspice reports the current of a supply source as negative when it delivers, so
    both readings are expected below zero and the enabled one further from it.
    """
    for name, value in (("enabled", supply_enabled), ("disabled", supply_disabled)):
        if not np.isfinite(value):
            raise ValueError(f"{name} supply current is not finite")
        if value > 0:
            raise ValueError(f"{name} supply current {value:g} A flows into the source")
    tail = (supply_disabled - supply_enabled) / 2
    if tail <= 0:
        raise ValueError("the supply current does not rise when en is asserted")
    return tail


def relative_error_pct(value, reference):
    """Distance of value from a nonzero reference, in per cent of the reference."""
    if not (np.isfinite(value) and np.isfinite(reference)):
        raise ValueError("a reading is not finite")
    if reference == 0:
        raise ValueError("the reference is zero")
    return 100 * abs(value - reference) / abs(reference)


def farthest_from_one(ratios):
    """The ratio that lies farthest from 1 on a log scale, the worst of several start-up readings."""
    values = [float(value) for value in ratios]
    if not values:
        raise ValueError("no ratio given")
    if not all(np.isfinite(values)):
        raise ValueError("a ratio is not finite")

    # a reference left in its zero-current state can read a little below zero
    if min(values) <= 0:
        return min(values)
    return max(values, key=lambda value: abs(np.log(value)))


def pushing(supplies, frequencies):
    """Frequency change over supply in Hz/V, signed, between the lowest and the highest supply."""
    supplies = _finite_array(supplies, "supplies")
    frequencies = _finite_array(frequencies, "frequencies")
    if supplies.ndim != 1 or supplies.shape != frequencies.shape:
        raise ValueError("one frequency is needed for each supply")
    if len(supplies) < 2:
        raise ValueError("pushing needs at least two supplies")
    low, high = int(np.argmin(supplies)), int(np.argmax(supplies))
    if supplies[high] == supplies[low]:
        raise ValueError("the supplies do not differ")
    return float((frequencies[high] - frequencies[low]) / (supplies[high] - supplies[low]))


def spread(values):
    """Peak-to-peak spread of several readings."""
    values = _finite_array(values, "readings")
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("a spread needs at least two readings")
    return float(values.max() - values.min())


def least(values):
    """Smallest of several readings."""
    values = _finite_array(values, "readings")
    if values.ndim != 1:
        raise ValueError("readings must form one list")
    return float(values.min())


def conductance_ratio(stage, loaded, coil):
    """Negative conductance of the stage over the conductance of the tank it sits in.

    Each argument is a side admittance at the oscillation frequency: the stage alone,
    everything on the tank nodes but the coil (which holds the stage), and the coil.
    """
    admittances = np.array([stage, loaded, coil], dtype=complex)
    if not np.all(np.isfinite(admittances)):
        raise ValueError("an admittance is not finite")
    tank = loaded - stage + coil
    if not tank.real > 0:
        raise ValueError(f"the tank conductance {tank.real:g} S is not positive")
    return float(-stage.real / tank.real)


# dc and the harmonics up to this order are fitted together, so that none leaks into another
FITTED_HARMONICS = 6


def harmonic_dbc(t, v, window, order=2):
    """Level of one harmonic over the fundamental, in dB, over the whole periods of the record's last window.

    The fundamental is the one the rising crossings in that window give. DC and the
    harmonics are fitted to the samples by least squares, which an uneven time grid
    leaves exact where a sum over the samples would not be.
    """
    t, v = _waveform(t, v)
    if not 2 <= order <= FITTED_HARMONICS:
        raise ValueError(f"harmonic {order} is outside 2 to {FITTED_HARMONICS}")
    if not window > 0:
        raise ValueError("window must be positive")
    end = t[-1]
    if end - window < t[0]:
        raise ValueError("record shorter than the window")
    t, v = _window(t, v, end - window, end)
    crossings = rising_crossings(t, v - _time_mean(t, v))
    if len(crossings) < MIN_PERIODS + 1:
        raise ValueError(f"{len(crossings) - 1} whole periods in the window, need {MIN_PERIODS}")
    first, last = crossings[0], crossings[-1]
    period = (last - first) / (len(crossings) - 1)

    inside = (t >= first) & (t <= last)
    times = t[inside] - first
    values = v[inside]
    if np.max(np.diff(times)) > period / (2 * FITTED_HARMONICS):
        raise ValueError("record too coarse for the fitted harmonics")

    phase = 2 * np.pi * times / period
    columns = [np.ones_like(times)]
    for harmonic in range(1, FITTED_HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    if not amplitudes[0] > 0 or not amplitudes[order - 1] > 0:
        raise ValueError("no fundamental or no harmonic in the record")
    return float(20 * np.log10(amplitudes[order - 1] / amplitudes[0]))
