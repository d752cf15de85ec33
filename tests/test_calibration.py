# ==========================================================================
# test_calibration.py : band search and pump code rule
# ==========================================================================

import numpy as np
import pytest

from ullfracn.calibration import (CalibrationFailure, band_choice, calibrate, counts_for, pump_code,
                                  pump_status, rescaled_counts)


# ---------------------------------------------------------------- band search
def test_nearer_band_below():
    assert band_choice([200, 240, 254, 262, 290]) == 2


def test_nearer_band_above():
    assert band_choice([200, 240, 250, 258, 290]) == 3


def test_tie_keeps_the_upper_band():
    assert band_choice([200, 240, 250, 262, 290]) == 3


def test_count_equal_to_target_does_not_stop_the_search():
    # 256 is not above the target, so the search goes on to 270
    assert band_choice([200, 256, 270, 300]) == 1


def test_first_band_already_above():
    assert band_choice([300, 320, 340]) == 0


def test_no_band_reaches_the_target():
    assert band_choice([100, 150, 200, 250]) == 3


def test_thirty_two_bands():
    counts = list(range(180, 180 + 4 * 32, 4))     # 180, 184, ... 304
    assert len(counts) == 32
    assert band_choice(counts) == 19                # 256 exactly, next 260 is farther


@pytest.mark.parametrize("counts", [[], [250], [200, float("nan"), 300], [200, -1, 300],
                                    [200, "250", 300], [200, None, 300], [True, 300]])
def test_garbled_counts_raise(counts):
    with pytest.raises(ValueError):
        band_choice(counts)


# ---------------------------------------------------------------- pump code
def test_nominal_gain_gives_code_16():
    assert pump_code(1024 - 107.52, 1024, 1024 + 107.52) == 16


def test_integer_counts_near_nominal():
    status = pump_status(917, 1024, 1131)
    assert status["slope"] == pytest.approx(107 / 0.35)
    assert status["code"] == 16 and not status["saturated"] and not status["cal_fail"]


def test_curvature_takes_the_slope_at_the_target():
    # b 110, a 10, x 24/110: slope 326.75 counts/V, 32 x 307.2 / 326.75 = 30.09
    status = pump_status(900, 1000, 1120)
    assert status["x"] == pytest.approx(24 / 110)
    assert status["slope"] == pytest.approx((110 + 20 * 24 / 110) / 0.35)
    assert status["code"] == 14


def test_chord_would_give_another_code():
    # same counts read as a chord, 220 counts over 0.7 V, would give code 15
    assert round(32 * 307.2 / (220 / 0.7)) - 16 == 15
    assert pump_code(900, 1000, 1120) == 14


def test_table_entry_scales_the_code():
    # entry 8: 24 x 307.2 / 305.7 = 24.1, code 8
    assert pump_code(917, 1024, 1131, table_entry=8) == 8


def test_low_gain_clamps_at_31():
    # ss case: Kvco/N 9.75 MHz/V needs code 33
    step = 1024 * 9.75e6 / 50e6 * 0.35
    status = pump_status(1024 - step, 1024, 1024 + step)
    assert status["code"] == 31 and status["saturated"]


def test_high_gain_clamps_at_0():
    step = 700 * 0.35
    status = pump_status(1024 - step, 1024, 1024 + step)
    assert status["code"] == 0 and status["saturated"]


def test_unclamped_code_31_is_not_flagged():
    # 47 x 307.2 / s = 47 exactly needs s = 307.2 x 32 / 47
    step = 307.2 * 32 / 47 * 0.35
    status = pump_status(1024 - step, 1024, 1024 + step)
    assert status["code"] == 31 and not status["saturated"]


@pytest.mark.parametrize("counts", [(1030, 1100, 1200), (800, 900, 1000)])
def test_target_outside_the_band_sets_cal_fail(counts):
    assert pump_status(*counts)["cal_fail"]
    with pytest.raises(CalibrationFailure):
        pump_code(*counts)


def test_falling_counts_set_cal_fail():
    assert pump_status(1024, 1024, 1024)["cal_fail"]


@pytest.mark.parametrize("counts", [(float("nan"), 1024, 1100), (900, "1024", 1100),
                                    (900, None, 1100), (-5, 1024, 1100)])
def test_garbled_gain_counts_raise(counts):
    with pytest.raises(ValueError):
        pump_status(*counts)


@pytest.mark.parametrize("entry", [-1, 32, 16.0, True])
def test_garbled_table_entry_raises(entry):
    with pytest.raises(ValueError):
        pump_status(917, 1024, 1131, entry)


def test_rescaled_counts_follow_the_ratio():
    assert rescaled_counts([900, 1000, 1100], 20.0, 22.0) == pytest.approx([818.18, 909.09, 1000.0],
                                                                           abs=0.01)
    with pytest.raises(ValueError):
        rescaled_counts([900, 1000, 1100], 20.0, 0.0)


# ---------------------------------------------------------------- counts of a ring
def test_count_at_exactly_the_word():
    assert counts_for(23.99 * 50e6, 23.99, 256) == 256
    assert counts_for(23.99 * 50e6 * 0.999, 23.99, 1024) == 1022


def test_count_rounds_down():
    assert counts_for([12.0 * 50e6 * (1 + 0.9 / 256)], 12.0, 256).tolist() == [256]


@pytest.mark.parametrize("hz", [[0.0], [np.nan], [-1e9]])
def test_garbled_frequencies_raise(hz):
    with pytest.raises(ValueError):
        counts_for(hz, 20.0, 256)


def test_calibrate_a_linear_bank():
    # band b runs at (0.6 + 0.05 b) GHz at 0.85 V with 15 MHz/V x N of gain
    ratio = 20.0
    slope = 15e6 * ratio
    search = np.array([0.6e9 + 0.05e9 * band for band in range(16)])

    def band_hz(band):
        return [search[band] + slope * (v - 0.85) for v in (0.5, 0.85, 1.2)]

    result = calibrate(search, band_hz, ratio)
    assert result["band"] == 8                      # 1.0 GHz exactly at 0.85 V
    assert result["counts"] == (916, 1024, 1131)
    assert result["code"] == 16
    table = [16] * 16
    table[8] = 8
    assert calibrate(search, band_hz, ratio, table)["code"] == 8
