# ==========================================================================
# test_ring_bench.py : ring range, overlap, band choice and vctl fit
# ==========================================================================

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ullfracn.ring_bench import band_spans, continuous_range, least_overlap, read_table, write_table
from ullfracn.edges import rising_edges
from ullfracn.ringtune import band_bits, choose_band, measure, vctl_for

VCTL = np.array([0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2, 1.3])


def bank(top_hz=1.7e9, unit=0.087, slope=0.3, vctl=VCTL):
    """Linear tuning, each band slower than the next by one bank unit."""
    return np.array([top_hz * (1 + slope * (vctl - 1.2)) / (1 + unit * (31 - band))
                     for band in range(32)])


# ---------------------------------------------------------------- spans and range
def test_spans_take_the_window_ends():
    table = np.array([[1.0, 2.0, 3.0, 4.0], [2.0, 3.0, 4.0, 5.0]])
    spans = band_spans([0.4, 0.5, 1.2, 1.3], table)
    assert spans.tolist() == [[2.0, 3.0], [3.0, 4.0]]


def test_spans_interpolate_inside_the_sweep():
    spans = band_spans([0.0, 1.0, 2.0], [[0.0 + 1, 10.0, 20.0], [5.0, 15.0, 25.0]])
    assert spans[0] == pytest.approx([5.5, 12.0])


def test_range_of_a_known_bank():
    table = bank()
    low, high = continuous_range(band_spans(VCTL, table))
    assert low == pytest.approx(table[0][1])
    assert high == pytest.approx(table[31][7])


def test_range_stops_at_a_gap():
    spans = np.array([[0.3e9, 0.5e9], [0.55e9, 1.0e9], [0.9e9, 1.4e9]])
    assert continuous_range(spans) == pytest.approx((0.55e9, 1.4e9))


@pytest.mark.parametrize("table", [
    np.zeros((32, 3)),
    np.full((32, VCTL.size), np.nan),
    np.ones((1, VCTL.size)),
])
def test_garbled_table_raises(table):
    with pytest.raises(ValueError):
        band_spans(VCTL if table.shape[1] == VCTL.size else VCTL[:3], table)


def test_window_outside_sweep_raises():
    with pytest.raises(ValueError):
        band_spans([0.6, 0.9, 1.2], np.ones((2, 3)))


