# ==========================================================================
# test_logic.py : loop fit generator, logic bench logs, lint and reset
# ==========================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ullfracn import calaccuracy, calrule, fits_sv, logic_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))


# ----------------------------------------------------------------------------
# Fit generator
# ----------------------------------------------------------------------------

def write_rows(path, text):
    path.write_text(text)
    return path


def test_fit_recovers_polynomial(tmp_path):
    vctl = np.array([0.4, 0.6, 0.85, 1.0, 1.2, 1.3])
    du = vctl - 0.85
    table = np.array([1e9 * (1 + 0.35 * du - 0.15 * du ** 2 + 0.05 * du ** 3),
                      1.2e9 * (1 + 0.30 * du)])
    path = tmp_path / "tune.csv"
    fits_sv.write_tuning(path, vctl, table)
    read_vctl, read_table = fits_sv.read_tuning(path)
    assert np.allclose(read_vctl, vctl)
    fits = fits_sv.fit_bands(read_vctl, read_table)
    assert np.allclose(fits[0], [1e9, 0.35e9, -0.15e9, 0.05e9], rtol=1e-4, atol=3e5)
    assert np.allclose(fits[1], [1.2e9, 0.36e9, 0.0, 0.0], rtol=1e-4, atol=3e5)


def test_synthetic_set_as_stated():
    tt = fits_sv.fit_bands(fits_sv.SYNTH_VCTL, fits_sv.synthetic_table("tt"))
    ss = fits_sv.fit_bands(fits_sv.SYNTH_VCTL, fits_sv.synthetic_table("ss"))
    ff = fits_sv.fit_bands(fits_sv.SYNTH_VCTL, fits_sv.synthetic_table("ff"))
    assert tt.shape == (32, 4)
    assert np.allclose(tt[1:, 0] / tt[:-1, 0], 1.06)
    assert np.allclose(tt[:, 1] / tt[:, 0], 0.35)
    assert np.allclose(ss[:, 0] / tt[:, 0], 0.8)
    assert np.allclose(ff[:, 0] / tt[:, 0], 1.25)
    assert np.sqrt(tt[15, 0] * tt[16, 0]) == pytest.approx(0.85e9)
    with pytest.raises(ValueError):
        fits_sv.synthetic_table("sf")


def test_sixteen_band_table_is_read(tmp_path):
    rows = ["band,f_0.40,f_0.60,f_0.85,f_1.10,f_1.30,p_0.40"]
    rows += [f"{band},{1e8 * (band + 1)},{1.1e8 * (band + 1)},{1.2e8 * (band + 1)},"
             f"{1.3e8 * (band + 1)},{1.4e8 * (band + 1)},1e-3" for band in range(16)]
    vctl, table = fits_sv.read_tuning(write_rows(tmp_path / "t.csv", "\n".join(rows) + "\n"))
    assert table.shape == (16, 5) and vctl[2] == 0.85


