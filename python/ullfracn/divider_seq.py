# ==========================================================================
# divider_seq.py : divider counts under a stepping modulus
# ==========================================================================

import os
import pathlib
import sys

import numpy as np

from ullfracn.edges import frequency, rising_edges
from ullfracn.spiceraw import read_raw

# The programmed words, repeated. Every step named for the chain occurs once
# a pass: 15-16-15 across the wrap, 15-18-15, 14-17-14, 24-23-25-24, and
# the moduli 11 and 26.
SEQUENCE = (16, 15, 18, 15, 14, 17, 14, 11, 26, 24, 23, 25, 24, 15)
CASES = ("early", "late")
PINS = ("mod4", "mod3", "mod2", "mod1", "mod0")

# The chain has no reset and may give up to three short intervals from power-up.
SETTLING = 3


def state_table(sequence=SEQUENCE):
    """d_state file that steps through sequence on each clock, one word a state."""
    lines = []
    for index, modulus in enumerate(sequence):
        if not 8 <= modulus <= 31:
            raise ValueError(f"modulus {modulus} outside 8 to 31")
        bits = " ".join(f"{(modulus >> shift) & 1}s" for shift in range(4, -1, -1))
        following = (index + 1) % len(sequence)
        for level in (0, 1):
            lines.append(f"{index} {bits} {level} -> {following}")
    return "\n".join(lines) + "\n"


def steps(sequence=SEQUENCE):
    """Set of (modulus, next modulus) pairs of the repeated sequence."""
    return {(sequence[index], sequence[(index + 1) % len(sequence)])
            for index in range(len(sequence))}


def moduli_at(time, pins, instants, threshold):
    """Modulus word on the pins (MSB first) at each instant."""
    word = np.zeros(len(instants), dtype=int)
    for pin in pins:
        level = np.interp(instants, time, np.asarray(pin, dtype=float))
        word = 2 * word + (level > threshold)
    return word


def intervals(time, clock, out, pins, threshold, settling=SETTLING):
    """Count in clock periods and the modulus in force of each interval of out.

    The modulus of an interval is read from the pins half a clock period
    before its closing edge, which is after the last read of the chain.
    """
    period = 1 / frequency(rising_edges(time, clock, threshold))
    edges = rising_edges(time, out, threshold)[settling:]
    if edges.size < 2:
        return np.zeros(0, dtype=int), np.zeros(0, dtype=int)
    counts = np.rint(np.diff(edges) / period).astype(int)
    moduli = moduli_at(time, pins, edges[1:] - period / 2, threshold)
    return counts, moduli


def score(counts, moduli, sequence=SEQUENCE):
    """Miscounted intervals and programmed steps that no pair of intervals checked."""
    counts = np.asarray(counts, dtype=int)
    moduli = np.asarray(moduli, dtype=int)
    if counts.shape != moduli.shape:
        raise ValueError("counts and moduli differ in length")
    wrong = int(np.count_nonzero(counts != moduli))
    seen = set(zip(moduli[:-1].tolist(), moduli[1:].tolist()))
    missed = len(steps(sequence) - seen)
    return wrong, missed


def check(raw, vdd):
    """Figures of both launch cases from the bench's raw file."""
    waves = read_raw(raw)
    time = waves["time"]
    threshold = vdd / 2
    figures = {}
    total_wrong = total_missed = total_checked = 0
    for case in CASES:
        try:
            clock = waves[f"v(clk_{case})"]
            out = waves[f"v(out_{case})"]
            pins = [waves[f"v({pin}_{case})"] for pin in PINS]
        except KeyError as missing:
            raise ValueError(f"{raw}: no vector {missing}") from None
        counts, moduli = intervals(time, clock, out, pins, threshold)
        wrong, missed = score(counts, moduli)
        figures[f"intervals_{case}"] = counts.size
        figures[f"miscounts_{case}"] = wrong
        figures[f"steps_missed_{case}"] = missed
        total_wrong += wrong
        total_missed += missed
        total_checked += counts.size
    figures["intervals"] = total_checked
    figures["steps_missed"] = total_missed
    # a step left unchecked counts against the row as a miscount would
    figures["miscounts"] = total_wrong + total_missed
    return figures


def main(argv):
    if len(argv) == 3 and argv[1] == "states":
        pathlib.Path(argv[2]).write_text(state_table())
        return 0
    if argv[1:]:
        sys.stderr.write("usage: divider_seq [states FILE]\n")
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    figures = check(folder / "divider_seq.raw", float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