# ---------------------------------------------------------------- overlap
def test_overlap_of_a_known_pair():
    spans = np.array([[0.7e9, 0.9e9], [0.8e9, 1.1e9]])
    assert least_overlap(spans) == pytest.approx(50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_picks_the_worst_pair_in_either_order(order):
    spans = np.array([[0.6e9, 0.8e9], [0.7e9, 0.9e9], [0.88e9, 1.0e9]])[::order]
    assert least_overlap(spans) == pytest.approx(100 * 0.02 / 0.12)


def test_gap_is_negative_and_far_pairs_are_ignored():
    spans = np.array([[1.3e9, 1.5e9], [1.6e9, 1.8e9], [0.8e9, 1.0e9], [1.1e9, 1.3e9]])
    assert least_overlap(spans[2:]) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        least_overlap(spans[:2])


# ---------------------------------------------------------------- band choice
SEARCH = np.linspace(0.4e9, 1.64e9, 32)      # 40 MHz a band


def test_band_choice_takes_the_nearer_of_the_last_two():
    assert choose_band(SEARCH, 1.0e9) == 15
    assert choose_band(SEARCH, 1.01e9) == 15
    assert choose_band(SEARCH, 1.03e9) == 16
    assert choose_band(SEARCH, 0.99e9) == 15


def test_band_choice_takes_the_upper_band_on_a_tie():
    assert choose_band(SEARCH, 1.02e9) == 16


def test_band_choice_at_the_ends():
    assert choose_band(SEARCH, 0.3e9) == 0
    assert choose_band(SEARCH, 1.9e9) == 31


def test_band_choice_rejects_a_short_search():
    with pytest.raises(ValueError):
        choose_band(np.ones(16), 1e9)


def test_band_bits_are_msb_first():
    assert band_bits(16) == [1, 0, 0, 0, 0]
    assert band_bits(1) == [0, 0, 0, 0, 1]
    assert band_bits(31) == [1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        band_bits(32)


# ---------------------------------------------------------------- vctl fit
def test_vctl_and_slope_of_a_quadratic():
    vctl = np.array([0.5, 0.6, 0.7, 0.85, 1.0, 1.2])
    hz = 1e9 + 4e8 * (vctl - 0.5) + 1e8 * (vctl - 0.5) ** 2
    found, slope = vctl_for(vctl, hz, 1e9 + 4e8 * 0.3 + 1e8 * 0.09)
    assert found == pytest.approx(0.8, abs=1e-6)
    assert slope == pytest.approx(4e8 + 2e8 * 0.3, rel=1e-6)


def test_vctl_outside_the_band_raises():
    with pytest.raises(ValueError):
        vctl_for([0.5, 0.85, 1.2], [1.0e9, 1.1e9, 1.2e9], 1.3e9)


def test_falling_tuning_raises():
    with pytest.raises(ValueError):
        vctl_for([0.5, 0.85, 1.2], [1.2e9, 1.1e9, 1.0e9], 1.1e9)


# ---------------------------------------------------------------- waveform measure
def test_measure_frequency_and_power():
    hz = 1.2e9
    time = np.arange(0, 20 / hz, 1 / (50 * hz))
    out = np.where(np.sin(2 * np.pi * hz * time) > 0, 1.8, 0.0)
    current = np.full(time.shape, -1e-3)
    frequency, power = measure(time, out, current, 1.8, settle=2 / hz)
    assert frequency == pytest.approx(hz, rel=1e-3)
    assert power == pytest.approx(1.8e-3, rel=1e-6)


def test_measure_without_enough_cycles_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure(time, np.zeros_like(time), np.zeros_like(time), 1.8, settle=0.0)


# ---------------------------------------------------------------- table
def test_table_round_trip(tmp_path):
    from ullfracn import ring_bench
    table = bank(vctl=np.array(ring_bench.SWEEP_VCTL))
    write_table(tmp_path / "t.csv", table, table * 1e-12)
    vctl, frequencies, powers = read_table(tmp_path / "t.csv")
    assert vctl == pytest.approx(ring_bench.SWEEP_VCTL)
    assert frequencies == pytest.approx(table, rel=1e-6)


def test_garbled_table_file_raises(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("band,f_0.50\n0,1e9\n")
    with pytest.raises(ValueError):
        read_table(path)


# ---------------------------------------------------------------- lock band from the sweep
def test_search_band_reads_the_085_column():
    from ullfracn import ring_bench
    vctl = np.array(ring_bench.SWEEP_VCTL)
    table = bank(vctl=vctl)
    column = table[:, ring_bench.SWEEP_VCTL.index(0.85)]
    target = column[20] * 1.001
    assert ring_bench.search_band(table, target) == 20
    # a target met only at 1.2 V must not pick the band that holds it there
    assert ring_bench.search_band(table, column[31] * 1.01) == 31


def test_plot_refuses_a_short_table(tmp_path):
    from ullfracn import ring_bench
    path = tmp_path / "t.csv"
    path.write_text("band,f_0.50\n" + "\n".join(f"{band},1e9" for band in range(32)) + "\n")
    with pytest.raises(ValueError):
        ring_bench.plot({"tt": path}, tmp_path / "p.png")


# ---------------------------------------------------------------- fine points near the lock
def curved_band(vctl):
    return 1e9 * (1 + 0.45 * (np.asarray(vctl) - 0.85) - 0.15 * (np.asarray(vctl) - 0.85) ** 2)


@pytest.mark.parametrize("lock, fine", [(0.84, [0.7, 1.0]), (0.93, [1.0, 1.1]), (0.62, [0.6, 0.7])])
def test_fine_values_are_those_the_fit_uses(lock, fine):
    from ullfracn import ring_bench
    sweep = curved_band(ring_bench.SWEEP_VCTL)
    assert ring_bench.fine_values(sweep, float(curved_band(lock))) == fine


def bank_hz(band, vctl):
    return float(curved_band(vctl)) * 1.04 ** (band - 20)


class FakeTuning:
    """Stands in for a tuning session over a model bank."""

    def __init__(self, folder, charge=2e-14):
        self.folder = folder
        self.vdd = 1.8
        self.charge = charge
        self.runs = []
        self.bypass = []
        self.commands = []

    def run(self, points, guesses=None, bypass=True):
        self.runs.append((list(points), guesses))
        self.bypass.append(bypass)
        hz = np.array([bank_hz(band, vctl) for band, vctl in points])
        return hz, hz * 1e-12

    def command(self, lines):
        self.commands.append(list(lines))
        if "wrdata vctlcap.txt i(vctl)" in lines:
            # charge drawn over the ramp from 3 to 5 ns, as a negative source current
            time = np.linspace(0, 12e-9, 1201)
            current = np.where((time > 3e-9) & (time < 5e-9), -self.charge / 2e-9, 0.0)
            np.savetxt(self.folder / "vctlcap.txt", np.column_stack([time, current]))
        return ""


def test_sweep_runs_each_point_once_with_calibrated_windows(tmp_path):
    from ullfracn import ring_bench
    sessions = [FakeTuning(tmp_path) for _ in ring_bench.SWEEP_VCTL]
    with ThreadPoolExecutor(max_workers=2) as pool:
        frequencies, powers = ring_bench.sweep(sessions, pool)
    for session, vctl in zip(sessions, ring_bench.SWEEP_VCTL):
        (first, loose), (rest, sized) = session.runs
        assert first == [(band, vctl) for band in ring_bench.CALIBRATION_BANDS] and loose is None
        assert len(rest) == 32 - len(ring_bench.CALIBRATION_BANDS) and all(v == vctl for _, v in rest)
        assert sized == pytest.approx([bank_hz(band, vctl) for band, _ in rest], rel=0.1)
    expected = np.array([[bank_hz(band, vctl) for vctl in ring_bench.SWEEP_VCTL] for band in range(32)])
    assert frequencies == pytest.approx(expected, rel=1e-12)
    assert powers == pytest.approx(expected * 1e-12, rel=1e-12)


def test_lock_points_fit_the_three_nearest_points(tmp_path):
    from ullfracn import ring_bench
    vctl = np.array(ring_bench.SWEEP_VCTL)
    table = np.array([curved_band(vctl) * 1.04 ** (band - 20) for band in range(32)])
    sessions = [FakeTuning(tmp_path) for _ in ring_bench.SWEEP_VCTL]
    with ThreadPoolExecutor(max_workers=2) as pool:
        locks, capacitance = ring_bench.finish(sessions, pool, table, table * 1e-12)
    for (name, (band, lock, kvco, power)), target in zip(locks.items(), ring_bench.RANGE_HZ):
        assert band == ring_bench.search_band(table, target)
        assert bank_hz(band, lock) == pytest.approx(target, rel=1e-4)
        assert power == pytest.approx(target * 1e-12, rel=0.01)
    asked = [point for session in sessions for points, _ in session.runs for point in points]
    assert 0 < len(asked) <= 4 and len(set(asked)) == len(asked)
    assert all(v in ring_bench.FINE_VCTL for _, v in asked)

    # each fine point runs in the session nearest to it in vctl
    for session, sweep_vctl in zip(sessions, ring_bench.SWEEP_VCTL):
        for points, _ in session.runs:
            assert all(min(ring_bench.SWEEP_VCTL, key=lambda other: abs(other - v)) == sweep_vctl
                       for _, v in points)

    # the load step is the middle session's last run
    middle = sessions[len(sessions) // 2]
    assert middle.commands[-1][-1] == "wrdata vctlcap.txt i(vctl)"
    assert "option bypass=0" in middle.commands[-1]
    assert capacitance == pytest.approx(2e-14 / 0.5, rel=0.01)
    assert not any(session.commands for session in sessions if session is not middle)


def test_fine_requests_group_by_the_nearest_sweep_vctl():
    from ullfracn import ring_bench
    vctl = np.array(ring_bench.SWEEP_VCTL)
    table = np.array([curved_band(vctl) * 1.04 ** (band - 20) for band in range(32)])
    requests = ring_bench.fine_requests(table)
    for sweep_vctl, (points, guesses) in requests.items():
        for (band, v), guess in zip(points, guesses):
            assert min(ring_bench.SWEEP_VCTL, key=lambda other: abs(other - v)) == sweep_vctl
            assert guess == pytest.approx(bank_hz(band, v), rel=0.01)


@pytest.mark.parametrize("charge, expected", [(2e-14, 40e-15), (5.6e-14, 112e-15)])
def test_vctl_load_of_a_known_charge(tmp_path, charge, expected):
    from ullfracn import ring_bench
    assert ring_bench.vctl_capacitance(FakeTuning(tmp_path, charge), 28) == pytest.approx(expected, rel=0.01)


def test_vctl_load_of_the_wrong_sign_fails(tmp_path):
    from ullfracn import ring_bench
    with pytest.raises(RuntimeError):
        ring_bench.vctl_capacitance(FakeTuning(tmp_path, -2e-14), 28)


@pytest.mark.parametrize("lean", [-1, 1])
def test_a_close_lock_choice_is_run_again_without_bypass(tmp_path, lean):
    from ullfracn import ring_bench
    column = ring_bench.SWEEP_VCTL.index(0.85)
    table = np.array([[bank_hz(band, vctl) for vctl in ring_bench.SWEEP_VCTL] for band in range(32)])
    # 0.6 GHz between two bands, leaning one way as read and the other when run again
    below = int(np.argmax(table[:, column] > 0.6e9)) - 1
    middle = (table[below, column] + table[below + 1, column]) / 2
    table *= 0.6e9 / middle * (1 - 4e-4 * lean)
    session = FakeTuning(tmp_path)
    exact = table[[below, below + 1], column] * (1 + 8e-4 * lean)
    session.run = lambda points, guesses=None, bypass=True: (session.runs.append((points, bypass)) or
                                                             (exact, exact * 1e-12))
    frequencies, powers = ring_bench.settle_ties(session, table.copy(), table * 1e-12)
    assert session.runs == [([(below, 0.85), (below + 1, 0.85)], False)]
    assert frequencies[[below, below + 1], column] == pytest.approx(exact)
    assert ring_bench.search_band(frequencies, 0.6e9) == (below if lean > 0 else below + 1)
    assert ring_bench.search_band(table, 0.6e9) != ring_bench.search_band(frequencies, 0.6e9)


def test_a_clear_lock_choice_is_not_run_again(tmp_path):
    from ullfracn import ring_bench
    table = np.array([[bank_hz(band, vctl) for vctl in ring_bench.SWEEP_VCTL] for band in range(32)])
    column = ring_bench.SWEEP_VCTL.index(0.85)
    for target in ring_bench.RANGE_HZ:
        assert ring_bench.ringtune.close_pair(dict(enumerate(table[:, column])), target) is None
    session = FakeTuning(tmp_path)
    frequencies, _ = ring_bench.settle_ties(session, table.copy(), table * 1e-12)
    assert session.runs == [] and frequencies == pytest.approx(table)


# ---------------------------------------------------------------- output clock
def square(time, hz, duty, vdd=1.8, delay=0.0, edge=20e-12):
    """Trapezoid clock of the given duty whose crossings of vdd/2 fall exactly
    duty of a period apart."""
    phase = ((time - delay) * hz) % 1.0
    rise = edge * hz
    ramp_up = np.clip((phase + rise / 2) / rise, 0, 1)
    ramp_down = np.clip((duty + rise / 2 - phase) / rise, 0, 1)
    return vdd * np.minimum(ramp_up, ramp_down) * (phase < duty + rise) + vdd * np.clip(
        (phase - (1 - rise / 2)) / rise, 0, 1)


def test_clock_figures_of_a_clean_clock():
    from ullfracn.ring_bench import clock_figures
    time = np.arange(0, 20e-9, 1e-12)
    out = square(time, 1.2e9, 0.5)
    clock = square(time, 1.2e9, 0.47, delay=150e-12)
    duty, swing, missed = clock_figures(time, out, clock, clock, 1.8)
    assert duty == pytest.approx(47.0, abs=0.1)
    assert swing == pytest.approx(100.0)
    assert missed == 0


def test_clock_figures_count_a_clock_that_never_switches():
    from ullfracn.ring_bench import clock_figures
    time = np.arange(0, 20e-9, 1e-12)
    out = square(time, 1.2e9, 0.5)
    stuck = 0.3 + 0.1 * out
    duty, swing, missed = clock_figures(time, out, stuck, stuck, 1.8)
    assert duty == 0.0
    assert swing == pytest.approx(100 * 0.18 / 1.8)
    cycles = [edge for edge in rising_edges(time, out, 0.9) if edge >= 5e-9]
    assert missed == 2 * (len(cycles) - 1)
