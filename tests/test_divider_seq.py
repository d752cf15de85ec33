# ==========================================================================
# test_divider_seq.py : counts and steps of the sequence bench
# ==========================================================================

import pathlib
import re

import numpy as np
import pytest

from ullfracn import divider_seq
from ullfracn.divider_seq import (SEQUENCE, check, intervals, moduli_at, score, state_table,
                                  steps)

PERIOD = 1 / 1.5e9
VDD = 1.8


def square(time, period):
    return VDD * ((time / period) % 1.0 < 0.5)


def divider_waves(counts, words, delay=0.3e-9, settle=1.2e-9):
    """Clock, out and pins of a divider giving counts while the pins show words.

    Word k is launched settle after the opening edge of interval k and is the
    modulus in force over it.
    """
    starts = np.concatenate([[3.0], 3.0 + np.cumsum(counts)]) * PERIOD + delay
    time = np.arange(0, starts[-1] + 4 * PERIOD, PERIOD / 40)
    clock = square(time, PERIOD)
    out = np.zeros_like(time)
    for start in starts:
        out[(time >= start) & (time < start + 2 * PERIOD)] = VDD
    pins = [np.zeros_like(time) for _ in range(5)]
    for start, word in zip(starts[:-1], words):
        for index in range(5):
            bit = (word >> (4 - index)) & 1
            pins[index][time >= start + settle] = VDD * bit
    return time, clock, out, pins


def test_state_table_bits_and_order():
    text = state_table((16, 15, 11))
    lines = text.splitlines()
    assert len(lines) == 6
    assert lines[0] == "0 1s 0s 0s 0s 0s 0 -> 1"
    assert lines[3] == "1 0s 1s 1s 1s 1s 1 -> 2"
    assert lines[5] == "2 0s 1s 0s 1s 1s 1 -> 0"


@pytest.mark.parametrize("sequence", [(16, 7), (32, 15)])
def test_state_table_refuses_moduli_outside_the_chain(sequence):
    with pytest.raises(ValueError):
        state_table(sequence)


def test_sequence_holds_every_named_step():
    pairs = steps()
    for pair in [(15, 16), (16, 15), (14, 17), (17, 14), (15, 18), (18, 15),
                 (24, 23), (23, 25), (25, 24)]:
        assert pair in pairs
    assert 11 in SEQUENCE and 26 in SEQUENCE
    assert steps((3, 5, 4)) == {(3, 5), (5, 4), (4, 3)}


def test_moduli_read_msb_first():
    time = np.array([0.0, 1.0])
    pins = [np.array([VDD, 0]), np.zeros(2), np.zeros(2), np.array([0, VDD]), np.full(2, VDD)]
    assert moduli_at(time, pins, [0.1, 0.9], VDD / 2).tolist() == [17, 3]


def test_intervals_known_counts_and_words():
    counts = [31, 9, 12, 15, 16, 15, 16, 24, 23, 25]
    words = [31, 31, 31, 31, 15, 16, 15, 16, 24, 23, 25]
    time, clock, out, pins = divider_waves(counts, words[1:])
    measured, moduli = intervals(time, clock, out, pins, VDD / 2, settling=3)
    assert measured.tolist() == counts[3:]
    assert moduli.tolist() == words[4:]


def test_intervals_catch_a_late_word():
    counts = [20, 20, 20, 15, 16, 15, 16]
    words = [20, 20, 20, 15, 16, 15, 16]
    late = 16 * PERIOD
    time, clock, out, pins = divider_waves(counts, words, settle=late)
    measured, moduli = intervals(time, clock, out, pins, VDD / 2, settling=3)
    assert measured.tolist() == [15, 16, 15, 16]
    assert moduli.tolist() == [20, 15, 16, 15]


def test_intervals_of_a_dead_divider_are_empty():
    time = np.arange(0, 100 * PERIOD, PERIOD / 40)
    counts, moduli = intervals(time, square(time, PERIOD), np.zeros_like(time),
                               [np.zeros_like(time)] * 5, VDD / 2)
    assert counts.size == 0 and moduli.size == 0


def test_score_counts_wrong_intervals_and_missed_steps():
    assert score([15, 16, 17], [15, 16, 15], (15, 16)) == (1, 0)
    assert score([15, 17, 15], [15, 16, 15], (15, 16)) == (1, 0)
    assert score([15, 15], [15, 15], (15, 16)) == (0, 2)
    assert score([], [], SEQUENCE) == (0, len(steps()))


def test_score_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        score([15, 16], [15])


def test_check_refuses_missing_file_and_vectors(tmp_path):
    with pytest.raises((OSError, ValueError)):
        check(tmp_path / "absent.raw", VDD)
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        check(raw, VDD)


def test_states_command_writes_the_table(tmp_path):
    path = tmp_path / "words.states"
    assert divider_seq.main(["divider_seq", "states", str(path)]) == 0
    assert path.read_text() == state_table()
    assert divider_seq.main(["divider_seq", "states"]) == 2


# ---------------------------------------------------------------- bench length
def run_periods(text):
    match = re.search(r"^\.tran \{period/50\} \{(\d+)\*period\}", text, re.MULTILINE)
    if not match:
        raise ValueError("no .tran line in periods")
    return int(match.group(1))


def test_bench_runs_the_power_up_words_and_a_whole_pass():
    # the state machine starts at the first word, and the chain may spend the
    # first three intervals and part of a fourth word in power-up
    deck = pathlib.Path(__file__).resolve().parents[1] / "benches" / "divider_seq_tb.sp"
    periods = run_periods(deck.read_text())
    needed = sum(SEQUENCE[:divider_seq.SETTLING + 1]) + sum(SEQUENCE)
    assert needed == 321
    assert needed <= periods <= 1.1 * needed


@pytest.mark.parametrize("text", [".tran 10p 200n 0 10p uic\n", "* no analysis\n"])
def test_bench_length_needs_a_tran_in_periods(text):
    with pytest.raises(ValueError):
        run_periods(text)
