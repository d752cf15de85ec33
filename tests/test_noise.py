# ==========================================================================
# test_noise.py : jitter integration, sensitivity and noise shaping
# ==========================================================================

import math

import numpy as np
import pytest

from ullfracn import noise

CARRIER = 1e9


# ---------------------------------------------------------------- jitter integration
def flat_jitter_ps(l_dbc, low, high, carrier):
    return math.sqrt(2 * 10 ** (l_dbc / 10) * (high - low)) / (2 * math.pi * carrier) * 1e12


def test_flat_spectrum():
    frequency = np.logspace(3, 8, 26)
    s_phi = noise.phase_from_dbc(np.full(frequency.size, -100.0))
    variance = noise.integrated_phase(frequency, s_phi)
    jitter = noise.jitter_seconds(variance, CARRIER) * 1e12
    assert jitter == pytest.approx(flat_jitter_ps(-100, 10e3, 25e6, CARRIER), rel=1e-9)
    assert jitter == pytest.approx(11.25, abs=0.01)


def test_one_over_f_squared_spectrum():
    # -100 dBc/Hz at 1 MHz falling 20 dB a decade
    frequency = np.logspace(3, 8, 11)
    s_phi = noise.phase_from_dbc(-100 - 20 * np.log10(frequency / 1e6))
    variance = noise.integrated_phase(frequency, s_phi)
    exact = 2e-10 * 1e12 * (1 / 10e3 - 1 / 25e6)
    assert variance == pytest.approx(exact, rel=1e-9)
    assert noise.jitter_seconds(variance, 1.2e9) * 1e12 == pytest.approx(
        math.sqrt(exact) / (2 * math.pi * 1.2e9) * 1e12, rel=1e-12)


def test_single_sideband_is_half_the_phase_spectrum():
    assert noise.phase_from_dbc(-100.0) == pytest.approx(2e-10, rel=1e-12)
    assert noise.dbc_from_phase(2e-10) == pytest.approx(-100.0, abs=1e-9)


def test_band_limits_are_honoured():
    frequency = np.logspace(3, 8, 6)
    s_phi = np.full(6, 1e-10)
    assert noise.integrated_phase(frequency, s_phi, 1e5, 2e5) == pytest.approx(1e-10 * 1e5, rel=1e-9)


@pytest.mark.parametrize("frequency,s_phi", [
    (np.logspace(3, 8, 6), np.array([1e-10, 1e-10, np.nan, 1e-10, 1e-10, 1e-10])),
    (np.logspace(3, 8, 6), np.array([1e-10, 1e-10, -1e-10, 1e-10, 1e-10, 1e-10])),
    (np.logspace(3, 8, 6)[::-1], np.full(6, 1e-10)),
    (np.logspace(3, 8, 6), np.full(5, 1e-10)),
    (np.logspace(5, 8, 6), np.full(6, 1e-10)),          # starts above 10 kHz
    (np.logspace(3, 7, 6), np.full(6, 1e-10)),          # stops below 25 MHz
])
def test_garbled_spectrum_raises(frequency, s_phi):
    with pytest.raises(ValueError):
        noise.integrated_phase(frequency, s_phi)


def test_garbled_variance_raises():
    with pytest.raises(ValueError):
        noise.jitter_seconds(float("nan"), CARRIER)
    with pytest.raises(ValueError):
        noise.jitter_seconds(1e-4, 0.0)


# ---------------------------------------------------------------- impulse sensitivity
def kicked_edges(isf, period=1e-9, charge=1e-15, drift=0.0):
    """Edges of an ideal oscillator advanced by isf(phase) x charge at each kick."""
    kicks = noise.kick_times(period)
    count = int(kicks[-1] / period) + 12
    edges = np.arange(count) * period + drift * np.arange(count) ** 2
    for kick in kicks:
        before = edges[edges < kick][-1]
        phase = (kick - before) / period
        edges[edges > kick] -= isf(phase) * charge
    return edges, kicks


