# ==========================================================================
# test_model.py : model fits, spur reading and step figures
# ==========================================================================

import math

import numpy as np
import pytest

from ullfracn import datapath_ref, model

CARRIER = 1.2e9


def jittered_edges(tones, carrier=CARRIER, stop=4e-6, drift_ppm=0.0, start=0.0):
    """Edge times of a carrier whose edges move by sum(A sin(2 pi f t + p))."""
    period = 1.0 / (carrier * (1 + drift_ppm * 1e-6))
    ideal = start + np.arange(0.0, stop, period)
    shift = np.zeros_like(ideal)
    for amplitude, hz, phase in tones:
        shift += amplitude * np.sin(2 * np.pi * hz * ideal + phase)
    return ideal + shift


def expected_dbc(amplitude, carrier=CARRIER):
    return 20 * math.log10(math.pi * carrier * amplitude)


# ---------------------------------------------------------------- oscillator fit

def test_fit_recovers_quadratic_law():
    vctl = np.array(model.FIT_VCTL)
    hz = 1.1e9 + 380e6 * (vctl - 0.85) - 90e6 * (vctl - 0.85) ** 2
    fit = model.fit_law(vctl, hz)
    assert fit["f0"] == pytest.approx(1.1e9, rel=1e-9)
    assert fit["k1"] == pytest.approx(380e6, rel=1e-6)
    assert fit["k2"] == pytest.approx(-90e6, rel=1e-6)
    assert fit["fit_error"] < 1e-9


def test_fit_inverse_on_rising_branch():
    fit = {"f0": 0.9e9, "k1": 300e6, "k2": -60e6, "v0": 0.85}
    for volts in (0.55, 0.85, 1.15):
        assert model.vctl_at(fit, model.law_hz(fit, volts)) == pytest.approx(volts, abs=1e-9)


def test_fit_refuses_garbled_points():
    with pytest.raises(ValueError):
        model.fit_law([0.5, 0.85], [1e9, 1.1e9])
    with pytest.raises(ValueError):
        model.fit_law([0.5, 0.85, 1.2], [1e9, float("nan"), 1.2e9])
    with pytest.raises(ValueError):
        model.vctl_at({"f0": 1e9, "k1": -1e8, "k2": 0.0, "v0": 0.85}, 1.1e9)


def test_band_count_follows_band_code():
    assert model.band_count() == 2 ** len(model.ringtune.band_bits(0))


# ---------------------------------------------------------------- gain calibration

def counts_for(slope, c1=1020):
    """c0, c1, c2 of a straight law of slope counts per volt."""
    return [round(c1 - 0.35 * slope), c1, round(c1 + 0.35 * slope)]


def test_pump_code_nominal_gain():
    assert model.calibration_pump_code(counts_for(307.2)) == (16, False)


def test_pump_code_factor_of_two():
    # twice the gain needs half of (code + 16)
    assert model.calibration_pump_code(counts_for(614.4)) == (0, False)


def test_pump_code_clamps_high():
    code, clamped = model.calibration_pump_code(counts_for(153.6))
    assert (code, clamped) == (31, True)


def test_pump_code_uses_table_entry():
    assert model.calibration_pump_code(counts_for(307.2), table_entry=20) == (20, False)


def test_pump_code_refuses_target_outside_counts():
    with pytest.raises(ValueError):
        model.calibration_pump_code([1030, 1100, 1170])


def test_calibration_counts_from_preset_frequencies():
    counts = model.calibration_counts([0.9e9, 1.2e9, 1.4e9], 24.0)
    assert counts == [768, 1024, 1194]
    with pytest.raises(ValueError):
        model.calibration_counts([0.9e9, 1.2e9], 24.0)


def test_window_fit_keeps_local_slope():
    vctl = np.array(model.ringtune.TUNE_VCTL)
    # a ring-like curve that bends more than a quadratic
    hz = 1e9 * (1 + 0.45 * (vctl - 0.85) - 0.3 * (vctl - 0.85) ** 3)
    fit = model.window_fit(vctl, hz, 7)
    assert fit["k1"] == pytest.approx(0.45e9 - 0.3e9 * 0.15**2, rel=1e-6)
    assert fit["preset_hz"] == pytest.approx([hz[0], hz[3], hz[-1]])
    assert fit["band"] == 7
    assert 0 < fit["fit_error"] < 5e-3
    # judged at the presets, the law's error there is the cube's
    fit = model.window_fit(vctl, hz, 7, judged=(0.5, 1.2))
    assert fit["fit_error"] == pytest.approx(abs(model.law_hz(fit, 0.5) / hz[0] - 1), rel=1e-6)


# ---------------------------------------------------------------- spur reading

