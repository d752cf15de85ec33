# ==========================================================================
# test_loop_bench.py : run order and figures of the loop bench
# ==========================================================================

import argparse
import io
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ullfracn import loop

TARGET_HZ = 1.1995e9
RING_START_S = 0.7e-9                       # first ring edge of the whole deck at tt


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# oscillator periods of the pre-run, and half of its last interval
FILL_PERIODS = loop.datapath_ref.LATENCY * loop.datapath_ref.MOD_RESET
HALF_FILL    = loop.datapath_ref.MOD_RESET / 2


def divider_train(first, count, ratio=loop.datapath_ref.MOD_RESET):
    """Divider edges of the pre-run's intervals from first."""
    return first + np.arange(count) * ratio / TARGET_HZ


def divider_toggles(first, count, ratio=loop.datapath_ref.MOD_RESET):
    """Rise and fall times of div_a for the edges of divider_train."""
    return sorted([*divider_train(first, count, ratio),
                   *(divider_train(first, count, ratio) + 4 / TARGET_HZ)])


# ---------------------------------------------------------------- small helpers
def test_halves_keep_order_and_size():
    assert loop.halves([1, 2, 3, 4, 5]) == [[1, 2, 3], [4, 5]]
    assert loop.halves([1, 2]) == [[1], [2]]
    assert loop.halves([7]) == [[7]]
    assert loop.halves([]) == []


def test_second_preset_follows_the_side_of_the_target():
    vctl = np.array([0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2])
    hz = 1.0e9 + 0.5e9 * (vctl - 0.85)
    assert loop.second_preset(vctl, hz, 1.05e9) == 3
    assert loop.second_preset(vctl, hz, 0.95e9) == 1
    assert loop.second_preset(vctl, hz, 1.0e9) == 1          # exactly at 0.85 V


def test_stages_print_cpu_and_wall_of_each_stage():
    stream = io.StringIO()
    stages = loop.Stages(stream)
    stages.done("ring search")
    assert stages.timed("held run 2", lambda value: 2 * value)(21) == 42
    lines = stream.getvalue().splitlines()
    assert re.fullmatch(r"loop: ring search +cpu +\d+ s  wall +\d+ s", lines[0])
    assert re.fullmatch(r"loop:   held run 2 +wall +\d+ s", lines[1])


