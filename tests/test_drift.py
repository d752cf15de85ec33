# ==========================================================================
# test_drift.py : band search window, opposite-corner vctl and sensitivity
# ==========================================================================

import numpy as np
import pytest

from ullfracn.drift import largest_magnitude, needed_vctl, opposite, supply_sensitivity
from ullfracn.ringtune import band_search, guess_window, search_result

BANDS = np.arange(32)
LADDER = 0.4e9 * 1.045 ** BANDS             # 4.5% a band


def known(bands):
    return {int(band): float(LADDER[band]) for band in bands}


# ---------------------------------------------------------------- box
def test_opposite_swaps_supply_and_temperature():
    assert opposite((1.71, -40.0)) == (1.89, 125.0)
    assert opposite((1.89, -40.0)) == (1.71, 125.0)
    assert opposite(opposite((1.71, 125.0))) == (1.71, 125.0)


# ---------------------------------------------------------------- band search
def test_search_keeps_the_nearer_of_the_last_two():
    target = LADDER[10] * 1.01                   # just above band 10
    assert search_result(known(range(8, 13)), target) == 10
    target = LADDER[11] * 0.99                   # just below band 11
    assert search_result(known(range(8, 13)), target) == 11


def test_search_takes_the_upper_band_on_a_tie():
    target = (LADDER[10] + LADDER[11]) / 2
    assert search_result(known([10, 11]), target) == 11


def test_search_at_the_ends_of_the_code():
    assert search_result(known([0, 1]), LADDER[0] / 2) == 0
    assert search_result(known([30, 31]), LADDER[31] * 2) == 31


def test_search_needs_both_neighbours():
    target = LADDER[10] * 1.01
    assert search_result(known([11, 12]), target) is None
    assert search_result(known([5, 6]), target) is None


def test_search_rejects_a_falling_ladder():
    with pytest.raises(ValueError):
        search_result({3: 1.0e9, 4: 0.9e9}, 0.95e9)


def test_window_brackets_the_crossing():
    coarse = known([0, 8, 16, 24, 31])
    window = guess_window(coarse, LADDER[13] * 1.01)
    assert 13 in window and 14 in window
    assert guess_window(coarse, LADDER[0] / 3)[0] == 0
    assert guess_window(coarse, LADDER[31] * 3)[-1] == 31


def test_band_search_simulates_only_near_the_crossing():
    asked = []

    def frequencies(points, name):
        asked.extend(band for band, _ in points)
        return [LADDER[band] for band, _ in points]

    coarse = known([0, 8, 16, 24, 31])
    band, search = band_search(frequencies, coarse, LADDER[20] * 1.005)
    assert band == 20
    assert len(asked) <= 5 and set(asked) <= set(range(17, 24))


def test_band_search_widens_a_missed_window():
    curved = 1e8 * (BANDS + 1.0) ** 2           # far from even steps in log

    def frequencies(points, name):
        return [curved[band] for band, _ in points]

    band, _ = band_search(frequencies, {0: curved[0], 31: curved[31]}, curved[3] * 1.01)
    assert band == 3


# ---------------------------------------------------------------- vctl needed
VCTL = np.array([0.4, 0.5, 0.7, 0.85, 1.0, 1.2, 1.3])


def test_needed_vctl_inside_the_sweep():
    hz = 1e9 * (1 + 0.4 * (VCTL - 0.85))
    vctl, extrapolated = needed_vctl(VCTL, hz, 1e9 * (1 + 0.4 * 0.1))
    assert vctl == pytest.approx(0.95, abs=1e-6)
    assert not extrapolated


@pytest.mark.parametrize("target, expected", [(1e9 * (1 + 0.4 * 0.65), 1.5),
                                              (1e9 * (1 - 0.4 * 0.65), 0.2)])
def test_needed_vctl_extrapolates_at_both_ends(target, expected):
    hz = 1e9 * (1 + 0.4 * (VCTL - 0.85))
    vctl, extrapolated = needed_vctl(VCTL, hz, target)
    assert vctl == pytest.approx(expected, abs=1e-6)
    assert extrapolated


def test_needed_vctl_rejects_a_broken_curve():
    with pytest.raises(ValueError):
        needed_vctl(VCTL, np.full(VCTL.shape, 1e9), 1e9)
    with pytest.raises(ValueError):
        needed_vctl(VCTL[:2], [1e9, 1.1e9], 1.05e9)


# ---------------------------------------------------------------- supply and worst values
def test_supply_sensitivity_of_a_known_ring():
    # 1% of supply moves 0.5% of frequency
    assert supply_sensitivity(1.0e9, 1.0e9 * (1 + 0.5 * (1.89 / 1.71 - 1))) == pytest.approx(0.5)
    assert supply_sensitivity(1.0e9, 0.99e9) < 0


def test_supply_sensitivity_rejects_bad_inputs():
    with pytest.raises(ValueError):
        supply_sensitivity(0.0, 1e9)
    with pytest.raises(ValueError):
        supply_sensitivity(1e9, 1e9, 1.89, 1.71)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, 1.0, -3.0]])
def test_largest_magnitude_keeps_its_sign_in_any_order(values):
    assert largest_magnitude(values) == -3.0


def test_largest_magnitude_rejects_nan():
    with pytest.raises(ValueError):
        largest_magnitude([1.0, float("nan")])


# ---------------------------------------------------------------- whole bench on a model ring
def box_ring_hz(band, vctl, vdd, temp):
    """Faster at high supply and low temperature, by a few per cent."""
    corner = (1 + 0.3 * (vdd - 1.8)) * (1 - 2e-4 * (temp - 27))
    return corner * 0.42e9 * 1.052 ** band * (1 + 0.4 * (vctl - 0.85) - 0.1 * (vctl - 0.85) ** 2)