def test_tone_read_within_a_tenth_of_a_db():
    edges = jittered_edges([(2e-12, 3.125e6, 0.4)])
    reading = model.spur_dbc(edges, CARRIER)
    assert reading["dbc"] == pytest.approx(expected_dbc(2e-12), abs=0.1)
    assert reading["offset_hz"] == pytest.approx(3.125e6, rel=1e-2)


def test_tone_read_under_drift_and_frequency_offset():
    edges = jittered_edges([(3e-12, 0.5e6, 1.0)], stop=4e-6, drift_ppm=40.0, start=1e-6)
    edges += 8e-12 * np.exp(-(edges - edges[0]) / 1.5e-6)
    reading = model.spur_dbc(edges, CARRIER)
    assert reading["dbc"] == pytest.approx(expected_dbc(3e-12), abs=0.3)
    assert reading["offset_hz"] == pytest.approx(0.5e6, rel=0.05)


def test_tone_factor_of_two_is_six_db():
    low = model.spur_dbc(jittered_edges([(1e-12, 6.25e6, 0.0)]), CARRIER)["dbc"]
    high = model.spur_dbc(jittered_edges([(2e-12, 6.25e6, 0.0)]), CARRIER)["dbc"]
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_largest_of_two_tones_in_both_orders():
    for big, small in ((2.5e6, 9.375e6), (9.375e6, 2.5e6)):
        edges = jittered_edges([(3e-12, big, 0.2), (1e-12, small, 1.1)])
        reading = model.spur_dbc(edges, CARRIER)
        assert reading["offset_hz"] == pytest.approx(big, rel=1e-2)
        assert reading["dbc"] == pytest.approx(expected_dbc(3e-12), abs=0.2)


def test_tone_outside_band_is_ignored():
    edges = jittered_edges([(5e-12, 40e6, 0.0), (1e-12, 5e6, 0.0)])
    reading = model.spur_dbc(edges, CARRIER, high_hz=25e6)
    assert reading["offset_hz"] == pytest.approx(5e6, rel=1e-2)


def test_spur_reading_refuses_garbled_edges():
    edges = jittered_edges([(1e-12, 5e6, 0.0)])
    with pytest.raises(ValueError):
        model.spur_dbc(edges[::-1], CARRIER)
    broken = edges.copy()
    broken[100] = float("nan")
    with pytest.raises(ValueError):
        model.spur_dbc(broken, CARRIER)
    with pytest.raises(ValueError):
        model.spur_dbc(edges[:10], CARRIER)
    with pytest.raises(ValueError):
        model.spur_dbc(edges, 0.0)
    with pytest.raises(ValueError):
        model.spur_dbc(edges, CARRIER, low_hz=30e6, high_hz=20e6)


def test_worst_spur_in_both_orders():
    assert model.worst_spur({23.99: -48.0, 23.3125: -39.5}) == (23.3125, -39.5)
    assert model.worst_spur({23.3125: -52.0, 23.99: -41.0}) == (23.99, -41.0)


def test_worst_spur_refuses_missing_reading():
    with pytest.raises(ValueError):
        model.worst_spur({})
    with pytest.raises(ValueError):
        model.worst_spur({23.99: float("nan"), 12.01: -50.0})


def test_word_tags_are_distinct():
    assert model.word_tag(23.99) == "23p99"
    assert model.word_tag(12.1875) == "12p1875"


# ---------------------------------------------------------------- oscillator edges

def test_output_edges_from_quadrature():
    time = np.arange(0.0, 20e-9, 5e-12)
    angle = 2 * np.pi * 1e9 * time
    edges = model.output_edges(time, -np.cos(angle), -np.sin(angle))
    # out rises where i = -cos crosses zero upward, a quarter period in
    assert edges[0] == pytest.approx(0.25e-9, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1e-9), abs=1e-15)


def test_output_edges_refuse_reversed_phase():
    time = np.arange(0.0, 10e-9, 5e-12)
    angle = 2 * np.pi * 1e9 * time
    with pytest.raises(ValueError):
        model.output_edges(time, -np.cos(angle), np.sin(angle))


# ---------------------------------------------------------------- step figures

def damped(first, stop=3e-6, rate=2.0e6, ring=1.0e6):
    """Reference edge times and a decaying, ringing error starting at first."""
    times = np.arange(0.0, stop, 20e-9)
    error = first * np.exp(-rate * times) * np.cos(2 * np.pi * ring * times)
    return times, error


