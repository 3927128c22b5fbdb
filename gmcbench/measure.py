"""Measurements on simulator output: edge, ripple, tones, settling and loop margins."""

import numpy as np

# f_3dB / f_edge of the 0.25 dB, 34 dB Cauer prototype
EDGE_FACTOR = 1.2218
REFERENCE_HZ = 1e6


class MeasureError(ValueError):
    """A measurement whose input cannot give a value."""


def _curve(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError(f"{name}: need two equal vectors of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: input holds nan or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: abscissa must rise strictly")
    return x, y


def gain_at(freq, gain_db, at_hz):
    freq, gain_db = _curve(freq, gain_db, "gain_at")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"gain_at: {at_hz:g} Hz lies outside the sweep")
    return float(np.interp(np.log(at_hz), np.log(freq), gain_db))


def f3db_hz(freq, gain_db):
    """First frequency where the gain falls 3 dB below its value at 1 MHz."""
    freq, gain_db = _curve(freq, gain_db, "f3db")
    level = gain_at(freq, gain_db, REFERENCE_HZ) - 3.0
    start = np.searchsorted(freq, REFERENCE_HZ)
    below = np.nonzero(gain_db[start:] < level)[0]
    if below.size == 0:
        raise MeasureError("f3db: the gain never falls 3 dB below its 1 MHz value")
    k = start + below[0]
    # interpolate on log frequency between the last point above and the first below
    ratio = (gain_db[k - 1] - level) / (gain_db[k - 1] - gain_db[k])
    return float(np.exp(np.log(freq[k - 1]) + ratio * (np.log(freq[k]) - np.log(freq[k - 1]))))


def edge_hz(freq, gain_db):
    return f3db_hz(freq, gain_db) / EDGE_FACTOR


def ripple_db(freq, gain_db, edge):
    """Span of the gain from 1 MHz to the edge."""
    freq, gain_db = _curve(freq, gain_db, "ripple")
    if edge <= REFERENCE_HZ or edge > freq[-1]:
        raise MeasureError("ripple: edge outside the sweep")
    inside = (freq >= REFERENCE_HZ) & (freq <= edge)
    band = np.concatenate([gain_db[inside], [gain_at(freq, gain_db, REFERENCE_HZ), gain_at(freq, gain_db, edge)]])
    return float(band.max() - band.min())


def stopband_db(freq, gain_db, edge, factor=2.5):
    """Gain at 1 MHz less the highest gain beyond factor times the edge."""
    freq, gain_db = _curve(freq, gain_db, "stopband")
    start = factor * edge
    if freq[-1] < 2 * start:
        raise MeasureError("stopband: sweep ends before twice the stopband edge")
    beyond = gain_db[freq >= start]
    highest = max(beyond.max(), gain_at(freq, gain_db, start))
    return float(gain_at(freq, gain_db, REFERENCE_HZ) - highest)


def uniform(time, value, start, stop, step):
    """Resample a transient waveform onto a uniform grid from start to stop."""
    time, value = _curve(time, value, "uniform")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError("uniform: window outside the transient")
    grid = np.clip(np.arange(start, stop, step), time[0], time[-1])
    return grid, np.interp(grid, time, value)


def tone(time, value, freq_hz, start, stop, points_per_period=64):
    """Amplitude and phase of one tone over a whole number of its periods, Hann-weighted."""
    periods = int(np.floor((stop - start) * freq_hz + 1e-9))
    if periods < 1:
        raise MeasureError("tone: window shorter than one period")
    length = periods / freq_hz
    count = periods * points_per_period
    step = length / count
    grid = start + step * np.arange(count)
    time, value = _curve(time, value, "tone")
    slack = 1e-9 * (time[-1] - time[0])
    if grid[0] < time[0] - slack or grid[-1] > time[-1] + slack:
        raise MeasureError("tone: window outside the transient")
    samples = np.interp(grid, time, value)
    # remove a straight-line drift and taper the window, so that a slow settling tail of the
    # rails does not leak into the harmonic bins
    samples = samples - np.polyval(np.polyfit(grid - grid[0], samples, 1), grid - grid[0])
    taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    phasor = 2.0 * np.sum(samples * taper * np.exp(-2j * np.pi * freq_hz * grid)) / np.sum(taper)
    return float(abs(phasor)), float(np.angle(phasor))


