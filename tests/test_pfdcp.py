# ==========================================================================
# test_pfdcp.py : detector and pump bench measurements
# ==========================================================================

import numpy as np
import pytest

from ullfracn import pfdcp
from ullfracn.pfdcp import (cycle_charges, echoed, line_deviation, next_phases, overlaps,
                            skew, spur_dbc, trim_code, trim_leaks, trim_step_s,
                            zero_phase)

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


# ---------------------------------------------------------------- zero-charge phase
def test_zero_phase_known():
    phases = np.array([-40e-12, 0, 104e-12, 208e-12])
    charges = 95e-6 * (phases - 33e-12)
    offset, slope = zero_phase(phases, charges)
    assert offset == pytest.approx(33e-12, abs=0.01e-12)
    assert slope == pytest.approx(95e-6, rel=1e-6)


def test_zero_phase_negative_and_unordered():
    phases = np.array([104e-12, -40e-12, 0])
    charges = 80e-6 * (phases + 12e-12)
    offset, _ = zero_phase(phases, charges)
    assert offset == pytest.approx(-12e-12, abs=0.01e-12)


def test_zero_phase_interpolates_between_neighbours():
    # a bend above the zero must not move it
    phases = np.array([0, 40e-12, 400e-12])
    charges = np.array([-2e-15, 2e-15, 10e-15])
    offset, slope = zero_phase(phases, charges)
    assert offset == pytest.approx(20e-12, abs=0.01e-12)
    assert slope == pytest.approx(100e-6)


@pytest.mark.parametrize("phases, charges", [
    ([0, 40e-12], [1e-15, 2e-15]),              # not bracketed
    ([0, 40e-12], [2e-15, -2e-15]),             # falls as the divider lags
    ([0, 0], [-1e-15, 1e-15]),                  # repeated phase
    ([0], [0]),
    ([0, 40e-12], [-1e-15, np.nan]),
    ([0, 40e-12, 80e-12], [-1e-15, 1e-15]),
])
def test_zero_phase_fails(phases, charges):
    with pytest.raises(ValueError):
        zero_phase(phases, charges)


def test_next_phases_bracket_the_line():
    phases = np.array([0, 40e-12])
    charges = 95e-6 * (phases - 130e-12)
    low, high = next_phases(phases, charges, 20e-12)
    assert low == pytest.approx(110e-12, abs=0.01e-12)
    assert high == pytest.approx(150e-12, abs=0.01e-12)
    with pytest.raises(ValueError):
        next_phases(phases, -charges)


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
def test_line_deviation_known():
    phases = np.linspace(0, OSC, 9)
    slope, deviation = line_deviation(phases, 90e-6 * phases)
    assert slope == pytest.approx(90e-6)
    assert deviation == pytest.approx(0, abs=1e-9)
    bent = 90e-6 * phases
    bent[4] += 0.75e-15
    _, deviation = line_deviation(phases, bent)
    assert 0.005 < deviation < 0.015
    with pytest.raises(ValueError):
        line_deviation(phases[:2], bent[:2])
    with pytest.raises(ValueError):
        line_deviation(phases, np.zeros_like(phases))


def test_echoed_values_and_garbled():
    text = "static up_a_0 = 5.95E-06\nnoise\nstatic leak_0 = -1e-9\n"
    assert echoed(text, "static") == {"up_a_0": 5.95e-6, "leak_0": -1e-9}
    with pytest.raises(ValueError):
        echoed("static up_a_0 = 5.9.5\n", "static")


# ---------------------------------------------------------------- deck order
def instances(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]


def test_every_deck_starts_with_the_same_blocks():
    ip = ["xpfda", "xpfdb", "xcp", "xbias"]
    decks = [pfdcp.static_deck("h", "n", VDD, 0.85, 16),
             pfdcp.static_deck("h", "n", VDD, 0.85, 16, cells=False),
             pfdcp.charge_deck("h", "n", VDD, [0, 0], 16, 0.85, 16, "c.raw"),
             pfdcp.skew_deck("h", "n", VDD, 0.85, 16, "s.raw")]
    for text in decks:
        assert instances(text)[:4] == ip
    assert instances(pfdcp.spur_deck("h", "n", VDD, 30e-12, 0.85, 16, "r.raw"))[0] == "xcore"
    core = pfdcp.CORE.read_text()
    assert [name for name in instances(core) if name in ip] == ip