GOOD_HEADER = "band,f_0.40,f_0.60,f_0.85,f_1.10\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD_HEADER + "0,1e8,2e8,3e8,4e8\n",                                  # one band only
    "code,f_0.40,f_0.60,f_0.85,f_1.10\n0,1,2,3,4\n1,2,3,4,5\n",         # first column
    "band,f_0.40,f_0.85\n0,1e8,2e8\n1,2e8,3e8\n",                       # two points
    GOOD_HEADER + "0,1e8,2e8,3e8,4e8\n1,2e8,3e8,4e8\n",                  # short row
    GOOD_HEADER + "0,1e8,2e8,3e8,4e8\n2,2e8,3e8,4e8,5e8\n",              # band skipped
    GOOD_HEADER + "0,1e8,2e8,-3e8,4e8\n1,2e8,3e8,4e8,5e8\n",             # negative
    GOOD_HEADER + "0,1e8,2e8,nan,4e8\n1,2e8,3e8,4e8,5e8\n",              # missing value
    GOOD_HEADER + "0,2e8,3e8,4e8,5e8\n1,1e8,2e8,3e8,4e8\n",              # falls with code
    "band,f_0.40,f_0.85,f_0.60,f_1.10\n0,1e8,2e8,3e8,4e8\n1,2e8,3e8,4e8,5e8\n",  # vctl order
    GOOD_HEADER + "0,1e8,2e8,3e8,4e8\n1,2e8,3e8,x,5e8\n",                # not a number
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(ValueError):
        fits_sv.read_tuning(write_rows(tmp_path / "bad.csv", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        fits_sv.read_tuning(tmp_path / "missing.csv")


FILTER = {"r1": 6e3, "c1": 120e-12, "c2": 2.5e-12, "r3": 8e3, "c3": 0.25e-12}
PRESETS = (0.5, 0.85, 1.2)


def committed_set(corner="tt"):
    vctl, table = fits_sv.read_tuning(CASES / f"ring_tuning_{corner}.csv")
    return fits_sv.fit_set(corner, fits_sv.fit_bands(vctl, table), 95e-6, PRESETS, FILTER)


def synthetic_set(corner="tt"):
    table = fits_sv.synthetic_table(corner)
    return fits_sv.fit_set(corner, fits_sv.fit_bands(fits_sv.SYNTH_VCTL, table), 95e-6, PRESETS, FILTER)


def test_render_holds_every_set():
    sets = fits_sv.stress_sets(committed_set())
    text = fits_sv.render(sets, "committed tables")
    assert f"localparam int  FIT_SETS    = {len(sets)};" in text
    assert "localparam int  FIT_BANDS   = 32;" in text
    assert text.count("fit_k[") == len(sets) * 32 * 4
    assert text.count("fit_expect_lock[") == len(sets) * len(fits_sv.WORDS)
    # the ring gate load is added to C3
    assert "fit_c3[0]    = 3.4000e-13;" in text
    with pytest.raises(ValueError):
        fits_sv.render([], "none")
    with pytest.raises(ValueError):
        fits_sv.render([sets[0], sets[0]], "twice")
    short = fits_sv.fit_set("short", sets[0]["k"][:16], 95e-6, PRESETS, FILTER)
    with pytest.raises(ValueError):
        fits_sv.render([sets[0], short], "mixed")


@pytest.mark.parametrize("change", [
    {"icp16": 0.0}, {"icp16": float("nan")}, {"presets": (0.85, 0.5, 1.2)}, {"presets": (0.5, 0.85)},
    {"filter": dict(FILTER, r1=-6e3)}, {"filter": {key: FILTER[key] for key in ("r1", "c1", "c2", "r3")}},
    {"coefficients": np.ones((33, 4))}, {"coefficients": np.ones((32, 3))},
])
def test_garbled_fit_set_fails(change):
    arguments = {"coefficients": committed_set()["k"], "icp16": 95e-6, "presets": PRESETS,
                 "filter": FILTER}
    arguments.update(change)
    with pytest.raises(ValueError):
        fits_sv.fit_set("bad", arguments["coefficients"], arguments["icp16"], arguments["presets"],
                        arguments["filter"])


def test_scaling_known_answers():
    base = synthetic_set()
    assert np.allclose(fits_sv.scaled(base, "k", kvco=1.25)["k"][:, 1], 1.25 * base["k"][:, 1])
    assert np.allclose(fits_sv.scaled(base, "k", kvco=1.25)["k"][:, 0], base["k"][:, 0])
    assert np.allclose(fits_sv.scaled(base, "o", offset=0.8)["k"], 0.8 * base["k"])
    wide = fits_sv.scaled(base, "s", spacing=2.0)["k"][:, 0]
    assert np.allclose(wide[1:] / wide[:-1], 1.06 ** 2)
    assert np.sqrt(wide[0] * wide[-1]) == pytest.approx(np.sqrt(base["k"][0, 0] * base["k"][-1, 0]))
    low = fits_sv.scaled(base, "v", vdd=1.71)["presets"]
    assert low == pytest.approx(tuple(value * 0.95 for value in PRESETS))


def test_expected_result_known_answer():
    base = synthetic_set()
    # 0.85 GHz lies midway between bands 15 and 16 at 0.85 V: a close call
    result = fits_sv.expected(base, 17.0)
    assert result["band"] in (15, 16) and result["close"] and result["lock"]
    # Band 15 at its own 0.85 V frequency. The parabola through the presets
    # gives about 341 counts/V against 307.2, and bands 14 and 15 select
    # entry 17, so the rule asks for 33 x 307.2 / 341 - 16, near 13.7.
    result = fits_sv.expected(base, base["k"][15, 0] / fits_sv.REF_HZ)
    assert result["band"] == 15 and not result["close"]
    assert result["lock_v"] == pytest.approx(0.85, abs=0.01)
    assert 12 <= result["code_low"] <= result["code_high"] <= 15
    # a word past the top band cannot calibrate
    assert not fits_sv.expected(fits_sv.scaled(base, "low", offset=0.5), 24.0)["lock"]


def test_table_entries_are_distinct():
    assert sorted(fits_sv.TABLE) == list(range(16, 32))
    assert all(abs(a - b) >= 7 for a, b in zip(fits_sv.TABLE, fits_sv.TABLE[1:]))


def test_offset_bounded_by_coverage():
    base = committed_set()
    assert fits_sv.covered(base)
    assert fits_sv.bounded_offset(base, 1.05) == 1.05
    high = fits_sv.bounded_offset(base, 3.0)
    low = fits_sv.bounded_offset(base, 0.3)
    assert 1.05 < high < 3.0 and 0.3 < low < 1.0
    assert fits_sv.covered(fits_sv.scaled(base, "h", offset=high))
    assert not fits_sv.covered(fits_sv.scaled(base, "h", offset=high * 1.01))
    assert not fits_sv.covered(fits_sv.scaled(base, "l", offset=low * 0.99))
    for fit in fits_sv.stress_sets(base)[1:]:
        assert all(fits_sv.expected(fit, ratio)["lock"] for ratio in fits_sv.WORDS)


# ----------------------------------------------------------------------------
# Block figures of the bench's own run
# ----------------------------------------------------------------------------

def admittance_log(r1=6e3, c1=120e-12, c2=2.5e-12, r3=8e3, c3=0.26e-12, icp=95e-6):
    values = {"icp_idle": 1e-9, "icp_on": icp + 1e-9, "preset1": 0.5, "preset2": 0.85,
              "preset3": 1.2}
    for name, hz in (("mid", logic_bench.MID_HZ), ("high", logic_bench.HIGH_HZ)):
        w = 2 * np.pi * hz
        y = 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1)) + 1 / r3
        values.update({f"{name}_in_re": y.real, f"{name}_in_im": y.imag,
                       f"{name}_r3_re": 1 / r3, f"{name}_r3_im": 0.0})
    w = 2 * np.pi * logic_bench.POLE_HZ
    values.update({"pole_re": 1 / r3, "pole_im": w * c3})
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def test_block_figures_known_answer():
    figures = logic_bench.block_figures(logic_bench.read_block_log("Note: op\n" + admittance_log()))
    assert figures["icp16"] == pytest.approx(95e-6)
    assert figures["presets"] == (0.5, 0.85, 1.2)
    assert figures["filter"] == pytest.approx(
        {"r1": 6e3, "c1": 120e-12, "c2": 2.5e-12, "r3": 8e3, "c3": 0.26e-12}, rel=1e-6)
    # C1 halved and R1 doubled are read as such
    halved = logic_bench.block_figures(logic_bench.read_block_log(admittance_log(r1=12e3, c1=60e-12)))
    assert halved["filter"]["c1"] == pytest.approx(60e-12, rel=1e-6)
    assert halved["filter"]["r1"] == pytest.approx(12e3, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    admittance_log().replace("preset3", "presetx"),
    admittance_log() + "preset1 = 0.5\n",
    admittance_log().replace("icp_on = ", "icp_on = nan ").replace("nan 9", "nan"),
    admittance_log(icp=-95e-6),
    admittance_log().replace("preset2 = 8.5", "preset2 = 1.5"),
    admittance_log(c3=-0.26e-12),
])
def test_garbled_block_log_fails(text):
    with pytest.raises(ValueError):
        logic_bench.block_figures(logic_bench.read_block_log(text))


