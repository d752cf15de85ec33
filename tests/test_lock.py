# ==========================================================================
# test_lock.py : lock, power and select-timing figures
# ==========================================================================

import numpy as np
import pytest

from ullfracn.lock import (crossings, frequency_error_ppm, high_intervals, interval_counts,
                           least_gap, mean_power, modulus_words, quiet_change)


def square(frequency, stop, step=2e-12, duty=0.5, phase=0.0):
    time = np.arange(0.0, stop, step)
    value = np.where(((time * frequency + phase) % 1.0) < duty, 1.8, 0.0)
    return time, value


# frequency error

def test_frequency_error_known_offset():
    target = 1.1995e9
    edges = np.arange(0, 4000) / (target * (1 + 250e-6))
    error = frequency_error_ppm(edges, 1e-6, 1.8e-6, target)
    assert error == pytest.approx(250.0, abs=0.5)


def test_frequency_error_factor_of_two():
    target = 1.2e9
    edges = np.arange(0, 2000) / (target / 2)
    assert frequency_error_ppm(edges, 0, 1.5e-6, target) == pytest.approx(-5e5, rel=1e-6)


def test_frequency_error_sign():
    target = 1.0e9
    slow = np.arange(0, 3000) / (target * (1 - 80e-6))
    assert frequency_error_ppm(slow, 0, 2.5e-6, target) == pytest.approx(-80.0, abs=0.5)


def test_frequency_error_window_only():
    target = 1.0e9
    early = np.arange(0, 1000) / (1.01 * target)
    late = early[-1] + np.arange(1, 1001) / target
    edges = np.concatenate([early, late])
    assert abs(frequency_error_ppm(edges, late[0], late[-1], target)) < 0.5


def test_frequency_error_rejects_garbled():
    with pytest.raises(ValueError):
        frequency_error_ppm([], 0, 1e-6, 1e9)
    with pytest.raises(ValueError):
        frequency_error_ppm([3e-9, 2e-9, 1e-9, 4e-9], 0, 1e-6, 1e9)
    with pytest.raises(ValueError):
        frequency_error_ppm(np.arange(10) * 1e-9, 0, 1e-6, 0)


# pulses and crossings

def test_high_intervals_width_and_order():
    time, value = square(50e6, 200e-9, duty=0.25)
    spans = high_intervals(time, value, 0.9)
    widths = spans[:, 1] - spans[:, 0]
    assert spans.shape[0] == 10
    assert np.allclose(widths, 5e-9, atol=4e-12)
    assert np.all(spans[1:, 0] > spans[:-1, 1])


def test_high_intervals_rising_not_falling():
    time, value = square(50e6, 100e-9, duty=0.25, phase=0.5)
    spans = high_intervals(time, value, 0.9)
    assert spans[0, 0] == pytest.approx(10e-9, abs=4e-12)


def test_crossings_count_both_directions():
    time, value = square(100e6, 100e-9)
    assert crossings(time, value, 0.9).size == 19


def test_waveform_garbled():
    with pytest.raises(ValueError):
        high_intervals([0, 1], [0, np.nan], 0.9)
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        high_intervals([0], [0], 0.5)


# least gap

def test_least_gap_outside_and_inside():
    spans = np.array([[10e-9, 11e-9], [30e-9, 31e-9]])
    assert least_gap([20e-9], spans) == pytest.approx(9e-9)
    assert least_gap([25e-9, 14e-9], spans) == pytest.approx(3e-9)
    assert least_gap([14e-9, 25e-9], spans) == pytest.approx(3e-9)
    assert least_gap([10.5e-9], spans) == 0.0


def test_least_gap_missing():
    with pytest.raises(ValueError):
        least_gap([], [[0, 1]])
    with pytest.raises(ValueError):
        least_gap([1.0], [[2, 1]])


# power

def test_mean_power_known():
    time = np.linspace(0, 2e-6, 4001)
    current = 5e-3 + 1e-3 * np.sin(2 * np.pi * 50e6 * time)
    assert mean_power(time, current, 1.8, 1e-6, 2e-6) == pytest.approx(9e-3, rel=1e-3)
    assert mean_power(time, 2 * current, 1.8, 1e-6, 2e-6) == pytest.approx(18e-3, rel=1e-3)


def test_mean_power_window_outside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        mean_power(time, np.ones(11), 1.8, 0.5e-6, 2e-6)


# divider counts against the modulus words

def bus(time, steps, width=5, vdd=1.8):
    """Waveforms of a bus that takes value v from time t, for (t, v) in steps."""
    value = np.zeros(time.size, dtype=int)
    for start, word in steps:
        value[time >= start] = word
    return [np.where((value >> bit) & 1, vdd, 0.0) for bit in reversed(range(width))]