def test_step_response_known_overshoot():
    times, error = damped(1e-9)
    response = model.step_response(times, error)
    # the first trough of exp(-2e6 t) cos(2 pi 1e6 t) is near t = 0.46 us
    trough = np.argmin(error)
    assert response["peak_s"] == pytest.approx(error[trough])
    assert response["peak_s"] < 0
    assert response["peak_time_s"] == pytest.approx(times[trough])
    assert response["first_s"] == pytest.approx(1e-9)


def test_step_response_sign_follows_first_error():
    times, error = damped(-1e-9)
    response = model.step_response(times, error)
    assert response["peak_s"] > 0
    assert response["peak_time_s"] == pytest.approx(times[np.argmax(error)])


def test_step_response_settling_time():
    times = np.arange(0.0, 4e-6, 10e-9)
    error = 1e-9 * np.exp(-times / 0.5e-6) * np.cos(2 * np.pi * 0.2e6 * times)
    response = model.step_response(times, error)
    outside = np.flatnonzero(np.abs(error) > 0.1e-9)
    assert response["settle_s"] == pytest.approx(times[outside[-1] + 1])
    assert 0.7e-6 < response["settle_s"] < 1.2e-6


def test_step_response_refuses_unsettled_or_garbled():
    times = np.arange(0.0, 1e-6, 20e-9)
    with pytest.raises(ValueError):
        model.step_response(times, 1e-9 * np.cos(2 * np.pi * 3e6 * times))
    with pytest.raises(ValueError):
        model.step_response(times, np.exp(-times / 1e-7))
    with pytest.raises(ValueError):
        model.step_response(times[:5], np.zeros(5))


def test_relative_difference_in_both_orders():
    first = {"peak_s": -20e-12, "peak_time_s": 0.5e-6, "settle_s": 1.0e-6}
    second = {"peak_s": -24e-12, "peak_time_s": 0.5e-6, "settle_s": 1.1e-6}
    assert model.relative_difference_pct(second, first) == pytest.approx(20.0)
    assert model.relative_difference_pct(first, second) == pytest.approx(100 * 4 / 24)


def test_reference_phase_error_known_lead():
    ratio = 24.0
    period = 1.0 / (ratio * model.REF_HZ)
    refs = np.arange(0.0, 2e-6, 1.0 / model.REF_HZ)
    vco = np.arange(-1e-9, 2.1e-6, period)
    # the output runs 30 ps ahead of its final phase for the first half
    vco = vco - np.where(vco < 1e-6, 30e-12, 0.0)
    times, error = model.reference_phase_error(refs, vco, ratio)
    assert error[1] == pytest.approx(30e-12, abs=1e-15)
    assert error[-1] == pytest.approx(0.0, abs=1e-15)


def test_settle_time_known_step():
    target = 1.1e9
    start = 0.5e-6
    edges = [0.0]
    time_now = 0.0
    while time_now < 6e-6:
        offset = 2000e-6 * math.exp(-(time_now - start) / 0.6e-6) if time_now > start else 0.0
        time_now += 1.0 / (target * (1 + offset))
        edges.append(time_now)
    settle = model.settle_time(np.array(edges), target, start)
    # 2000 ppm decays to 100 ppm after 0.6 us ln 20 = 1.8 us, plus the window lag
    assert 1.8e-6 < settle < 1.8e-6 + model.RELOCK_WINDOW_S + 0.1e-6


def test_settle_time_refuses_unsettled():
    edges = np.arange(0.0, 3e-6, 1.0 / 1.1e9)
    with pytest.raises(ValueError):
        model.settle_time(edges, 1.2e9, 0.5e-6)


# ---------------------------------------------------------------- deck

def nominal_figures(icell=5.9e-6):
    phase = np.linspace(0.0, 1 / 1.2e9, 9)
    down = np.linspace(-1 / 1.2e9, 0.0, 9)
    return {"cell_up_a": np.full(16, icell), "cell_dn_a": np.full(16, icell),
            "cell_up_b": np.full(16, icell), "cell_dn_b": np.full(16, icell),
            "overlap_s": 300e-12, "skew_s": 4e-12, "skew_up_s": -3e-12, "phase_s": phase,
            "charge_c": 16 * icell * phase, "phase_dn_s": down, "charge_dn_c": 16 * icell * down,
            "offset_s": 0.0, "icp_a": 16 * icell}


def test_shape_table_flat_for_linear_pump():
    for side in ("up", "dn"):
        table = model.shape_table(nominal_figures(), side)
        assert all(factor == pytest.approx(1.0) for _, factor in table)


def test_shape_table_refuses_falling_charge():
    figures = nominal_figures()
    figures["charge_c"] = -figures["charge_c"]
    with pytest.raises(ValueError):
        model.shape_table(figures)
    figures = nominal_figures()
    figures["charge_dn_c"] = -figures["charge_dn_c"]
    with pytest.raises(ValueError):
        model.shape_table(figures, "dn")