def include_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    fits_sv.generate(fits_sv.stress_sets(committed_set()), folder / "loop_fits.svh",
                     "committed tt table, test figures")
    return folder


def test_three_point_table_gives_its_parabola():
    vctl = np.array([0.5, 0.85, 1.2])
    rows = np.array([[0.8e9, 1.0e9, 1.15e9], [0.9e9, 1.1e9, 1.3e9]])
    fits = fits_sv.fit_bands(vctl, rows)
    assert fits.shape == (2, 4)
    assert np.allclose(fits[:, 3], 0)
    for fit, row in zip(fits, rows):
        assert np.allclose(np.polynomial.polynomial.polyval(vctl - fits_sv.V0, fit), row)


def test_synthetic_tables_are_the_committed_cases():
    for corner in ("tt", "ss", "ff"):
        _, table = fits_sv.read_tuning(CASES / f"ring_synthetic_{corner}.csv")
        assert np.allclose(table, fits_sv.synthetic_table(corner), rtol=1e-6)


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------

GOOD_LOG = """  N.F 12.00000: band 10, pump 9
case cold_tt_12.00: 12 passed, 0 failed
  FAIL step_in_band at 2383.68 us: pump code 17
case step_in_band: 14 passed, 1 failed
case slow_slip: 5 passed, 0 failed
logic bench: 3 cases, 31 checks passed, 1 failed
"""


