# ==========================================================================
# lock.py : lock, power and select-timing figures of a loop run
# ==========================================================================

import numpy as np

from .edges import frequency, interpolate, waveform


def frequency_error_ppm(edges, start, stop, target_hz):
    """Mean frequency of the edges within [start, stop] against target_hz, in ppm."""
    edges = np.asarray(edges, dtype=float)
    if target_hz <= 0 or stop <= start:
        raise ValueError("target must be positive and the window must not be empty")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"only {inside.size} edges within the window")

    return (frequency(inside) / target_hz - 1.0) * 1e6


def high_intervals(time, value, threshold):
    """(start, stop) pairs of the spans where value is above threshold."""
    time, value = waveform(time, value)
    above = value > threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    crossing = interpolate(time, value, change, threshold)
    rising = above[change + 1]

    intervals = []
    start = time[0] if above[0] else None
    for when, up in zip(crossing, rising):
        if up:
            start = when
        elif start is not None:
            intervals.append((start, when))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return np.array(intervals, dtype=float).reshape(-1, 2)


def crossings(time, value, threshold):
    """Times at which value crosses threshold in either direction."""
    time, value = waveform(time, value)
    above = value > threshold
    return interpolate(time, value, np.flatnonzero(above[1:] != above[:-1]), threshold)


def least_gap(edges, intervals):
    """Least distance from any edge to any interval, zero for an edge inside one."""
    edges = np.asarray(edges, dtype=float).ravel()
    intervals = np.asarray(intervals, dtype=float).reshape(-1, 2)
    if edges.size == 0 or intervals.shape[0] == 0:
        raise ValueError("no edges or no intervals to compare")
    if np.any(intervals[:, 1] < intervals[:, 0]):
        raise ValueError("an interval ends before it starts")
    before = intervals[:, 0][None, :] - edges[:, None]
    after = edges[:, None] - intervals[:, 1][None, :]
    gap = np.maximum(np.maximum(before, after), 0.0)
    return float(gap.min())


def mean_power(time, current, vdd, start, stop):
    """Average of vdd times the current drawn over [start, stop]."""
    time, current = waveform(time, current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("the power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    drawn = np.interp(grid, time, current)
    return vdd * float(np.trapezoid(drawn, grid) / (stop - start))