def test_shape_table_dn_side_runs_over_the_lone_width():
    figures = nominal_figures()
    down = figures["phase_dn_s"]
    # DN cells 10% weaker than their static current over the longest half
    slope = 16 * 5.9e-6
    figures["charge_dn_c"] = slope * np.where(down < down[4], 0.9 * (down - down[4]) + down[4], down)
    table = model.shape_table(figures, "dn")
    widths = [tau for tau, _ in table]
    assert widths == pytest.approx(list(-down[::-1] * 1e9))
    factors = dict(table)
    assert factors[-down[7] * 1e9] == pytest.approx(1.0)
    assert factors[-down[1] * 1e9] == pytest.approx(0.9)
    # the UP side is left alone
    assert all(factor == pytest.approx(1.0) for _, factor in model.shape_table(figures, "up"))


def test_shape_table_dn_scaled_by_dn_cells():
    figures = nominal_figures()
    figures["cell_dn_a"] = np.full(16, 2 * 5.9e-6)
    assert all(factor == pytest.approx(0.5) for _, factor in model.shape_table(figures, "dn"))
    assert all(factor == pytest.approx(1.0) for _, factor in model.shape_table(figures, "up"))


def test_shape_table_refuses_swapped_or_missing_curves():
    figures = nominal_figures()
    figures["phase_dn_s"], figures["phase_s"] = figures["phase_s"], figures["phase_dn_s"]
    for side in ("up", "dn"):
        with pytest.raises(ValueError):
            model.shape_table(figures, side)
    figures = nominal_figures()
    del figures["charge_dn_c"]
    with pytest.raises(KeyError):
        model.shape_table(figures, "dn")
    with pytest.raises(ValueError):
        model.shape_table(nominal_figures(), "both")


def test_pump_text_shapes_up_and_dn_pulses_apart():
    figures = nominal_figures()
    figures["charge_dn_c"] = 0.9 * figures["charge_dn_c"]
    text = model.pump_text(figures)
    sup = next(line for line in text.splitlines() if line.startswith("bsup_a"))
    sdn = next(line for line in text.splitlines() if line.startswith("bsdn_b"))
    assert "1, 0.83333, 1)" in sup
    assert "0.9, 0.83333, 0.9)" in sdn
    assert "(v(sup_a) - 1) * v(ua) * max(" in text
    assert "(v(sdn_b) - 1) * v(db) * min(" in text


def test_pump_text_skew_delays_path_b():
    text = model.pump_text(nominal_figures())
    assert ".model skew_a d_buffer rise_delay=1e-12" in text
    assert ".model skew_b d_buffer rise_delay=5e-12" in text
    assert "rise_delay=2.99e-10" in text


def test_pump_text_up_skew_delays_the_reference_of_path_a():
    text = model.pump_text(nominal_figures())
    assert ".model skew_ra d_buffer rise_delay=4e-12" in text
    assert ".model skew_rb d_buffer rise_delay=1e-12" in text
    assert "aup_a  armed pfd_ref_a " in text and "aup_b  armed pfd_ref_b " in text
    figures = nominal_figures()
    figures["skew_up_s"] = 6e-12
    text = model.pump_text(figures)
    assert ".model skew_ra d_buffer rise_delay=1e-12" in text
    assert ".model skew_rb d_buffer rise_delay=7e-12" in text
    del figures["skew_up_s"]
    with pytest.raises(KeyError):
        model.pump_text(figures)


def test_pump_text_refuses_short_cell_list():
    figures = nominal_figures()
    figures["cell_up_b"] = np.full(15, 5.9e-6)
    with pytest.raises(ValueError):
        model.pump_text(figures)


def test_word_bits_and_step():
    n_bits, f_bits = model.word_bits(23.99)
    assert int("".join(map(str, n_bits)), 2) == 23
    assert int("".join(map(str, f_bits)), 2) == round(0.99 * 2**20)
    text = model.logic_datapath([(0.0, 12.5), (1e-6, 13.0)], 1.8)
    assert "vn0    n0       0 pwl(0 0 1e-06 0 1.000001e-06 1.8)" in text
    with pytest.raises(ValueError):
        model.word_bits(24.5)