# ---------------------------------------------------------------- the bench's runs, with stand-ins
class Bench:
    """Stand-ins for every simulation of the bench, counting the runs that
    are in progress at once."""

    def __init__(self, monkeypatch, tune_offset_hz=0.0, model_fails=False,
                 margins=(8e-9, 8e-9)):
        self.lock = threading.Lock()
        self.active = 0
        self.most = 0
        self.held = []
        self.decks = []
        self.fitted = []
        self.tune_offset_hz = tune_offset_hz
        self.model_fails = model_fails
        self.margins = dict(zip(("xcore.", "xtop.xcore."), margins))
        self.model_started = self.transistor_started = self.transistor_done = None
        self.settle_done = self.pump_started = None
        for name, value in (("held_run", self.held_run), ("held_point", self.held_point),
                            ("open_loop", self.open_loop),
                            ("divider_edges", lambda *args: divider_train(20e-9, 14)),
                            ("divider_fit", self.divider_fit),
                            ("settling_run", self.settling_run),
                            ("lock_figures", lambda *args: print("lock_ppm = 7.700")),
                            ("sel_margin", lambda wave, prefix, *args: (3, self.margins[prefix])),
                            ("transistor_run", self.transistor_run),
                            ("transistor_figures", lambda *args: print("power_mw = 4.260") or []),
                            ("device_total", lambda netlist: 807)):
            monkeypatch.setattr(loop, name, value)
        monkeypatch.setattr(loop.build, "build_datapath", lambda *args, **kwargs: None)
        monkeypatch.setattr(loop.ringtune, "simulate", self.ring)
        monkeypatch.setattr(loop.model, "loop_pump", self.loop_pump)
        monkeypatch.setattr(loop.model, "compare_with_loop", self.compare)

    def busy(self):
        with self.lock:
            self.active += 1
            self.most = max(self.most, self.active)
        time.sleep(0.02)
        with self.lock:
            self.active -= 1

    @staticmethod
    def law(band, vctl):
        return 1.0e9 + 0.02e9 * band + 0.5e9 * (vctl - 0.85)

    def ring(self, header, netlist, folder, points, name):
        self.decks.append((name, list(points)))
        self.busy()
        offset = self.tune_offset_hz if name.startswith("band") else 0.0
        return np.array([self.law(band, vctl) + offset for band, vctl in points]), None

    def held_run(self, folder, header, netlist, vdd, band, preset):
        self.held.append(preset)
        self.busy()
        return {"preset": preset, "band": band}

    def held_point(self, wave, vdd, preset):
        assert wave["preset"] == preset
        volts = loop.PRESET_VOLTS[preset]
        return volts, 0.99 * self.law(wave["band"], volts)

    def divider_fit(self, wave, vdd):
        self.fitted.append(wave["preset"])
        return {"measured": 150e-12}

    def open_loop(self, *args, **kwargs):
        self.busy()
        return {}

    def settling_run(self, *args):
        self.busy()
        time.sleep(0.1)
        time_s = np.arange(0.0, 2.5e-6, 50e-12)
        ref = np.where((time_s * 50e6) % 1.0 < 0.5, 1.8, 0.0)
        vctl = np.full(time_s.size, 0.9)
        self.settle_done = time.time()
        return {"time": time_s, "v(ref)": ref, "v(vctl)": vctl, "v(xcore.xflt.nz)": vctl}, 1e-8

    def transistor_run(self, *args):
        self.transistor_started = time.time()
        self.busy()
        time.sleep(0.1)
        self.transistor_done = time.time()
        return {}, 15e-9

    def loop_pump(self, folder, header, netlist, vdd, vctl, pump_code):
        self.pump_started = time.time()
        self.busy()
        time.sleep(0.05)
        return "context", {"pump_code": pump_code}

    def compare(self, folder, header, netlist, vdd, law_v, law_hz, vctl, settle, ratio, pump_code,
                band, prepared=None):
        self.model_started = time.time()
        assert prepared == ("context", {"pump_code": pump_code})
        self.busy()
        if self.model_fails:
            raise RuntimeError("model run failed")
        assert ratio == pytest.approx(TARGET_HZ / loop.REF_HZ)
        assert pump_code == loop.PUMP_CODE and band == 10
        response = {"peak_s": -300e-12, "peak_time_s": 0.3e-6, "settle_s": 0.8e-6}
        return {"model_error_pct": 12.5, "model": response, "loop": response}

    def run(self, tmp_path, no_model=False):
        options = argparse.Namespace(no_model=no_model, whole=False)
        with ThreadPoolExecutor(max_workers=loop.WORKERS) as pool:
            return loop.closed_loop(pool, options, tmp_path, "header", "netlist", 1.8)


def test_settling_run_goes_beside_the_transistor_run_and_the_model_follows(monkeypatch, tmp_path,
                                                                          capsys):
    bench = Bench(monkeypatch)
    assert bench.run(tmp_path) == []
    printed = figures(capsys.readouterr().out)
    assert printed["model_error_pct"] == 12.5
    assert printed["model_peak_ps"] == pytest.approx(-300)
    assert printed["loop_settle_us"] == pytest.approx(0.8)
    assert printed["band"] == 10
    assert bench.transistor_started < bench.settle_done
    assert bench.model_started > max(bench.transistor_done, bench.settle_done)
    # the model's pump figures run beside the settling and transistor runs
    assert bench.pump_started < bench.settle_done
    assert bench.most == loop.WORKERS + 1


def test_divider_fit_comes_from_the_held_run_at_085_v(monkeypatch, tmp_path, capsys):
    bench = Bench(monkeypatch)
    bench.run(tmp_path)
    assert bench.fitted == [2]
    assert figures(capsys.readouterr().out)["divider_delay_ps"] == pytest.approx(150.0)