def test_sensitivity_of_a_known_function():
    def isf(phase):
        return 2e3 * math.sin(2 * math.pi * phase) + 300
    edges, kicks = kicked_edges(isf)
    phases, values, period = noise.sensitivity(edges, kicks, 1e-9, 1e-15)
    assert period == pytest.approx(1e-9, rel=1e-9)
    assert np.ptp(np.sort(phases)[[0, -1]]) > 0.9           # the kicks cover the cycle
    assert values == pytest.approx([isf(p) for p in phases], rel=1e-4, abs=0.5)


def test_sensitivity_ignores_a_slow_drift():
    def isf(phase):
        return 1e3 * math.cos(2 * math.pi * phase)
    edges, kicks = kicked_edges(isf, drift=2e-16)
    phases, values, _ = noise.sensitivity(edges, kicks, 1e-9, 1e-15)
    assert values == pytest.approx([isf(p) for p in phases], abs=40)


def test_sign_of_the_charge():
    edges, kicks = kicked_edges(lambda phase: 500.0)
    _, values, _ = noise.sensitivity(edges, kicks, 1e-9, -1e-15)
    assert np.allclose(values, -500.0, atol=0.5)


def test_garbled_edges_raise():
    edges, kicks = kicked_edges(lambda phase: 500.0)
    with pytest.raises(ValueError):
        noise.sensitivity(edges[::-1], kicks, 1e-9, 1e-15)
    with pytest.raises(ValueError):
        noise.sensitivity(edges[:60], kicks, 1e-9, 1e-15)        # run stops early
    with pytest.raises(ValueError):
        noise.sensitivity(edges, kicks, 1e-9, 0.0)


def test_periodic_sample_wraps():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert noise.periodic_sample(phases, values, [0.0, 1.0])[0] == pytest.approx(5.0)
    assert noise.periodic_sample(phases, values, [0.25])[0] == pytest.approx(2.5)


# ---------------------------------------------------------------- ring phase noise
FREQUENCY = np.logspace(3, 9, 61)
WHITE = 60


def scale():
    return (2 * math.pi * CARRIER) ** 2 / (2 * math.pi * FREQUENCY) ** 2


def test_constant_isf_with_white_local_noise():
    isf, signs = np.full(8, 1e3), np.ones(8)
    device = np.full((8, FREQUENCY.size), 1e-22)
    total, flicker, white = noise.ring_phase_noise(FREQUENCY, CARRIER, isf, signs, [device], [], WHITE)
    assert total == pytest.approx(scale() * 3 * 1e6 * 1e-22, rel=1e-9)
    assert np.all(flicker == 0)


def test_zero_mean_isf_keeps_only_the_harmonic_terms():
    isf, signs = np.array([1e3, -1e3] * 4), np.ones(8)
    device = np.full((8, FREQUENCY.size), 1e-22)
    total, _, _ = noise.ring_phase_noise(FREQUENCY, CARRIER, isf, signs, [device], [], WHITE)
    assert total == pytest.approx(scale() * 3 * 1e6 * 1e-22, rel=1e-9)


def test_shared_flicker_adds_coherently():
    # a bias device whose current follows the stage current's sign
    isf = np.array([1e3, -1e3] * 4)
    signs = np.array([1.0, -1.0] * 4)
    device = np.outer(np.ones(8), 1e-22 * (1 + 1e6 / FREQUENCY))
    total, flicker, white = noise.ring_phase_noise(FREQUENCY, CARRIER, isf, signs, [], [device], WHITE)
    baseband = 9 * 1e6 * 1e-22 * (1 + 1e6 / FREQUENCY)
    assert flicker == pytest.approx(scale() * (baseband - baseband[WHITE]), rel=1e-9)
    _, alone, _ = noise.ring_phase_noise(FREQUENCY, CARRIER, isf, signs, [device], [], WHITE)
    assert flicker[:WHITE] / alone[:WHITE] == pytest.approx(3, rel=1e-9)


def test_corner_of_a_known_spectrum():
    white = np.full(FREQUENCY.size, 1.0)
    assert noise.corner_hz(FREQUENCY, 2.5e6 / FREQUENCY, white) == pytest.approx(2.5e6, rel=1e-6)
    assert noise.corner_hz(FREQUENCY, np.zeros(FREQUENCY.size), white) == FREQUENCY[0]
    with pytest.raises(ValueError):
        noise.corner_hz(FREQUENCY, 1e12 / FREQUENCY, white)


