# ==========================================================================
# test_relock_logic.py : relock schedule, bus groups and readings
# ==========================================================================

import numpy as np
import pytest

from test_model import nominal_figures
from ullfracn import cold_start, model, relock_logic

US = 1e-6
FROM = 18.0
TO = 18.5
LOAD_US = 10.0
END_US = 40.0


def relock_wave(settle_us=5.0, band_to=None, locked_gap=None, locked_end=True, flag=None):
    """Logic outputs and phase of a loop that steps from FROM to TO at the
    LOAD, 10% off the new word until settle_us after it."""
    time = np.linspace(0.0, END_US * US, 400001)
    load = LOAD_US * US
    off_until = load + settle_us * US
    hz = np.where(time < load, FROM, np.where(time < off_until, 1.1 * TO, TO)) * model.REF_HZ
    turns = np.concatenate([[0.0], np.cumsum(np.diff(time) * (hz[1:] + hz[:-1]) / 2)]) - 0.25

    def level(points, start=0.0):
        value = np.full_like(time, start)
        for when, to in points:
            value[time >= when * US] = to
        return value

    locked = level([(locked_gap[0], 0), (locked_gap[1], 1)] if locked_gap else [], 1.0)
    if not locked_end:
        locked = level([(LOAD_US + 2.0, 0)], 1.0)
    return {"time": time, "v(phase_t)": turns,
            "v(band)": level([(25.0, band_to)] if band_to is not None else [], 17.0),
            "v(pump)": level([(LOAD_US + 3.0, 7)], 6.0), "v(locked)": locked,
            "v(vctl)": np.full_like(time, 0.98),
            "v(cal_fail)": np.zeros_like(time),
            "v(lost_lock)": level([(30.0, 1)]) if flag else np.zeros_like(time)}


def reading(wave, limit_us=15.0):
    return relock_logic.relock_reading(wave, TO, LOAD_US * US, END_US * US, limit_us)


# ---------------------------------------------------------------- limit and schedule

def test_limit_read_from_the_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "relock"\nmax = 15\n\n[[spec]]\nname = "other"\nmax = 1\n')
    assert relock_logic.spec_limit("relock", limits) == 15.0
    with pytest.raises(ValueError):
        relock_logic.spec_limit("missing", limits)
    with pytest.raises(ValueError):
        relock_logic.spec_limit("relock", tmp_path / "none.toml")


def test_relock_bound_from_lock_detector_counts():
    assert relock_logic.relock_bound_cycles() == 5 + 4 * 1024 + 4


def test_schedule_places_each_load_after_the_last_bound():
    groups, loads, ends, stop = relock_logic.schedule(15, [16.5, 19.25])
    first = 2 + cold_start.lock_bound_cycles(15)
    assert [cycle for cycle, _ in groups] == [first, first + 4105]
    assert groups[1][1] == cold_start.user_writes(19.25)
    period = 1 / model.REF_HZ
    assert loads[0] == pytest.approx(cold_start.REF_START_S + (first + 2) * period)
    assert loads[0] > cold_start.bound_seconds(15)
    assert ends[0] == pytest.approx(cold_start.REF_START_S + (first + 4105) * period)
    assert stop == ends[1]


def test_loaded_word_is_rounded_to_the_register():
    assert relock_logic.loaded_word(18.3) == 18 + 314573 / 2**20


# ---------------------------------------------------------------- bus groups

def test_bus_groups_join_later_writes():
    levels = cold_start.bus_groups([(2, [(0x1, 1)]), (10, [(0x1, 1)])])
    period = 1 / model.REF_HZ
    first = cold_start.REF_START_S + 1.5 * period
    assert np.allclose([when for when, _ in levels["we"]],
                       [0.0, first, first + period, first + 8 * period, first + 9 * period],
                       rtol=0, atol=1e-15)
    assert [bit for _, bit in levels["addr0"]] == [0, 1, 0, 1, 0]
    assert cold_start.bus_groups([(10, [(0x1, 1)]), (2, [(0x1, 1)])]) == levels


