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


def modulus_words(time, bits, vdd):
    """(time, value) steps of a bus given as waveforms, most significant first."""
    time = np.asarray(time, dtype=float)
    if not bits:
        raise ValueError("no bits given")
    levels = [waveform(time, bit)[1] > vdd / 2 for bit in bits]
    value = np.zeros(time.size, dtype=int)
    for level in levels:
        value = 2 * value + level
    return time, value


def interval_counts(vco_edges, divider_edges, words, after):
    """[counted, asked] oscillator periods of each divider interval that
    starts after 'after'. The word asked for an interval is the bus value at
    its middle: the datapath registers it on the divider edge that opens the
    interval (MOD_LATENCY 0)."""
    vco_edges = np.asarray(vco_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    time, value = words
    for edges in (vco_edges, divider_edges):
        if np.any(np.diff(edges) <= 0):
            raise ValueError("edge times must increase")
    divider_edges = divider_edges[divider_edges > after]
    if divider_edges.size < 2:
        raise ValueError("fewer than two divider edges to count between")
    if vco_edges.size == 0 or vco_edges[0] > divider_edges[0] or vco_edges[-1] < divider_edges[-1]:
        raise ValueError("the oscillator edges do not span the divider intervals")
    rows = []
    for opening, closing in zip(divider_edges[:-1], divider_edges[1:]):
        counted = int(np.sum((vco_edges > opening) & (vco_edges <= closing)))
        middle = np.searchsorted(time, 0.5 * (opening + closing))
        rows.append((counted, int(value[min(middle, len(value) - 1)])))
    return np.array(rows, dtype=int).reshape(-1, 2)


def quiet_change(time, value, edges, quiet):
    """Change of value from the first to the last edge, each read 'quiet'
    seconds before its edge, when no pump pulse is on."""
    time, value = waveform(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("two or more increasing edges are needed")
    reads = edges[[0, -1]] - quiet
    if reads[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("the edges lie outside the run")
    held = np.interp(reads, time, value)
    return float(held[1] - held[0])