def divided(lengths, period=1e-9, delay=0.17e-9):
    """Oscillator edges and the divider edges after the given interval lengths."""
    vco = np.arange(sum(lengths) + 5) * period
    index = np.cumsum([0] + list(lengths))
    return vco, vco[index] + delay


def test_modulus_words_weights():
    time = np.linspace(0, 10e-9, 101)
    words = modulus_words(time, bus(time, [(0, 23), (5e-9, 18)]), 1.8)
    assert words[1][0] == 23 and words[1][-1] == 18


def test_interval_counts_match():
    lengths = [24, 23, 25, 24, 24, 22, 26]
    vco, divider = divided(lengths)
    time = np.linspace(0, vco[-1], 20001)
    steps = [(edge + 2e-9, word) for edge, word in zip(divider[:-1], lengths)]
    rows = interval_counts(vco, divider, modulus_words(time, bus(time, steps), 1.8), 0.0)
    assert rows[:, 0].tolist() == lengths
    assert np.array_equal(rows[:, 0], rows[:, 1])


def test_interval_counts_catch_one_period_off():
    lengths = [24, 23, 25, 24]
    vco, divider = divided([24, 24, 25, 24])      # second interval one period long
    time = np.linspace(0, vco[-1], 20001)
    steps = [(edge + 2e-9, word) for edge, word in zip(divider[:-1], lengths)]
    rows = interval_counts(vco, divider, modulus_words(time, bus(time, steps), 1.8), 0.0)
    assert np.sum(rows[:, 0] != rows[:, 1]) == 1


def test_interval_counts_reject_garbled():
    vco, divider = divided([24, 24])
    time = np.linspace(0, vco[-1], 2001)
    words = modulus_words(time, bus(time, [(0, 24)]), 1.8)
    with pytest.raises(ValueError):
        interval_counts(vco, divider[::-1], words, 0.0)
    with pytest.raises(ValueError):
        interval_counts(vco[:10], divider, words, 0.0)
    with pytest.raises(ValueError):
        interval_counts(vco, divider, words, divider[-1])
    with pytest.raises(ValueError):
        modulus_words(time, [], 1.8)


# change of the filter voltage between quiet points

def stepped(time, edges, step, pulse=2e-9, spike=0.5):
    """A level that falls by step at each edge, with a spike over each pulse after it."""
    value = 0.85 - step * np.searchsorted(edges, time, side="right")
    for edge in edges:
        value = value + np.where((time >= edge) & (time < edge + pulse), spike, 0.0)
    return value


def test_quiet_change_known_answer():
    edges = 10e-9 + np.arange(11) * 20e-9
    time = np.linspace(0, 230e-9, 23001)
    change = quiet_change(time, stepped(time, edges, 0.3e-3), edges, 4e-9)
    assert change == pytest.approx(-3.0e-3, rel=1e-3)     # ten steps, not the spikes


def test_quiet_change_sign_both_ways():
    edges = 10e-9 + np.arange(6) * 20e-9
    time = np.linspace(0, 130e-9, 13001)
    assert quiet_change(time, stepped(time, edges, 1e-3), edges, 4e-9) < 0
    assert quiet_change(time, stepped(time, edges, -1e-3), edges, 4e-9) > 0


def test_quiet_change_rejects_bad_edges():
    time = np.linspace(0, 100e-9, 1001)
    value = np.zeros(1001)
    with pytest.raises(ValueError):
        quiet_change(time, value, [2e-9, 50e-9], 4e-9)      # read before the run
    with pytest.raises(ValueError):
        quiet_change(time, value, [20e-9, 150e-9], 4e-9)    # edge after the run
    with pytest.raises(ValueError):
        quiet_change(time, value, [50e-9, 20e-9], 4e-9)     # swapped
    with pytest.raises(ValueError):
        quiet_change(time, value, [50e-9], 4e-9)


# frequency word of the loop bench

def test_frequency_word_of_the_range_ends():
    from ullfracn.loop import frequency_word
    assert frequency_word("23.99") == (23, round(0.99 * 2**20))
    assert frequency_word("12.37") == (12, round(0.37 * 2**20))
    assert frequency_word("24") == (24, 0)


@pytest.mark.parametrize("text", ["11.9", "24.5", "twelve", ""])
def test_frequency_word_refuses_bad_settings(text):
    from ullfracn.loop import frequency_word
    with pytest.raises(ValueError):
        frequency_word(text)


def test_lock_plot_reads_the_word_of_the_run(tmp_path):
    from ullfracn.lockplot import run_target
    (tmp_path / "command.log").write_text("target_ghz = 0.618500\nband = 14\n")
    assert run_target(tmp_path) == pytest.approx(0.6185e9)
    assert run_target(tmp_path / "missing") == pytest.approx(1.1995e9, rel=1e-5)