def test_start_follows_the_pipeline_fill():
    fit = {"f0": 1.2e9, "k1": 360e6, "k2": 0.0, "v0": 0.85}
    start = model.start_times(fit, 23.99, lead=100e-12)
    period = 1 / (23.99 * model.REF_HZ)
    fill = datapath_ref.LATENCY * datapath_ref.MOD_RESET * period
    assert start["first"] == pytest.approx(period / 4 + (model.DIVIDER_START - 1) * period + 11e-12)
    assert start["locked"] - start["first"] == pytest.approx(fill)
    assert start["locked"] - datapath_ref.MOD_RESET * period < start["release"] < start["locked"]
    assert start["reference"] == pytest.approx(start["locked"] + 100e-12)
    refs = model.reference_edges(fit, 23.99, 100e-12, 1e-6)
    assert refs[0] == pytest.approx(start["first"] + 100e-12)


def test_deck_runs_the_pre_run_before_its_times():
    fit = {"f0": 1.2e9, "k1": 360e6, "k2": 0.0, "v0": 0.85, "band": 9}
    text = model.model_deck("header.spice", "netlist.spice", 1.8, fit, nominal_figures(),
                            [(0.0, 23.99), (1e-6, 23.5)], 2e-6, gain=[(1e-6, 0.9)])
    start = model.start_times(fit, 23.99)
    shift = start["shift"]
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(2e-6 + shift, rel=1e-5)
    assert f"{1e-6 + shift:.12g}" in text
    arm = next(line for line in text.splitlines() if line.startswith("varm"))
    assert f"{start['release']:.6g}" in arm
    assert "brail  cp 0 i = (max(v(cp) - v(VDD), 0) + min(v(cp), 0))" in text
    assert "aone" not in text


def test_spur_reading_refuses_record_too_short_for_band():
    edges = jittered_edges([(2e-12, 3e6, 0.0)], stop=1e-6)
    with pytest.raises(ValueError):
        model.spur_dbc(edges, CARRIER, low_hz=0.4e6)


def test_relock_step_from_band_fit():
    fit = {"f0": 0.9e9, "k1": 330e6, "k2": 0.0, "v0": 0.85}
    low, high = model.relock_words(fit)
    assert low == pytest.approx((0.9e9 - 0.15 * 330e6) / 50e6)
    assert high == pytest.approx((0.9e9 + 0.15 * 330e6) / 50e6)


def test_relock_step_refuses_words_out_of_range():
    with pytest.raises(ValueError):
        model.relock_words({"f0": 1.25e9, "k1": 330e6, "k2": 0.0, "v0": 0.85})


def test_pump_gain_step():
    text = model.pump_text(nominal_figures(), gain=[(0.5e-6, 0.9)])
    assert "vgain  gain 0 pwl(0 1 5e-07 1 5.00001e-07 0.9)" in text
    assert "1u * v(gain) *" in text


def test_shape_table_follows_a_bent_curve():
    figures = nominal_figures()
    phase = figures["phase_s"]
    # 20% less charge for the first half of the period, then the full slope
    slope = 16 * 5.9e-6
    figures["charge_c"] = slope * np.where(phase < phase[4], 0.8 * phase, phase - 0.2 * phase[4])
    table = dict(model.shape_table(figures))
    assert table[phase[1] * 1e9] == pytest.approx(0.8)
    assert table[phase[7] * 1e9] == pytest.approx(1.0)


# ---------------------------------------------------------------- pump code scaling
def reference_figures(icell=5.9e-6):
    figures = nominal_figures(icell)
    figures.update(offset_slope_a=16 * icell, trim_a=(39e-9, np.full(5, 39e-9)))
    return figures


def test_dac_ratio_follows_code_plus_sixteen():
    assert model.dac_ratio(16) == 1.0
    assert model.dac_ratio(0) == pytest.approx(0.5)
    assert model.dac_ratio(31) == pytest.approx(47 / 32)
    assert model.dac_ratio(31, reference=0) == pytest.approx(47 / 16)


def test_dac_ratio_refuses_codes_outside_five_bits():
    for code in (-1, 32, 3.0, True, None):
        with pytest.raises(ValueError):
            model.dac_ratio(code)
    with pytest.raises(ValueError):
        model.dac_ratio(5, reference=40)


def test_scaled_pump_scales_currents_and_keeps_timing():
    reference = reference_figures()
    scaled = model.scaled_pump(reference, 0)
    assert scaled["icp_a"] == pytest.approx(8 * 5.9e-6)
    assert np.allclose(scaled["cell_dn_b"], 5.9e-6 / 2)
    assert np.allclose(scaled["charge_c"], reference["charge_c"] / 2)
    assert np.allclose(scaled["charge_dn_c"], reference["charge_dn_c"] / 2)
    assert scaled["offset_slope_a"] == pytest.approx(reference["offset_slope_a"] / 2)
    for key in ("skew_s", "overlap_s", "offset_s", "phase_s", "trim_a"):
        assert scaled[key] is reference[key]
    assert scaled["pump_code"] == 0
    # the reference itself is left alone, and the shape of the pulse too
    assert reference["icp_a"] == pytest.approx(16 * 5.9e-6)
    assert model.shape_table(scaled) == model.shape_table(reference)
    assert model.shape_table(scaled, "dn") == model.shape_table(reference, "dn")


