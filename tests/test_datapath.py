# ============================================================================
# test_datapath.py : datapath reference and Icarus testbench
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ullfracn import datapath_ref as ref

ROOT = Path(__file__).resolve().parents[1]

RTL = ["ullfracn_datapath.sv", "lfsr17.sv", "mash11.sv", "phase_accumulator.sv",
       "modulus_encoder.sv", "dwa.sv"]
BENCH = ROOT / "tests" / "rtl" / "datapath_tb.sv"
RATIOS = [23.99, 12.0, 15.5, 20.5, 24.0]

# carries each bench case must show, so that the whole range -1 to +2 is seen
CARRIES_SEEN = {
    (23.99, True):  (0, 1, 2),
    (12.01, True):  (-1, 0, 1),
    (17.3,  False): (-1, 0, 1, 2),
}


# ----------------------------------------------------------------------------
# Reference model
# ----------------------------------------------------------------------------

def test_word_known_answers():
    assert ref.word_from_ratio(23.99) == (23, 1038090)
    assert ref.word_from_ratio(15.5) == (15, 1 << 19)
    assert ref.word_from_ratio(24.0) == (24, 0)
    assert ref.word_from_ratio(12.0) == (12, 0)


@pytest.mark.parametrize("word", [(30, 0), (11, 5), (24, 1), (12, 1 << 20), (12, -1),
                                  (12.5, 0), (True, 0)])
def test_garbled_word_raises(word):
    with pytest.raises(ValueError):
        ref.run(*word)


@pytest.mark.parametrize("ratio", [30.0, 11.99, 24.01, float("nan"), "23.99"])
def test_garbled_ratio_raises(ratio):
    with pytest.raises(ValueError):
        ref.word_from_ratio(ratio)


def test_lfsr_is_maximal_length():
    bits = ref.lfsr_bits((1 << 17) + 40)
    period = (1 << 17) - 1
    assert np.array_equal(bits[:40], bits[period:period + 40])
    assert not np.array_equal(bits[:40], bits[period - 1:period + 39])
    assert bits[:period].sum() == 1 << 16
    with pytest.raises(ValueError):
        ref.lfsr_bits(8, seed=0)


def test_mash_known_answers():
    # one quarter: a carry every fourth step, shaped by the second stage
    y, _ = ref.mash11(np.full(64, 1 << 19))
    assert y.sum() == 16
    assert set(np.unique(y)) <= {-1, 0, 1, 2}
    y, _ = ref.mash11(np.zeros(16, dtype=np.int64))
    assert not y.any()
    with pytest.raises(ValueError):
        ref.mash11(np.array([1 << 21]))


def test_phase_accumulator_carry_is_floor():
    carry, residue = ref.phase_accumulate(np.array([-1, 17, 17, 0]))
    assert carry.tolist() == [-1, 2, 1, 0]
    assert residue.tolist() == [15, 0, 1, 1]


def test_modulus_saturates():
    assert ref.encode_modulus(24, [2, -1]).tolist() == [26, 23]
    assert ref.encode_modulus(31, [2]).tolist() == [31]
    assert ref.encode_modulus(7, [-1]).tolist() == [8]


def test_dwa_rotation_uses_cells_evenly():
    sel, pointer = ref.dwa_select(np.full(16, 5), rotate=True)
    assert sel[0] == 0x001F and sel[1] == 0x03E0 and sel[3] == 0x800F
    assert pointer[:4].tolist() == [0, 5, 10, 15]
    usage = ((sel[:, None] >> np.arange(16)) & 1).sum(axis=0)
    assert usage.tolist() == [5] * 16

    sel, pointer = ref.dwa_select(np.array([3, 7]), rotate=False)
    assert sel.tolist() == [0x0007, 0x007F] and not pointer.any()
    with pytest.raises(ValueError):
        ref.dwa_select(np.array([16]), rotate=True)


@pytest.mark.parametrize("ratio", RATIOS + [12.01, 17.3])
@pytest.mark.parametrize("cancel", [True, False])
def test_mean_modulus_equals_ratio(ratio, cancel):
    # The mean over K cycles is off by the phase left at the end over K, up to
    # 1/K, so 1e-4 needs more than 10000 cycles.
    # The first LATENCY intervals are MOD_RESET while the pipeline fills.
    n_int, f_frac = ref.word_from_ratio(ratio)
    trace = ref.run(n_int, f_frac, cancel=cancel, cycles=16384 + ref.LATENCY)
    assert (trace.mod[:ref.LATENCY] == ref.MOD_RESET).all()
    assert abs(trace.mod[ref.LATENCY:].mean() - ref.word_ratio(n_int, f_frac)) < 1e-4

    short = ref.run(n_int, f_frac, cancel=cancel, cycles=4096 + ref.LATENCY)
    assert abs(short.mod[ref.LATENCY:].mean() - ref.word_ratio(n_int, f_frac)) < 1.0 / 4096


@pytest.mark.parametrize("latency", [0, 1])
@pytest.mark.parametrize("ratio", RATIOS + [12.01, 17.3])
@pytest.mark.parametrize("cancel", [True, False])
def test_lead_matches_residue(ratio, cancel, latency):
    n_int, f_frac = ref.word_from_ratio(ratio)
    trace = ref.run(n_int, f_frac, cancel=cancel, cycles=4096, mod_latency=latency)
    error = ref.check_alignment(trace)
    assert trace.mod.min() >= 11 and trace.mod.max() <= 26
    assert trace.carry.min() >= -1 and trace.carry.max() <= 2
    assert not trace.residue[:ref.LATENCY + latency + 1].any()
    if cancel and ratio == 23.99:
        assert trace.residue.min() == 0 and trace.residue.max() == 15
        assert np.abs(error).max() > 0.05