def test_bench_log_known_answer():
    assert logic_bench.parse_bench(GOOD_LOG) == {"cases": 3, "failures": 1, "passed": 31}
    clean = GOOD_LOG.replace("14 passed, 1 failed", "15 passed, 0 failed").replace(
        "31 checks passed, 1 failed", "32 checks passed, 0 failed")
    assert logic_bench.parse_bench(clean)["failures"] == 0


@pytest.mark.parametrize("log", [
    "",
    GOOD_LOG.replace("logic bench: 3 cases", "logic bench: 4 cases"),
    GOOD_LOG.replace("31 checks passed, 1 failed", "31 checks passed, 0 failed"),
    GOOD_LOG.replace("31 checks passed", "30 checks passed"),
    GOOD_LOG.rsplit("logic bench", 1)[0],
    GOOD_LOG + "logic bench: 3 cases, 31 checks passed, 1 failed\n",
    GOOD_LOG.replace("slow_slip: 5 passed", "step_in_band: 5 passed"),
    GOOD_LOG.replace("slow_slip: 5 passed", "slow_slip: 0 passed").replace("31 checks", "26 checks"),
    "logic bench: 0 cases, 0 checks passed, 0 failed\n",
])
def test_garbled_bench_log_fails(log):
    with pytest.raises(ValueError):
        logic_bench.parse_bench(log)


def test_reset_log():
    good = "reset test: 209 samples, 0 unknown output bits\n"
    assert logic_bench.parse_reset(good) == 0
    bad = "unknown mod[3] at 211.0 ns\nunknown mod[4] at 211.0 ns\n" \
          "reset test: 209 samples, 2 unknown output bits\n"
    assert logic_bench.parse_reset(bad) == 2
    for log in ("", good.replace("209", "0"), bad.replace("2 unknown", "1 unknown"), good + good):
        with pytest.raises(ValueError):
            logic_bench.parse_reset(log)


# ----------------------------------------------------------------------------
# Lint and reset test
# ----------------------------------------------------------------------------

def test_verilator_lint_is_clean():
    if shutil.which("verilator") is None:
        pytest.fail("verilator not on PATH")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "ullfracn_ctrl"]
                            + [str(path) for path in RTL], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr + result.stdout