def test_scaled_pump_without_offset_slope():
    """The model's own block figures hold no offset: the rest scales alone."""
    reference = nominal_figures()
    scaled = model.scaled_pump(reference, 31)
    assert "offset_slope_a" not in scaled
    assert scaled["icp_a"] == pytest.approx(16 * 5.9e-6 * 47 / 32)
    assert np.allclose(scaled["charge_c"], reference["charge_c"] * 47 / 32)
    assert scaled["overlap_s"] == reference["overlap_s"]


def test_scaled_pump_refuses_missing_or_garbled_figures():
    figures = reference_figures()
    del figures["charge_c"]
    with pytest.raises(ValueError):
        model.scaled_pump(figures, 4)
    figures = reference_figures()
    figures["cell_up_a"] = np.full(16, np.nan)
    with pytest.raises(ValueError):
        model.scaled_pump(figures, 4)


def test_scaling_error_known_answer():
    reference = reference_figures()
    simulated = model.scaled_pump(reference, 31)
    simulated["icp_a"] *= 1.02
    simulated["cell_up_b"] = simulated["cell_up_b"].copy()
    simulated["cell_up_b"][3] *= 0.95
    curve = simulated["charge_c"].copy()
    span = curve.max() - curve.min()
    curve[4] += 0.03 * span
    simulated["charge_c"] = curve
    errors = model.scaling_error(model.scaled_pump(reference, 31), simulated)
    assert errors["icp_a_pct"] == pytest.approx(100 * (1 / 1.02 - 1) * -1, rel=1e-6)
    assert errors["cell_up_b_pct"] == pytest.approx(100 * (1 / 0.95 - 1), rel=1e-6)
    assert errors["cell_dn_a_pct"] == pytest.approx(0.0, abs=1e-9)
    assert errors["charge_c_pct"] == pytest.approx(3.0, rel=1e-6)


def test_scaling_error_refuses_other_phases():
    reference = reference_figures()
    simulated = model.scaled_pump(reference, 0)
    simulated["phase_s"] = simulated["phase_s"] * 2
    with pytest.raises(ValueError):
        model.scaling_error(model.scaled_pump(reference, 0), simulated)


# ---------------------------------------------------------------- band search of the model
LADDER = 0.55e9 * 1.031 ** np.arange(32)


def test_bracket_bands_known_answer():
    search = {band: LADDER[band] for band in (0, 8, 16, 24, 31)}
    # between bands 8 and 16, the crossing lies near band 12
    wanted = model.bracket_bands(search, LADDER[12] * 1.001)
    assert wanted == [12, 13]
    search.update({band: LADDER[band] for band in wanted})
    assert model.bracket_bands(search, LADDER[12] * 1.001) == []
    # beyond the top band and below band 0 nothing more is needed
    assert model.bracket_bands(search, LADDER[31] * 2) == []
    assert model.bracket_bands(search, LADDER[0] / 2) == []


def test_bracket_bands_refuses_garbled_search():
    with pytest.raises(ValueError):
        model.bracket_bands({0: 1e9, 31: 0.9e9}, 0.95e9)
    with pytest.raises(ValueError):
        model.bracket_bands({0: 1e9, 31: float("nan")}, 0.95e9)
    with pytest.raises(ValueError):
        model.bracket_bands({}, 0.95e9)


def test_filled_search_reads_between_run_bands():
    search = {0: 0.5e9, 16: 0.8e9, 31: 1.6e9}
    filled = model.filled_search(search)
    assert filled.shape == (32,)
    assert filled[[0, 16, 31]] == pytest.approx([0.5e9, 0.8e9, 1.6e9])
    assert filled[8] == pytest.approx(np.sqrt(0.5e9 * 0.8e9))
    assert np.all(np.diff(filled) > 0)
    with pytest.raises(ValueError):
        model.filled_search({0: 0.5e9, 16: 0.8e9})


class FakeModel(model.Model):
    """Model with the ring's runs replaced by a known bank, and no build."""

    def __init__(self, bank):
        self.search, self.tuning, self.fits, self.runs = {}, {}, {}, 0
        self.bank, self.points = bank, []

    def ring_run(self, points, name):
        self.points += points
        return np.array([self.bank(band, volts) for band, volts in points])


def bent_bank(band, volts):
    return LADDER[band] * (1 + 0.42 * (volts - 0.85) - 0.2 * (volts - 0.85) ** 2)


