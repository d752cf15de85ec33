# ==========================================================================
# test_pfdcp.py : detector and pump bench measurements
# ==========================================================================

import numpy as np
import pytest

from ullfracn import pfdcp
from ullfracn.pfdcp import (cycle_charges, largest_step, overlaps, pace_windows, skew, spur_dbc,
                            static_states, static_values, trim_code, trim_leaks, trim_step_s)

REF = 20e-9
OSC = 1 / 1.2e9
VDD = 1.8


def pulse(time, starts, width, high=VDD, edge=1e-12):
    """Pulses whose 50% points lie exactly at start and start + width."""
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((start + width - time) / edge + 0.5, 0, 1)
        value = np.maximum(value, high * np.minimum(rise, fall))
    return value


# ---------------------------------------------------------------- charge
def test_cycle_charges_known():
    time = np.linspace(0, 3 * REF, 300001)
    current = pulse(time, [1e-9, REF + 1e-9, 2 * REF + 1e-9], 100e-12, 95e-6) - 1e-6
    charges = cycle_charges(time, current, [0, REF, 2 * REF], REF)
    assert charges == pytest.approx([9.5e-15 - 20e-15] * 3, abs=0.05e-15)


@pytest.mark.parametrize("starts", [[-1e-9], [REF * 2.5], []])
def test_cycle_charges_outside_run(starts):
    time = np.linspace(0, 3 * REF, 1001)
    with pytest.raises(ValueError):
        cycle_charges(time, np.zeros_like(time), starts, REF)


def test_cycle_charges_garbled():
    time = np.linspace(0, REF, 101)
    current = np.zeros_like(time)
    current[5] = np.nan
    with pytest.raises(ValueError):
        cycle_charges(time, current, [0], REF / 2)
    with pytest.raises(ValueError):
        cycle_charges(time[::-1], np.zeros_like(time), [0], REF / 2)


# ---------------------------------------------------------------- overlap
def test_overlaps_known_both_orders():
    time = np.linspace(0, 2 * REF, 400001)
    starts = [0, REF]
    # cycle 1: UP first, cycle 2: DN first
    up = pulse(time, [1e-9, REF + 1.05e-9], 400e-12)
    dn = pulse(time, [1.06e-9, REF + 1e-9], 340e-12)
    result = overlaps(time, up, dn, VDD / 2, starts, REF)
    assert result == pytest.approx([340e-12, 290e-12], abs=0.5e-12)
    assert min(result) == pytest.approx(290e-12, abs=0.5e-12)
    swapped = overlaps(time, dn, up, VDD / 2, starts, REF)
    assert swapped == pytest.approx(result, abs=0.5e-12)


def test_overlaps_missing_pulse():
    time = np.linspace(0, REF, 20001)
    up = pulse(time, [1e-9], 400e-12)
    dn = pulse(time, [2e-9], 400e-12)
    with pytest.raises(ValueError):
        overlaps(time, up, dn, VDD / 2, [0], REF)


# ---------------------------------------------------------------- skew
def skew_waves(delay_a, delay_b, edges_apart=1):
    time = np.arange(0, 12e-9, 0.5e-12)
    vco = pulse(time, np.arange(0.2e-9, 12e-9, OSC), OSC / 2, edge=30e-12)
    edge_a = 0.2e-9 + 5 * OSC + 120e-12
    edge_b = edge_a + edges_apart * OSC
    div_a = pulse(time, [edge_a], 5e-9)
    div_b = pulse(time, [edge_b], 5e-9)
    pulse_a = pulse(time, [edge_a - 120e-12 + delay_a], 2e-9)
    pulse_b = pulse(time, [edge_b - 120e-12 + delay_b], 2e-9)
    return time, vco, div_a, div_b, pulse_a, pulse_b


def test_skew_known_sign():
    late = skew(*skew_waves(400e-12, 407e-12), VDD / 2, 1e-9)
    early = skew(*skew_waves(407e-12, 400e-12), VDD / 2, 1e-9)
    assert late == pytest.approx(7e-12, abs=0.2e-12)
    assert early == pytest.approx(-7e-12, abs=0.2e-12)


def test_skew_fails_two_periods_apart():
    with pytest.raises(ValueError):
        skew(*skew_waves(400e-12, 400e-12, edges_apart=2), VDD / 2, 1e-9)


