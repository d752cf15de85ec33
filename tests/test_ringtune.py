# ==========================================================================
# test_ringtune.py : tuning-run sizing, nodesets and band search runs
# ==========================================================================

import pathlib
import re

import numpy as np
import pytest

from ullfracn import ringtune

TOP_HZ = 1.9e9


def ring_hz(band, vctl):
    """A smooth bank: 4.5% a band, Kvco/f 0.4/V, a little bend."""
    du = vctl - 0.85
    return TOP_HZ / 1.045 ** (31 - band) * (1 + 0.4 * du - 0.1 * du ** 2)


# ---------------------------------------------------------------- run sizing
@pytest.mark.parametrize("measured", [False, True])
def test_timing_gives_the_steps_and_cycles_asked_for(measured):
    guess = 1.1e9
    step, stop = ringtune.timing(guess, measured)
    fast = ringtune.MEASURED_FAST if measured else ringtune.FAST_MARGIN
    slow = ringtune.MEASURED_SLOW if measured else ringtune.SLOW_MARGIN
    asked = ringtune.MEASURE_CYCLES
    assert 1 / (guess * step) == pytest.approx(ringtune.STEPS_A_CYCLE * fast, rel=1e-3)
    cycles = (stop - ringtune.SETTLE_S) * guess
    assert asked / slow - 1 / 50 <= cycles <= asked / slow + 1 / 50


@pytest.mark.parametrize("error", [0.9, 1.0, 1.1])
def test_a_measured_window_holds_the_least_cycles_for_a_guess_a_little_off(error):
    guess = 0.9e9
    step, stop = ringtune.timing(guess, measured=True)
    actual = guess * error
    for phase in np.linspace(0, 0.99, 12):
        edges = ringtune.SETTLE_S + (phase + np.arange(20)) / actual
        assert np.sum(edges <= stop) - 1 >= ringtune.LEAST_CYCLES


def test_timing_keeps_the_stop_off_the_step_grid():
    for guess in np.linspace(0.3e9, 2.5e9, 57):
        step, stop = ringtune.timing(guess, measured=True)
        steps = stop / step
        assert abs(steps - round(steps)) == pytest.approx(0.5, abs=1e-6)


def test_measured_margins_are_tighter_than_the_fit_margins():
    loose = ringtune.timing(1e9, measured=False)
    tight = ringtune.timing(1e9, measured=True)
    assert tight[0] > loose[0] and tight[1] < loose[1]


def test_scaled_guesses_follow_a_faster_corner():
    # the fitted shape, 1.55 times faster at band 0 and 1.35 at band 31
    def corner_hz(band, vctl):
        return ringtune.guess_hz(band, vctl) * (1.55 - 0.2 * (band / 31) ** 1.5)

    known = {(band, 0.85): corner_hz(band, 0.85) for band in (0, 16, 31)}
    points = [(band, 0.85) for band in (3, 16, 27)]
    fitted = [ringtune.guess_hz(band, vctl) for band, vctl in points]
    scaled = ringtune.scaled_guesses(known, points)
    actual = [corner_hz(band, vctl) for band, vctl in points]
    assert np.all(np.abs(np.array(scaled) / actual - 1) < 0.03)
    assert np.all(np.abs(np.array(fitted) / actual - 1) > 0.15)


def test_scaled_guesses_prefer_their_own_vctl():
    known = {(0, 0.5): 2 * ringtune.guess_hz(0, 0.5), (31, 0.5): 2 * ringtune.guess_hz(31, 0.5),
             (0, 1.2): 3 * ringtune.guess_hz(0, 1.2), (31, 1.2): 3 * ringtune.guess_hz(31, 1.2)}
    low, high = ringtune.scaled_guesses(known, [(10, 0.5), (10, 1.2)])
    assert low == pytest.approx(2 * ringtune.guess_hz(10, 0.5))
    assert high == pytest.approx(3 * ringtune.guess_hz(10, 1.2))


def test_scaled_guesses_need_a_measured_point():
    with pytest.raises(ValueError):
        ringtune.scaled_guesses({}, [(3, 0.85)])


# ---------------------------------------------------------------- deck text
def test_deck_writes_the_reference_op_before_the_points():
    nodes = {"iref": 0.93, "xdut.vring": 1.3, "vctl": 0.85, "band4": 1.8}
    text = ringtune.deck("h.spice", "n.spice", [(5, 0.85), (7, 0.85)], 1.8, "run",
                         guesses=[0.7e9, 0.8e9], nodeset=nodes, reference=(0, 0.85))
    lines = text.splitlines()
    assert ".nodeset v(iref)=0.93" in lines and ".nodeset v(xdut.vring)=1.3" in lines
    assert not any(line.startswith(".nodeset v(vctl)") or line.startswith(".nodeset v(band4)")
                   for line in lines)
    assert lines.index("wrnodev run_op.ic") < min(index for index, line in enumerate(lines)
                                                  if line.startswith("tran"))
    assert sum(line.startswith("tran") for line in lines) == 2


