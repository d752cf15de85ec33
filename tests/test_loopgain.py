# ==========================================================================
# test_loopgain.py : loop transfer, bandwidth, peaking and worst picks
# ==========================================================================

import math

import numpy as np
import pytest

from ullfracn.loopgain import (bandwidth_hz, closed_loop, open_loop, peaking_db, word_label,
                               worst_bandwidth, worst_peaking)

FREQUENCY = np.logspace(3, 9, 4001)


def second_order(zeta, natural_hz, icp=100e-6, kvco=300e6, ratio=20.0):
    """R and C that give a type II second-order loop of the given zeta and fn."""
    gain = icp * kvco / ratio
    omega = 2 * np.pi * natural_hz
    capacitance = gain / omega**2
    resistance = 2 * zeta * omega / gain
    s = 2j * np.pi * FREQUENCY
    return resistance + 1 / (s * capacitance), (icp, kvco, ratio)


def closed_form(zeta, natural_hz):
    """-3 dB frequency and peak of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    b = 1 + 2 * zeta**2
    bandwidth = natural_hz * math.sqrt(b + math.sqrt(b**2 + 1))
    a = 4 * zeta**2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peak = (1 + a * x) / ((1 - x)**2 + a * x)
    return bandwidth, 10 * math.log10(peak)


@pytest.mark.parametrize("zeta,natural_hz", [(0.707, 1e6), (0.5, 0.8e6), (1.2, 1.5e6)])
def test_second_order_loop_matches_closed_form(zeta, natural_hz):
    impedance, (icp, kvco, ratio) = second_order(zeta, natural_hz)
    closed = closed_loop(open_loop(FREQUENCY, impedance, icp, kvco, ratio, delay_s=0))
    bandwidth, peak = closed_form(zeta, natural_hz)
    assert bandwidth_hz(FREQUENCY, closed) == pytest.approx(bandwidth, rel=2e-3)
    assert peaking_db(closed) == pytest.approx(peak, abs=0.01)


def test_known_values_of_the_closed_form():
    # zeta 0.707: f3dB = 2.06 fn, peaking 2.09 dB
    bandwidth, peak = closed_form(0.707, 1.0)
    assert bandwidth == pytest.approx(2.058, abs=0.002)
    assert peak == pytest.approx(2.09, abs=0.01)


def test_doubled_pump_current_moves_the_bandwidth():
    impedance, (icp, kvco, ratio) = second_order(0.707, 1e6)
    single = bandwidth_hz(FREQUENCY, closed_loop(open_loop(FREQUENCY, impedance, icp, kvco, ratio, 0)))
    double = bandwidth_hz(FREQUENCY, closed_loop(open_loop(FREQUENCY, impedance, 2 * icp, kvco,
                                                           ratio, 0)))
    assert double / single > 1.6


def test_sampling_delay_adds_peaking():
    impedance, (icp, kvco, ratio) = second_order(0.707, 1e6)
    plain = peaking_db(closed_loop(open_loop(FREQUENCY, impedance, icp, kvco, ratio, 0)))
    delayed = peaking_db(closed_loop(open_loop(FREQUENCY, impedance, icp, kvco, ratio, 10e-9)))
    assert delayed > plain + 0.05


def test_open_loop_sign_and_slope():
    # pure capacitor: gain falls 40 dB a decade and starts at -180 degrees
    frequency = np.array([1e4, 1e5])
    impedance = 1 / (2j * np.pi * frequency * 100e-12)
    gain = open_loop(frequency, impedance, 100e-6, 300e6, 20.0, 0)
    assert abs(np.angle(gain[0], deg=True)) == pytest.approx(180, abs=1e-6)
    assert abs(gain[0]) / abs(gain[1]) == pytest.approx(100, rel=1e-9)
    # 100 uA x 300 MHz/V / 20 / (2 pi 1e4)^2 / 100 pF
    assert abs(gain[0]) == pytest.approx(1.5e3 / (2 * np.pi * 1e4)**2 / 100e-12, rel=1e-9)


# ---------------------------------------------------------------- worst picks
@pytest.mark.parametrize("values", [[1.9e6, 2.6e6, 1.5e6], [1.5e6, 2.6e6, 1.9e6]])
def test_worst_bandwidth_is_farthest_from_centre(values):
    assert worst_bandwidth(values) == 2.6e6
    assert worst_bandwidth(values[::-1]) == 2.6e6


@pytest.mark.parametrize("values", [[1.2, 1.8, 0.9], [0.9, 1.8, 1.2]])
def test_worst_peaking_is_the_largest(values):
    assert worst_peaking(values) == 1.8


# ---------------------------------------------------------------- garbled input
def test_garbled_transfer_raises():
    impedance, (icp, kvco, ratio) = second_order(0.707, 1e6)
    with pytest.raises(ValueError):
        open_loop(FREQUENCY[::-1], impedance, icp, kvco, ratio)
    with pytest.raises(ValueError):
        open_loop(FREQUENCY, impedance[:-1], icp, kvco, ratio)
    with pytest.raises(ValueError):
        open_loop(FREQUENCY, np.full(FREQUENCY.size, np.nan), icp, kvco, ratio)
    with pytest.raises(ValueError):
        open_loop(FREQUENCY, impedance, -icp, kvco, ratio)
    with pytest.raises(ValueError):
        open_loop(FREQUENCY, impedance, icp, float("nan"), ratio)


def test_sweep_that_misses_the_band_raises():
    impedance, (icp, kvco, ratio) = second_order(0.707, 1e6)
    closed = closed_loop(open_loop(FREQUENCY, impedance, icp, kvco, ratio, 0))
    with pytest.raises(ValueError):
        bandwidth_hz(FREQUENCY[FREQUENCY < 1e6], closed[FREQUENCY < 1e6])
    with pytest.raises(ValueError):
        bandwidth_hz(FREQUENCY[FREQUENCY > 5e6], closed[FREQUENCY > 5e6])
    with pytest.raises(ValueError):
        worst_bandwidth([])
    with pytest.raises(ValueError):
        worst_peaking([1.0, float("nan")])


def test_word_labels():
    assert [word_label(r) for r in (12.0, 18.3, 24.0, 23.99)] == ["12p0", "18p3", "24p0", "23p99"]


# ---------------------------------------------------------------- ring points
def test_ring_points_apply_the_rule_to_a_known_bank(monkeypatch, tmp_path):
    from ullfracn import loopgain

    def bank(header, netlist, workdir, points, load=None, name="tune"):
        hz = [(0.6e9 + 0.05e9 * band) + 300e6 * (vctl - 0.85) for band, vctl in points]
        return np.array(hz), np.zeros(len(points))

    monkeypatch.setattr(loopgain.ringtune, "simulate", bank)
    ring = loopgain.ring_points(tmp_path, "header", "netlist", (20.0, 14.5))
    word = ring["words"][20.0]
    assert ring["bands"] == 2 ** len(loopgain.ringtune.band_bits(0))
    assert (word["band"], word["code"]) == (8, 16)
    assert word["vctl"] == pytest.approx(0.85, abs=1e-9)
    assert word["kvco"] == pytest.approx(300e6, rel=1e-9)
    # 0.725 GHz: band 3 counts 264 and band 2 counts 247, so band 3 is nearer
    assert ring["words"][14.5]["band"] == 3
    assert ring["words"][14.5]["vctl"] == pytest.approx(0.85 - 0.025 / 0.3, abs=1e-9)


def fake_bank(header, netlist, workdir, points, load=None, name="tune"):
    hz = [(0.6e9 + 0.05e9 * band) + 300e6 * (vctl - 0.85) for band, vctl in points]
    return np.array(hz), np.zeros(len(points))


def test_unreachable_word_is_kept_with_its_reason(monkeypatch, tmp_path):
    from ullfracn import loopgain
    monkeypatch.setattr(loopgain.ringtune, "simulate", fake_bank)
    ring = loopgain.ring_points(tmp_path, "header", "netlist", (9.0, 20.0))
    assert "cal_fail" in ring["words"][9.0]["failure"]
    assert ring["words"][20.0]["failure"] is None


def test_loop_figures_leave_the_worst_out_when_a_word_fails(monkeypatch, tmp_path):
    from ullfracn import loopgain
    monkeypatch.setattr(loopgain.ringtune, "simulate", fake_bank)

    def blocks(folder, header, netlist, vdd, pump_code=16, vctl=0.85, period_s=None):
        return {"icp_a": 95e-6 * (pump_code + 16) / 32, "overlap_s": 0.3e-9}

    def filters(folder, header, netlist, vdd, loads, name="filter"):
        s = 2j * np.pi * FREQUENCY
        return [(FREQUENCY, 6e3 + 1 / (s * 120e-12)) for _ in loads]

    monkeypatch.setattr(loopgain.pfdcp, "block_figures", blocks)
    monkeypatch.setattr(loopgain, "filter_impedance", filters)
    ring = loopgain.ring_points(tmp_path, "header", "netlist", (9.0, 20.0, 16.0))

    figures, transfers, failures = loopgain.loop_figures(tmp_path, "h", "n", 1.8, ring,
                                                         ratios=(9.0, 20.0, 16.0), judged=(9.0, 20.0))
    assert figures["cal_fail_9p0"] == 1 and "bw_mhz" not in figures and "peaking_db" not in figures
    assert set(transfers) == {20.0, 16.0} and len(failures) == 2

    figures, _, failures = loopgain.loop_figures(tmp_path, "h", "n", 1.8, ring,
                                                 ratios=(20.0, 16.0), judged=(20.0, 16.0))
    assert not failures
    worst = max((figures["bw_mhz_20p0"], figures["bw_mhz_16p0"]), key=lambda bw: abs(bw - 2.0))
    assert figures["bw_mhz"] == worst
    assert figures["peaking_db"] == max(figures["peaking_db_20p0"], figures["peaking_db_16p0"])