@pytest.mark.parametrize("margins, least", [((4e-9, 8e-9), 4.0), ((8e-9, 4e-9), 4.0)])
def test_sel_margin_is_the_least_of_the_two_runs(monkeypatch, tmp_path, capsys, margins, least):
    bench = Bench(monkeypatch, margins=margins)
    assert bench.run(tmp_path) == []
    printed = figures(capsys.readouterr().out)
    assert printed["sel_margin_ns"] == pytest.approx(least)
    assert printed["sel_edges"] == 6


def test_no_model_leaves_the_comparison_out(monkeypatch, tmp_path, capsys):
    bench = Bench(monkeypatch)
    assert bench.run(tmp_path, no_model=True) == []
    printed = figures(capsys.readouterr().out)
    assert "model_error_pct" not in printed and "power_mw" in printed
    assert bench.model_started is None


def test_a_failed_model_run_fails_the_bench(monkeypatch, tmp_path, capsys):
    bench = Bench(monkeypatch, model_fails=True)
    with pytest.raises(RuntimeError, match="model run failed"):
        bench.run(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert "model_error_pct" not in printed
    assert "power_mw" in printed


def test_ring_decks_split_in_two_and_keep_point_order(monkeypatch, tmp_path, capsys):
    bench = Bench(monkeypatch)
    bench.run(tmp_path)
    names = [name for name, _ in bench.decks]
    assert {"coarsea", "coarseb", "band10a", "band10b"} <= set(names)
    tune = dict(bench.decks)
    assert tune["band10a"] + tune["band10b"] == [(10, v) for v in loop.ringtune.TUNE_VCTL]
    printed = figures(capsys.readouterr().out)
    # the ring bench puts 1.1995 GHz 1 mV below 0.85 V in band 10
    assert printed["vctl_ring_bench_v"] == pytest.approx(0.849, abs=1e-4)


def test_held_runs_take_the_preset_on_the_targets_side(monkeypatch, tmp_path):
    bench = Bench(monkeypatch)
    bench.run(tmp_path)
    assert sorted(bench.held) == [1, 2]


def test_a_wrong_guess_of_the_second_preset_is_run_again(monkeypatch, tmp_path, capsys):
    # the tune deck puts the band 2 MHz slower than its search point, which
    # moves the target above 0.85 V on the ring's curve
    bench = Bench(monkeypatch, tune_offset_hz=-2e6)
    bench.run(tmp_path)
    assert sorted(bench.held) == [1, 2, 3]
    printed = figures(capsys.readouterr().out)
    assert printed["held_1_v"] == loop.PRESET_VOLTS[3]


def test_a_failed_ring_deck_fails_the_bench(monkeypatch, tmp_path):
    bench = Bench(monkeypatch)

    def broken(header, netlist, folder, points, name):
        if name == "coarseb":
            raise RuntimeError("band 24 vctl 0.85: only 2 whole cycles after settling")
        return bench.ring(header, netlist, folder, points, name)

    monkeypatch.setattr(loop.ringtune, "simulate", broken)
    with pytest.raises(RuntimeError, match="band 24"):
        bench.run(tmp_path)


def test_alignment_run_holds_two_divider_edges():
    from ullfracn import loop
    for ratio in (12.37, 23.99):
        edges = loop.DIVIDER_START + 2 * ratio
        stop = loop.align_stop(ratio)
        assert stop > loop.RESET_S + edges / (ratio * loop.REF_HZ)
        assert stop < loop.RESET_S + (edges + 2 * loop.ALIGN_SPARE) / (ratio * loop.REF_HZ)
    assert loop.align_stop(12.37) > loop.align_stop(23.99)


def test_alignment_for_the_locked_start_reaches_past_the_pre_run():
    for word in ("12.37", "23.99"):
        loop.set_word(word)
        ratio = float(word)
        period = 1 / (ratio * loop.REF_HZ)
        fill = loop.prerun()
        assert fill["edges"] == loop.datapath_ref.LATENCY
        stop = loop.locked_stop(ratio)
        # the first edge comes DIVIDER_START cycles after the ring starts
        assert stop > RING_START_S + (loop.DIVIDER_START + fill["periods"] + 2) * period
        assert stop > loop.RESET_S
        assert stop < loop.RESET_S + (loop.DIVIDER_START + fill["periods"] + 8) * period
    loop.set_word("23.99")


def test_locked_start_releases_the_detectors_before_the_first_locked_edge():
    loop.set_word("23.99")
    fill = loop.prerun()
    edges = divider_train(14e-9, fill["edges"] + 3)
    release, locked, reference = loop.locked_start(edges, fill)
    assert locked == edges[fill["edges"]]
    assert edges[fill["edges"] - 1] < release < locked
    assert reference == pytest.approx(locked + loop.PHASE_LEAD_S - loop.REF_PATH_S)
    with pytest.raises(RuntimeError, match="pre-run"):
        loop.locked_start(edges[:fill["edges"]], fill)


def test_clear_source_holds_the_detectors_until_release():
    held = loop.deck("h.spice", "n.spice", 1.8, 1.0, 1e-6, ["time"], "x.raw", "* loop\n", "div",
                     {"vctl": 0.9}, 50e-12, release=150e-9)
    assert "vclr   clr  0 pulse(1.8 0 1.5e-07 100p 100p 1 2)" in held
    free = loop.deck("h.spice", "n.spice", 1.8, 1.0, 1e-6, ["time"], "x.raw", "* loop\n", "div",
                     {"vctl": 0.9}, 50e-12)
    assert "vclr   clr  0 0" in free
    assert " pd clr clr " in loop.transistor_loop(28)


# ---------------------------------------------------------------- deck text
def test_control_lines_after_the_run_come_before_the_write():
    text = loop.deck("h.spice", "n.spice", 1.8, 1.0, 1e-6, ["time"], "x.raw", "* loop\n", "div",
                     {"vctl": 0.9}, 50e-12, after=["eprvcd d_vco > x.vcd"])
    lines = text.splitlines()
    assert lines.index("eprvcd d_vco > x.vcd") == lines.index("write x.raw") - 1
    assert lines.index("tran 5e-11 1e-06 0 5e-11") < lines.index("eprvcd d_vco > x.vcd")
    plain = loop.deck("h.spice", "n.spice", 1.8, 1.0, 1e-6, ["time"], "x.raw", "* loop\n", "div",
                      {"vctl": 0.9}, 50e-12)
    assert "tran 5e-11 1e-06 0 5e-11\nwrite x.raw\n" in plain


class FakeSession:
    """Stand-in for an ngspice session of the transistor run: div_a rises at
    the times given, and each pause ends one step past its condition."""

    STEP = 1 / (TARGET_HZ * loop.CHECK_STEPS)

    def __init__(self, rises, log):
        self.rises = rises
        self.log = log
        self.now = 0.0
        self.end = None
        self.condition = None

    def __call__(self, folder, name, text, expected=()):
        self.log.append(("deck", name, text, tuple(expected)))
        return self

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    def level(self, at):
        return 1.8 * float(np.sum(np.asarray(self.rises) <= at) % 2)

    def command(self, lines):
        self.log.append(("command", list(lines)))
        for line in lines:
            if line.startswith("stop when"):
                self.condition = line.split()[2:]
            if line.startswith("tran"):
                self.end = float(line.split()[2])
            if line.startswith(("tran", "resume")):
                self.advance()
        return ""

    def advance(self):
        name, relation, value = self.condition
        while self.now < self.end:
            self.now += self.STEP
            if name == "time" and self.now > float(value):
                return
            if name != "time" and ((relation == ">") == (self.level(self.now) > float(value))):
                return

    def raw(self, name, vectors):
        self.log.append(("raw", name, list(vectors)))
        time_s = np.arange(0.0, self.now + self.STEP / 2, self.STEP)
        wave = {"time": time_s, "v(xtop.div_a)": np.array([self.level(at) for at in time_s])}
        return wave


def transistor_commands(monkeypatch, tmp_path, rises):
    log = []
    monkeypatch.setattr(loop.ngspice, "Session", FakeSession(rises, log))
    monkeypatch.setattr(loop.ngspice.Session, "PAUSED", ("paused",), raising=False)
    loop.set_word("23.99")
    wave, ref_start = loop.transistor_run(tmp_path, "h.spice", "n.spice", 1.8, 28, 0.9156)
    return log, wave, ref_start


def test_transistor_run_starts_the_reference_1_ns_after_its_first_locked_edge(monkeypatch,
                                                                              tmp_path):
    train = divider_train(14.06e-9, 12)
    log, wave, ref_start = transistor_commands(monkeypatch, tmp_path, divider_toggles(14.06e-9, 12))
    _, name, text, expected = log[0]
    assert name == "transistor" and ".control" not in text and expected == ("paused",)
    assert "v(xtop.xcore.cpout)=0.9156 v(xtop.xcore.xflt.nz)=0.9156" in text
    assert "v(vctl)=0.9156" in text
    assert "vclr   clr  0 pulse(1.8 0 1 100p 100p 1 2)" in text
    commands = [line for entry in log if entry[0] == "command" for line in entry[1]]
    step = 1 / (TARGET_HZ * loop.CHECK_STEPS)
    assert any(line.startswith(f"tran {step:.4g} ") and line.endswith(f" 0 {step:.4g}")
               for line in commands)
    locked = train[loop.datapath_ref.LATENCY]
    assert ref_start == pytest.approx(locked + 0.9e-9, abs=5e-12)
    clear = [line for line in commands if line.startswith("alter @vclr[pulse]")]
    assert len(clear) == 1
    release = float(clear[0].split()[6])
    assert train[loop.datapath_ref.LATENCY - 1] < release < locked
    alter = [line for line in commands if line.startswith("alter @vref[pulse]")]
    assert len(alter) == 1 and f" {ref_start:.6g} " in alter[0]
    assert commands.index(clear[0]) < commands.index(alter[0])
    assert commands[-2:] == [f"stop when time > {ref_start + 10.5 / loop.REF_HZ:.6g}", "resume"]
    assert wave["time"][-1] > ref_start + 10.5 / loop.REF_HZ


def test_transistor_run_waits_out_a_divider_pulse_that_spans_the_reset(monkeypatch, tmp_path):
    log, _, ref_start = transistor_commands(monkeypatch, tmp_path,
                                            [9e-9, 11e-9, *divider_toggles(14.06e-9, 12)])
    commands = [line for entry in log if entry[0] == "command" for line in entry[1]]
    assert "stop when v(xtop.div_a) < 0.9" in commands
    locked = divider_train(14.06e-9, 12)[loop.datapath_ref.LATENCY]
    assert ref_start == pytest.approx(locked + 0.9e-9, abs=5e-12)


def test_transistor_run_fails_without_a_divider_edge(monkeypatch, tmp_path):
    with pytest.raises(RuntimeError, match="no divider edge"):
        transistor_commands(monkeypatch, tmp_path, [5e-9])


def test_transistor_run_fails_on_a_short_pre_run(monkeypatch, tmp_path):
    # intervals of 17 in place of 16 put only nine edges before the release
    with pytest.raises(RuntimeError, match="pre-run holds 10"):
        transistor_commands(monkeypatch, tmp_path, divider_toggles(14.06e-9, 12, ratio=17))


# ---------------------------------------------------------------- oscillator events
VCD = """$date December 21, 2026 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! d_vco $end
$var wire 1 " d_other $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#416836
1!
#833673
0!
0"
#1250510
1!
"""


def test_vcd_changes_of_one_node():
    times, levels = loop.vcd_changes(VCD, "d_vco")
    assert list(levels) == [0, 1, 0, 1]
    assert times == pytest.approx([0.0, 416.836e-12, 833.673e-12, 1250.510e-12], abs=1e-18)
    times, levels = loop.vcd_changes(VCD.replace("1 fs", "1 ps"), "d_other")
    assert list(levels) == [1, 0] and times[1] == pytest.approx(833.673e-9)
    times, _ = loop.vcd_changes(VCD.replace("1 fs", "10fs"), "d_vco")
    assert times[1] == pytest.approx(4168.36e-12)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("$enddefinitions $end", ""),
    lambda text: text.replace("$timescale 1 fs $end", ""),
    lambda text: text.replace("1 fs", "1 parsec"),
    lambda text: text.replace("#833673", "#833.673"),
    lambda text: text.replace("0!\n0\"", "x!\n0\""),
    lambda text: text.replace("d_vco", "d_osc"),
    lambda text: text.split("#416836")[0],
    lambda text: text.replace("#1250510", "#1"),
])
def test_vcd_changes_refuse_a_garbled_dump(garble):
    with pytest.raises(ValueError):
        loop.vcd_changes(garble(VCD), "d_vco")