def up_waves(start_a, start_b):
    time = np.arange(0, 4e-9, 0.5e-12)
    return time, pulse(time, [start_a], 1e-9), pulse(time, [start_b], 1e-9)


def test_up_skew_known_sign():
    late = pfdcp.up_skew(*up_waves(2.300e-9, 2.309e-9), VDD / 2, 2e-9)
    early = pfdcp.up_skew(*up_waves(2.309e-9, 2.300e-9), VDD / 2, 2e-9)
    assert late == pytest.approx(9e-12, abs=0.2e-12)
    assert early == pytest.approx(-9e-12, abs=0.2e-12)


def test_up_skew_reads_after_the_reference_edge_only():
    time, pulse_a, pulse_b = up_waves(2.300e-9, 2.304e-9)
    pulse_b = pulse_b + pulse(time, [1.0e-9], 0.3e-9)
    assert pfdcp.up_skew(time, pulse_a, pulse_b, VDD / 2, 2e-9) == pytest.approx(4e-12, abs=0.2e-12)


def test_up_skew_fails_without_pulse():
    time, pulse_a, _ = up_waves(2.3e-9, 2.3e-9)
    with pytest.raises(ValueError):
        pfdcp.up_skew(time, pulse_a, np.zeros_like(time), VDD / 2, 2e-9)


def test_skew_deck_reference_edge_follows_both_dn_pulses():
    text = pfdcp.skew_deck("h", "n", VDD, 0.85, 16, "s.raw")
    assert f"vref  refsrc 0 pwl(0 0 {pfdcp.SKEW_REF_S:.6e} 0" in text
    assert "v(xcp.upb_a) v(xcp.upb_b)" in text
    assert pfdcp.SKEW_READ_S + 2 / 1.2e9 < pfdcp.SKEW_REF_S < pfdcp.SKEW_STOP_S - 0.5e-9


def test_skew_fails_without_pulse():
    time, vco, div_a, div_b, pulse_a, _ = skew_waves(400e-12, 400e-12)
    with pytest.raises(ValueError):
        skew(time, vco, div_a, div_b, pulse_a, np.zeros_like(time), VDD / 2, 1e-9)


# ---------------------------------------------------------------- spur
def ripple(first, third, ramp=2e-3):
    time = np.linspace(0, 6 * REF, 60001)
    value = (0.85 + first * np.sin(2 * np.pi * time / REF)
             + third * np.cos(2 * np.pi * 3 * time / REF) + ramp * time / (6 * REF))
    return time, value


def test_spur_known_harmonics():
    kvco = 360e6
    time, value = ripple(1e-3, 2e-3)
    worst, harmonic, each = spur_dbc(time, value, kvco, 50e6, 1e-9, 4)
    first = 20 * np.log10(kvco * 1e-3 / (2 * 50e6))
    third = 20 * np.log10(kvco * 2e-3 / (2 * 150e6))
    assert each[0] == pytest.approx(first, abs=0.1)
    assert each[2] == pytest.approx(third, abs=0.1)
    assert each[1] < -80
    assert harmonic == 1 and worst == pytest.approx(first, abs=0.1)


def test_spur_worst_in_either_order():
    kvco = 360e6
    _, harmonic, _ = spur_dbc(*ripple(1e-3, 0.1e-3), kvco, 50e6, 0, 4)
    assert harmonic == 1
    _, harmonic, each = spur_dbc(*ripple(0.1e-3, 4e-3), kvco, 50e6, 0, 4)
    assert harmonic == 3
    assert each[2] == pytest.approx(20 * np.log10(kvco * 4e-3 / (2 * 150e6)), abs=0.1)


@pytest.mark.parametrize("start, cycles, kvco", [(2 * REF, 5, 360e6), (0, 4, 0), (-1e-9, 1, 1e6)])
def test_spur_fails(start, cycles, kvco):
    time, value = ripple(1e-3, 0)
    with pytest.raises(ValueError):
        spur_dbc(time, value, kvco, 50e6, start, cycles)


def test_spur_garbled():
    time, value = ripple(1e-3, 0)
    value[100] = np.inf
    with pytest.raises(ValueError):
        spur_dbc(time, value, 360e6, 50e6, 0, 4)