def test_alignment_check_catches_wrong_sign_and_edge():
    n_int, f_frac = ref.word_from_ratio(23.99)
    trace = ref.run(n_int, f_frac, cycles=512)
    good = trace.residue.copy()

    trace.residue = (16 - good) % 16
    with pytest.raises(AssertionError):
        ref.check_alignment(trace)

    trace.residue = np.roll(good, 1)
    with pytest.raises(AssertionError):
        ref.check_alignment(trace)

    late = ref.run(n_int, f_frac, cycles=512, mod_latency=1)
    late.residue = np.roll(late.residue, -1)
    with pytest.raises(AssertionError):
        ref.check_alignment(late)


def test_locked_start_follows_the_fill():
    start = ref.locked_start(*ref.word_from_ratio(23.99))
    assert start["edges"] == ref.LATENCY
    assert start["periods"] == ref.LATENCY * ref.MOD_RESET
    assert start["before"] == start["periods"] - ref.MOD_RESET
    assert start["lead"] == 0.0
    late = ref.locked_start(*ref.word_from_ratio(12.01), mod_latency=1)
    assert late["edges"] == ref.LATENCY + 1 and late["periods"] == late["edges"] * ref.MOD_RESET


def test_carry_range_is_seen():
    # cancel mode carries -1 only for a fine step under one sixteenth
    seen = set()
    for ratio in (23.99, 12.01):
        trace = ref.run(*ref.word_from_ratio(ratio), cycles=4096)
        seen |= {c for c, count in ref.carry_histogram(trace).items() if count}
    assert seen == {-1, 0, 1, 2}


# ----------------------------------------------------------------------------
# Icarus testbench
# ----------------------------------------------------------------------------

CASES = [(ratio, cancel, True, True) for ratio in RATIOS for cancel in (True, False)] + [
    (12.01, True, True, True),
    (17.3, True, True, True),
    (17.3, False, True, True),
    (23.99, True, False, False),
    (20.5, True, True, False),
    (15.5, True, False, True),
]


def case_id(case):
    ratio, cancel, dither, dwa = case
    return (f"{ratio}-{'cancel' if cancel else 'classical'}"
            f"{'' if dither else '-nodither'}{'' if dwa else '-nodwa'}")


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not on PATH")
    folder = tmp_path_factory.mktemp("datapath_tb")
    images = {}
    for latency in (0, 1):
        image = folder / f"datapath_tb_{latency}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image),
                        "-P", f"datapath_tb.MOD_LATENCY={latency}", str(BENCH)]
                       + [str(ROOT / "rtl" / name) for name in RTL],
                       check=True, capture_output=True, text=True)
        images[latency] = image
    return folder, images


def run_bench(bench, trace, image_latency, skew_ps, name):
    folder, images = bench
    vectors = folder / f"{name}.txt"
    ref.write_vectors(vectors, trace, skew_ps)
    result = subprocess.run(
        ["vvp", "-n", str(images[image_latency]), f"+vectors={vectors}",
         f"+n_int={trace.n_int}", f"+f_frac={trace.f_frac}", f"+cancel={int(trace.cancel)}",
         f"+dither={int(trace.dither)}", f"+dwa={int(trace.dwa)}"],
        capture_output=True, text=True, timeout=300)
    lines = [line for line in result.stdout.splitlines() if "$finish called" not in line]
    last = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1] if lines else "")
    if result.returncode != 0 or last is None:
        raise AssertionError(f"bench did not finish:\n{result.stdout}\n{result.stderr}")
    report = "\n".join(lines)
    histogram = re.search(r"carry histogram: -1:(\d+) 0:(\d+) 1:(\d+) 2:(\d+)", report)
    return int(last[1]), int(last[2]), histogram, report


@pytest.mark.parametrize("latency", [0, 1])
@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_bench_matches_reference(bench, case, latency):
    ratio, cancel, dither, dwa = case
    n_int, f_frac = ref.word_from_ratio(ratio)
    cycles = 4096 if ratio == 23.99 else 1024
    trace = ref.run(n_int, f_frac, cancel, dither, dwa, cycles=cycles, mod_latency=latency)
    ref.check_alignment(trace)

    # divider edges a few ns before and after the reference edge
    skew_ps = -3000 if CASES.index(case) % 2 else 3000
    name = f"{case_id(case)}-{latency}"
    passed, failed, histogram, report = run_bench(bench, trace, latency, skew_ps, name)

    assert failed == 0, report
    assert passed >= 2 * cycles, report
    latency = re.search(r"latency: (\d+)", report)
    assert latency and int(latency[1]) == ref.LATENCY, report
    expected = ref.carry_histogram(trace)
    seen = dict(zip((-1, 0, 1, 2), (int(v) for v in histogram.groups())))
    assert seen == expected, report
    for carry in CARRIES_SEEN.get((ratio, cancel), ()):
        assert seen[carry] > 0, report


def test_bench_catches_misaligned_residue(bench):
    n_int, f_frac = ref.word_from_ratio(23.99)
    trace = ref.run(n_int, f_frac, cycles=256, mod_latency=0)
    passed, failed, _, report = run_bench(bench, trace, 1, 3000, "misaligned")
    assert failed > 100, report


def test_bench_fails_without_vectors(bench):
    folder, images = bench
    result = subprocess.run(["vvp", "-n", str(images[0]), f"+vectors={folder}/missing.txt",
                             "+n_int=20", "+f_frac=0", "+cancel=1", "+dither=1", "+dwa=1"],
                            capture_output=True, text=True, timeout=60)
    lines = [line for line in result.stdout.splitlines() if "$finish called" not in line]
    last = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1] if lines else "")
    assert last is not None and int(last[2]) > 0, result.stdout