def hd3_dbc(time, value, freq_hz, start, stop):
    """Third harmonic relative to the fundamental, from whole periods."""
    fundamental, _ = tone(time, value, freq_hz, start, stop, points_per_period=96)
    third, _ = tone(time, value, 3 * freq_hz, start, stop, points_per_period=32)
    if fundamental <= 0:
        raise MeasureError("hd3: no fundamental")
    return float(20 * np.log10(max(third, 1e-30) / fundamental))


def crossings(time, value):
    """Times where the value rises through zero, interpolated."""
    time, value = _curve(time, value, "crossings")
    rising = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[rising] - value[rising] * (time[rising + 1] - time[rising]) / (value[rising + 1] - value[rising])


def frequency_hz(time, value, start, stop):
    """Mean frequency from rising zero crossings between start and stop."""
    time, value = _curve(time, value, "frequency")
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], value[inside])
    if edges.size < 3:
        raise MeasureError("frequency: fewer than three rising zero crossings")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def duty_cycle(time, value, threshold, start, stop):
    """Share of whole periods, between the first and last rising crossings, spent above threshold."""
    time, value = _curve(time, value, "duty_cycle")
    inside = (time >= start) & (time <= stop)
    shifted = value[inside] - threshold
    edges = crossings(time[inside], shifted)
    if edges.size < 3:
        raise MeasureError("duty cycle: fewer than three rising crossings")
    grid, samples = uniform(time, value - threshold, edges[0], edges[-1], (edges[-1] - edges[0]) / 20000)
    return float(np.mean(samples > 0))


def amplitude(time, value, start, stop):
    """Half the peak-to-peak value between start and stop."""
    time, value = _curve(time, value, "amplitude")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("amplitude: window holds fewer than three points")
    return float((value[inside].max() - value[inside].min()) / 2)


def mean(time, value, start, stop):
    """Time average between start and stop (trapezoidal)."""
    grid, samples = uniform(time, value, start, stop, (stop - start) / 2000)
    return float(np.mean(samples))


def settled_after(time, value, final, tolerance, start=None):
    """Last time at which the value lies outside final +- tolerance, or start if it never does."""
    time, value = _curve(time, value, "settled_after")
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if start is None:
        start = float(time[0])
    if outside.size == 0:
        return start
    k = outside[-1]
    if k == time.size - 1:
        raise MeasureError("settled_after: the value is still outside the band at the end")
    return max(start, float(time[k + 1]))


def phase_margin_deg(freq, loop_gain):
    """Phase margin at the first unity crossing of a negative-feedback loop gain."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 3 or freq.shape != loop_gain.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("phase margin: need finite loop gain at three frequencies or more")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("phase margin: loop gain below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("phase margin: loop gain never falls below unity")
    k = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    ratio = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing_phase = phase[k - 1] + ratio * (phase[k] - phase[k - 1])
    margin = 180.0 + np.degrees(crossing_phase)
    # fold the branch of the unwrapped phase into -180 .. 180
    return float((margin + 180.0) % 360.0 - 180.0)


def double_injection(return_voltage, input_voltage, return_current, input_current):
    """Loop gain from Middlebrook's voltage and current injections at one break point.

    The voltage run gives the voltages on the return side (the driving network) and on the input side
    (the amplifier input) of the injecting source. The current run injects into the return side and
    gives the currents that flow into the return network and on into the amplifier input.
    """
    voltage_ratio = -np.asarray(return_voltage, dtype=complex) / np.asarray(input_voltage, dtype=complex)
    current_ratio = np.asarray(return_current, dtype=complex) / np.asarray(input_current, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def worst(values, highest_is_worse):
    """The worst of several figures, failing on an empty or non-finite list."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("worst: empty list or a non-finite value")
    return max(values) if highest_is_worse else min(values)
