# ==========================================================================
# test_cold_start.py : cold start bound, bus, step times and judgement
# ==========================================================================

import numpy as np
import pytest

from test_model import nominal_figures
from ullfracn import cold_start, model, ngspice

RATIO = 12.37
US = 1e-6


def steps_wave(lock_us=68.0, stop_us=80.0, ppm=0.0, cal_fail=False):
    """Logic outputs of a cold start with its steps at known times."""
    time = np.linspace(0.0, stop_us * US, 80001)

    def level(points):
        value = np.zeros_like(time)
        for when, to in points:
            value[time >= when * US] = to
        return value

    preset = level([(0.1, 2), (10.0, 1), (12.0, 2), (14.0, 3), (16.0, 2), (26.0, 0)])
    hold_a = level([(0.0, 1), (26.0, 0)])
    hold_b = level([(0.0, 1), (47.0, 0)])
    locked = level([(lock_us, 1)]) if lock_us is not None else np.zeros_like(time)
    band = level([(0.1, 0), (3.0, 1), (6.0, 2), (9.0, 3), (10.0, 2)])
    pump = level([(0.0, 16), (16.5, 21)])
    hz = RATIO * model.REF_HZ * (1 + ppm * 1e-6)
    return {"time": time, "v(preset)": preset, "v(hold_a)": hold_a, "v(hold_b)": hold_b,
            "v(locked)": locked, "v(band)": band, "v(pump)": pump,
            "v(cal_fail)": level([(20.0, 1)]) if cal_fail else np.zeros_like(time),
            "v(lost_lock)": np.zeros_like(time), "v(phase_t)": hz * time - 0.25,
            "v(vctl)": np.full_like(time, 0.85)}


# ---------------------------------------------------------------- bound

def test_bound_from_sequencer_counts():
    one = 5 + 128 + (16 + 256) + 3 * (128 + 1024) + 256 + 512 + 3 * 1024 + 4
    assert cold_start.lock_bound_cycles(1) == one
    assert cold_start.lock_bound_cycles(30) - cold_start.lock_bound_cycles(29) == 272
    assert cold_start.bound_seconds(1) == pytest.approx(2e-9 + (2 + one) / 50e6)


@pytest.mark.parametrize("bands", [0, 33])
def test_bound_refuses_band_counts_outside_the_code(bands):
    with pytest.raises(ValueError):
        cold_start.lock_bound_cycles(bands)


def test_bands_searched_stops_at_first_count_past_target():
    # 256-cycle counts at 12.37 of 12, 12.3, 12.5 and 13 times the reference
    search = np.array([12.0, 12.3, 12.5, 13.0]) * model.REF_HZ
    assert cold_start.bands_searched(search, 12.37) == 3
    assert cold_start.bands_searched(search, 12.6) == 4
    assert cold_start.bands_searched(search, 14.0) == 4


# ---------------------------------------------------------------- register bus

def test_user_writes_word_then_enable_and_load():
    writes = cold_start.user_writes(23.99)
    assert writes[0] == (cold_start.ADDR_N, 23)
    assert writes[1] == (cold_start.ADDR_F, 1038090)
    assert writes[2] == (cold_start.ADDR_CTRL, 0b1101111)


def same(steps, expected):
    return len(steps) == len(expected) and np.allclose(np.array(steps, dtype=float),
                                                       np.array(expected, dtype=float), rtol=0,
                                                       atol=1e-15)


def test_bus_holds_each_write_for_one_cycle():
    levels = cold_start.bus_levels([(0x1, 12), (0x2, 0x5ABCD)])
    period = 1 / model.REF_HZ
    first = cold_start.REF_START_S + 1.5 * period
    assert same(levels["we"], [(0.0, 0), (first, 1), (first + 2 * period, 0)])
    assert same(levels["addr0"], [(0.0, 0), (first, 1), (first + period, 0)])
    assert same(levels["addr1"], [(0.0, 0), (first + period, 1), (first + 2 * period, 0)])
    # 12 is 0b1100 and 0x5ABCD ends in 0b1101
    assert same(levels["wdata2"], [(0.0, 0), (first, 1), (first + 2 * period, 0)])
    assert same(levels["wdata0"], [(0.0, 0), (first + period, 1), (first + 2 * period, 0)])
    with pytest.raises(ValueError):
        cold_start.bus_levels([(0x10, 1)])


# ---------------------------------------------------------------- deck parts