def test_garbled_device_spectrum_raises():
    with pytest.raises(ValueError):
        noise.ring_phase_noise(FREQUENCY, CARRIER, np.ones(8), np.ones(8),
                               [np.ones((7, FREQUENCY.size))], [], WHITE)
    with pytest.raises(ValueError):
        noise.ring_phase_noise(FREQUENCY, CARRIER, np.ones(8), np.ones(8),
                               [-np.ones((8, FREQUENCY.size))], [], WHITE)


# ---------------------------------------------------------------- residue and shaping
def test_residue_spectrum_of_white_errors():
    errors = np.random.default_rng(7).normal(0, 0.01, 2**17)
    frequency, psd = noise.residue_spectrum(errors, 50e6)
    assert frequency[-1] == pytest.approx(25e6)
    assert np.mean(psd[:-1]) == pytest.approx(2 * 1e-4 / 50e6, rel=0.03)


def test_residue_spectrum_of_a_tone():
    # a 1 MHz sine of 0.01 period peak holds 5e-5 period^2 of power
    k = np.arange(2**17)
    errors = 0.01 * np.sin(2 * np.pi * 1e6 / 50e6 * k)
    frequency, psd = noise.residue_spectrum(errors, 50e6)
    power = np.sum(psd) * (frequency[1] - frequency[0])
    assert power == pytest.approx(5e-5, rel=0.02)


@pytest.mark.parametrize("errors", [np.zeros(1000), np.full(2**16, np.nan)])
def test_garbled_residue_raises(errors):
    with pytest.raises(ValueError):
        noise.residue_spectrum(errors)


def test_shaping_in_and_out_of_band():
    gain = np.array([1e6, 1e-6])                # deep in band, far out of band
    assert noise.shaped_residue([1.0, 1.0], gain)[0] == pytest.approx((2 * math.pi) ** 2, rel=1e-5)
    assert noise.shaped_vco([1.0, 1.0], gain) == pytest.approx([1e-12, 1.0], rel=1e-5)
    assert noise.shaped_pump([1e-22, 1e-22], gain, 100e-6, 20.0)[0] == pytest.approx(
        1e-22 * (2 * math.pi * 20 / 100e-6) ** 2, rel=1e-5)
    assert noise.shaped_filter([1e6, 1e6], [1e-16, 1e-16], gain, 400e6)[1] == pytest.approx(
        1e-16 * 400**2, rel=1e-5)


def test_through_refuses_a_short_sweep():
    with pytest.raises(ValueError):
        noise.through([1e2, 1e6], [1e3, 1e9], np.ones(2))


def test_pump_duty():
    assert noise.pump_duty(0.5e-9, 1e9, [0, 0]) == pytest.approx(0.5e-9 * 50e6)
    assert noise.pump_duty(0.0, 1e9, [8, 8]) == pytest.approx(0.5e-9 * 50e6)
    with pytest.raises(ValueError):
        noise.pump_duty(0.0, 1e9, [16])


# ---------------------------------------------------------------- deck helpers
def test_device_totals_leave_out_their_parts():
    vectors = {"frequency": np.ones(2), "onoise_spectrum": np.ones(2),
               "onoise.m.xring.xa.mnfet": np.ones(2), "onoise.m.xring.xa.mnfet.1overf": np.ones(2),
               "onoise_r.xring.xr.rbody": np.ones(2), "onoise_r.xring.xr.rbody_thermal": np.ones(2)}
    assert sorted(noise.device_spectra(vectors)) == ["onoise.m.xring.xa.mnfet", "onoise_r.xring.xr.rbody"]
    with pytest.raises(RuntimeError):
        noise.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_split_devices_by_their_second_stage_share():
    first = [{"onoise.m.xring.xbias.m": np.ones(3), "onoise.m.xring.xstage.m": np.ones(3),
              "onoise.m.xring_ref.xm1.m": np.zeros(3)}] * 2
    second = [{"onoise.m.xring.xbias.m": np.ones(3), "onoise.m.xring.xstage.m": np.zeros(3),
               "onoise.m.xring_ref.xm1.m": np.zeros(3)}] * 2
    local, shared = noise.split_devices(first, second)
    assert len(local) == 1 and len(shared) == 1