def test_deck_refuses_a_short_guess_list(tmp_path):
    with pytest.raises(ValueError):
        ringtune.simulate("h.spice", "n.spice", tmp_path, [(5, 0.85), (7, 0.85)], name="run",
                          vdd=1.8, guesses=[1e9])


def test_upper_case_run_names_are_refused(tmp_path):
    with pytest.raises(ValueError):
        ringtune.simulate("h.spice", "n.spice", tmp_path, [(5, 0.85)], name="Search", vdd=1.8)


# ---------------------------------------------------------------- nodesets
def test_read_nodeset(tmp_path):
    path = tmp_path / "op.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n"
                    ".ic v(xdut.n1) = -0.0347312\n.ic v(iref) = 0.929956\n")
    assert ringtune.read_nodeset(path) == {"vdd": 1.8, "xdut.n1": -0.0347312, "iref": 0.929956}


@pytest.mark.parametrize("text", ["* header only\n", ".ic v(iref) = nan-ish\n", ".ic iref 0.9\n"])
def test_garbled_nodeset_raises(tmp_path, text):
    path = tmp_path / "op.ic"
    path.write_text(text)
    with pytest.raises(ValueError):
        ringtune.read_nodeset(path)


def test_missing_nodeset_raises(tmp_path):
    with pytest.raises(OSError):
        ringtune.read_nodeset(tmp_path / "none.ic")


# ---------------------------------------------------------------- lock point
def fake_ring(monkeypatch, curve=ring_hz):
    """ringtune.simulate replaced by curve; returns the list of the points
    asked for, which grows with each call."""
    asked = []

    def simulate(header, netlist, workdir, points, name="tune", **options):
        asked.extend(points)
        hz = np.array([curve(band, vctl) for band, vctl in points])
        return hz, np.zeros_like(hz)

    monkeypatch.setattr(ringtune, "simulate", simulate)
    return asked


def test_lock_point_searches_only_near_the_target(monkeypatch):
    asked = fake_ring(monkeypatch)
    target = 1.2e9
    band, vctl, kvco = ringtune.lock_point("h", "n", "w", target)
    search = [ring_hz(band, ringtune.SEARCH_VCTL) for band in range(ringtune.BANDS)]
    assert band == ringtune.choose_band(search, target)
    assert ring_hz(band, vctl) == pytest.approx(target, rel=1e-3)
    assert kvco > 0
    searched = {point[0] for point in asked if point[1] == ringtune.SEARCH_VCTL}
    assert len(searched) < 12
    tuned = {point[1] for point in asked if point[0] == band}
    assert len(tuned) <= 5


# ---------------------------------------------------------------- measure
def test_measure_caps_the_cycles_counted():
    # 1 GHz for eight cycles, then 1.1 GHz
    time = np.linspace(0, 18e-9, 36001)
    hz = np.where(time < 8e-9, 1e9, 1.1e9)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(hz[:-1] * np.diff(time))])
    out = 0.9 + 0.9 * np.sin(phase)
    current = np.full(time.shape, -1e-3)
    capped, _ = ringtune.measure(time, out, current, 1.8, settle=1.9e-9, cycles=6)
    whole, _ = ringtune.measure(time, out, current, 1.8, settle=1.9e-9)
    assert capped == pytest.approx(1e9, rel=1e-4)
    assert whole > 1.05e9


# ---------------------------------------------------------------- tuning points
def tuning_hz(vctl):
    return 0.8e9 + 0.5e9 * vctl + 0.2e9 * vctl ** 2


@pytest.mark.parametrize("target", [1.2e9, 1.26e9, 1.45e9, 1.6e9, 1.17e9])
def test_tune_points_reach_the_nearest_three(target):
    grid = ringtune.TUNE_VCTL
    known = ringtune.tune_search(lambda vctls: [tuning_hz(vctl) for vctl in vctls],
                        {0.85: tuning_hz(0.85)}, target)
    full = sorted(grid, key=lambda vctl: abs(tuning_hz(vctl) - target))[:3]
    assert sorted(known, key=lambda vctl: abs(known[vctl] - target))[:3] == full
    assert len(known) <= 5


def test_crossing_from_one_and_two_points():
    assert ringtune.crossing({0.85: 1.1e9}, 1.2e9) == pytest.approx(1.0)
    assert ringtune.crossing({0.85: 1.3e9}, 1.2e9) == pytest.approx(0.7)
    assert ringtune.crossing({0.85: 1.1e9, 1.0: 1.3e9}, 1.2e9) == pytest.approx(0.925)


