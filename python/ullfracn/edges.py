# ==========================================================================
# edges.py : edge times and frequency of sampled waveforms
# ==========================================================================

import numpy as np


def waveform(time, value):
    """time and value as checked float arrays."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, value


def interpolate(time, value, index, threshold):
    """Threshold crossing times between samples index and index + 1."""
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, linearly interpolated."""
    time, value = waveform(time, value)
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    return interpolate(time, value, np.flatnonzero(below & above), threshold)


def frequency(edges):
    """Mean frequency over the whole cycles between the first and last edge."""
    edges = np.asarray(edges, dtype=float).ravel()
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges give no whole cycle")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increasing")
    return (edges.size - 1) / (edges[-1] - edges[0])
