# ==========================================================================
# calrule.py : band search and gain calibration rule of the logic
# ==========================================================================

from fractions import Fraction

# ---------------------------------------------------------------- settings
SEARCH_TARGET = 256
CAL_TARGET    = 1024
COUNT_MAX     = 4095
NOMINAL_S     = Fraction(3072, 10)          # counts per volt at Kvco/N 15 MHz/V
PRESET_STEP   = Fraction(35, 100)           # volts between presets
BAND_EDGE     = Fraction(5, 7)              # 0.6 V and 1.1 V in preset steps
CODE_MAX      = 31
FRAC_BITS     = 20


def word_value(n_int, f_frac):
    """Integer word N 2^20 + F as the logic holds it."""
    if not 12 <= n_int <= 24 or not 0 <= f_frac < 1 << FRAC_BITS or (n_int == 24 and f_frac):
        raise ValueError(f"N.F {n_int} + {f_frac}/2^20 outside 12.0 to 24.0")
    return (n_int << FRAC_BITS) + f_frac


def search_band(counts):
    """Band chosen from the 256-cycle counts of bands 0, 1, ... in order.

    Steps up until a count exceeds the target and keeps the nearer of the
    last two, the upper on a tie. Returns the last band if none exceeds."""
    counts = [int(count) for count in counts]
    if not counts:
        raise ValueError("no band counted")
    for band, count in enumerate(counts):
        if count > SEARCH_TARGET:
            if band and SEARCH_TARGET - counts[band - 1] < count - SEARCH_TARGET:
                return band - 1
            return band
    return len(counts) - 1


def _fit(c0, c1, c2, word_fit, word_now):
    for count in (c0, c1, c2):
        if not isinstance(count, int) or not 0 <= count <= COUNT_MAX:
            raise ValueError(f"count {count!r} outside 0 to {COUNT_MAX}")
    scale = Fraction(word_fit, word_now)
    c0, c1, c2 = (Fraction(count) * scale for count in (c0, c1, c2))
    return (c2 - c0) / 2, (c2 + c0) / 2 - c1, c1


def calibration_fails(c0, c1, c2):
    """cal_fail of the three counts: the target outside [c0, c2]."""
    return not c0 <= CAL_TARGET <= c2


def pump_code(c0, c1, c2, entry, word_fit, word_now=None):
    """(code, clamped, slope_bad) of the rule, counts scaled to word_now."""
    if not 0 <= entry <= CODE_MAX:
        raise ValueError(f"table entry {entry} outside 0 to {CODE_MAX}")
    word_now = word_fit if word_now is None else word_now
    b, a, c1 = _fit(c0, c1, c2, word_fit, word_now)
    if b <= 0:
        return CODE_MAX, True, True
    x = (CAL_TARGET - c1) / b
    slope = (b + 2 * a * x) / PRESET_STEP
    if slope <= 0:
        return CODE_MAX, True, True
    quotient = (entry + 16) * NOMINAL_S / slope
    rounded = (2 * quotient + 1) // 2                       # half up
    code = int(rounded) - 16
    clamped = min(max(code, 0), CODE_MAX)
    return clamped, clamped != code, False


def in_band(c0, c1, c2, word_fit, word_now):
    """Whether the new target lies between the fit at 0.6 V and at 1.1 V."""
    b, a, c1 = _fit(c0, c1, c2, word_fit, word_now)
    low = c1 - b * BAND_EDGE + a * BAND_EDGE ** 2
    high = c1 + b * BAND_EDGE + a * BAND_EDGE ** 2
    return low <= CAL_TARGET <= high
