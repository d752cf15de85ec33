# ==========================================================================
# fits_sv.py : loop model fits and stress cases for the logic testbench
# ==========================================================================

import math
import pathlib

import numpy as np

from . import calrule

# ---------------------------------------------------------------- settings
V0          = 0.85
DEGREE      = 3
FIT_WINDOW  = (0.4, 1.3)
REF_HZ      = 50e6
RING_LOAD_F = 90e-15                        # ring control gate beside C3, 2/3 Cox W L of 8 x 2 um
NOMINAL_VDD = 1.8
WORDS       = (12.0, 17.77, 24.0)           # cold starts of every fit set
LOCK_WINDOW = (0.6, 1.1)
MODEL_VCTL  = (0.3, 1.4)                    # the testbench clips vctl to this span
SEARCH_CYCLES = 256
GAIN_CYCLES   = 1024
NOMINAL_S     = 307.2                       # counts per volt at Kvco/N 15 MHz/V
CLOSE_COUNTS  = 2.0                         # search distances this near are a close call

# A distinct entry for each band pair, neighbours 7 or 9 apart, so that an
# indexing slip in the table lookup moves the pump code by several steps.
TABLE = tuple(16 + (7 * pair) % 16 for pair in range(16))

# Lock points of the coverage bound are kept this far inside the lock window,
# so that a bounded offset still leaves the window's own check a margin.
COVERAGE_MARGIN_V = 0.02
COVERAGE_WORDS    = tuple(np.round(np.linspace(12.0, 24.0, 49), 4))

# ---------------------------------------------------------------- stress cases
# Factors applied to the tt fits of the run. Each lies beyond the spread of
# the ring bench's ss and ff corners against tt (Kvco/f 0.86 and 1.10 of tt,
# log band span 1.09 and 0.91, offset 0.72 to 0.81 and 1.29 to 1.44), except
# the offset, which is bounded by the frequencies that the bands still cover
# within the lock window. Presets follow the supply through the bias block's
# resistor string.
#
#   name           kvco   spacing  offset  vdd    reason
STRESS = (
    ("slow",        0.80,  1.12,    0.70,   1.71,  "slow ring, wide bank, low supply"),
    ("fast",        1.20,  0.88,    1.45,   1.89,  "fast ring, narrow bank, high supply"),
    ("presets_low", 1.00,  1.00,    1.00,   1.71,  "preset levels at 1.71 V alone"),
    ("presets_high", 1.00, 1.00,    1.00,   1.89,  "preset levels at 1.89 V alone"),
)


# ---------------------------------------------------------------- tables
def read_tuning(path):
    """vctl values and a (bands, points) frequency table from a tuning CSV."""
    lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: expected a header and two or more bands")
    names = lines[0].split(",")
    if names[0] != "band":
        raise ValueError(f"{path}: first column must be band")
    columns = [index for index, name in enumerate(names) if name.startswith("f_")]
    if len(columns) < 3:
        raise ValueError(f"{path}: {len(columns)} vctl points, need 3 or more")
    vctl = np.array([float(names[index][2:]) for index in columns])

    rows = []
    for number, line in enumerate(lines[1:]):
        fields = line.split(",")
        if len(fields) != len(names):
            raise ValueError(f"{path}: band row {number} has {len(fields)} fields")
        if int(fields[0]) != number:
            raise ValueError(f"{path}: band {fields[0]} where {number} was expected")
        rows.append([float(fields[index]) for index in columns])
    table = np.array(rows)
    check_table(vctl, table, path)
    return vctl, table


