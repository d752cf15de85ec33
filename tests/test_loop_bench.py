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


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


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

    def __init__(self, monkeypatch, tune_offset_hz=0.0, model_fails=False):
        self.lock = threading.Lock()
        self.active = 0
        self.most = 0
        self.held = []
        self.decks = []
        self.tune_offset_hz = tune_offset_hz
        self.model_fails = model_fails
        self.model_started = self.transistor_done = None
        for name, value in (("held", self.held_run), ("open_loop", self.open_loop),
                            ("first_edge", lambda *args: 20e-9),
                            ("divider_fit", lambda *args: {"measured": 150e-12}),
                            ("settling_run", self.settling_run),
                            ("lock_figures", lambda *args: print("lock_ppm = 7.700")),
                            ("sel_margin", lambda *args: (3, 8e-9)),
                            ("transistor_run", self.transistor_run),
                            ("transistor_figures", lambda *args: print("power_mw = 4.260") or []),
                            ("device_total", lambda netlist: 807)):
            monkeypatch.setattr(loop, name, value)
        monkeypatch.setattr(loop.build, "build_datapath", lambda *args, **kwargs: None)
        monkeypatch.setattr(loop.ringtune, "simulate", self.ring)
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
        volts = loop.PRESET_VOLTS[preset]
        return volts, 0.99 * self.law(band, volts)

    def open_loop(self, *args):
        self.busy()
        return {}

    def settling_run(self, *args):
        self.busy()
        time_s = np.arange(0.0, 2.5e-6, 50e-12)
        ref = np.where((time_s * 50e6) % 1.0 < 0.5, 1.8, 0.0)
        vctl = np.full(time_s.size, 0.9)
        return {"time": time_s, "v(ref)": ref, "v(vctl)": vctl, "v(xcore.xflt.nz)": vctl}, 1e-8

    def transistor_run(self, *args):
        self.busy()
        time.sleep(0.1)
        self.transistor_done = time.time()
        return {}

    def compare(self, folder, header, netlist, vdd, law_v, law_hz, vctl, settle, ratio, pump_code,
                band):
        self.model_started = time.time()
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


def test_model_comparison_runs_beside_the_transistor_run(monkeypatch, tmp_path, capsys):
    bench = Bench(monkeypatch)
    assert bench.run(tmp_path) == []
    printed = figures(capsys.readouterr().out)
    assert printed["model_error_pct"] == 12.5
    assert printed["model_peak_ps"] == pytest.approx(-300)
    assert printed["loop_settle_us"] == pytest.approx(0.8)
    assert printed["band"] == 10
    assert bench.model_started < bench.transistor_done
    assert bench.most == loop.WORKERS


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