def test_model_search_picks_the_full_search_band_for_both_rules():
    from ullfracn import calibration, ringtune
    full = np.array([bent_bank(band, ringtune.SEARCH_VCTL) for band in range(32)])
    words = np.linspace(12.0, 24.0, 97)
    context = FakeModel(bent_bank)
    context.search_for(words * model.REF_HZ)
    for ratio in words:
        target = ratio * model.REF_HZ
        assert context.band_for(target) == ringtune.choose_band(full, target)
        counts = calibration.counts_for(full, ratio, calibration.SEARCH_CYCLES)
        assert context.count_band(ratio) == calibration.band_choice(counts)


def test_model_tuning_takes_the_search_point():
    context = FakeModel(bent_bank)
    context.prepare([23.99 * model.REF_HZ])
    band = context.band_for(23.99 * model.REF_HZ)
    assert context.points.count((band, 0.85)) == 1
    expected = [bent_bank(band, volts) for volts in model.FIT_VCTL]
    assert np.allclose(context.tuning[band], expected)
    fit = context.fit(23.99 * model.REF_HZ)
    assert fit["preset_hz"] == pytest.approx([expected[0], expected[2], expected[-1]])


def test_model_tuning_refuses_band_without_search_point():
    context = FakeModel(bent_bank)
    with pytest.raises(RuntimeError):
        context.tune([5])


def test_model_search_runs_few_bands_and_tunes_once():
    from ullfracn import budget
    context = FakeModel(bent_bank)
    spur = [ratio * model.REF_HZ for ratio in model.SPUR_WORDS]
    context.prepare(spur + [model.RELOCK_TARGET_HZ], budget.RING_WORDS)
    searched = [point for point in context.points if point[1] == 0.85 and point[0] in context.search]
    assert len(context.search) < 24
    tuned = {band for band, volts in context.points if volts == 0.5}
    assert tuned == set(context.tuning)
    before = len(context.points)
    ring = context.ring_words(budget.RING_WORDS)
    fit = context.fit(23.99 * model.REF_HZ)
    assert len(context.points) == before
    word = ring["words"][18.3]
    assert word["failure"] is None and word["band"] in context.tuning
    assert fit["band"] == context.band_for(23.99 * model.REF_HZ)
    assert searched


def test_comparison_window_is_centred_on_the_preset():
    from ullfracn.model import comparison_window
    low, high = comparison_window(1.007)
    assert abs(low - 0.907) < 1e-12 and abs(high - 1.107) < 1e-12
    low, high = comparison_window(0.55, reach=0.05)
    assert abs(low - 0.5) < 1e-12 and abs(high - 0.6) < 1e-12


def test_comparison_fit_meets_the_table_at_the_preset():
    # cubic tuning curve of band 28 at tt, rounded to 1 MHz
    curve = (-413e6, 215e6, 522e6, 1164e6)
    vctl = np.linspace(0.5, 1.2, 701)
    hz = np.polyval(curve, vctl - 0.85)
    preset = 0.9156
    wanted = np.polyval(curve, preset - 0.85)
    wide = model.window_fit(vctl, hz, 28, window=(0.7, preset + 0.1))
    centred = model.window_fit(vctl, hz, 28, window=model.comparison_window(preset))
    assert model.law_hz(wide, preset) / wanted - 1 < -150e-6
    assert abs(model.law_hz(centred, preset) / wanted - 1) < 5e-6

# ---------------------------------------------------------------- lone pulses into the filter

def test_lone_pulse_sequence_rises_on_both_sides():
    phases, up, down = model.lone_pulse_sequence((0.0, 0.5e-9, 1.0e-9), repeat=2)
    assert phases == [0.0, -1.0e-9, -1.0e-9, -0.5e-9, -0.5e-9, 0.0, 0.0,
                      0.5e-9, 0.5e-9, 1.0e-9, 1.0e-9]
    assert [phases[index] for index in up] == [0.0, 0.0, 0.5e-9, 0.5e-9, 1.0e-9, 1.0e-9]
    assert [phases[index] for index in down] == [-1.0e-9, -1.0e-9, -0.5e-9, -0.5e-9, 0.0, 0.0]
    # the widest DN cycle is the first after the lead-in, which neither side takes
    assert down[0] == 1 and 0 not in up
    assert len(model.lone_pulse_sequence()[0]) == 1 + 17 * model.LONE_PULSE_REPEAT
    for widths in ((0.0, 1e-9), (0.0, 1e-9, 0.5e-9), (0.1e-9, 0.5e-9, 1e-9)):
        with pytest.raises(ValueError):
            model.lone_pulse_sequence(widths)
    with pytest.raises(ValueError):
        model.lone_pulse_sequence((0.0, 0.5e-9, 1.0e-9), repeat=0)


