# ==========================================================================
# calrule.py : band search and gain calibration rule of the logic
# ==========================================================================

# The gain rule is written in the integer steps of ullfracn_gaincalc, and
# every // below is a floor that the unit takes in the same place.

from fractions import Fraction

# ---------------------------------------------------------------- settings
SEARCH_TARGET = 256
CAL_TARGET    = 1024
COUNT_MAX     = 4095
CODE_MAX      = 31
FRAC_BITS     = 20

WORD_DROP     = 10                          # word bits below the 15 that the target divide takes
SPAN_BITS     = 10                          # span, bend and offset of a fit in reach
DEN_DROP      = 7                           # b2'^2 + 4 a2' d' taken over 2^7
DEN_BITS      = 11                          # the code's divisor, after the shared shift
GAIN_FRACTION = 215                         # 0.21 as 215/1024
ACC_BITS      = 18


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


def calibration_fails(c0, c1, c2):
    """cal_fail of the three counts: the target outside [c0, c2]."""
    return not c0 <= CAL_TARGET <= c2


# ---------------------------------------------------------------- gain rule
def _checked(c0, c1, c2, entry, word_fit, word_now):
    for count in (c0, c1, c2):
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= COUNT_MAX:
            raise ValueError(f"count {count!r} outside 0 to {COUNT_MAX}")
    if isinstance(entry, bool) or not isinstance(entry, int) or not 0 <= entry <= CODE_MAX:
        raise ValueError(f"table entry {entry!r} outside 0 to {CODE_MAX}")
    for word in (word_fit, word_now):
        if isinstance(word, bool) or not isinstance(word, int) \
                or not word_value(12, 0) <= word <= word_value(24, 0):
            raise ValueError(f"word {word!r} outside 12.0 to 24.0")


def target_halves(word_fit, word_now):
    """Target in half counts of the fit, 2048 word_now / word_fit, on the
    words' top 15 bits. Exactly 2048 when the words are equal."""
    return (2 * CAL_TARGET * (word_now >> WORD_DROP)) // (word_fit >> WORD_DROP)


def fit_terms(c0, c1, c2, entry, word_fit, word_now=None):
    """Every step of the unit: a dict with the target T2 and offset d2 in half
    counts, span b2, bend a2, shift e, in_band, den, shift j, divisor V,
    product U, code, clamped and slope_bad.

    A fit is out of reach, and slope_bad, when its span b2 is not 1 to 1023
    counts, or when a2 or d2 overflows while b2 is shifted up to 10 bits.
    Its terms are then left out, the code reads 31 clamped and in_band is
    false."""
    word_now = word_fit if word_now is None else word_now
    _checked(c0, c1, c2, entry, word_fit, word_now)
    terms = {"T2": target_halves(word_fit, word_now), "b2": c2 - c0, "a2": c2 + c0 - 2 * c1,
             "code": CODE_MAX, "clamped": True, "slope_bad": True, "in_band": False}
    terms["d2"] = terms["T2"] - 2 * c1
    b2, a2, d2 = terms["b2"], terms["a2"], terms["d2"]

    # reach: b2 of 1 to 1023 counts, then every term shifted left until b2
    # has 10 bits, with a2 still in 11 bits and d2 in 12, two's complement
    if not 0 < b2 < 1 << SPAN_BITS:
        return terms
    shift = SPAN_BITS - b2.bit_length()
    span, bend, offset = b2 << shift, a2 << shift, d2 << shift
    if not -(1 << SPAN_BITS) <= bend < 1 << SPAN_BITS:
        return terms
    if not -(2 << SPAN_BITS) <= offset < 2 << SPAN_BITS:
        return terms
    terms["e"] = shift

    # target between the fit at 0.6 and 1.1 V: |98 d - 25 a2| <= 35 b2
    terms["in_band"] = abs(49 * offset - 25 * bend) <= 35 * span

    # b2^2 + 4 a2 d over 2^7, then over 2^j until it fits the divisor
    den = (span * span + 2 * bend * offset) >> DEN_DROP
    terms["den"] = den
    if den <= 0:
        terms["in_band"] = False
        return terms
    divisor, right = den, 0
    while divisor >> DEN_BITS:
        divisor >>= 1
        right += 1
    terms["j"], terms["V"] = right, divisor

    # U = 2 (pump + 16) V: T2 (E + 16) / 2, then 215/256, then b2'/1024,
    # then 2^z
    product = (terms["T2"] * (entry + 16)) >> 1
    product = (product * GAIN_FRACTION) >> 8
    product = (product * span) >> SPAN_BITS
    scale = 2 + shift - right
    product = product << scale if scale >= 0 else product >> -scale
    terms["U"] = product

    # code = floor((U + V) / 2V) - 16 with its clamps, so half up
    dividend = product - 31 * divisor
    if dividend < 0:
        code = -1
    else:
        code = dividend // (2 * divisor)
    terms["code"] = min(max(code, 0), CODE_MAX)
    terms["clamped"] = terms["code"] != code
    terms["slope_bad"] = False
    return terms


def pump_code(c0, c1, c2, entry, word_fit, word_now=None):
    """(code, clamped, slope_bad) of the rule, the fit seen from word_now."""
    terms = fit_terms(c0, c1, c2, entry, word_fit, word_now)
    return terms["code"], terms["clamped"], terms["slope_bad"]


def in_band(c0, c1, c2, word_fit, word_now):
    """Whether the new target lies between the fit at 0.6 V and at 1.1 V."""
    return fit_terms(c0, c1, c2, 0, word_fit, word_now)["in_band"]


# ---------------------------------------------------------------- exact rule
def exact_quotient(c0, c1, c2, entry, word_fit, word_now=None):
    """pump + 16 of the rational rule before rounding, for the accuracy
    figures only: (entry + 16) 307.2 / s with the counts scaled by
    word_fit / word_now and s the parabola's slope at the target, in counts
    per volt. None where the slope is not positive."""
    word_now = word_fit if word_now is None else word_now
    scale = Fraction(word_fit, word_now)
    c0, c1, c2 = (count * scale for count in (c0, c1, c2))
    b, a = (c2 - c0) / 2, (c2 + c0) / 2 - c1
    if b <= 0:
        return None
    x = (CAL_TARGET - c1) / b
    slope = (b + 2 * a * x) / Fraction(35, 100)
    if slope <= 0:
        return None
    return (entry + 16) * Fraction(3072, 10) / slope
