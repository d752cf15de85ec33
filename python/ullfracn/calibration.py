# ==========================================================================
# calibration.py : band search and pump code rule
# ==========================================================================

import math
import numbers

import numpy as np

from . import calrule

# ---------------------------------------------------------------- rule constants
REF_HZ          = 50e6
SEARCH_CYCLES   = 256
SEARCH_TARGET   = 256
GAIN_CYCLES     = 1024
GAIN_TARGET     = 1024
GAIN_VCTL       = (0.5, 0.85, 1.2)          # presets 1, 2, 3
SEARCH_VCTL     = 0.85                      # preset 2
PRESET_STEP_V   = 0.35
NOMINAL_SLOPE   = 307.2                     # counts per volt, Kvco/N of 15 MHz/V
TABLE_RESET     = 16
CODE_MIN        = 0
CODE_MAX        = 31


class CalibrationFailure(ValueError):
    """The rule sets cal_fail: the target lies outside the counts of the band."""


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (numbers.Integral, numbers.Real)):
        raise ValueError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} {value!r} is not a count")
    return value


# ---------------------------------------------------------------- band search
def band_choice(counts):
    """Band kept by the search, from each band's count at 0.85 V over 256 cycles
    (the logic's rule, calrule.search_band)."""
    counts = [_count(value, f"count of band {band}") for band, value in enumerate(counts)]
    if len(counts) < 2:
        raise ValueError("band search needs the counts of two or more bands")
    return calrule.search_band([int(count) for count in counts])


# ---------------------------------------------------------------- gain calibration
def pump_status(c0, c1, c2, table_entry=TABLE_RESET):
    """Pump code, saturation flag and cal_fail from the three gain counts.

    Returns a dict with "code", "saturated", "cal_fail" and the fit ("slope"
    in counts per volt, "x" the target in preset steps from 0.85 V). The code
    is the logic's own (calrule.pump_code).
    """
    c0, c1, c2 = (_count(value, name) for value, name in ((c0, "c0"), (c1, "c1"), (c2, "c2")))
    if isinstance(table_entry, bool) or not isinstance(table_entry, numbers.Integral) \
            or not 0 <= table_entry <= CODE_MAX:
        raise ValueError(f"table entry {table_entry!r} is not a five-bit code")

    status = {"code": None, "saturated": False, "cal_fail": False, "slope": math.nan, "x": math.nan}
    counts = [int(value) for value in (c0, c1, c2)]
    if calrule.calibration_fails(*counts):
        status["cal_fail"] = True
        return status
    word = calrule.word_value(20, 0)                # the word at calibration, so T = 1024
    code, saturated, slope_bad = calrule.pump_code(*counts, int(table_entry), word, word)
    if slope_bad:
        status["cal_fail"] = True
        return status

    b = (c2 - c0) / 2
    a = (c2 + c0) / 2 - c1
    x = (GAIN_TARGET - c1) / b
    status.update(code=int(code), saturated=saturated, x=x,
                  slope=(b + 2 * a * x) / PRESET_STEP_V)
    return status


def pump_code(c0, c1, c2, table_entry=TABLE_RESET):
    """Pump code of the rule; raises CalibrationFailure where cal_fail is set."""
    status = pump_status(c0, c1, c2, table_entry)
    if status["cal_fail"]:
        raise CalibrationFailure(f"target {GAIN_TARGET} with counts {c0}, {c1}, {c2}")
    return status["code"]


def rescaled_counts(counts, old_ratio, new_ratio):
    """Stored gain counts scaled to a new N.F inside the band."""
    for ratio in (old_ratio, new_ratio):
        if not isinstance(ratio, numbers.Real) or not math.isfinite(ratio) or ratio <= 0:
            raise ValueError(f"ratio {ratio!r} is not a positive number")
    return [_count(value, "count") * old_ratio / new_ratio for value in counts]


# ---------------------------------------------------------------- counts of a ring
def counts_for(frequency_hz, ratio, cycles, ref_hz=REF_HZ):
    """Divider edges a counter sees in a window of reference cycles.

    The window holds cycles reference periods and the divider divides by
    ratio on average, so the count is the whole part of their product.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(frequency_hz)) or np.any(frequency_hz <= 0):
        raise ValueError("frequencies must be finite and positive")
    if not isinstance(ratio, numbers.Real) or not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"ratio {ratio!r} is not a positive number")
    # a count that lands exactly on a whole number is taken as that number
    exact = cycles * frequency_hz / (ratio * ref_hz)
    return np.floor(exact + 1e-9).astype(int)


def calibrate(search_hz, band_hz, ratio, table=None):
    """Band and pump code that the rule gives a ring.

    search_hz holds each band's frequency at 0.85 V, and band_hz(band) returns
    the frequencies of one band at 0.5, 0.85 and 1.2 V.
    """
    band = band_choice(counts_for(search_hz, ratio, SEARCH_CYCLES))
    c0, c1, c2 = counts_for(band_hz(band), ratio, GAIN_CYCLES)
    entry = TABLE_RESET if table is None else table[band * len(table) // len(search_hz)]
    status = pump_status(c0, c1, c2, entry)
    return {"band": band, "counts": (int(c0), int(c1), int(c2)), **status}
