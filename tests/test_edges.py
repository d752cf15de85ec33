# ==========================================================================
# test_edges.py : edge times and frequency
# ==========================================================================

import numpy as np
import pytest

from ullfracn.edges import frequency, rising_edges


def sampled(signal, hz, cycles=20, steps=50):
    time = np.arange(cycles * steps + 1) / (hz * steps)
    return time, signal(2 * np.pi * hz * time)


def test_sine_frequency():
    time, value = sampled(np.sin, 1.2e9)
    edges = rising_edges(time, 0.9 + 0.9 * value, 0.9)
    assert frequency(edges) == pytest.approx(1.2e9, rel=1e-4)


def test_square_frequency_and_edge_times():
    time, value = sampled(lambda phase: (np.sin(phase) > 0).astype(float), 0.6e9)
    edges = rising_edges(time, 1.8 * value, 0.9)
    assert frequency(edges) == pytest.approx(0.6e9, rel=1e-3)
    assert np.allclose(np.diff(edges), 1 / 0.6e9, rtol=1e-3)


def test_falling_edges_are_not_counted():
    time = np.linspace(0, 4e-9, 401)
    value = np.where((time > 1e-9) & (time < 2e-9), 1.8, 0.0)
    edges = rising_edges(time, value, 0.9)
    assert edges.size == 1
    assert 0.99e-9 < edges[0] < 1.01e-9
    assert rising_edges(time, 1.8 - value, 0.9)[0] > 1.99e-9


def test_interpolated_crossing():
    edges = rising_edges([0.0, 1.0, 2.0], [0.0, 0.4, 1.2], 0.8)
    assert edges == pytest.approx([1.5])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_garbled_waveform_raises(time, value):
    with pytest.raises(ValueError):
        rising_edges(time, value, 0.5)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, np.inf]])
def test_too_few_or_disordered_edges_raise(edges):
    with pytest.raises(ValueError):
        frequency(edges)