# ---------------------------------------------------------------- sessions
class FakeSession:
    """Stands in for ngspice: each tran writes a sine at ring_hz of its point."""

    def __init__(self, folder, name, text, allowed=()):
        self.folder = pathlib.Path(folder)
        self.name = name
        self.text = text
        self.allowed = allowed
        self.sent = []
        self.levels = {}
        self.vctl = None
        self.run = None

    def command(self, lines):
        self.sent.append(list(lines))
        for line in lines:
            if match := re.fullmatch(r"alter vb(\d) dc=(\S+)", line):
                self.levels[int(match.group(1))] = float(match.group(2)) > 0
            elif match := re.fullmatch(r"alter vctl dc=(\S+)", line):
                self.vctl = float(match.group(1))
            elif match := re.fullmatch(r"tran (\S+) (\S+) 0 \S+", line):
                step, stop = float(match.group(1)), float(match.group(2))
                band = sum(self.levels[bit] << bit for bit in range(5))
                time = np.arange(0, stop, step)
                out = 0.9 + 0.9 * np.sin(2 * np.pi * ring_hz(band, self.vctl) * time)
                self.run = np.column_stack([time, out, time, np.full(time.shape, -1e-3)])
            elif match := re.fullmatch(r"wrdata (\S+) v\(out\) i\(vddr\)", line):
                np.savetxt(self.folder / match.group(1), self.run)
        return ""

    def close(self):
        return 0

    def __exit__(self, kind, value, trace):
        return False


def test_session_runs_each_point_and_reads_its_frequency(monkeypatch, tmp_path):
    monkeypatch.setattr(ringtune, "Session", FakeSession)
    session = ringtune.TuningSession("h.spice", "n.spice", tmp_path, "corner", vdd=1.71, temp=-40.0,
                                     nodeset={"iref": 0.93, "vctl": 0.85})
    points = [(3, 0.5), (29, 1.2)]
    hz, watts = session.run(points)
    assert hz == pytest.approx([ring_hz(3, 0.5), ring_hz(29, 1.2)], rel=2e-3)
    assert watts == pytest.approx([1.71e-3, 1.71e-3], rel=1e-6)

    # the second run is sized from guesses and keeps its own files
    guesses = [ring_hz(17, 0.85)]
    hz, _ = session.run([(17, 0.85)], guesses)
    assert hz == pytest.approx(guesses, rel=2e-3)
    assert (tmp_path / "corner_0_1.txt").is_file() and (tmp_path / "corner_1_0.txt").is_file()

    fake = session.session
    assert ".nodeset v(iref)=0.93" in fake.text and ".control" not in fake.text
    setup = fake.sent[0]
    assert all(option in setup for option in ringtune.FAST_OPTIONS)
    assert "option temp=-40" in setup and "save v(out) i(vddr) i(vctl) v(clk_out) v(spine)" in setup
    assert len(fake.sent) == 1 + 3


def test_session_refuses_a_short_guess_list_and_a_missing_file(monkeypatch, tmp_path):
    monkeypatch.setattr(ringtune, "Session", FakeSession)
    session = ringtune.TuningSession("h.spice", "n.spice", tmp_path, "run", vdd=1.8)
    with pytest.raises(ValueError):
        session.run([(5, 0.85), (7, 0.85)], [1e9])
    monkeypatch.setattr(FakeSession, "command", lambda self, lines: "")
    with pytest.raises(RuntimeError):
        session.run([(5, 0.85)])
    with pytest.raises(ValueError):
        ringtune.TuningSession("h.spice", "n.spice", tmp_path, "Corner", vdd=1.8)


def test_point_groups_size_each_point_and_name_its_file():
    groups = ringtune.point_groups([(1, 0.5), (30, 1.2)], 1.8, "run", guesses=[0.4e9, 1.6e9])
    assert len(groups) == 2
    for index, (group, guess) in enumerate(zip(groups, (0.4e9, 1.6e9))):
        step, stop = ringtune.timing(guess, measured=True)
        assert group[-2] == f"tran {step:.4g} {stop:.9g} 0 {step:.4g}"
        assert group[-1] == f"wrdata run_{index}.txt v(out) i(vddr)"
    assert groups[1][:5] == ["alter vb4 dc=1.8", "alter vb3 dc=1.8", "alter vb2 dc=1.8",
                             "alter vb1 dc=1.8", "alter vb0 dc=0"]
    assert ringtune.point_lines([(1, 0.5)], 1.8, "run") == ringtune.point_groups([(1, 0.5)], 1.8, "run")[0]


def test_supply_lines_move_the_rails_and_the_high_modulus_pins():
    assert ringtune.supply_lines(1.71) == ["alter vdd dc=1.71", "alter vddr dc=1.71", "alter vmod4 dc=1.71"]