def test_ramps_cross_half_way_and_keep_the_other_crossings():
    time_s = np.linspace(0.0, 2e-9, 21)
    ref = np.clip((time_s - 0.95e-9) / 0.1e-9, 0.0, 1.0) * 1.8
    wave = {"time": time_s, "v(ref)": ref}
    times = np.array([0.0, 0.3e-9, 0.7e-9, 1.1e-9])
    result = loop.with_ramps(wave, "v(vco)", times, np.array([0, 1, 0, 1]), 124e-12, 1.8)
    rising = loop.rising_edges(result["time"], result["v(vco)"], 0.9)
    assert rising == pytest.approx([0.362e-9, 1.162e-9], abs=1e-16)
    assert loop.rising_edges(result["time"], result["v(ref)"], 0.9) == \
        pytest.approx(loop.rising_edges(time_s, ref, 0.9), abs=1e-18)
    assert result["time"][-1] == time_s[-1]
    assert result["v(vco)"][0] == 0.0


def test_ramps_refuse_a_change_inside_the_last_ramp():
    wave = {"time": np.linspace(0.0, 2e-9, 21)}
    with pytest.raises(ValueError, match="inside its last ramp"):
        loop.with_ramps(wave, "v(vco)", np.array([0.0, 0.3e-9, 0.35e-9]), np.array([0, 1, 0]),
                        124e-12, 1.8)