def test_lone_pulse_curves_take_the_pump_bench_form():
    phases, up, down = model.lone_pulse_sequence((0.0, 0.5e-9, 1.0e-9), repeat=1)
    # UP at 97 uA, DN at 90 uA, 1 fC of UP offset at zero phase
    charges = [1e-15 + (97e-6 if phase > 0 else 90e-6) * phase for phase in phases]
    curves = model.lone_pulse_curves(phases, charges, up, down)
    assert curves["phase_s"] == pytest.approx([0.0, 0.5e-9, 1.0e-9])
    assert curves["phase_dn_s"] == pytest.approx([-1.0e-9, -0.5e-9, 0.0])
    # lines through zero: the offset is the skews' part of the model
    assert curves["charge_c"] == pytest.approx([0.0, 48.5e-15, 97e-15])
    assert curves["charge_dn_c"] == pytest.approx([-90e-15, -45e-15, 0.0])
    figures = {**nominal_figures(), **curves}
    figures["cell_dn_a"] = np.full(16, 90e-6 / 16)
    assert [factor for _, factor in model.shape_table(figures, "dn")] == pytest.approx([1.0] * 3)


def test_lone_pulse_lines_leave_out_a_ring_from_cycle_to_cycle():
    phases, up, down = model.lone_pulse_sequence()
    # 95 uA, and a ring of 20 fC that alternates from one cycle to the next
    charges = [95e-6 * phase + (20e-15 if index % 2 else -20e-15)
               for index, phase in enumerate(phases)]
    curves = model.lone_pulse_curves(phases, charges, up, down)
    assert np.gradient(curves["charge_c"], curves["phase_s"]) == pytest.approx([95e-6] * 9, rel=0.02)
    assert np.gradient(curves["charge_dn_c"], curves["phase_dn_s"]) == pytest.approx([95e-6] * 9,
                                                                                      rel=0.02)


def test_lone_pulse_curves_refuse_bad_charges():
    phases, up, down = model.lone_pulse_sequence((0.0, 0.5e-9, 1.0e-9))
    good = [90e-6 * phase for phase in phases]
    with pytest.raises(ValueError):
        model.lone_pulse_curves(phases, [-charge for charge in good], up, down)
    with pytest.raises(ValueError):
        model.lone_pulse_curves(phases, good[:-1], up, down)
    with pytest.raises(ValueError):
        model.lone_pulse_curves(phases, good[:-1] + [float("nan")], up, down)
    with pytest.raises(ValueError):
        model.lone_pulse_curves(phases, good, up[:2], down)


def test_filter_load_puts_the_filter_behind_a_sense_source():
    from ullfracn import pfdcp
    block = pfdcp.detectors_and_pump("up_a", "dn_a", "up_b", "dn_b", " ".join(["0"] * 16),
                                     "VDD 0 0 0 0", "VDD 0 0 0 0", 0.9156)
    text = model.filter_load(block, 0.9156)
    assert "vhold out 0" not in text
    assert "vsense out cpf 0" in text and "xflt   cpf vctl 0 filter" in text
    assert "ibias vctl VDD 0 bias" in text
    with pytest.raises(RuntimeError):
        model.filter_load(block, 0.85)


def test_lone_pulse_deck_reads_the_sense_current(tmp_path):
    phases, _, _ = model.lone_pulse_sequence()
    text = model.lone_pulse_deck("h.spice", "n.spice", 1.8, 0.9156, 16, phases, "lone.raw")
    assert text.startswith("lone pulses into the loop filter\n")
    assert "save i(vsense)" in text and "write lone.raw" in text
    assert ".ic v(cpf)=0.91560 v(vctl)=0.91560 v(xflt.nz)=0.91560" in text
    assert text.count("sky130_fd_sc_hd__inv_4") == 3


def test_ring_run_splits_into_two_decks_and_keeps_point_order():
    decks = []

    class Split(FakeModel):
        def ring_deck(self, points, name):
            decks.append((name, list(points)))
            return np.array([1e9 * band + 1e6 * volts for band, volts in points])

    context = Split(bent_bank)
    points = [(3, 0.5), (3, 0.7), (9, 0.5), (9, 0.7), (12, 1.2)]
    hz = model.Model.ring_run(context, points, "tune1")
    assert sorted(decks) == [("tune1a", points[:3]), ("tune1b", points[3:])]
    assert hz == pytest.approx([1e9 * band + 1e6 * volts for band, volts in points])
    decks.clear()
    model.Model.ring_run(context, points[:3], "coarse")
    assert decks == [("coarse", points[:3])]
