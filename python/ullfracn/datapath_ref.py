# ============================================================================
# datapath_ref.py : bit-exact model of the fractional datapath
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Constants shared with rtl/
# ----------------------------------------------------------------------------

FRAC_BITS   = 20
MASH_WIDTH  = 21
LFSR_SEED   = 0x1B5A3
MOD_RESET   = 12
MOD_MIN     = 8
MOD_MAX     = 31
N_MIN       = 12
N_MAX       = 24
CELLS       = 16
FINE_STEPS  = 16
REF_HZ      = 50e6
LATENCY     = 10       # divider edges from the word at the input to its mod


# ----------------------------------------------------------------------------
# Frequency word
# ----------------------------------------------------------------------------

def check_word(n_int, f_frac):
    """Raise ValueError unless N.F is a legal word from 12.0 to 24.0."""
    if not all(isinstance(v, (int, np.integer)) and not isinstance(v, bool)
               for v in (n_int, f_frac)):
        raise ValueError(f"N and F must be integers, got {n_int!r}, {f_frac!r}")
    if not 0 <= f_frac < 1 << FRAC_BITS:
        raise ValueError(f"F {f_frac} outside 20 bits")
    if not N_MIN <= n_int <= N_MAX or (n_int == N_MAX and f_frac != 0):
        raise ValueError(f"N.F {n_int} + {f_frac}/2^20 outside 12.0 to 24.0")


def word_from_ratio(ratio):
    """Nearest word (n_int, f_frac) to a division ratio such as 23.99."""
    if not isinstance(ratio, (int, float)) or not math.isfinite(ratio):
        raise ValueError(f"ratio {ratio!r} is not a finite number")
    n_int = int(math.floor(ratio))
    f_frac = int(round((ratio - n_int) * (1 << FRAC_BITS)))
    if f_frac == 1 << FRAC_BITS:
        n_int, f_frac = n_int + 1, 0
    check_word(n_int, f_frac)
    return n_int, f_frac


def word_ratio(n_int, f_frac):
    return n_int + f_frac / (1 << FRAC_BITS)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def lfsr_bits(count, seed=LFSR_SEED):
    """Output bit of the 17-bit LFSR (x^17 + x^14 + 1) before each step."""
    if not 0 < seed < 1 << 17:
        raise ValueError(f"seed {seed:#x} must be nonzero and 17 bits")
    state = seed
    bits = np.zeros(count, dtype=np.int64)
    for k in range(count):
        bits[k] = (state >> 16) & 1
        feedback = ((state >> 16) ^ (state >> 13)) & 1
        state = ((state << 1) | feedback) & 0x1FFFF
    return bits


def mash_input(f_frac, dither_bits, cancel):
    """21-bit MASH input word for each cycle."""
    dither_bits = np.asarray(dither_bits, dtype=np.int64)
    if cancel:
        return ((f_frac & 0xFFFF) << 5) | (dither_bits << 4)
    return (f_frac << 1) | dither_bits


def mash11(x, width=MASH_WIDTH):
    """Second-order MASH 1-1, y = c1 + c2 - c2 delayed, from -1 to +2.

    Returns y and the second-stage state e2 after each step (in LSB).
    """
    full = 1 << width
    acc1 = acc2 = carry2_last = 0
    y = np.zeros(len(x), dtype=np.int64)
    e2 = np.zeros(len(x), dtype=np.int64)
    for k, word in enumerate(np.asarray(x, dtype=np.int64)):
        if not 0 <= word < full:
            raise ValueError(f"MASH input {word} outside {width} bits")
        sum1 = acc1 + int(word)
        sum2 = acc2 + (sum1 % full)
        carry1, carry2 = sum1 // full, sum2 // full
        y[k] = carry1 + carry2 - carry2_last
        acc1, acc2, carry2_last = sum1 % full, sum2 % full, carry2
        e2[k] = acc2
    return y, e2