def run_reset_test(folder, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not on PATH")
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "tests" / "rtl" / "ctrl_reset_tb.sv")] + [str(p) for p in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return logic_bench.parse_reset(result.stdout)


def test_reset_leaves_no_unknown_output(tmp_path):
    assert run_reset_test(tmp_path, RTL) == 0


def test_reset_test_sees_a_register_without_reset(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    for path in RTL:
        text = path.read_text()
        if path.name == "ullfracn_handoff.sv":
            text, count = re.subn(r"if \(!rst_n\) begin", "if (1'b0) begin", text)
            assert count == 1
        (copy / path.name).write_text(text)
    assert run_reset_test(tmp_path, sorted(copy.glob("*.sv"))) > 0


# ----------------------------------------------------------------------------
# Calibration rule and its arithmetic in the logic
# ----------------------------------------------------------------------------

def test_search_band_keeps_the_nearer():
    assert calrule.search_band([100, 200, 250, 270]) == 2       # 6 below, 14 above
    assert calrule.search_band([100, 200, 240, 262]) == 3       # 16 below, 6 above
    assert calrule.search_band([100, 200, 246, 266]) == 3       # tie keeps the upper
    assert calrule.search_band([300, 400]) == 0
    assert calrule.search_band([100, 200]) == 1
    with pytest.raises(ValueError):
        calrule.search_band([])


def test_pump_code_known_answers():
    word = calrule.word_value(20, 0)
    # straight line of 307.2 counts per volt through 1024: nominal, code = entry
    assert calrule.pump_code(916, 1024, 1132, 16, word) == (16, False, False)
    # twice the slope halves pump + 16
    assert calrule.pump_code(809, 1024, 1239, 16, word) == (0, False, False)
    assert calrule.pump_code(809, 1024, 1239, 0, word) == (0, True, False)
    assert calrule.pump_code(970, 1024, 1078, 16, word) == (31, True, False)
    assert calrule.pump_code(1100, 1024, 1000, 16, word) == (31, True, True)
    # the same fit seen from a word 10% higher is scaled down
    assert calrule.pump_code(916, 1024, 1132, 16, word, calrule.word_value(22, 0))[0] != 16
    assert calrule.calibration_fails(1030, 1100, 1200)
    assert not calrule.calibration_fails(900, 1000, 1100)


def test_in_band_edges():
    word = calrule.word_value(20, 0)
    assert calrule.in_band(916, 1024, 1132, word, word)
    # a word that needs the fit at 1.15 V of a straight line is out
    assert not calrule.in_band(916, 1024, 1132, word * 1024 // 1116, word)
    assert not calrule.in_band(916, 1024, 1132, word * 1024 // 940, word)
    assert calrule.in_band(916, 1024, 1132, word * 1024 // 1090, word)
    with pytest.raises(ValueError):
        calrule.in_band(916, 1024, 5000, word, word)
    with pytest.raises(ValueError):
        calrule.word_value(24, 1)


def test_exact_rule_known_answers():
    word = calrule.word_value(20, 0)
    # 216 counts over 0.7 V: pump + 16 = 32 x 307.2 x 0.35 / 108
    assert float(calrule.exact_quotient(916, 1024, 1132, 16, word)) == pytest.approx(32 * 107.52 / 108)
    assert calrule.exact_quotient(1100, 1024, 1000, 16, word) is None
    # the logic's quotient U / 2V beside it
    terms = calrule.fit_terms(916, 1024, 1132, 16, word)
    assert terms["U"] / (2 * terms["V"]) == pytest.approx(32 * 107.52 / 108, abs=0.03)


def test_accuracy_sweep_on_one_ring():
    figures = calaccuracy.sweep(calaccuracy.ring_sets()[:1], word_step=0.5)
    assert figures["cases"] > 1000 and figures["cal_cases"] > 500
    assert figures["failed_fits"] == 0 and figures["slope_bad"] == 0
    assert figures["code_step_max"] <= 1
    assert 0 < figures["cal_error_steps"] < 0.05 and 0 < figures["load_error_steps"] < 0.1


def vector_row(c0, c1, c2, entry, fit, now):
    code, clamped, bad = calrule.pump_code(c0, c1, c2, entry, fit, now)
    band = calrule.in_band(c0, c1, c2, fit, now)
    return (c0, c1, c2, entry, fit, now, code, int(clamped), int(bad), int(band))


def calc_vectors(count, seed=7):
    """Random fits of real rings and worse, with word pairs within 15% of each other."""
    rng = np.random.default_rng(seed)
    rows = []
    for index in range(count):
        c1 = int(rng.integers(700, 1400))
        low = int(rng.integers(-60, 400)) if index % 10 else int(rng.integers(-60, 10))
        high = int(rng.integers(-60, 400))
        c0, c2 = max(c1 - low, 0), min(c1 + high, calrule.COUNT_MAX)
        entry = int(rng.integers(0, 32))
        fit = calrule.word_value(int(rng.integers(12, 24)), int(rng.integers(0, 1 << 20)))
        now = fit if index % 3 == 0 else int(fit * rng.uniform(0.85, 1.15))
        now = min(max(now, calrule.word_value(12, 0)), calrule.word_value(24, 0))
        rows.append(vector_row(c0, c1, c2, entry, fit, now))
    return rows


def word_for_target(fit, halves, rng):
    """A word whose target from fit is exactly halves half counts, or None."""
    top = -(-halves * (fit >> calrule.WORD_DROP) // (2 * calrule.CAL_TARGET))
    now = (top << calrule.WORD_DROP) + int(rng.integers(0, 1 << calrule.WORD_DROP))
    if not calrule.word_value(12, 0) <= now <= calrule.word_value(24, 0):
        return None
    return now if calrule.target_halves(fit, now) == halves else None


def band_edge_vectors(count, seed=11):
    """Fits whose target lies exactly on the band test's edge (margin 0) and
    one step outside it (margin -1), above and below the band."""
    rng = np.random.default_rng(seed)
    rows = []
    while len(rows) < count:
        b2 = int(rng.integers(60, 1000))
        a2 = int(rng.integers(-b2 // 3, b2 // 3 + 1))
        if (a2 + b2) % 2:
            continue
        margin = -(len(rows) % 2)
        side = 1 if len(rows) % 4 < 2 else -1
        numerator = 25 * a2 + side * (35 * b2 - margin)
        if numerator % 49:
            continue
        c1 = int(rng.integers(900, 1150))
        c0, c2 = c1 - (b2 - a2) // 2, c1 + (b2 + a2) // 2
        fit = calrule.word_value(int(rng.integers(12, 24)), int(rng.integers(0, 1 << 20)))
        now = word_for_target(fit, numerator // 49 + 2 * c1, rng)
        if now is None or not all(0 <= count <= calrule.COUNT_MAX for count in (c0, c2)):
            continue
        rows.append(vector_row(c0, c1, c2, int(rng.integers(0, 32)), fit, now))
    return rows


def path_of(row):
    """The step at which the unit settles a vector's result."""
    terms = calrule.fit_terms(*row[:6])
    if terms["slope_bad"]:
        if not 0 < terms["b2"] < 1024:
            return "span"
        return "den" if "den" in terms else "reach"
    limit = 1 << calrule.ACC_BITS
    product, divisor = terms["U"], terms["V"]
    if product >= limit:
        return "high_scale"
    if product + divisor >= limit:
        return "high_round"
    if product < 31 * divisor:
        return "low"
    if product >= 95 * divisor:
        return "high_check"
    return {0: "code_0", 31: "code_31"}.get(terms["code"], "code")


PATHS = ("span", "reach", "den", "high_scale", "high_round", "high_check", "low", "code_0",
         "code_31", "code")


def path_vectors(per_path, seed=13):
    """Vectors drawn from wide fits and the whole word range until every
    path of the unit holds per_path of them."""
    rng = np.random.default_rng(seed)
    found = {path: [] for path in PATHS}
    for _ in range(200000):
        if all(len(rows) >= per_path for path, rows in found.items() if path != "high_round"):
            break
        c1 = int(rng.integers(0, 4096))
        c0 = int(np.clip(c1 - rng.integers(-200, 1200), 0, calrule.COUNT_MAX))
        c2 = int(np.clip(c1 + rng.integers(-200, 1200), 0, calrule.COUNT_MAX))
        fit = calrule.word_value(int(rng.integers(12, 25)), 0)
        fit = min(fit + int(rng.integers(0, 1 << 20)), calrule.word_value(24, 0))
        now = calrule.word_value(int(rng.integers(12, 25)), 0)
        now = min(now + int(rng.integers(0, 1 << 20)), calrule.word_value(24, 0))
        row = vector_row(c0, c1, c2, int(rng.integers(0, 32)), fit, now)
        rows = found[path_of(row)]
        if len(rows) < per_path:
            rows.append(row)
    # U + V carries only from a narrow span below 2^18, so the target is
    # stepped one half count at a time through fits that come near it
    while len(found["high_round"]) < per_path:
        c1 = int(rng.integers(900, 1100))
        c0, c2 = c1 - int(rng.integers(40, 120)), c1 + int(rng.integers(40, 120))
        fit = calrule.word_value(int(rng.integers(12, 16)), int(rng.integers(0, 1 << 20)))
        entry = int(rng.integers(0, 32))
        for halves in range(2 * c1 - 100, 2 * c1 + 100):
            now = word_for_target(fit, halves, rng)
            if now is not None and path_of(vector_row(c0, c1, c2, entry, fit, now)) == "high_round":
                found["high_round"].append(vector_row(c0, c1, c2, entry, fit, now))
                break
    return [row for path in PATHS for row in found[path]]


def test_vectors_reach_every_path_and_edge():
    rows = calc_vectors(400) + path_vectors(8)
    assert {path: sum(path_of(row) == path for row in rows) >= 8 for path in PATHS} \
        == {path: True for path in PATHS}
    edges = band_edge_vectors(16)
    assert [row[9] for row in edges] == [1, 0] * 8
    # the word range's ends, both ways
    low, high = calrule.word_value(12, 0), calrule.word_value(24, 0)
    assert calrule.target_halves(low, high) == 4096 and calrule.target_halves(high, low) == 1024


def test_gaincalc_matches_rule(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not on PATH")
    low, high = calrule.word_value(12, 0), calrule.word_value(24, 0)
    ends = [vector_row(916, 1024, 1132, 16, low, high), vector_row(916, 1024, 1132, 16, high, low),
            vector_row(600, 1024, 2000, 31, low, high), vector_row(900, 1024, 1100, 0, high, low)]
    rows = calc_vectors(400) + path_vectors(8) + band_edge_vectors(16) + ends
    assert sum(row[8] for row in rows) > 5 and sum(row[7] for row in rows) > 20
    assert 50 < sum(row[9] for row in rows) < 350
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    image = tmp_path / "gaincalc.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" / "rtl" / "gaincalc_tb.sv"),
                    str(ROOT / "rtl" / "ullfracn_gaincalc.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={vectors}"],
                            capture_output=True, text=True, timeout=120)
    last = re.search(r"(\d+) vectors, (\d+) passed, (\d+) failed", result.stdout)
    assert last is not None, result.stdout
    assert (int(last[1]), int(last[2]), int(last[3])) == (len(rows), len(rows), 0), result.stdout

    # a garbled vector file must fail
    vectors.write_text("1 2 3\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={vectors}"],
                            capture_output=True, text=True, timeout=60)
    last = re.search(r"(\d+) vectors, (\d+) passed, (\d+) failed", result.stdout)
    assert last is not None and int(last[3]) > 0, result.stdout


# ----------------------------------------------------------------------------
# Bench script
# ----------------------------------------------------------------------------

def test_bench_script_fails_outside_signoff(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_bench_script_fails_on_a_failed_simulation(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert logic_bench.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_benches_fail_without_rtl_or_include(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        logic_bench.run_benches(tmp_path)
    monkeypatch.setattr(logic_bench, "RTL", tmp_path / "empty")
    with pytest.raises(RuntimeError):
        logic_bench.run_benches(include_folder(tmp_path / "run"))


def test_benches_fail_on_broken_rtl(tmp_path, monkeypatch):
    broken = tmp_path / "rtl"
    broken.mkdir()
    for path in RTL:
        text = path.read_text()
        if path.name == "ullfracn_lockdet.sv":
            text = text.replace("endmodule", "")
        (broken / path.name).write_text(text)
    monkeypatch.setattr(logic_bench, "RTL", broken)
    with pytest.raises(RuntimeError):
        logic_bench.run_benches(include_folder(tmp_path / "run"))


def test_one_bench_case_runs(tmp_path):
    folder = include_folder(tmp_path / "run")
    image = folder / "logic_tb.vvp"
    logic_bench.compile_bench(logic_bench.LOOP_BENCH, image, folder)
    result = subprocess.run(["vvp", "-n", str(image), "+only=cal_fail"], capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    # 8 case checks and 14 unknown-output checks a case
    assert logic_bench.parse_bench(result.stdout) == {"cases": 2, "failures": 0, "passed": 36}