def test_band_tables_refuse_a_gap():
    fit = {"f0": 1e9, "k1": 4e8, "k2": 0.0}
    tables = cold_start.band_tables({0: fit, 1: dict(fit, f0=1.1e9)})
    assert tables["f0"] == "0, 1, 1, 1.1"
    with pytest.raises(ValueError):
        cold_start.band_tables({0: fit, 2: fit})


def test_detector_text_holds_both_detectors_and_scales_by_code():
    text = cold_start.detector_text(nominal_figures())
    assert "ahold_a [pair_a d_hold_a] clr_a pfd_hold" in text
    assert "ahold_b [pair_b d_hold_b] clr_b pfd_hold" in text
    assert "bgain  gain 0 v = (1 - v(pd_1)) * (16 + v(pump)) / 32" in text
    assert "vgain" not in text


def test_detector_text_refuses_a_changed_pump_text(monkeypatch):
    monkeypatch.setattr(model, "pump_text", lambda figures, gain=(): "bpump 0 cp i = 0")
    with pytest.raises(RuntimeError):
        cold_start.detector_text(nominal_figures())


# ---------------------------------------------------------------- step times

def test_step_times_read_from_known_waveform():
    steps = cold_start.step_times(steps_wave())
    assert steps["search_done_s"] == pytest.approx(10.0 * US, abs=2e-9)
    assert steps["cal_done_s"] == pytest.approx(16.0 * US, abs=2e-9)
    assert steps["release_s"] == pytest.approx(26.0 * US, abs=2e-9)
    assert steps["share_s"] == pytest.approx(47.0 * US, abs=2e-9)
    assert steps["lock_s"] == pytest.approx(68.0 * US, abs=2e-9)


def test_judge_reads_band_pump_and_frequency_error():
    figures, failures = cold_start.judge(steps_wave(ppm=250.0), RATIO, 75 * US)
    assert failures == []
    assert figures["band"] == 2
    assert figures["pump_code"] == 21
    assert figures["lock_us"] == pytest.approx(68.0, abs=0.01)
    assert figures["freq_error_ppm"] == pytest.approx(250.0, abs=0.5)
    figures, _ = cold_start.judge(steps_wave(ppm=-250.0), RATIO, 75 * US)
    assert figures["freq_error_ppm"] == pytest.approx(-250.0, abs=0.5)


def test_missing_lock_fails():
    figures, failures = cold_start.judge(steps_wave(lock_us=None), RATIO, 75 * US)
    assert "lock_us" not in figures
    assert any("lock was not reached" in failure for failure in failures)


def test_late_lock_and_calibration_failure_fail():
    _, failures = cold_start.judge(steps_wave(lock_us=78.0), RATIO, 75 * US)
    assert any("after the bound" in failure for failure in failures)
    _, failures = cold_start.judge(steps_wave(cal_fail=True), RATIO, 75 * US)
    assert any("cal_fail" in failure for failure in failures)


def test_steps_after_a_missing_search_are_not_read():
    wave = steps_wave()
    wave["v(preset)"] = np.where(wave["time"] > 0.1 * US, 2.0, 0.0)
    steps = cold_start.step_times(wave)
    assert all(value is None for value in steps.values())


def test_garbled_waveforms_raise():
    wave = steps_wave()
    wave["v(preset)"][100] = np.nan
    with pytest.raises(ValueError):
        cold_start.step_times(wave)
    with pytest.raises(ValueError):
        cold_start.mean_frequency(wave["time"], wave["v(phase_t)"], -1 * US, 10 * US)
    wave = steps_wave()
    wave["v(band)"] = wave["v(band)"] + 0.5
    with pytest.raises(ValueError):
        cold_start.judge(wave, RATIO, 75 * US)


def test_preset_from_bias_block_or_behavioural_driver():
    assert "xbias  pd preset1 preset0 ibias vctl VDD 0 bias" in cold_start.preset_text("transistor")
    text = cold_start.preset_text("behavioural")
    assert text.startswith("bpre   vctl 0 i = -(v(preset) > 0.5)")
    assert "* 0.5 +" in text and "* 0.85 +" in text and "* 1.2)" in text
    with pytest.raises(ValueError):
        cold_start.preset_text("ideal")


def test_analysis_time_read_once_from_the_log():
    assert ngspice.analysis_seconds("x\nTransient analysis time = 480.243\n") == 480.243
    for log in ("", "Transient analysis time = 1\nTransient analysis time = 2\n"):
        with pytest.raises(ValueError):
            ngspice.analysis_seconds(log)