def phase_accumulate(steps):
    """4-bit phase accumulator. Returns carry (-1 to +2) and residue after each step."""
    residue = 0
    carry = np.zeros(len(steps), dtype=np.int64)
    after = np.zeros(len(steps), dtype=np.int64)
    for k, step in enumerate(np.asarray(steps, dtype=np.int64)):
        total = residue + int(step)
        carry[k] = total // FINE_STEPS
        residue = total % FINE_STEPS
        after[k] = residue
    return carry, after


def encode_modulus(n_int, carry):
    """Modulus word, saturated to the divider range 8 to 31."""
    return np.clip(n_int + np.asarray(carry, dtype=np.int64), MOD_MIN, MOD_MAX)


def dwa_select(residues, rotate):
    """Select word and pointer at each update. Cells p..p+r-1 (mod 16) go to path B."""
    residues = np.asarray(residues, dtype=np.int64)
    if residues.size and (residues.min() < 0 or residues.max() >= CELLS):
        raise ValueError("residue outside 0 to 15")
    pointer = 0
    sel = np.zeros(len(residues), dtype=np.int64)
    pointers = np.zeros(len(residues), dtype=np.int64)
    for k, r in enumerate(residues):
        start = pointer if rotate else 0
        pointers[k] = start
        sel[k] = sum(1 << ((start + i) % CELLS) for i in range(int(r)))
        pointer = (pointer + int(r)) % CELLS if rotate else 0
    return sel, pointers


# ----------------------------------------------------------------------------
# Datapath
# ----------------------------------------------------------------------------

@dataclass
class Trace:
    """Datapath state by divider edge k (k = 0 is the first edge after reset)."""
    n_int: int
    f_frac: int
    cancel: bool
    dither: bool
    dwa: bool
    mod_latency: int
    dither_bit: np.ndarray    # LFSR bit fed to the MASH at edge k
    mash_out: np.ndarray      # y at edge k
    carry: np.ndarray         # c at edge k, M = N + c
    mod: np.ndarray           # mod registered at edge k
    residue: np.ndarray       # residue weighting the pulses of edge k
    sel: np.ndarray           # sel during the pulses of edge k
    pointer: np.ndarray       # DWA pointer used for sel[k]
    edge_time: np.ndarray     # actual time of edge k in periods
    lead: np.ndarray          # ideal minus actual, periods, ideal from N.F
    lead_fed: np.ndarray      # same, ideal including the dither fed to the MASH
    valid: np.ndarray         # edges with a defined ideal time


def run(n_int, f_frac, cancel=True, dither=True, dwa=True, cycles=1024, mod_latency=0):
    check_word(n_int, f_frac)
    if mod_latency not in (0, 1):
        raise ValueError(f"MOD_LATENCY {mod_latency} is neither 0 nor 1")
    if cycles < LATENCY + 4:
        raise ValueError(f"at least {LATENCY + 4} cycles")

    dither_bit = lfsr_bits(cycles) * int(bool(dither))
    y, _ = mash11(mash_input(f_frac, dither_bit, cancel))

    # cancel mode carries out of the phase accumulator, classical takes y
    if cancel:
        carry, after = phase_accumulate((f_frac >> 16) + y)
    else:
        carry, after = y.copy(), np.zeros(cycles, dtype=np.int64)

    # The pipeline gives the same sequence LATENCY edges later, after
    # LATENCY intervals of MOD_RESET with a zero residue.
    y, carry, after = (np.concatenate([np.zeros(LATENCY, dtype=np.int64), v[:-LATENCY]])
                       for v in (y, carry, after))
    mod = encode_modulus(n_int, carry)
    mod[:LATENCY] = MOD_RESET

    # residue and interval of each edge, shifted by the divider latency
    lag = 1 + mod_latency
    residue = np.concatenate([np.zeros(lag, dtype=np.int64), after[:-lag]])
    interval = np.concatenate([np.full(mod_latency, MOD_RESET), mod[:cycles - 1 - mod_latency]])
    edge_time = np.concatenate([[0], np.cumsum(interval)]).astype(float)

    if cancel:
        sel, pointer = dwa_select(residue, dwa)
    else:
        sel, pointer = np.zeros(cycles, dtype=np.int64), np.zeros(cycles, dtype=np.int64)

    # ideal edges from the first edge that carries the word
    origin = LATENCY + mod_latency
    k = np.arange(cycles) - origin
    valid = k >= 0
    ratio = word_ratio(n_int, f_frac)
    fed = np.concatenate([[0], np.cumsum(dither_bit)])[np.clip(k, 0, None)] / 2.0 ** (FRAC_BITS + 1)
    lead = np.where(valid, k * ratio - (edge_time - edge_time[origin]), 0.0)
    lead_fed = np.where(valid, lead + fed, 0.0)

    return Trace(n_int, f_frac, bool(cancel), bool(dither), bool(dwa), mod_latency,
                 dither_bit, y, carry, mod, residue, sel, pointer, edge_time,
                 lead, lead_fed, valid)


