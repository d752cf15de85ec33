# ==========================================================================
# calaccuracy.py : gain rule of the logic against the exact rational rule
# ==========================================================================

import argparse
import math
import pathlib
import sys
from fractions import Fraction

import numpy as np

from . import calrule, fits_sv

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
CASES       = ROOT / "tests" / "cases"
CORNERS     = ("tt", "ss", "ff")
PRESETS     = (0.5, 0.85, 1.2)
FILTER      = {"r1": 6e3, "c1": 120e-12, "c2": 2.5e-12, "r3": 8e3, "c3": 0.25e-12}
WORD_STEP   = 0.05
LOAD_STEPS  = np.round(np.arange(-0.12, 0.1201, 0.01), 4)
ENTRIES     = range(calrule.CODE_MAX + 1)
HALF        = Fraction(1, 2)


def ring_sets():
    """The committed ring tables at each corner and the logic bench's
    stress sets on the tt table, as fit sets."""
    sets = []
    for corner in CORNERS:
        vctl, table = fits_sv.read_tuning(CASES / f"ring_tuning_{corner}.csv")
        base = fits_sv.fit_set(corner, fits_sv.fit_bands(vctl, table), 95e-6, PRESETS, FILTER)
        sets += fits_sv.stress_sets(base) if corner == "tt" else [base]
    return sets


def counts_at(fit, band, ratio):
    return [min(max(math.floor(fits_sv.GAIN_CYCLES * fits_sv.osc_hz(fit, band, volts)
                               / (ratio * fits_sv.REF_HZ)), 0), calrule.COUNT_MAX)
            for volts in fit["presets"]]


def word_of(ratio):
    whole = int(ratio)
    return calrule.word_value(whole, round((ratio - whole) * (1 << calrule.FRAC_BITS)))


def compare(counts, entry, word_fit, word_now):
    """(quotient error in code steps, relative error, code difference,
    exact code) of one case, or None where either rule has no slope."""
    terms = calrule.fit_terms(*counts, entry, word_fit, word_now)
    exact = calrule.exact_quotient(*counts, entry, word_fit, word_now)
    if terms["slope_bad"] or exact is None:
        return None
    code = min(max(math.floor(exact + HALF) - 16, 0), calrule.CODE_MAX)
    quotient = Fraction(terms["U"], 2 * terms["V"])
    return (float(abs(quotient - exact)), float(abs(quotient / exact - 1)),
            abs(terms["code"] - code), code, 15.5 <= exact < 47.5)


def sweep(sets=None, word_step=WORD_STEP):
    """Worst figures over every word, entry and in-band LOAD of each set."""
    sets = ring_sets() if sets is None else sets
    figures = {"cases": 0, "cal_cases": 0, "failed_fits": 0, "code_differs": 0,
               "cal_code_differs": 0, "code_step_max": 0,
               "gain_diff_pct_max": 0.0, "cal_error_steps": 0.0, "cal_error_pct": 0.0,
               "load_error_steps": 0.0, "load_error_pct": 0.0, "slope_bad": 0}
    ratios = np.round(np.arange(12.0, 24.0 + word_step / 2, word_step), 6)
    for fit in sets:
        for ratio in ratios:
            band, _ = fits_sv.search(fit, float(ratio))
            counts = counts_at(fit, band, float(ratio))
            if calrule.calibration_fails(*counts):
                figures["failed_fits"] += 1
                continue
            word_fit = word_of(float(ratio))
            for step in LOAD_STEPS:
                moved = float(ratio) * (1 + step)
                if not 12.0 <= moved <= 24.0:
                    continue
                word_now = word_of(moved) if step else word_fit
                if step and not calrule.in_band(*counts, word_fit, word_now):
                    continue
                key = "load" if step else "cal"
                for entry in ENTRIES:
                    result = compare(counts, entry, word_fit, word_now)
                    figures["cases"] += 1
                    figures["cal_cases"] += key == "cal"
                    if result is None:
                        figures["slope_bad"] += 1
                        continue
                    error, relative, differs, code, unclamped = result
                    figures["code_differs"] += bool(differs)
                    figures["cal_code_differs"] += bool(differs) and key == "cal"
                    figures["code_step_max"] = max(figures["code_step_max"], differs)
                    figures["gain_diff_pct_max"] = max(figures["gain_diff_pct_max"],
                                                       100 * differs / (code + 16))
                    if unclamped:
                        figures[f"{key}_error_steps"] = max(figures[f"{key}_error_steps"], error)
                        figures[f"{key}_error_pct"] = max(figures[f"{key}_error_pct"], 100 * relative)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain rule of the logic against the exact rule")
    parser.add_argument("--word-step", type=float, default=WORD_STEP)
    args = parser.parse_args(argv)
    figures = sweep(word_step=args.word_step)
    if figures["cases"] == 0:
        print("calibration accuracy: no case ran", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