def check_table(vctl, table, name="table"):
    vctl = np.asarray(vctl, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != vctl.size or table.shape[0] < 2:
        raise ValueError(f"{name}: needs one row a band and one column a vctl point")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{name}: missing or non-positive frequency")
    if np.any(np.diff(vctl) <= 0):
        raise ValueError(f"{name}: vctl points must increase")
    if np.any(np.diff(table, axis=0) < 0):
        raise ValueError(f"{name}: frequency falls with band code")
    if np.any(np.diff(table, axis=1) <= 0):
        raise ValueError(f"{name}: frequency does not rise with vctl")


def write_tuning(path, vctl, table):
    header = "band," + ",".join(f"f_{value:.2f}" for value in vctl)
    rows = [header] + [f"{band}," + ",".join(f"{value:.6e}" for value in row)
                       for band, row in enumerate(table)]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def fit_bands(vctl, table, window=FIT_WINDOW):
    """Polynomial coefficients k0..k3 of each band in (vctl - V0), in Hz.

    A table of three points (0.5, 0.85 and 1.2 V) gives the parabola
    through them, the curve the gain calibration fits, with k3 = 0."""
    vctl = np.asarray(vctl, dtype=float)
    inside = (vctl >= window[0] - 1e-9) & (vctl <= window[1] + 1e-9)
    if inside.sum() < 3:
        raise ValueError("too few vctl points inside the fit window")
    degree = min(DEGREE, int(inside.sum()) - 1)
    x = vctl[inside] - V0
    fits = [np.polynomial.polynomial.polyfit(x, row[inside], degree)
            for row in np.asarray(table, dtype=float)]
    return np.array([np.pad(fit, (0, DEGREE - degree)) for fit in fits])


# Synthetic ring: 32 bands 6% apart, Kvco/f 0.35/V at 0.85 V with some
# bend, band 15.5 at 0.85 GHz, the whole bank x0.8 for ss and x1.25 for ff.
SYNTH_BANDS   = 32
SYNTH_STEP    = 1.06
SYNTH_SLOPE   = 0.35
SYNTH_BEND    = -0.15
SYNTH_MIDDLE  = 0.85e9
SYNTH_SPREAD  = {"tt": 1.0, "ss": 0.8, "ff": 1.25}
SYNTH_VCTL    = (0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2, 1.3)


def synthetic_table(corner):
    """Frequencies of the synthetic ring at one corner, (bands, points)."""
    if corner not in SYNTH_SPREAD:
        raise ValueError(f"no synthetic ring at corner {corner!r}")
    bands = np.arange(SYNTH_BANDS)[:, None]
    du = np.array(SYNTH_VCTL)[None, :] - V0
    base = SYNTH_MIDDLE / SYNTH_STEP ** ((SYNTH_BANDS - 1) / 2)
    return SYNTH_SPREAD[corner] * base * SYNTH_STEP ** bands * (1 + SYNTH_SLOPE * du + SYNTH_BEND * du ** 2)


# ---------------------------------------------------------------- fit sets
def fit_set(name, coefficients, icp16, presets, filter_values, note=""):
    """One set of loop figures: band coefficients, pump current at code 16
    in A, preset levels 1 to 3 in V and the filter (r1, c1, c2, r3, c3 in
    ohm and F, C3 without the ring's gate)."""
    coefficients = np.array(coefficients, dtype=float)
    if coefficients.ndim != 2 or coefficients.shape[1] != DEGREE + 1:
        raise ValueError(f"{name}: coefficients must be (bands, {DEGREE + 1})")
    if not 2 <= coefficients.shape[0] <= 32:
        raise ValueError(f"{name}: {coefficients.shape[0]} bands, the band code holds 2 to 32")
    presets = tuple(float(value) for value in presets)
    if len(presets) != 3 or not 0 < presets[0] < presets[1] < presets[2] < NOMINAL_VDD * 1.1:
        raise ValueError(f"{name}: preset levels {presets} must be three rising volts")
    names = ("r1", "c1", "c2", "r3", "c3")
    if set(filter_values) != set(names):
        raise ValueError(f"{name}: filter needs exactly {', '.join(names)}")
    figures = [icp16, *coefficients.ravel(), *(filter_values[key] for key in names)]
    if not all(math.isfinite(value) for value in figures):
        raise ValueError(f"{name}: a figure is not finite")
    if not icp16 > 0 or any(not filter_values[key] > 0 for key in names):
        raise ValueError(f"{name}: pump current and filter values must be positive")
    if np.any(np.diff(coefficients[:, 0]) <= 0) or np.any(coefficients[:, 0] <= 0):
        raise ValueError(f"{name}: band frequencies at {V0} V must rise with band")
    return {"name": name, "k": coefficients, "icp16": float(icp16), "presets": presets,
            "filter": {key: float(filter_values[key]) for key in names}, "note": note}


def scaled(base, name, kvco=1.0, spacing=1.0, offset=1.0, vdd=NOMINAL_VDD, note=""):
    """base with its tuning slope, log band spacing (about the geometric
    middle of bands 0 and top at V0), frequency offset and preset levels
    scaled."""
    k = np.array(base["k"], dtype=float)
    k[:, 1:] *= kvco
    middle = math.sqrt(k[0, 0] * k[-1, 0])
    stretch = (k[:, 0] / middle) ** (spacing - 1.0)
    k *= stretch[:, None] * offset
    presets = tuple(value * vdd / NOMINAL_VDD for value in base["presets"])
    return fit_set(name, k, base["icp16"], presets, base["filter"], note)


def osc_hz(fit, band, volts):
    """Frequency of a band as the testbench reads it."""
    k = fit["k"]
    band = min(band, k.shape[0] - 1)
    u = min(max(volts, MODEL_VCTL[0]), MODEL_VCTL[1]) - V0
    return float(k[band, 0] + u * (k[band, 1] + u * (k[band, 2] + u * k[band, 3])))


def osc_slope(fit, band, volts):
    k = fit["k"][min(band, fit["k"].shape[0] - 1)]
    u = volts - V0
    return float(k[1] + u * (2 * k[2] + u * 3 * k[3]))


def lock_volts(fit, band, ratio):
    """vctl at which the band meets the word, by bisection over the model span."""
    low, high = MODEL_VCTL
    for _ in range(50):
        middle = 0.5 * (low + high)
        if osc_hz(fit, band, middle) < ratio * REF_HZ:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def table_entry(band):
    return TABLE[band >> 1]


def search(fit, ratio):
    """(band, close call) of the search rule on 256-cycle counts at preset 2."""
    target = ratio * REF_HZ
    counts = [SEARCH_CYCLES * osc_hz(fit, band, fit["presets"][1]) / target
              for band in range(fit["k"].shape[0])]
    band = calrule.search_band([math.floor(count) for count in counts])
    close = False
    first = next((index for index, count in enumerate(counts) if count > SEARCH_CYCLES), None)
    if first:
        above, below = counts[first] - SEARCH_CYCLES, SEARCH_CYCLES - counts[first - 1]
        close = abs(above - below) < CLOSE_COUNTS
    return band, close


def codes(fit, band, ratio):
    """(lowest, highest) pump code of the rule over counts one edge either
    way of the model's, or None where such counts fail calibration."""
    target = ratio * REF_HZ
    exact = [GAIN_CYCLES * osc_hz(fit, band, volts) / target for volts in fit["presets"]]
    word = calrule.word_value(int(ratio), round((ratio - int(ratio)) * (1 << calrule.FRAC_BITS)))
    found = []
    for offsets in np.ndindex(2, 2, 2):
        counts = [math.floor(value) + step for value, step in zip(exact, offsets)]
        counts = [min(max(count, 0), calrule.COUNT_MAX) for count in counts]
        if calrule.calibration_fails(*counts):
            return None
        code, _, bad = calrule.pump_code(*counts, table_entry(band), word)
        if bad:
            return None
        found.append(code)
    return min(found), max(found)


def expected(fit, ratio):
    """Result of the rule at a word: band, close call, lock, code span,
    lock point and loop gain of nominal."""
    band, close = search(fit, ratio)
    bands = [band] + ([band - 1, band + 1] if close else [])
    bands = [other for other in bands if 0 <= other < fit["k"].shape[0]]
    spans = [codes(fit, other, ratio) for other in bands]
    volts = lock_volts(fit, band, ratio)
    result = {"ratio": ratio, "band": band, "close": close, "lock": all(spans),
              "lock_v": volts, "code_low": 0, "code_high": 31, "gain": float("nan")}
    if result["lock"]:
        result["code_low"] = min(span[0] for span in spans)
        result["code_high"] = max(span[1] for span in spans)
        code = codes(fit, band, ratio)[0]
        slope = osc_slope(fit, band, volts) / (ratio * REF_HZ) * GAIN_CYCLES
        result["gain"] = (code + 16) / (table_entry(band) + 16) * slope / NOMINAL_S
    return result


def covered(fit, words=COVERAGE_WORDS, margin=COVERAGE_MARGIN_V):
    """Whether every word locks, by the rule's band, inside the lock window
    less margin."""
    low, high = LOCK_WINDOW
    for ratio in words:
        band, _ = search(fit, float(ratio))
        volts = lock_volts(fit, band, float(ratio))
        if not low + margin <= volts <= high - margin:
            return False
    return True


def bounded_offset(base, requested, **factors):
    """The offset nearest to requested, from 1 towards it, at which the bands
    still cover the range (bisection on the factor's logarithm)."""
    if covered(scaled(base, "probe", offset=requested, **factors)):
        return requested
    if not covered(scaled(base, "probe", offset=1.0, **factors)):
        raise ValueError("the bands do not cover the range even with no offset")
    inside, outside = 0.0, math.log(requested)
    for _ in range(30):
        middle = 0.5 * (inside + outside)
        if covered(scaled(base, "probe", offset=math.exp(middle), **factors)):
            inside = middle
        else:
            outside = middle
    return math.exp(inside)


def stress_sets(base, stress=STRESS):
    """base and its stress cases, each with its applied factors."""
    sets = [dict(base, factors={"kvco": 1.0, "spacing": 1.0, "offset": 1.0, "vdd": NOMINAL_VDD,
                                "requested_offset": 1.0})]
    for name, kvco, spacing, offset, vdd, reason in stress:
        factors = {"kvco": kvco, "spacing": spacing, "vdd": vdd}
        applied = bounded_offset(base, offset, **factors)
        fit = scaled(base, name, offset=applied, note=reason, **factors)
        fit["factors"] = dict(factors, offset=applied, requested_offset=offset)
        sets.append(fit)
    return sets


# ---------------------------------------------------------------- include
def render(sets, source, words=WORDS):
    """Text of loop_fits.svh for fit sets (tt first) and the cold-start words."""
    if not sets:
        raise ValueError("no fit set")
    counts = {fit["k"].shape[0] for fit in sets}
    if len(counts) != 1:
        raise ValueError("every fit set must have the same number of bands")
    bands = counts.pop()
    names = [fit["name"] for fit in sets]
    if len(set(names)) != len(names):
        raise ValueError("fit set names must differ")

    lines = [
        "// ============================================================================",
        "// loop_fits.svh : loop model fits and stress cases of one run",
        "// ============================================================================",
        "",
        f"// {source}",
        "",
        f"localparam int  FIT_SETS    = {len(sets)};",
        f"localparam int  FIT_BANDS   = {bands};",
        f"localparam int  FIT_TERMS   = {DEGREE + 1};",
        f"localparam int  FIT_WORDS   = {len(words)};",
        f"localparam real FIT_V0      = {V0};",
        "",
        "string fit_name        [FIT_SETS];",
        "real   fit_k           [FIT_SETS * FIT_BANDS * FIT_TERMS];",
        "real   fit_icp16       [FIT_SETS];",
        "real   fit_preset      [FIT_SETS * 4];",
        "real   fit_r1          [FIT_SETS];",
        "real   fit_c1          [FIT_SETS];",
        "real   fit_c2          [FIT_SETS];",
        "real   fit_r3          [FIT_SETS];",
        "real   fit_c3          [FIT_SETS];",
        "real   fit_word        [FIT_WORDS];",
        "int    fit_table       [16];",
        "bit    fit_expect_lock [FIT_SETS * FIT_WORDS];",
        "int    fit_expect_band [FIT_SETS * FIT_WORDS];",
        "bit    fit_expect_close[FIT_SETS * FIT_WORDS];",
        "int    fit_expect_low  [FIT_SETS * FIT_WORDS];",
        "int    fit_expect_high [FIT_SETS * FIT_WORDS];",
        "",
        "task automatic load_fits();",
    ]
    for index, ratio in enumerate(words):
        lines.append(f"  fit_word[{index}] = {ratio};")
    lines.append("  " + "  ".join(f"fit_table[{pair}] = {entry};" for pair, entry in enumerate(TABLE)))

    for index, fit in enumerate(sets):
        filters = fit["filter"]
        factors = fit.get("factors", {})
        lines += ["", f"  // {fit['name']}" + (f": {fit['note']}" if fit["note"] else "")]
        if factors:
            lines.append("  // kvco x{kvco:.3f}, spacing x{spacing:.3f}, offset x{offset:.4f} "
                         "(asked x{requested_offset:.3f}), presets at {vdd:.2f} V".format(**factors))
        lines += [
            f"  fit_name[{index}]  = \"{fit['name']}\";",
            f"  fit_icp16[{index}] = {fit['icp16']:.4e};",
            f"  fit_r1[{index}]    = {filters['r1']:.4e};",
            f"  fit_c1[{index}]    = {filters['c1']:.4e};",
            f"  fit_c2[{index}]    = {filters['c2']:.4e};",
            f"  fit_r3[{index}]    = {filters['r3']:.4e};",
            f"  fit_c3[{index}]    = {filters['c3'] + RING_LOAD_F:.4e};",
        ]
        for level, volts in enumerate((0.0,) + fit["presets"]):
            lines.append(f"  fit_preset[{4 * index + level}] = {volts:.4f};")
        for band, row in enumerate(fit["k"]):
            base = (index * bands + band) * (DEGREE + 1)
            terms = "  ".join(f"fit_k[{base + term}] = {value: .6e};" for term, value in enumerate(row))
            lines.append(f"  {terms}")
        for word, ratio in enumerate(words):
            result = expected(fit, ratio)
            slot = index * len(words) + word
            lines.append(
                f"  fit_expect_lock[{slot}] = {int(result['lock'])};  fit_expect_band[{slot}] = "
                f"{result['band']};  fit_expect_close[{slot}] = {int(result['close'])};  "
                f"fit_expect_low[{slot}] = {result['code_low']};  fit_expect_high[{slot}] = "
                f"{result['code_high']};  // {ratio}: lock {result['lock_v']:.3f} V, "
                f"gain {result['gain']:.3f}")
    lines += ["endtask", ""]
    return "\n".join(lines)


def generate(sets, output, source, words=WORDS):
    text = render(sets, source, words)
    pathlib.Path(output).write_text(text)
    return text