# ---------------------------------------------------------------- trim
UNIT = 34.46e-9


def leaks(weights):
    """Leaks at the codes of the static run for the given bit weights."""
    def leak(code):
        return 20e-9 + sum(w for bit, w in enumerate(weights) if not (code >> bit) & 1)
    return {f"leak_{code}": leak(code) for code in (31, 30, 29, 27, 23, 15, 0)}


def test_trim_leaks_known():
    weights = UNIT * np.array([1, 2, 4, 8, 16])
    step, read = trim_leaks(leaks(weights))
    assert step == pytest.approx(UNIT, rel=1e-9)
    assert read == pytest.approx(weights, rel=1e-9)


def test_trim_leaks_fails():
    values = leaks(UNIT * np.array([1, 2, 4, 8, 16]))
    del values["leak_27"]
    with pytest.raises(RuntimeError):
        trim_leaks(values)
    with pytest.raises(RuntimeError):
        trim_leaks(leaks(-UNIT * np.array([1, 2, 4, 8, 16])))


def test_trim_step_and_code():
    weights = UNIT * np.array([1, 2, 4, 8, 16])
    step = trim_step_s(UNIT, 95e-6)
    assert step == pytest.approx(7.255e-12, rel=1e-3)
    code, left = trim_code(44e-12, 95e-6, weights)
    assert code == 10 and left == pytest.approx(44e-12 - 6 * step, abs=0.01e-12)
    assert trim_code(-44e-12, 95e-6, weights)[0] == 22
    assert trim_code(300e-12, 95e-6, weights)[0] == 0
    assert trim_code(-300e-12, 95e-6, weights)[0] == 31


def test_trim_code_follows_bit_weights():
    uniform = UNIT * np.array([1, 2, 4, 8, 16])
    heavy = uniform * np.array([1, 1, 1, 1.33, 1])
    assert trim_code(-52e-12, 101e-6, uniform)[0] == 24
    code, left = trim_code(-52e-12, 101e-6, heavy)
    assert code == 23 and abs(left) < 5e-12


@pytest.mark.parametrize("offset, slope, weights", [
    (10e-12, 0, UNIT * np.ones(5)),
    (np.nan, 95e-6, UNIT * np.ones(5)),
    (10e-12, 95e-6, UNIT * np.ones(4)),
    (10e-12, 95e-6, -UNIT * np.ones(5)),
])
def test_trim_code_fails(offset, slope, weights):
    with pytest.raises(ValueError):
        trim_code(offset, slope, weights)


# ---------------------------------------------------------------- line and log
def instances(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]


def test_every_deck_starts_with_the_same_blocks():
    ip = ["xpfda", "xpfdb", "xcp", "xbias"]
    decks = [pfdcp.static_deck("h", "n", VDD, 0.85, 16, "s.raw"),
             pfdcp.charge_circuit("h", "n", VDD, 0.85, 16),
             pfdcp.skew_deck("h", "n", VDD, 0.85, 16, "s.raw")]
    for text in decks:
        assert instances(text)[:4] == ip
    assert instances(pfdcp.spur_deck("h", "n", VDD, 30e-12, 0.85, 16, "r.raw"))[0] == "xcore"
    core = pfdcp.CORE.read_text()
    assert [name for name in instances(core) if name in ip] == ip


# ---------------------------------------------------------------- static sweep
def test_static_states_and_values():
    states = static_states(VDD)
    labels = [label for label, _ in states]
    assert labels[0] == "idle" and labels[-1] == "icp_a" and len(states) == 66
    alone = dict(states)["dn_b_3"]
    assert alone["sel3"] == VDD and alone["sel4"] == 0 and alone["dn_b"] == VDD
    assert alone["up_b"] == 0 and alone["dn_a"] == 0
    current = np.full(len(states), 2e-9)
    current[labels.index("up_a_5")] += 6e-6
    current[labels.index("dn_a_5")] -= 5.9e-6
    current[labels.index("icp_a")] += 95e-6
    values = static_values(states, current)
    assert values["up_a_5"] == pytest.approx(6e-6)
    assert values["dn_a_5"] == pytest.approx(5.9e-6)
    assert values["icp_a"] == pytest.approx(95e-6)
    assert values["up_b_0"] == pytest.approx(0, abs=1e-15)
    with pytest.raises(RuntimeError):
        static_values(states, current[:-1])
    current[3] = np.nan
    with pytest.raises(RuntimeError):
        static_values(states, current)