def locked_start(n_int, f_frac, cancel=True, dither=True, dwa=True, mod_latency=0):
    """Where a bench that starts at lock puts its first compared divider edge.

    The bench first runs the datapath through its fill with the detectors
    held clear, as the chip does before release. Returns the fill's divider
    edges (edges), the oscillator periods from the first divider edge after
    reset to the first edge that carries the word (periods) and to the edge
    before it (before), and the lead of that edge's ideal time over the edge
    itself in periods (lead), which its residue gives.
    """
    trace = run(n_int, f_frac, cancel, dither, dwa, cycles=LATENCY + 8, mod_latency=mod_latency)
    origin = LATENCY + mod_latency
    lead = trace.residue[origin] / FINE_STEPS if cancel else 0.0
    return {"edges": origin, "periods": float(trace.edge_time[origin]),
            "before": float(trace.edge_time[origin - 1]), "lead": float(lead)}


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def residue_error(trace):
    """Lead minus the residue weighting, in periods, for the valid edges.

    In cancel mode this is the MASH error, e2[k-1] - e2[k] of the second
    stage, and lies inside (-1/16, 1/16). In classical mode no residue is
    applied and the whole lead lies inside (-1, 1).
    """
    weight = trace.residue / FINE_STEPS if trace.cancel else 0.0
    return (trace.lead_fed - weight)[trace.valid]


def check_alignment(trace):
    """Raise AssertionError unless every edge lead matches its residue."""
    error = residue_error(trace)
    bound = 1.0 / FINE_STEPS if trace.cancel else 1.0
    tolerance = 1e-9
    if np.abs(error).max() >= bound - tolerance:
        raise AssertionError(
            f"lead minus residue spans {error.min():.6f} to {error.max():.6f} periods, "
            f"outside +-{bound}")
    return error


def carry_histogram(trace):
    """Edges of each carry, once the pipeline has filled."""
    carry = trace.carry[LATENCY:]
    return {c: int(np.count_nonzero(carry == c)) for c in (-1, 0, 1, 2)}


def cell_usage(trace):
    """Times each cell was on path B, by cell."""
    bits = (trace.sel[:, None] >> np.arange(CELLS)) & 1
    return bits.sum(axis=0)


# ----------------------------------------------------------------------------
# Bench vectors
# ----------------------------------------------------------------------------

def edge_offsets_ps(trace, skew_ps):
    """Divider edge against its reference edge, ps, for a locked loop.

    The ideal edge sits on the reference edge plus skew_ps, and the actual
    edge comes lead periods of the oscillator early.
    """
    period_ps = 1e12 / (REF_HZ * word_ratio(trace.n_int, trace.f_frac))
    return np.rint(skew_ps - trace.lead * period_ps).astype(np.int64)


def write_vectors(path, trace, skew_ps):
    """One line an edge: mod (decimal), sel (hex), edge offset in ps (decimal)."""
    offsets = edge_offsets_ps(trace, skew_ps)
    with open(path, "w") as handle:
        for mod, sel, offset in zip(trace.mod, trace.sel, offsets):
            handle.write(f"{mod:d} {sel:04x} {offset:d}\n")
    return offsets