# ---------------------------------------------------------------- reference operating points
def fake_op_run(values):
    """run_ngspice stand-in that writes one op file a wrnodev line, with iref from values."""
    decks = []

    def run(folder, name, text):
        decks.append(text)
        files = re.findall(r"^wrnodev (\S+)$", text, re.MULTILINE)
        for path, iref in zip(files, values):
            (pathlib.Path(folder) / path).write_text(f".ic v(iref) = {iref}\n.ic v(vdd) = 1.8\n")
        return 0.0

    return run, decks


def test_reference_ops_come_back_in_the_order_asked(monkeypatch, tmp_path):
    run, decks = fake_op_run([0.91, 0.92, 0.93])
    monkeypatch.setattr(ringtune, "run_ngspice", run)
    cases = [(1.71, -40.0, 0.85), (1.89, 125.0, 0.85), (1.8, None, 0.5)]
    nodesets = ringtune.reference_ops("h.spice", "n.spice", tmp_path, "reference", cases)
    assert [nodes["iref"] for nodes in nodesets] == [0.91, 0.92, 0.93]
    lines = decks[0].splitlines()
    assert lines.count("op") == 3
    assert lines.index("option temp=125") < lines.index("wrnodev reference_1_op.ic")
    assert lines.index("alter vdd dc=1.89") < lines.index("wrnodev reference_1_op.ic")
    assert sum(line.startswith("option temp") for line in lines) == 2


def test_reference_ops_fail_on_a_missing_or_garbled_file(monkeypatch, tmp_path):
    run, _ = fake_op_run([0.91])
    monkeypatch.setattr(ringtune, "run_ngspice", run)
    with pytest.raises(RuntimeError):
        ringtune.reference_ops("h.spice", "n.spice", tmp_path, "reference",
                               [(1.8, None, 0.5), (1.8, None, 1.2)])
    run, _ = fake_op_run(["0.9x"])
    monkeypatch.setattr(ringtune, "run_ngspice", run)
    with pytest.raises(ValueError):
        ringtune.reference_ops("h.spice", "n.spice", tmp_path, "reference2", [(1.8, None, 0.5)])
    with pytest.raises(ValueError):
        ringtune.reference_ops("h.spice", "n.spice", tmp_path, "reference3", [])


# ---------------------------------------------------------------- close band choices
def test_close_pair_finds_a_choice_near_a_tie():
    search = {11: 570e6, 12: 590e6, 13: 609.9e6, 14: 630e6}
    assert ringtune.close_pair(search, 600e6) == (12, 13)
    assert ringtune.close_pair(search, 600e6, margin=1e-4) is None
    # a clear choice, and the ends of the code
    assert ringtune.close_pair(search, 593e6) is None
    assert ringtune.close_pair({0: 600.5e6, 1: 640e6}, 600e6) is None
    assert ringtune.close_pair(search, 700e6) is None


@pytest.mark.parametrize("above", [609.7e6, 610.3e6])
def test_close_pair_holds_in_either_lean(above):
    assert ringtune.close_pair({12: 590e6, 13: above}, 600e6) == (12, 13)


def test_close_pair_needs_the_band_below():
    with pytest.raises(ValueError):
        ringtune.close_pair({11: 570e6, 13: 609.9e6}, 600e6)


def test_lock_point_takes_a_search_run_already(monkeypatch):
    asked = fake_ring(monkeypatch)
    target = 1.2e9
    searched = ringtune.searched_band(ringtune.runner("h", "n", "w"), target)
    searching = len(asked)
    given = ringtune.lock_point("h", "n", "w", target, searched)
    # with the search given, lock_point runs only its tuning points in the band
    assert len(asked) > searching
    assert all(point[0] == searched[0] for point in asked[searching:])
    assert given == ringtune.lock_point("h", "n", "w", target)


def kinked_hz(band, vctl):
    """One band's curve with a kink at 0.85 V: Kvco/f 0.5/V below it and
    0.8/V above, so that two points close by under the target are nearer
    to it than the grid point above."""
    du = vctl - 0.85
    return 1.2e9 * (1 + (0.5 if du < 0 else 0.8) * du)


def test_lock_point_tunes_on_the_grid_when_the_search_point_is_off_it(monkeypatch):
    asked = fake_ring(monkeypatch, kinked_hz)
    target = 1.01 * kinked_hz(17, 0.85)
    search_vctl = 0.8514                  # a preset level read at tt, off the grid
    search = [kinked_hz(band, search_vctl) for band in range(ringtune.BANDS)]
    band, vctl, kvco = ringtune.lock_point("h", "n", "w", target, (17, search),
                                           search_vctl)
    assert band == 17
    assert 0.85 < vctl < 1.0
    assert kinked_hz(band, vctl) == pytest.approx(target, rel=5e-3)   # a quadratic over the kink
    assert {point[1] for point in asked} <= set(ringtune.TUNE_VCTL)