# ---------------------------------------------------------------- pacer
def test_pace_windows_cover_both_detectors():
    ref = np.array([5e-9, 25e-9])
    windows = pace_windows(ref, ref + np.array([-80e-12, 120e-12]), [True, True])
    assert windows[0] == pytest.approx((5e-9 - 80e-12 - pfdcp.PACE_LEAD_S,
                                        5e-9 - 80e-12 + OSC + pfdcp.PACE_TAIL_S))
    assert windows[1] == pytest.approx((25e-9 - pfdcp.PACE_LEAD_S,
                                        25e-9 + 120e-12 + OSC + pfdcp.PACE_TAIL_S))
    assert len(pace_windows(ref, ref, [False, True])) == 1


def test_largest_step_inside_windows_only():
    time = np.concatenate([np.arange(0, 1e-9, 200e-12), np.arange(1e-9, 2e-9, 5e-12),
                           [2.004e-9], np.arange(2.1e-9, 4e-9, 200e-12)])
    assert largest_step(time, [(1e-9 - 20e-12, 2e-9)]) == pytest.approx(5e-12, rel=1e-6)
    # a coarse step that starts inside the window
    assert largest_step(time, [(1e-9, 2.1e-9)]) == pytest.approx(96e-12, rel=1e-3)
    with pytest.raises(ValueError):
        largest_step(time, [(5e-9, 6e-9)])
    with pytest.raises(ValueError):
        largest_step(time[::-1], [(1e-9, 2e-9)])


def test_trim_tables_give_each_code():
    text = pfdcp.charge_circuit("h", "n", VDD, 0.85, 16)
    tables = {}
    for line in text.splitlines():
        if line.startswith("btrim"):
            table = line.split("pwl(v(trimcode),")[1].rstrip(")")
            values = [float(value) for value in table.split(",")]
            tables[int(line[5])] = dict(zip(values[0::2], values[1::2]))
    assert sorted(tables) == [0, 1, 2, 3, 4]

    def code_at(index):
        return sum(1 << bit for bit in range(5) if tables[bit][index] == VDD)

    # the leak sweep's seven codes first, then every code at its own place
    assert [code_at(index) for index in range(len(pfdcp.TRIM_CODES))] == list(pfdcp.TRIM_CODES)
    for code in (0, 10, 16, 31):
        assert code_at(pfdcp.TRIM_TABLE.index(code, len(pfdcp.TRIM_CODES))) == code
    assert f"vtrimcode trimcode 0 {len(pfdcp.TRIM_CODES) + 16}" in text


# ---------------------------------------------------------------- block figures
def fake_block_runs(monkeypatch, calls):
    curve = {"phase_s": np.linspace(0.0, OSC, 9), "charge_c": np.linspace(0.0, 1e-13, 9),
             "overlap_s": 3e-10}

    def charge(*args):
        calls.append("offset")
        return {**curve, "offset_s": 2e-12, "offset_slope_a": 9e-5, "trim_a": (4e-8, np.ones(5))}

    def curve_only(*args):
        calls.append("curve")
        return dict(curve)

    currents = {name: np.full(16, 5e-6) for name in ("up_a", "dn_a", "up_b", "dn_b")}
    monkeypatch.setattr(pfdcp, "charge_figures", charge)
    monkeypatch.setattr(pfdcp, "curve_figures", curve_only)
    monkeypatch.setattr(pfdcp, "static_run", lambda *args: (currents, 8e-5))
    monkeypatch.setattr(pfdcp, "skew_run", lambda *args: {"skew_s": 1.5e-12, "skew_up_s": -0.5e-12})


def test_block_figures_without_offset_runs_the_curve_alone(monkeypatch, tmp_path):
    calls = []
    fake_block_runs(monkeypatch, calls)
    figures = pfdcp.block_figures(tmp_path, "header", "netlist", VDD, offset=False, threads=1)
    assert calls == ["curve"]
    assert "offset_s" not in figures and "trim_a" not in figures
    assert figures["overlap_s"] == 3e-10 and figures["skew_s"] == 1.5e-12
    assert figures["skew_up_s"] == -0.5e-12
    assert figures["icp_a"] == 8e-5 and np.allclose(figures["cell_dn_b"], 5e-6)