def test_split_devices_counts_the_rings_reference():
    first = [{"onoise.m.xring.xstage.m": np.ones(3), "onoise.m.xring_ref.xm1.m": np.ones(3),
              "onoise.m.xload.xstage.m": np.ones(3)}] * 2
    second = [{"onoise.m.xring.xstage.m": np.zeros(3), "onoise.m.xring_ref.xm1.m": np.ones(3),
               "onoise.m.xload.xstage.m": np.ones(3)}] * 2
    local, shared = noise.split_devices(first, second)
    assert len(local) == 1 and len(shared) == 1
    with pytest.raises(RuntimeError):
        noise.split_devices([{"onoise.m.xring.xstage.m": np.ones(3)}], [{}])


def test_noise_decks_use_sparse_and_read_each_spectrum_plot():
    word = {"band": 13, "vctl": 0.8}
    levels = [(0.1, 1.7, 0.9), (1.7, 0.1, 0.9)]
    ring, pump = noise.noise_decks("header.spice", "cells.spice", 1.8, word, levels, 16, "noise")
    for text, plots, writes in ((ring, ["noise1", "noise3", "noise5", "noise7"],
                                 ["noise_o1_0.raw", "noise_o2_0.raw", "noise_o1_1.raw",
                                  "noise_o2_1.raw"]),
                                (pump, ["noise1", "noise3"], ["noise_o3.raw", "noise_fvctl.raw"])):
        assert "set sparse" in text
        lines = text.splitlines()
        assert [line.split()[1] for line in lines if line.startswith("setplot")] == plots
        assert [line.split()[1] for line in lines if line.startswith("write")] == writes
        assert text.count("noise v(") == len(plots)
        assert "vctl  vctl 0 0.80000 ac 1" in text


def test_noise_decks_keep_the_pump_out_of_the_ring_deck():
    word = {"band": 13, "vctl": 0.8}
    ring, pump = noise.noise_decks("header.spice", "cells.spice", 1.8, word, [(0.1, 1.7, 0.9)], 9,
                                   "noise")
    assert "xcp" not in ring and "xflt" not in ring and "stage_current_0" in ring
    assert "xcp" in pump and "xflt" in pump and "xring " not in pump
    # code 9 on the pump pins, most significant first
    assert [line.split()[3] for line in pump.splitlines() if line.startswith("vp")] == \
        ["0", "1.8", "0", "0", "1.8"]


# ---------------------------------------------------------------- worst over words
def budget_figures(jitter, cancel, l1m, corner):
    return {"jitter_ps": jitter, "cancel_gain_db": cancel, "ring_l1m_dbc": l1m,
            "ring_f3_corner_mhz": corner, "jitter_off_ps": 30.0}


@pytest.mark.parametrize("order", [(23.99, 18.3), (18.3, 23.99)])
def test_worst_budget_in_both_orders(order):
    words = {23.99: budget_figures(10.0, 9.0, -86.0, 80.0), 18.3: budget_figures(11.0, 7.0, -90.0, 120.0)}
    worst = noise.worst_budget({ratio: words[ratio] for ratio in order})
    assert worst == {"jitter_ps": 11.0, "cancel_gain_db": 7.0, "ring_l1m_dbc": -86.0,
                     "ring_f3_corner_mhz": 120.0}


def test_worst_budget_refuses_garbled_words():
    with pytest.raises(ValueError):
        noise.worst_budget({18.3: budget_figures(11.0, 7.0, -90.0, 120.0)})
    with pytest.raises(ValueError):
        noise.worst_budget({23.99: budget_figures(float("nan"), 7.0, -90.0, 120.0)})
    with pytest.raises(ValueError):
        noise.worst_budget({23.99: {"jitter_ps": 10.0}})