def test_bus_groups_refuse_overlap_and_empty_groups():
    with pytest.raises(ValueError):
        cold_start.bus_groups([(2, [(0x1, 1), (0x2, 2)]), (3, [(0x0, 1)])])
    with pytest.raises(ValueError):
        cold_start.bus_groups([(2, [])])
    with pytest.raises(ValueError):
        cold_start.bus_groups([])


def test_deck_carries_the_later_writes():
    fits = {0: {"f0": 0.9e9, "k1": 4e8, "k2": 0.0}}
    plain = cold_start.deck("h", "n", 1.8, fits, nominal_figures(), 18.3, 1e-6)
    later = cold_start.deck("h", "n", 1.8, fits, nominal_figures(), 18.3, 1e-6,
                            later=[(40, cold_start.user_writes(17.0))])
    assert plain.splitlines()[0] == "ullfracn model cold start at N.F 18.3"
    assert later.splitlines()[0] == "ullfracn model cold start at N.F 18.3 with 1 later LOAD"
    we_plain, we_later = ([line for line in deck.splitlines() if line.startswith("vwe ")]
                          for deck in (plain, later))
    assert len(we_plain) == len(we_later) == 1
    assert we_later[0].startswith(we_plain[0][:-1])
    assert we_later[0].count(" 1.8 ") == 2 * we_plain[0].count(" 1.8 ")


# ---------------------------------------------------------------- readings

def test_reading_of_a_relock_that_keeps_lock_and_band():
    figures, failures = reading(relock_wave())
    assert failures == []
    assert figures["band_before"] == figures["band_after"] == 17
    assert (figures["pump_before"], figures["pump_after"]) == (6, 7)
    assert figures["lock"] == "stayed"
    # windows of 0.32 us hop by 0.08 us from the LOAD, so the first clean
    # window after 5 us ends at 5.36 us
    assert figures["relock_us"] == pytest.approx(5.36, abs=1e-3)
    assert figures["vctl_end_v"] == pytest.approx(0.98)


def test_lock_that_falls_and_comes_back():
    figures, failures = reading(relock_wave(locked_gap=(12.0, 33.0)))
    assert failures == []
    assert figures["lock"] == "came back"
    assert figures["lock_fell_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["lock_back_us"] == pytest.approx(23.0, abs=1e-3)


def test_band_change_lost_lock_and_late_relock_fail():
    _, failures = reading(relock_wave(band_to=0))
    assert any("band left 17" in failure for failure in failures)
    _, failures = reading(relock_wave(locked_end=False))
    assert "lock was not declared again" in failures
    _, failures = reading(relock_wave(flag=True))
    assert "lost_lock was set" in failures
    figures, failures = reading(relock_wave(settle_us=16.0))
    assert figures["relock_us"] > 15
    assert any("over the specification's 15 us" in failure for failure in failures)


def test_relock_that_never_settles_fails():
    figures, failures = reading(relock_wave(settle_us=31.0))
    assert "relock_us" not in figures
    assert any("no relock time" in failure for failure in failures)


def test_edges_skip_repeated_points_and_refuse_a_phase_that_runs_back():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    turns = np.array([-0.5, 0.5, 0.5, 1.5, 2.5])
    assert np.allclose(relock_logic.turn_edges(time, turns), [0.5, 1.5, 2.5])
    with pytest.raises(ValueError):
        relock_logic.turn_edges(time, np.array([-0.5, 0.5, 0.4, 1.5, 2.5]))


def test_garbled_or_missing_vectors_raise():
    wave = relock_wave()
    del wave["v(band)"]
    with pytest.raises(ValueError, match="band"):
        reading(wave)
    wave = relock_wave()
    wave["v(locked)"][5000] = np.nan
    with pytest.raises(ValueError):
        reading(wave)
    wave = relock_wave()
    wave["v(band)"] = wave["v(band)"] + 0.5
    with pytest.raises(ValueError):
        reading(wave)
    with pytest.raises(ValueError):
        relock_logic.relock_reading(relock_wave(), TO, LOAD_US * US, 50 * US, 15.0)