def test_block_figures_without_curves_runs_no_charge_session(monkeypatch, tmp_path):
    calls = []
    fake_block_runs(monkeypatch, calls)
    figures = pfdcp.block_figures(tmp_path, "header", "netlist", VDD, curves=False, threads=1)
    assert calls == []
    assert "charge_c" not in figures and "overlap_s" not in figures
    assert figures["skew_s"] == 1.5e-12 and figures["icp_a"] == 8e-5


def test_static_sweep_starts_from_the_idle_nodeset():
    idle = pfdcp.static_deck("h.spice", "n.spice", VDD, 0.85, 16, None)
    assert "\nop\nwrnodev idle.ic\n" in idle and "dc vstate" not in idle
    assert ".nodeset" not in idle
    sweep = pfdcp.static_deck("h.spice", "n.spice", VDD, 0.85, 16, "static.raw",
                              {"xcp.vrep": 0.61, "out": 0.85, "sel3": 1.8, "dn_b": 0.0})
    assert ".nodeset v(xcp.vrep)=0.61\n" in sweep
    assert "v(out)" not in sweep and "nodeset v(sel3)" not in sweep and "v(dn_b)=" not in sweep
    assert f"dc vstate 0 {len(pfdcp.static_states(VDD)) - 1} 1" in sweep
    assert "write static.raw" in sweep and "wrnodev" not in sweep
    assert sweep.index(".nodeset") < sweep.index(".control")


def test_block_figures_with_offset_runs_the_whole_session(monkeypatch, tmp_path):
    calls = []
    fake_block_runs(monkeypatch, calls)
    figures = pfdcp.block_figures(tmp_path, "header", "netlist", VDD, offset=True)
    assert calls == ["offset"]
    assert figures["offset_s"] == 2e-12 and figures["offset_slope_a"] == 9e-5


# ---------------------------------------------------------------- front end
def test_front_end_charge_circuit_clocks_the_retime_pair():
    plain = pfdcp.charge_circuit("h", "n", VDD, 0.85, 16)
    front = pfdcp.charge_circuit("h", "n", VDD, 0.85, 16, front=True)
    assert instances(front)[:4] == ["xpfda", "xpfdb", "xcp", "xbias"]
    assert "xedge vco first div_a div_b VDD 0 ullfracn_edge" in front
    assert f".include {pfdcp.EDGE}" in front and f".include {pfdcp.EDGE}" not in plain
    assert "sky130_fd_sc_hd__inv_1" in front and "vvco" in front
    assert "vdiva" not in front and "vdiva" in plain


def test_oscillator_edges_sit_on_the_divider_edge():
    edges = pfdcp.oscillator_edges([5e-9], REF)
    assert np.min(np.abs(edges - 5e-9)) < 1e-18
    assert np.allclose(np.diff(edges), OSC)
    assert edges.size == 2 * pfdcp.OSC_BURST + 1
    assert edges[0] == pytest.approx(5e-9 - pfdcp.OSC_BURST * OSC)
    # none at or before time zero, where the PWL source starts
    early = pfdcp.oscillator_edges([1.5e-9], REF)
    assert early[0] >= 2 * pfdcp.SOURCE_EDGE_S and early[0] < 2 * pfdcp.SOURCE_EDGE_S + OSC
    points = pfdcp.clock_points(edges, VDD, OSC / 2 - pfdcp.SOURCE_EDGE_S)
    assert np.all(np.diff(points[0::2]) > 0)
    two = pfdcp.oscillator_edges([5e-9, 25e-9], REF)
    assert np.all(np.diff(two) > 0.99 * OSC)
    with pytest.raises(ValueError):
        pfdcp.oscillator_edges([5e-9, 9e-9], REF)


def test_first_pulse_brackets_its_oscillator_edge():
    points = np.array(pfdcp.first_points([5e-9], VDD)).reshape(-1, 2)
    # the source is inverted by the kit inv_1: low while first is high
    low = points[points[:, 1] == 0.0][:, 0]
    assert low.min() > 5e-9 - OSC and low.min() < 5e-9 - 0.5 * OSC
    assert low.max() > 5e-9 + 0.3 * OSC and low.max() < 5e-9 + 0.5 * OSC


