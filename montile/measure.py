"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    """A waveform too short, garbled or flat to measure"""


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value differ in shape")
    if t.size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _waveform(t, v)
    if direction not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown direction {direction!r}")

    # Find sign changes about the level
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]

    # Interpolate within each step
    v0, v1 = v[change], v[change + 1]
    t0, t1 = t[change], t[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(t, v, level, direction="rise", least=2):
    """Crossings, failing when there are fewer than least of them."""
    found = crossings(t, v, level, direction)
    if found.size < least:
        raise MeasurementError(f"found {found.size} {direction} edges, need {least}")
    return found


def frequency(edge_times, skip=0):
    """Mean frequency over whole periods between the given edges."""
    edge_times = np.asarray(edge_times, dtype=float)[skip:]
    if edge_times.size < 2:
        raise MeasurementError("need two edges for a frequency")
    span = edge_times[-1] - edge_times[0]
    if span <= 0:
        raise MeasurementError("edges are not in time order")
    return (edge_times.size - 1) / span


def duty_cycle(t, v, level):
    """Mean high time over mean period, from whole cycles."""
    rises = edges(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]]
    count = min(rises.size - 1, falls.size)
    if count < 1:
        raise MeasurementError("need a whole cycle for a duty cycle")
    high = falls[:count] - rises[:count]
    period = np.diff(rises)[:count]
    return float(np.mean(high) / np.mean(period))


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus its own.

    A positive error means the feedback edge comes late.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasurementError("no edges to compare")
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(ref_edges) <= 0):
        raise MeasurementError("edges are not in time order")

    # Pair each reference edge with the nearest feedback edge
    index = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(index - 1, 0, fb_edges.size - 1)
    after = np.clip(index, 0, fb_edges.size - 1)
    nearer = np.where(
        np.abs(fb_edges[before] - ref_edges) <= np.abs(fb_edges[after] - ref_edges), before, after
    )
    return fb_edges[nearer] - ref_edges


def largest_magnitude(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("nothing to pick from")
    return float(values[np.argmax(np.abs(values))])


def uniform(t, v, t0, t1, points):
    """Resample v on a uniform grid over [t0, t1), without the end point."""
    t, v = _waveform(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasurementError(f"window {t0:g} to {t1:g} lies outside the waveform")
    grid = t0 + (t1 - t0) * np.arange(points) / points
    return grid, np.interp(grid, t, v)


def tone_amplitude(t, v, f, t0, cycles, points_per_cycle=64):
    """Peak amplitude of the component of v at f, over whole cycles from t0."""
    if f <= 0 or cycles < 1:
        raise MeasurementError("need a positive frequency and at least one cycle")
    points = int(cycles * points_per_cycle)
    grid, samples = uniform(t, v, t0, t0 + cycles / f, points)

    # Remove a straight line first, since a drifting vctrl leaks into every bin
    slope, offset = np.polyfit(grid - t0, samples, 1)
    samples = samples - (offset + slope * (grid - t0))
    phasor = np.mean(samples * np.exp(-2j * np.pi * f * (grid - t0)))
    return float(2 * np.abs(phasor))


def spur_dbc(amplitude_v, gain_hz_per_v, f_offset_hz):
    """Sideband of a sinusoidal control ripple under narrowband FM, in dBc."""
    if amplitude_v < 0 or gain_hz_per_v <= 0 or f_offset_hz <= 0:
        raise MeasurementError("spur needs a ripple, a positive gain and offset")
    if amplitude_v == 0:
        return -np.inf
    return float(20 * np.log10(gain_hz_per_v * amplitude_v / (2 * f_offset_hz)))


def average_power(t, current, voltage, t0, t1):
    """Mean of voltage times current drawn, over [t0, t1]."""
    t, current = _waveform(t, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasurementError(f"window {t0:g} to {t1:g} lies outside the waveform")
    grid = np.linspace(t0, t1, 20001)
    power = np.interp(grid, t, current * voltage)
    return float(np.trapezoid(power, grid) / (t1 - t0))


def count_between(edge_times, marks):
    """Number of edges in each interval [marks[k], marks[k + 1])."""
    edge_times = np.asarray(edge_times, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or marks.size < 2:
        raise MeasurementError("need two marks for an interval")
    if np.any(np.diff(marks) <= 0) or np.any(np.diff(edge_times) <= 0):
        raise MeasurementError("edges or marks are not in time order")
    if not (np.all(np.isfinite(marks)) and np.all(np.isfinite(edge_times))):
        raise MeasurementError("an edge or mark is not finite")
    return np.diff(np.searchsorted(edge_times, marks, side="left"))


def window_means(t, values, starts, stops):
    """Mean of each column of values over each window [starts[k], stops[k]], one row a window."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if t.ndim != 1 or values.shape[0] != t.size or t.size < 2:
        raise MeasurementError("time and values differ in length")
    if np.any(np.diff(t) <= 0) or not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise MeasurementError("time does not increase or a value is not finite")
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    stops = np.atleast_1d(np.asarray(stops, dtype=float))
    if starts.shape != stops.shape or np.any(stops <= starts) or starts.min() < t[0] or stops.max() > t[-1]:
        raise MeasurementError("a window is empty or lies outside the waveform")

    # Integrate once by the trapezoidal rule, then read the integral at each window's ends
    steps = np.diff(t)[:, None] * (values[1:] + values[:-1]) / 2
    integral = np.vstack([np.zeros((1, values.shape[1])), np.cumsum(steps, axis=0)])

    def integral_at(times):
        index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
        share = (times - t[index])[:, None]
        slope = (values[index + 1] - values[index]) / (t[index + 1] - t[index])[:, None]
        return integral[index] + share * (values[index] + slope * share / 2)

    return (integral_at(stops) - integral_at(starts)) / (stops - starts)[:, None]