def test_drift_matches_a_full_search_and_runs_each_point_once(monkeypatch, tmp_path):
    from ullfracn import drift, ringtune
    asked, loose, opened = [], [], []

    class Session:
        def __init__(self, header, netlist, workdir, name, vdd=None, temp=None, nodeset=None):
            assert nodeset == {"iref": 0.9 + vdd / 100 + temp / 1e5}
            self.vdd, self.temp, self.closed = vdd, temp, False
            opened.append(self)

        def run(self, points, guesses=None, bypass=True):
            assert not self.closed
            asked.extend((self.vdd, self.temp, band, vctl) for band, vctl in points)
            if guesses is None:
                loose.extend((self.vdd, self.temp, band) for band, _ in points)
            hz = np.array([box_ring_hz(band, vctl, self.vdd, self.temp) for band, vctl in points])
            return hz, np.zeros_like(hz)

        def close(self):
            self.closed = True
            return 0

    def reference_ops(header, netlist, workdir, name, cases):
        assert all(vctl == ringtune.SEARCH_VCTL for _, _, vctl in cases)
        return [{"iref": 0.9 + vdd / 100 + temp / 1e5} for vdd, temp, _ in cases]

    monkeypatch.setattr(ringtune, "TuningSession", Session)
    monkeypatch.setattr(ringtune, "reference_ops", reference_ops)
    rows, sensitivities = drift.drift("h", "n", tmp_path)

    assert len(asked) == len(set(asked))
    assert len(opened) == 4 and all(session.closed for session in opened)
    ends = {ringtune.COARSE_BANDS[0], ringtune.COARSE_BANDS[-1]}
    assert sorted(loose) == sorted((vdd, temp, band) for vdd, temp in drift.box() for band in ends)
    assert len(rows) == 4 * len(drift.TARGETS_HZ)
    for row in rows:
        vdd, temp, target = row["vdd"], row["temp"], row["target_hz"]
        search = [box_ring_hz(band, ringtune.SEARCH_VCTL, vdd, temp) for band in range(32)]
        assert row["band"] == ringtune.choose_band(search, target)
        there = drift.opposite((vdd, temp))
        hz = [box_ring_hz(row["band"], vctl, *there) for vctl in drift.TUNE_VCTL]
        assert row["vctl_v"] == pytest.approx(drift.needed_vctl(drift.TUNE_VCTL, hz, target)[0])
        assert box_ring_hz(row["band"], row["vctl_v"], *there) == pytest.approx(target, rel=0.01)
    expected = ((1 + 0.3 * 0.09) / (1 - 0.3 * 0.09) - 1) / (1.89 / 1.71 - 1)
    assert sensitivities == pytest.approx([expected, expected], rel=1e-6)


def test_drift_closes_its_sessions_when_a_run_fails(monkeypatch, tmp_path):
    from ullfracn import drift, ringtune
    opened = []

    class Session:
        def __init__(self, *args, **options):
            self.closed = False
            opened.append(self)

        def run(self, points, guesses=None, bypass=True):
            raise RuntimeError("ngspice failed")

        def close(self):
            self.closed = True
            return 0

    monkeypatch.setattr(ringtune, "TuningSession", Session)
    monkeypatch.setattr(ringtune, "reference_ops", lambda *args: [{} for _ in drift.box()])
    with pytest.raises(RuntimeError):
        drift.drift("h", "n", tmp_path)
    assert len(opened) == 4 and all(session.closed for session in opened)


@pytest.mark.parametrize("lean", [-1, 1])
def test_drift_settles_a_close_band_choice_without_bypass(monkeypatch, tmp_path, lean):
    from ullfracn import drift, ringtune
    corner = (1.89, 125.0)
    # 0.6 GHz lies 0.05% off the middle of bands 12 and 13 at this corner, and
    # bypass reads both bands 0.1% off in the other direction
    middle = (box_ring_hz(12, 0.85, *corner) + box_ring_hz(13, 0.85, *corner)) / 2
    shift = 600e6 / middle * (1 + 5e-4 * lean)
    exact = []

    def ring(band, vctl, vdd, temp, bypass):
        hz = box_ring_hz(band, vctl, vdd, temp) * (shift if (vdd, temp) == corner else 1)
        return hz * (1 - 1e-3 * lean if bypass and band in (12, 13) else 1)

    class Session:
        def __init__(self, header, netlist, workdir, name, vdd=None, temp=None, nodeset=None):
            self.vdd, self.temp = vdd, temp

        def run(self, points, guesses=None, bypass=True):
            if not bypass:
                exact.extend((self.vdd, self.temp, band) for band, _ in points)
            hz = np.array([ring(band, vctl, self.vdd, self.temp, bypass) for band, vctl in points])
            return hz, np.zeros_like(hz)

        def close(self):
            return 0

    monkeypatch.setattr(ringtune, "TuningSession", Session)
    monkeypatch.setattr(ringtune, "reference_ops", lambda *args: [{} for _ in drift.box()])
    rows, _ = drift.drift("h", "n", tmp_path)
    row = next(row for row in rows if (row["vdd"], row["temp"]) == corner and row["target_hz"] == 600e6)
    search = [ring(band, 0.85, *corner, bypass=False) for band in range(32)]
    assert row["band"] == ringtune.choose_band(search, 600e6) == (13 if lean < 0 else 12)
    assert {(*corner, 12), (*corner, 13)} <= set(exact)
    assert len(exact) == len(set(exact)) and all(point[:2] == corner for point in exact)