def test_input_phases_read_div_a_less_ref():
    time = np.linspace(0, 2 * REF, 400001)
    ref = pulse(time, [5e-9, 25e-9], 1e-9)
    div_a = pulse(time, [5e-9 - 40e-12, 25e-9 + 15e-12], 0.8e-9)
    phases = pfdcp.input_phases(time, ref, div_a, VDD / 2, [3e-9, 23e-9], REF)
    assert phases == pytest.approx([-40e-12, 15e-12], abs=0.2e-12)
    with pytest.raises(ValueError):
        pfdcp.input_phases(time, ref, np.zeros_like(time), VDD / 2, [3e-9], REF)


class FakeFrontBench:
    """Read phase trails the asked one by a fixed delay, and the charge
    follows charge(read phase). The first cycles of a run carry a decaying
    error, as the bias nodes leave the operating point."""

    def __init__(self, delay, charge, start_error=5e-15):
        self.delay, self.charge, self.start_error, self.pump_code = delay, charge, start_error, 16
        self.runs = []

    def run(self, name, phases, trim=16):
        self.runs.append(list(phases))
        read = np.asarray(phases) + self.delay
        error = self.start_error * 0.01 ** np.arange(len(phases))
        return read, np.array([self.charge(value) for value in read]) + error, 4e-10


def bent_charge(phase):
    """Net charge of a pump whose slope rises from 95 to 101 uA through zero
    phase, with its zero at 42 ps."""
    def base(value):
        return 98e-6 * value + 3e-6 * 40e-12 * np.log(np.cosh(value / 40e-12))
    return base(phase) - base(42e-12)


TRIM = (50e-6 / pfdcp.STEP_RATIO, np.ones(5))


def test_offset_run_reads_the_zero_at_the_detector_inputs():
    bench = FakeFrontBench(300e-12, lambda phase: 50e-6 * (phase + 42e-12))
    offset, slope, lead = pfdcp.offset_run(bench, TRIM)
    assert offset == pytest.approx(-42e-12, abs=0.1e-12)
    assert slope == pytest.approx(50e-6, rel=1e-3)
    assert lead == pytest.approx(-300e-12)
    assert len(bench.runs[0]) == 1
    assert all(len(phases) == pfdcp.SETTLE_CYCLES for phases in bench.runs[1:])
    # the last placement brackets the zero, BRACKET_S apart
    low, high = (phases[0] + 300e-12 for phases in bench.runs[-2:])
    assert high - low == pytest.approx(pfdcp.BRACKET_S)
    assert low < offset < high


def test_offset_run_reads_the_last_cycle():
    # a first cycle 5 fC off would move a one-cycle reading by 100 ps
    bench = FakeFrontBench(120e-12, lambda phase: 50e-6 * (phase - 60e-12), start_error=5e-15)
    offset, _, _ = pfdcp.offset_run(bench, TRIM)
    assert offset == pytest.approx(60e-12, abs=0.1e-12)


def test_offset_run_centres_a_bent_curve():
    bench = FakeFrontBench(200e-12, bent_charge, start_error=0.0)
    offset, slope, _ = pfdcp.offset_run(bench, TRIM)
    assert offset == pytest.approx(42e-12, abs=0.3e-12)
    assert slope == pytest.approx(101e-6, rel=0.02)