def test_settling_run_draws_the_oscillator_from_its_events(monkeypatch, tmp_path):
    decks = {}
    period = 1 / TARGET_HZ

    def run_raw(folder, name, text):
        decks[name] = text
        time_s = np.arange(0.0, 200e-9, 10e-12)
        if name == "settle_align":
            toggles = divider_toggles(14e-9, 12)
            level = np.searchsorted(toggles, time_s, side="right") % 2
            return {"time": time_s, "v(div_a)": 1.8 * level}
        marks = "".join(f"#{round(index * period / 2 * 1e15)}\n{(index + 1) % 2}!\n"
                        for index in range(1, 400))
        (tmp_path / "settle.vcd").write_text(VCD.split("#416836")[0] + marks)
        return {"time": time_s, "v(ref)": np.zeros(time_s.size)}

    monkeypatch.setattr(loop.ngspice, "run_raw", run_raw)
    monkeypatch.setattr(loop.build, "build_divider", lambda *args: None)
    loop.set_word("23.99")
    law_v = np.linspace(0.5, 1.2, 11)
    fit = {"delay": 93e-12, "rise": 124.11e-12}
    wave, ref_start = loop.settling_run(tmp_path, "h", "n", 1.8, 28, law_v,
                                        1e9 + 0.5e9 * (law_v - 0.5), 0.9156, fit)
    # times come back less the pre-run, so the first locked edge is at 14 ns
    assert ref_start == pytest.approx(14e-9 + loop.PHASE_LEAD_S - loop.REF_PATH_S, abs=1e-11)
    shift = FILL_PERIODS / TARGET_HZ
    assert "vclr   clr  0 pulse(1.8 0 1 " in decks["settle_align"]
    release = re.search(r"vclr   clr  0 pulse\(1.8 0 (\S+) ", decks["settle"])
    assert float(release[1]) == pytest.approx(14e-9 + (FILL_PERIODS - HALF_FILL) / TARGET_HZ,
                                              abs=2e-11)
    stop = re.search(r"^tran 5e-11 (\S+) ", decks["settle"], re.M)
    assert float(stop[1]) == pytest.approx(loop.RUN_S + shift, abs=2e-11)
    assert "eprvcd d_vco > settle.vcd" in decks["settle"]
    assert "aout   [d_div_a d_div_b] [div_a div_b] divider_out" in decks["settle"]
    assert "v(vco)" not in decks["settle"]
    edges = loop.rising_edges(wave["time"], wave["v(vco)"], 0.9)
    assert edges[0] == pytest.approx(period + 124.1e-12 / 2 - shift, abs=2e-11)
    assert np.diff(edges) == pytest.approx(period, abs=2e-15)


