# ==========================================================================
# test_agreement.py : saved loop bench runs read back for the model comparison
# ==========================================================================

import numpy as np
import pytest

from ullfracn import agreement, loop, ringtune

LOG = """target_ghz = 1.199500
band = 28
loop: ring search              cpu     45 s  wall     26 s
held_0_v = 0.8463
vctl_preset_v = 0.9156
loop:   model comparison       wall     82 s
model_error_pct = 142.86
"""


def test_bench_figures_skip_stage_lines():
    figures = agreement.bench_figures(LOG)
    assert figures == {"target_ghz": 1.1995, "band": 28.0, "held_0_v": 0.8463,
                       "vctl_preset_v": 0.9156, "model_error_pct": 142.86}


@pytest.mark.parametrize("text", [
    LOG + "settle finished\n",
    LOG + "lock_ppm = fast\n",
    LOG.replace("band = 28\n", ""),
])
def test_bench_figures_refuse_garbled_logs(text):
    with pytest.raises(ValueError):
        agreement.bench_figures(text)


def square(time_s, hz, vdd=1.8):
    return np.where(np.sin(2 * np.pi * hz * time_s) > 0, vdd, 0.0)


def test_held_point_reads_the_window_only():
    time_s = np.arange(0.0, loop.PRESET_S, 2e-12)
    hz = np.where(time_s < loop.PRESET_S - loop.PRESET_WINDOW_S, 0.9e9, 1.1e9)
    phase = np.cumsum(hz) * 2e-12
    wave = {"time": time_s, "v(xtop.vco)": np.where(np.sin(2 * np.pi * phase) > 0, 1.8, 0.0),
            "v(vctl)": np.where(time_s < loop.PRESET_S - loop.PRESET_WINDOW_S, 0.5, 0.85)}
    vctl, frequency = agreement.held_point(wave, 1.8)
    assert vctl == pytest.approx(0.85, abs=1e-3)
    assert frequency == pytest.approx(1.1e9, rel=1e-4)


def test_held_point_refuses_a_stopped_oscillator():
    time_s = np.arange(0.0, loop.PRESET_S, 10e-12)
    wave = {"time": time_s, "v(xtop.vco)": np.zeros_like(time_s), "v(vctl)": time_s * 0 + 0.85}
    with pytest.raises(ValueError):
        agreement.held_point(wave, 1.8)


def test_ring_curve_in_tuning_order(tmp_path):
    band = 7
    wanted = 0.8e9 + 0.5e9 * (np.array(ringtune.TUNE_VCTL) - 0.5)
    points = [(band, volts) for volts in ringtune.TUNE_VCTL]
    hz = iter(wanted)
    time_s = np.arange(0.0, 12e-9, 2e-12)
    for part, letter in zip(loop.halves(points), "ab"):
        for index in range(len(part)):
            out = square(time_s, next(hz))
            rows = np.column_stack([time_s, out, time_s, np.full_like(time_s, -1e-4)])
            np.savetxt(tmp_path / f"band{band:02d}{letter}_{index}.txt", rows)
    assert agreement.ring_curve(tmp_path, band, 1.8) == pytest.approx(wanted, rel=1e-3)


def test_ring_curve_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(OSError):
        agreement.ring_curve(tmp_path, 7, 1.8)