def test_offset_run_takes_a_scattering_zero_at_the_third_placement():
    # the zero moves by 1.6 ps from one placement to the next
    def charge(phase):
        return 50e-6 * (phase - 1.6e-12 * (len(bench.runs) // 2 % 2))

    bench = FakeFrontBench(0.0, charge, start_error=0.0)
    offset, _, _ = pfdcp.offset_run(bench, TRIM)
    assert len(bench.runs) == 1 + 3 * 2
    assert offset == pytest.approx(0.8e-12, abs=0.01e-12)


def test_offset_run_gives_up_on_a_moving_zero():
    # the zero moves by 3 ps from one placement to the next
    def charge(phase):
        return 50e-6 * (phase - 3e-12 * (len(bench.runs) // 2 % 2))

    bench = FakeFrontBench(0.0, charge, start_error=0.0)
    with pytest.raises(RuntimeError, match="did not settle"):
        pfdcp.offset_run(bench, TRIM)


def test_offset_run_fails_on_a_falling_charge():
    with pytest.raises(RuntimeError, match="does not rise"):
        pfdcp.offset_run(FakeFrontBench(0.0, lambda phase: -50e-6 * phase), TRIM)


# ---------------------------------------------------------------- calibration
def test_preset_deck_drives_each_preset_on_the_bias_block():
    text = pfdcp.preset_deck("h", "n", VDD, 16, "p.raw")
    assert instances(text)[0] == "xcore"
    assert "xcore 0 0 0 VDD 0 0 0 0 VDD 0 0 0 0 preset1 preset0 0 VDD VDD" in text
    assert "vhold" not in text and f".include {pfdcp.CORE}" in text
    # preset 2 from 0.85 V, then 3, then 1
    assert ".ic v(vctl)=0.85 " in text
    hold = pfdcp.PRESET_HOLD_S
    for pin, levels in (("preset1", (VDD, VDD, 0.0)), ("preset0", (0.0, VDD, VDD))):
        points = np.array(pfdcp.preset_points(VDD, pin)).reshape(-1, 2)
        for step, level in enumerate(levels):
            inside = (points[:, 0] > step * hold + pfdcp.SOURCE_EDGE_S / 2) & \
                     (points[:, 0] <= (step + 1) * hold)
            assert np.all(points[inside, 1] == level)
        assert np.all(np.diff(points[:, 0]) > 0)
    assert f"tran 1n {3 * hold:.6e}" in text and "write p.raw" in text


def preset_wave(levels, drift=0.0):
    time = np.linspace(0, 3 * pfdcp.PRESET_HOLD_S, 30001)
    step = np.clip(np.ceil(time / pfdcp.PRESET_HOLD_S).astype(int) - 1, 0, 2)
    start = step * pfdcp.PRESET_HOLD_S
    vctl = np.array(levels)[step] + drift * (time - start) / pfdcp.PRESET_HOLD_S
    return {"time": time, "v(vctl)": vctl}


def test_preset_levels_read_and_checked(monkeypatch, tmp_path):
    wave = {}
    monkeypatch.setattr(pfdcp.ngspice, "run_raw", lambda folder, name, text: wave)
    # held in the order 2, 3, 1
    wave.update(preset_wave([0.891, 1.261, 0.522]))
    assert pfdcp.preset_levels(tmp_path, "h", "n", VDD) == pytest.approx((0.522, 0.891, 1.261))
    wave.update(preset_wave([0.891, 0.4, 0.522]))
    with pytest.raises(RuntimeError, match="do not rise"):
        pfdcp.preset_levels(tmp_path, "h", "n", VDD)
    # still moving 5 mV a hold at its end
    wave.update(preset_wave([0.891, 1.261, 0.522], drift=0.005 * pfdcp.PRESET_HOLD_S
                            / pfdcp.PRESET_READ_S))
    with pytest.raises(RuntimeError, match="still moved"):
        pfdcp.preset_levels(tmp_path, "h", "n", VDD)


def test_calibrated_code_follows_the_rule(monkeypatch):
    def ring(band, vctl):
        return 0.5e9 * (1 + 0.045 * band) * (1 + 0.55 * (vctl - 0.85))

    def simulate(header, netlist, workdir, points, name="tune", **options):
        hz = np.array([ring(band, vctl) for band, vctl in points])
        return hz, np.zeros_like(hz)

    monkeypatch.setattr(pfdcp.ringtune, "simulate", simulate)
    presets = (0.522, 0.891, 1.261)
    (band, _), code = pfdcp.search_and_code("h", "n", "w", presets)
    search = [ring(value, 0.891) for value in range(32)]
    assert band == pfdcp.ringtune.choose_band(search, pfdcp.OSC_HZ)
    counts = pfdcp.calibration.counts_for([ring(band, level) for level in presets], 24.0, 1024)
    assert code == pfdcp.calibration.pump_status(*counts, 16)["code"]
    # the ideal levels pick another band here, as ff's bias block does on the chip
    ideal = [ring(value, 0.85) for value in range(32)]
    assert pfdcp.ringtune.choose_band(ideal, pfdcp.OSC_HZ) != band