def test_settling_run_fails_without_its_event_dump(monkeypatch, tmp_path):
    (tmp_path / "settle.vcd").write_text(VCD)                  # left by an earlier run
    time_s = np.arange(0.0, 200e-9, 10e-12)
    level = np.searchsorted(divider_toggles(14e-9, 12), time_s, side="right") % 2
    monkeypatch.setattr(loop.ngspice, "run_raw", lambda folder, name, text: {
        "time": time_s, "v(div_a)": 1.8 * level})
    monkeypatch.setattr(loop.build, "build_divider", lambda *args: None)
    law_v = np.linspace(0.5, 1.2, 11)
    with pytest.raises(RuntimeError, match="settle.vcd"):
        loop.settling_run(tmp_path, "h", "n", 1.8, 28, law_v, 1e9 + 0.5e9 * (law_v - 0.5), 0.9,
                          {"delay": 93e-12, "rise": 124e-12})


def test_whole_run_takes_its_reference_start_from_a_short_alignment_run(monkeypatch, tmp_path,
                                                                         capsys):
    bench = Bench(monkeypatch)
    stops, starts = [], []

    def open_loop(folder, name, header, netlist, vdd, band, vctl, stop, preset=0, release=None):
        stops.append((name, stop, release))
        return {}

    def whole_run(folder, header, netlist, vdd, band, vctl, ref_start, release, shift):
        starts.append((ref_start, release, shift))
        time_s = np.linspace(0.0, 2.5e-6, 101)
        return {"time": time_s, "i(vdd)": np.full(time_s.size, -2e-3)}

    monkeypatch.setattr(loop, "open_loop", open_loop)
    monkeypatch.setattr(loop, "whole_run", whole_run)
    options = argparse.Namespace(no_model=False, whole=True)
    with ThreadPoolExecutor(max_workers=loop.WORKERS) as pool:
        assert loop.closed_loop(pool, options, tmp_path, "header", "netlist", 1.8) == []
    assert stops == [("align", pytest.approx(loop.locked_stop(loop.TARGET_HZ / loop.REF_HZ)), 1.0)]
    locked = 20e-9 + FILL_PERIODS / TARGET_HZ
    assert starts == [(pytest.approx(locked + loop.PHASE_LEAD_S - loop.REF_PATH_S),
                       pytest.approx(locked - HALF_FILL / TARGET_HZ),
                       pytest.approx(FILL_PERIODS / TARGET_HZ))]
    printed = figures(capsys.readouterr().out)
    assert printed["power_mw"] == pytest.approx(3.6)
    assert "model_error_pct" not in printed and bench.transistor_started is None


def test_rise_times_skip_a_lone_bump_below_80_percent():
    from ullfracn.loop import rise_times
    time = np.linspace(0, 10e-9, 100001)
    vdd = 1.8
    # a bump to 0.43 V at 0.7 ns, then two edges of 60 ps from 0 to vdd
    value = 0.43 * np.exp(-((time - 0.7e-9) / 30e-12) ** 2)
    for start in (3e-9, 7e-9):
        value = np.maximum(value, vdd * np.clip((time - start) / 60e-12, 0, 1)
                           * (time < start + 1e-9))
    times = rise_times(time, value, vdd)
    assert times == pytest.approx([36e-12, 36e-12], abs=0.3e-12)
    with pytest.raises(RuntimeError):
        rise_times(time, np.zeros_like(time), vdd)
