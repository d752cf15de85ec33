# ==========================================================================
# model.py : ngspice loop model, spur, relock and step
# ==========================================================================

import argparse
import math
import os
import pathlib
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

# One BLAS thread, set before numpy loads. The tone fits are small, and a
# threaded BLAS on a loaded host runs them ten times slower.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import budget, build, calibration, datapath_ref, loopgain, ngspice, pfdcp, ringtune

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
REF_HZ         = 50e6
V0             = 0.85                       # centre of the oscillator fit
FIT_VCTL       = (0.5, 0.7, 0.85, 1.0, 1.2)  # presets and fit window; 0.85 V is the search point
FIT_WINDOW_V   = (0.7, 1.0)                 # points fitted, where lock and the relock step lie
LOCK_WINDOW_V  = (0.6, 1.1)
RING_VCTL_F    = 90e-15                     # ring control gate, 2/3 Cox W L of 8 x 2 um
CELLS          = 16
TABLE_ENTRY    = 16                         # pump-table reset value
CAL_CYCLES     = 1024
CAL_VCTL       = (0.5, 0.85, 1.2)
RING_SPLIT     = 4                          # ring points from which a run takes two decks

STEP_S         = 200e-12                    # largest time step of a model run
PACE_S         = 5e-12                      # largest step in the lone part of a detector pulse
START_LEAD_S   = 0.0                        # divider ahead of the reference at the start
DIVIDER_START  = 8                          # oscillator edges to the first divider edge
RESET_FROM_S   = 0.2e-9                     # reset asserted from here to RESET_S
RESET_S        = 1e-9
RAIL_OHMS      = 100.0                      # pump output clamp past either rail
RAIL_MARGIN_V  = 0.05                       # vctl this near a rail means the run ran away

# fractional spur
SPUR_WORDS     = (23.99, 12.01, 23.3125, 12.1875)
SPUR_LOW_HZ    = 0.4e6                      # 1.6 cycles of the record, below 23.99 and 12.01
SPUR_HIGH_HZ   = 25e6
SPUR_SETTLE_S  = 1.2e-6
SPUR_WINDOW_S  = 4.0e-6

# pump figures, simulated at one code and scaled by the DAC's (code + 16)
PUMP_REFERENCE = 16
DAC_OFFSET     = 16
SCALED_KEYS    = ("cell_up_a", "cell_dn_a", "cell_up_b", "cell_dn_b", "icp_a", "charge_c",
                  "charge_dn_c")
SCALED_EXTRA   = ("offset_slope_a",)        # scaled where the figures hold it

# relock
RELOCK_TARGET_HZ = 18.3 * REF_HZ            # band whose fit sets the step, a loop word's
RELOCK_FROM_V    = 0.7
RELOCK_TO_V      = 1.0
RELOCK_PPM       = 100.0
RELOCK_BEFORE_S  = 0.5e-6
RELOCK_AFTER_S   = 5.5e-6
RELOCK_WINDOW_S  = 0.32e-6                  # frequency averaged over 16 reference cycles

# phase step
STEP_WORD      = 23.99
STEP_LEAD_S    = 100e-12
STEP_RUN_S     = 2.5e-6
SETTLE_SHARE   = 0.1


# ---------------------------------------------------------------- oscillator fit
def band_count():
    """Number of ring bands, from the band code width that ringtune drives."""
    return 2 ** len(ringtune.band_bits(0))


def fit_law(vctl, hz, v0=V0):
    """f0, k1, k2 of f = f0 + k1 (vctl - v0) + k2 (vctl - v0)^2 by least squares."""
    vctl = np.asarray(vctl, dtype=float)
    hz = np.asarray(hz, dtype=float)
    if vctl.ndim != 1 or vctl.shape != hz.shape or vctl.size < 3:
        raise ValueError("need three or more (vctl, frequency) pairs")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(hz))) or np.any(hz <= 0):
        raise ValueError("vctl and frequency must be finite, frequency positive")
    k2, k1, f0 = np.polyfit(vctl - v0, hz, 2)
    fitted = f0 + k1 * (vctl - v0) + k2 * (vctl - v0) ** 2
    error = float(np.max(np.abs(fitted / hz - 1)))
    return {"f0": float(f0), "k1": float(k1), "k2": float(k2), "v0": v0, "fit_error": error}


def law_hz(fit, vctl):
    dv = np.asarray(vctl, dtype=float) - fit["v0"]
    return fit["f0"] + fit["k1"] * dv + fit["k2"] * dv * dv


def window_fit(vctl, hz, band, window=FIT_WINDOW_V, judged=LOCK_WINDOW_V):
    """Law fitted over the window, its largest error over the judged span, and
    the frequencies at the calibration presets."""
    vctl = np.asarray(vctl, dtype=float)
    hz = np.asarray(hz, dtype=float)
    inside = (vctl >= window[0] - 1e-9) & (vctl <= window[1] + 1e-9)
    fit = fit_law(vctl[inside], hz[inside])
    judge = (vctl >= judged[0] - 1e-9) & (vctl <= judged[1] + 1e-9)
    fit["fit_error"] = float(np.max(np.abs(law_hz(fit, vctl[judge]) / hz[judge] - 1)))
    fit["preset_hz"] = [float(np.interp(volts, vctl, hz)) for volts in CAL_VCTL]
    fit["band"] = band
    return fit


def vctl_at(fit, hz):
    """vctl at which the fitted law gives hz, on its rising branch."""
    a, b, c = fit["k2"], fit["k1"], fit["f0"] - hz
    if b <= 0:
        raise ValueError("the fitted law does not rise at v0")
    if abs(a) < 1e-3 * abs(b):
        dv = -c / b
    else:
        root = b * b - 4 * a * c
        if root < 0:
            raise ValueError(f"the fitted law never reaches {hz:.4g} Hz")
        dv = (-b + math.sqrt(root)) / (2 * a)
    return fit["v0"] + dv


# ---------------------------------------------------------------- gain calibration
def calibration_counts(preset_hz, ratio, cycles=CAL_CYCLES):
    """Divider edges over the count window at the three preset frequencies."""
    if len(preset_hz) != len(CAL_VCTL):
        raise ValueError(f"need the frequencies at {len(CAL_VCTL)} presets")
    return [math.floor(cycles * hz / (ratio * REF_HZ)) for hz in preset_hz]


def calibration_pump_code(counts, table_entry=TABLE_ENTRY):
    """Pump code by the logic's gain calibration rule, and whether the clamp acted."""
    status = calibration.pump_status(*counts, table_entry)
    if status["cal_fail"]:
        c0, _, c2 = counts
        raise ValueError(f"calibration fails: {CAL_CYCLES} lies outside the counts {c0} to {c2}")
    return status["code"], status["saturated"]


# ---------------------------------------------------------------- pump code scaling
def dac_ratio(code, reference=PUMP_REFERENCE):
    """Pump current at code over that at reference: the DAC returns
    (16 + code) units of the 32-unit bias diode to the cell sources."""
    for value in (code, reference):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                or not 0 <= value <= calibration.CODE_MAX:
            raise ValueError(f"pump code {value!r} is not a five-bit code")
    return (code + DAC_OFFSET) / (reference + DAC_OFFSET)


def scaled_pump(figures, code, reference=PUMP_REFERENCE):
    """Block figures at code from those simulated at reference. Currents and
    charges follow the DAC; skew, overlap, offset, trim leak and the phases
    of the charge curve are kept."""
    missing = [key for key in SCALED_KEYS if key not in figures]
    if missing:
        raise ValueError(f"block figures hold no {', '.join(missing)}")
    ratio = dac_ratio(code, reference)
    scaled = dict(figures)
    for key in (*SCALED_KEYS, *(key for key in SCALED_EXTRA if key in figures)):
        values = np.asarray(figures[key], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{key} holds values that are not finite")
        scaled[key] = float(values) * ratio if values.ndim == 0 else values * ratio
    scaled["pump_code"] = code
    return scaled


def scaling_error(scaled, simulated):
    """Differences of scaled figures against figures simulated at the same
    code: each current in percent of its simulated value, and the charge
    curve as its largest difference in percent of the simulated curve's span."""
    errors = {}
    for key in ("icp_a", "cell_up_a", "cell_dn_a", "cell_up_b", "cell_dn_b", "offset_slope_a"):
        mine = np.asarray(scaled[key], dtype=float)
        theirs = np.asarray(simulated[key], dtype=float)
        if mine.shape != theirs.shape or np.any(theirs == 0):
            raise ValueError(f"{key} cannot be compared")
        errors[f"{key}_pct"] = float(np.max(np.abs(mine / theirs - 1)) * 100)
    mine = np.asarray(scaled["charge_c"], dtype=float)
    theirs = np.asarray(simulated["charge_c"], dtype=float)
    same = np.allclose(scaled["phase_s"], simulated["phase_s"], rtol=1e-9, atol=0)
    if mine.shape != theirs.shape or not same:
        raise ValueError("the charge curves lie on different phases")
    span = float(theirs.max() - theirs.min())
    if not span > 0:
        raise ValueError("the simulated charge curve is flat")
    errors["charge_c_pct"] = float(np.max(np.abs(mine - theirs)) / span * 100)
    return errors


# ---------------------------------------------------------------- phase and spur
def checked_edges(edges, least=16):
    edges = np.asarray(edges, dtype=float).ravel()
    if edges.size < least:
        raise ValueError(f"{edges.size} edges, at least {least} are needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increasing")
    return edges


def phase_error(edges):
    """Edge times less a straight line through them: (time, error in s)."""
    edges = checked_edges(edges)
    index = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(index, edges, 1)
    return edges, edges - (offset + slope * index)


def tone_amplitudes(time, signal, frequencies):
    """Amplitude of the best sine at each frequency, fitted together with a
    quadratic trend that takes up the tail of the loop's settling, and the
    share of the sine that the trend leaves (near 0 below about one cycle in
    the record, where the amplitude means nothing)."""
    centre = time - time.mean()
    scale = np.abs(centre).max()
    trend = np.column_stack([np.ones_like(centre), centre / scale, (centre / scale) ** 2])
    basis, _ = np.linalg.qr(trend)
    residual = signal - basis @ (basis.T @ signal)
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.empty(frequencies.size)
    retained = np.empty(frequencies.size)
    for start in range(0, frequencies.size, 128):
        chunk = frequencies[start:start + 128]
        angle = 2 * np.pi * np.outer(centre, chunk)
        cosine, sine = np.cos(angle), np.sin(angle)
        before = np.minimum(np.linalg.norm(cosine, axis=0), np.linalg.norm(sine, axis=0))
        cosine -= basis @ (basis.T @ cosine)
        sine -= basis @ (basis.T @ sine)
        cc = np.einsum("ij,ij->j", cosine, cosine)
        ss = np.einsum("ij,ij->j", sine, sine)
        cs = np.einsum("ij,ij->j", cosine, sine)
        cr = residual @ cosine
        sr = residual @ sine
        determinant = cc * ss - cs * cs
        a = (ss * cr - cs * sr) / determinant
        b = (cc * sr - cs * cr) / determinant
        amplitudes[start:start + 128] = np.hypot(a, b)
        retained[start:start + 128] = np.sqrt(np.minimum(cc, ss)) / before
    return amplitudes, retained


def largest_tone(time, signal, low_hz, high_hz, oversample=8, least_retained=0.5):
    """(frequency, amplitude) of the largest sine in [low_hz, high_hz].

    Frequencies too low to tell from the trend in this record are left out."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise ValueError("time and signal must be equal arrays of 16 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    span = time[-1] - time[0]
    nyquist = 0.5 * (time.size - 1) / span
    if not 0 < low_hz < high_hz <= nyquist:
        raise ValueError(f"band {low_hz:.4g} to {high_hz:.4g} Hz is empty or beyond {nyquist:.4g} Hz")

    spacing = 1.0 / (oversample * span)
    grid = np.arange(low_hz, high_hz + spacing, spacing)
    amplitudes, retained = tone_amplitudes(time, signal, grid)
    usable = retained >= least_retained
    if not usable[0]:
        raise ValueError(f"the record of {span * 1e6:.2f} us is too short to read tones at "
                         f"{low_hz / 1e6:.3g} MHz")
    amplitudes = np.where(usable, amplitudes, 0.0)
    best = int(np.argmax(amplitudes))

    # golden-section refinement between the neighbours of the best point
    lower, upper = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        first = upper - ratio * (upper - lower)
        second = lower + ratio * (upper - lower)
        values, _ = tone_amplitudes(time, signal, [first, second])
        if values[0] >= values[1]:
            upper = second
        else:
            lower = first
    hz = 0.5 * (lower + upper)
    amplitude = float(tone_amplitudes(time, signal, [hz])[0][0])
    if amplitude < amplitudes[best]:
        hz, amplitude = float(grid[best]), float(amplitudes[best])
    return hz, amplitude


def spur_dbc(edges, carrier_hz, low_hz=SPUR_LOW_HZ, high_hz=SPUR_HIGH_HZ):
    """Largest tone of the output phase off the carrier, in dBc, from edge times."""
    if not carrier_hz > 0:
        raise ValueError("the carrier frequency must be positive")
    time, error = phase_error(edges)
    hz, amplitude = largest_tone(time, error, low_hz, high_hz)
    if amplitude <= 0:
        raise ValueError("no tone was found")
    # a phase tone of beta radians gives two sidebands of beta/2
    beta = 2 * np.pi * carrier_hz * amplitude
    return {"dbc": 20 * math.log10(beta / 2), "offset_hz": hz, "amplitude_s": amplitude}


def worst_spur(readings):
    """(word, dBc) of the largest spur in {word: dBc}."""
    if not readings:
        raise ValueError("no spur readings")
    values = {word: float(dbc) for word, dbc in readings.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("a spur reading is not a finite number")
    word = max(values, key=values.get)
    return word, values[word]


def word_tag(ratio):
    return f"{ratio:.4f}".rstrip("0").replace(".", "p")


# ---------------------------------------------------------------- step response
def reference_phase_error(ref_edges, vco_edges, ratio, final_cycles=20):
    """Output phase against the reference at each reference edge, in seconds of
    the output period, less its mean over the last final_cycles edges. Positive
    when the output is ahead."""
    ref_edges = checked_edges(ref_edges, 4)
    vco_edges = checked_edges(vco_edges)
    inside = ref_edges[(ref_edges > vco_edges[0]) & (ref_edges < vco_edges[-1])]
    if inside.size < final_cycles + 2:
        raise ValueError(f"only {inside.size} reference edges inside the output edges")
    cycles = np.interp(inside, vco_edges, np.arange(vco_edges.size, dtype=float))
    count = np.arange(inside.size, dtype=float)
    error = (cycles - cycles[0] - count * ratio) / (ratio * REF_HZ)
    error -= error[-final_cycles:].mean()
    return inside, error


def step_response(times, error, share=SETTLE_SHARE):
    """Peak of the error against its first value, that peak's time, and the
    time to settle within share of the first error, all from the first edge.

    The peak is the largest excursion of opposite sign to the first error,
    the overshoot of a type II loop."""
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if times.shape != error.shape or times.size < 8:
        raise ValueError("times and errors must be equal arrays of 8 or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error))):
        raise ValueError("times or errors hold NaN or infinite values")
    first = error[0]
    if first == 0:
        raise ValueError("the first error is zero, so there is no step")
    opposite = -np.sign(first) * error
    peak_index = int(np.argmax(opposite))
    if opposite[peak_index] <= 0:
        raise ValueError("the error never crosses zero")
    outside = np.flatnonzero(np.abs(error) > share * abs(first))
    if outside[-1] == times.size - 1:
        raise ValueError("the error has not settled by the end of the run")
    return {"first_s": float(first), "peak_s": float(error[peak_index]),
            "peak_time_s": float(times[peak_index] - times[0]),
            "settle_s": float(times[outside[-1] + 1] - times[0])}


def relative_difference_pct(model, reference, keys=("peak_s", "peak_time_s", "settle_s")):
    """Largest relative difference of the named figures, in percent."""
    worst = 0.0
    for key in keys:
        if reference[key] == 0 or not math.isfinite(model[key]):
            raise ValueError(f"{key} cannot be compared")
        worst = max(worst, 100 * abs(model[key] - reference[key]) / abs(reference[key]))
    return worst


def settle_time(edges, target_hz, start, window=RELOCK_WINDOW_S, ppm=RELOCK_PPM):
    """Time after start until the mean frequency over every later window
    stays within ppm of target_hz. Windows hop by a quarter of their length,
    and a window counts at its end."""
    edges = checked_edges(edges)
    if not edges[0] <= start < edges[-1] - window:
        raise ValueError("the start lies outside the edges")
    ends = np.arange(start + window, edges[-1], window / 4)
    index = np.arange(edges.size, dtype=float)
    counts = np.interp(ends, edges, index) - np.interp(ends - window, edges, index)
    error = (counts / window / target_hz - 1) * 1e6
    outside = np.flatnonzero(np.abs(error) > ppm)
    if outside.size and outside[-1] == ends.size - 1:
        raise ValueError(f"still {error[-1]:.0f} ppm off at the end of the run")
    if not outside.size:
        return 0.0
    return float(ends[outside[-1] + 1] - start)


# ---------------------------------------------------------------- decks
def word_bits(ratio):
    """(N, F) bits of a division ratio, most significant first."""
    n_int = int(math.floor(ratio))
    f_frac = int(round((ratio - n_int) * 2**20))
    if f_frac == 2**20:
        n_int, f_frac = n_int + 1, 0
    build.check_word(n_int, f_frac)
    return [(n_int >> bit) & 1 for bit in reversed(range(5))], \
           [(f_frac >> bit) & 1 for bit in reversed(range(20))]


def level_source(name, node, levels, vdd):
    """A held level, or a PWL source for [(time, bit), ...] steps."""
    if len(levels) == 1:
        return f"{name:<6} {node:<8} 0 {vdd if levels[0][1] else 0}"
    points = [f"0 {vdd if levels[0][1] else 0}"]
    for (when, bit), (_, before) in zip(levels[1:], levels[:-1]):
        points.append(f"{when:.12g} {vdd if before else 0} {when + 1e-12:.12g} {vdd if bit else 0}")
    return f"{name:<6} {node:<8} 0 pwl({' '.join(points)})"


def logic_datapath(words, vdd, cancel=True, dither=True, dwa=True):
    """Divider and datapath through d_cosim, with the word on pins. words is
    [(time, N.F), ...]; a later entry steps the word at that time. A wrapper
    of the whole logic replaces this text, on the same digital nets."""
    steps = [(when, word_bits(ratio)) for when, ratio in words]
    lines = ["* word and modes on pins"]
    for bit in reversed(range(20)):
        levels = [(when, f_bits[19 - bit]) for when, (_, f_bits) in steps]
        lines.append(level_source(f"vf{bit}", f"f{bit}", levels, vdd))
    for bit in reversed(range(5)):
        levels = [(when, n_bits[4 - bit]) for when, (n_bits, _) in steps]
        lines.append(level_source(f"vn{bit}", f"n{bit}", levels, vdd))
    for name, on in (("cancel", cancel), ("dither", dither), ("dwa", dwa)):
        lines.append(level_source(f"v{name}", name, [(0, on)], vdd))

    pins = ["dwa", "dither", "cancel"] + [f"f{bit}" for bit in reversed(range(20))] \
        + [f"n{bit}" for bit in reversed(range(5))]
    d_pins = " ".join(f"d_{name}" for name in pins)
    sels = " ".join(f"d_sel{index}" for index in reversed(range(CELLS)))
    lines += [
        f"aword  [{' '.join(pins)}]",
        f"+      [{d_pins}] level_in",
        "",
        "* divider, retime pair and datapath, verilated (model/digital_model.sv)",
        f"alogic [{d_pins} d_rst_n d_osc d_ref]",
        f"+      [{sels} d_div_a d_div_b] logic",
        f'.model logic d_cosim simulation="./{build.LOGIC_SO}" delay=10p irreversible=1',
    ]
    return "\n".join(lines)


def shape_table(figures, side="up"):
    """(tau in ns, factor) pairs that bend the pump current of a lone pulse so
    that its charge follows the measured charge against phase. side "up" takes
    the curve of a lagging divider (UP alone first), "dn" that of a leading
    one, whose lone pulse lasts minus its phase."""
    if side == "up":
        phase = np.asarray(figures["phase_s"], dtype=float)
        charge = np.asarray(figures["charge_c"], dtype=float)
        current = float(np.sum(figures["cell_up_a"]))
    elif side == "dn":
        phase = np.asarray(figures["phase_dn_s"], dtype=float)
        charge = np.asarray(figures["charge_dn_c"], dtype=float)
        current = float(np.sum(figures["cell_dn_a"]))
    else:
        raise ValueError(f"side {side!r} is neither up nor dn")
    if phase.size < 3 or phase.shape != charge.shape or np.any(np.diff(phase) <= 0):
        raise ValueError("the charge curve needs three or more increasing phases")
    if side == "up" and not (phase[0] >= 0 and phase[-1] > 0):
        raise ValueError("the UP curve must run from zero phase to a lagging divider")
    if side == "dn" and not (phase[0] < 0 and phase[-1] <= 0):
        raise ValueError("the DN curve must run from a leading divider to zero phase")
    if not charge[-1] > charge[0]:
        raise ValueError("the charge curve does not rise over the period")
    # a local dip is kept, since charge injection can make one near zero phase
    factor = np.gradient(charge, phase) / current
    if not np.all(np.isfinite(factor)):
        raise ValueError("the charge curve holds values that are not finite")
    if side == "dn":
        return list(zip(-phase[::-1] * 1e9, factor[::-1]))
    return list(zip(phase * 1e9, factor))


def pump_text(figures, gain=()):
    """Behavioural detectors and split pump from the measured block figures.
    A lone UP pulse follows the UP charge curve and a lone DN pulse the DN
    curve. gain is [(time, factor), ...] steps of every cell's current."""
    skew = float(figures["skew_s"])
    delay_a = 1e-12 + max(-skew, 0.0)
    delay_b = 1e-12 + max(skew, 0.0)
    skew_up = float(figures["skew_up_s"])
    ref_a = 1e-12 + max(-skew_up, 0.0)
    ref_b = 1e-12 + max(skew_up, 0.0)
    treset = max(float(figures["overlap_s"]) - 1e-12, 1e-12)
    shapes = {side: ", ".join(f"{tau:.5g}, {factor:.5g}" for tau, factor in shape_table(figures, side))
              for side in ("up", "dn")}

    def weight(path, side):
        currents = figures[f"cell_{side}_{path}"]
        if len(currents) != CELLS or np.any(np.asarray(currents) <= 0):
            raise ValueError(f"cell_{side}_{path} must hold {CELLS} positive currents")
        on = "(1 - v(sel{0}))" if path == "a" else "v(sel{0})"
        return " + ".join(f"{current * 1e6:.6g} * {on.format(index)}"
                          for index, current in enumerate(currents))

    lines = [
        "* A/B skew of the divider, retime and detector paths",
        "askewa d_div_a pfd_div_a skew_a",
        "askewb d_div_b pfd_div_b skew_b",
        f".model skew_a d_buffer rise_delay={delay_a:.4g} fall_delay={delay_a:.4g}",
        f".model skew_b d_buffer rise_delay={delay_b:.4g} fall_delay={delay_b:.4g}",
        "",
        "* A/B skew of the UP pulses from the one reference edge",
        "askewra d_ref pfd_ref_a skew_ra",
        "askewrb d_ref pfd_ref_b skew_rb",
        f".model skew_ra d_buffer rise_delay={ref_a:.4g} fall_delay={ref_a:.4g}",
        f".model skew_rb d_buffer rise_delay={ref_b:.4g} fall_delay={ref_b:.4g}",
        "",
        "* detectors, reset delay set by the measured overlap; no flop sets",
        "* before armed rises",
        "aup_a  armed pfd_ref_a null clr_a q_up_a null pfd_flop",
        "adn_a  armed pfd_div_a null clr_a q_dn_a null pfd_flop",
        "aclr_a [q_up_a q_dn_a] clr_a pfd_reset",
        "aup_b  armed pfd_ref_b null clr_b q_up_b null pfd_flop",
        "adn_b  armed pfd_div_b null clr_b q_dn_b null pfd_flop",
        "aclr_b [q_up_b q_dn_b] clr_b pfd_reset",
        ".model pfd_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0",
        f".model pfd_reset d_and rise_delay={treset:.4g} fall_delay=1p",
        "apulse [q_up_a q_dn_a q_up_b q_dn_b] [up_a dn_a up_b dn_b] pulse_out",
        ".model pulse_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=5p t_fall=5p",
        "",
        "* select lines as weights of 0 (path A) to 1 (path B)",
        f"asel   [{' '.join(f'd_sel{index}' for index in reversed(range(CELLS)))}]",
        f"+      [{' '.join(f'sel{index}' for index in reversed(range(CELLS)))}] sel_out",
        ".model sel_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p",
        "",
        "* path currents in uA from each cell's own UP and DN current",
        f"bua    ua 0 v = {weight('a', 'up')}",
        f"bda    da 0 v = {weight('a', 'dn')}",
        f"bub    ub 0 v = {weight('b', 'up')}",
        f"bdb    db 0 v = {weight('b', 'dn')}",
        "",
        "* time since a lone pulse began, 1 V a ns, cleared between pulses",
    ]
    for path in "ab":
        lines += [
            f"ctau_{path} tau_{path} 0 1p",
            f"btau_{path} 0 tau_{path} i = 1m * abs(v(up_{path}) - v(dn_{path}))"
            f" - 0.1 * v(tau_{path}) * (1 - v(up_{path})) * (1 - v(dn_{path}))",
            *(f"bs{side}_{path} s{side}_{path} 0 v = pwl(v(tau_{path}), {shapes[side]})"
              for side in ("up", "dn")),
        ]
    lines += [
        "",
        "* pump into the filter; a lone UP pulse follows the charge curve of a",
        "* lagging divider and a lone DN pulse that of a leading one",
    ]
    terms = []
    for path in "ab":
        up, down = f"v(u{path})", f"v(d{path})"
        net = f"(v(up_{path}) - v(dn_{path}))"
        terms.append(f"v(up_{path}) * {up} - v(dn_{path}) * {down}"
                     f" + (v(sup_{path}) - 1) * {up} * max({net}, 0)"
                     f" + (v(sdn_{path}) - 1) * {down} * min({net}, 0)")
    if gain:
        points = " ".join(f"{when:.12g} {before:.6g} {when + 1e-12:.12g} {factor:.6g}"
                          for (when, factor), (_, before) in zip(gain, [(0.0, 1.0), *gain]))
        lines += [f"vgain  gain 0 pwl(0 1 {points})",
                  f"bpump  0 cp i = 1u * v(gain) * ({terms[0]}\n+      + {terms[1]})"]
    else:
        lines.append(f"bpump  0 cp i = 1u * ({terms[0]}\n+      + {terms[1]})")
    lines += [
        "",
        "* The ideal pump has no compliance, so its output is clamped to the rails",
        "* and a runaway stops there, where the oscillator law is far outside its fit.",
        f"brail  cp 0 i = (max(v(cp) - v(VDD), 0) + min(v(cp), 0)) / {RAIL_OHMS:g}",
    ]
    return "\n".join(lines)


def start_times(fit, ratio, vctl=None, lead=START_LEAD_S, cancel=True):
    """Times of a model run's start from the deck's t = 0: the first divider
    edge after reset, the detectors' release, the first edge that carries the
    word (locked) and the first reference edge.

    The datapath runs LATENCY divider edges with the detectors held clear, as
    the chip does long before release, so that the locked start sees a full
    pipeline. The oscillator holds its start vctl until then. The reference
    comes lead after the locked edge, later by the residue that weights it."""
    if vctl is None:
        vctl = vctl_at(fit, ratio * REF_HZ)
    period = 1.0 / float(law_hz(fit, vctl))
    fill = datapath_ref.locked_start(*datapath_ref.word_from_ratio(ratio), cancel=cancel)

    # the first oscillator rise is a quarter period in
    first = period / 4 + (DIVIDER_START - 1) * period + 11e-12
    if first <= RESET_S + 1e-9:
        raise ValueError("the first divider edge falls inside the logic reset")
    locked = first + fill["periods"] * period
    return {"vctl": vctl, "first": first, "locked": locked,
            "release": first + 0.5 * (fill["before"] + fill["periods"]) * period,
            "reference": locked + fill["lead"] * period + lead,
            "shift": locked - first}


def model_deck(header, netlist, vdd, fit, figures, words, stop, lead=START_LEAD_S, vctl=None,
               saves=("v(phase_i)", "v(phase_q)", "v(vctl)"), save_from=0.0, raw="model.raw",
               step=STEP_S, cancel=True, gain=()):
    """The whole model deck: oscillator, divider, logic, detectors, pump and filter.

    Word steps, gain steps, stop and save_from are moved on by the pre-run's
    length, so that the locked edge falls where the first divider edge falls
    without a pre-run."""
    start = start_times(fit, words[0][1], vctl, lead, cancel)
    vctl, shift = start["vctl"], start["shift"]
    ref_period = 1.0 / REF_HZ
    words = [words[0], *((when + shift, ratio) for when, ratio in words[1:])]
    gain = [(when + shift, factor) for when, factor in gain]
    stop, save_from = stop + shift, save_from + shift
    ref_start = start["reference"]
    release = start["release"]
    return f"""ullfracn model
.include {header}
.include {netlist}

* ---------------------------------------------------------------- supplies
vdd    VDD 0 {vdd}

* ---------------------------------------------------------------- reference and reset
* 1 ps edges on breakpoints, so the bridge adds no jitter to the reference
vref   refsrc 0 pulse(0 {vdd} {ref_start - 0.5e-12:.6g} 1p 1p {ref_period / 2:.6g} {ref_period:.6g})
* a falling edge, because the verilated logic resets on it and not on a level
vrst   rstsrc 0 pwl(0 {vdd} {RESET_FROM_S:.4g} {vdd} {RESET_FROM_S + 1e-12:.6g} 0 {RESET_S:.4g} 0
+      {RESET_S + 1e-12:.6g} {vdd})
aref   [refsrc rstsrc] [d_ref d_rst_n] level_in
.model level_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

* detectors held clear through the pre-run, released between its last
* divider edge and the first locked one
varm   armsrc 0 pwl(0 0 {release:.6g} 0 {release + 1e-12:.6g} {vdd})
aarm   [armsrc] [armed] level_in

{logic_datapath(words, vdd, cancel=cancel)}

* ---------------------------------------------------------------- oscillator
* fitted to the ring of band {fit['band']} at this corner. A time point falls
* just after each rising edge, so the bridge to the divider adds no jitter.
nosc   vctl osc oscb phase_i phase_q phase_t VDD 0 ring_osc
.model ring_osc osc_turns f0={fit['f0']:.6e} v0={fit['v0']} k1={fit['k1']:.6e} k2={fit['k2']:.6e}
+      cvctl={RING_VCTL_F:.3g} slope=60
aosc   [osc] [d_osc] level_in

* ---------------------------------------------------------------- detectors and pump
{pump_text(figures, gain)}

* short steps in the lone part of each pulse
npace_a up_a dn_a 0 pulse_pace
npace_b up_b dn_b 0 pulse_pace
.model pulse_pace pulse_pace step={PACE_S:.4g}

* ---------------------------------------------------------------- filter
xfilt  cp vctl 0 filter

.ic v(phase_t)=-0.25 v(vctl)={vctl:.5f} v(cp)={vctl:.5f} v(xfilt.nz)={vctl:.5f}
+   v(tau_a)=0 v(tau_b)=0

.control
set num_threads=1
pre_osdi {build.TURNS_OSDI}
option method=trap
save {' '.join(saves)}
tran {step:.4g} {stop:.6g} {save_from:.6g} {step:.4g}
rusage trantime tranpoints
write {raw}
.endc
.end
"""


# ---------------------------------------------------------------- waveforms
def output_edges(time, phase_i, phase_q, after=0.0):
    """Rising edges of the oscillator output from its two states: out rises
    where the phase atan2(i, -q) passes a whole turn."""
    time = np.asarray(time, dtype=float)
    turns = np.unwrap(np.arctan2(np.asarray(phase_i), -np.asarray(phase_q))) / (2 * np.pi)
    if np.any(np.diff(turns) <= 0):
        raise ValueError("the oscillator phase does not advance at every step")
    whole = np.arange(math.ceil(turns[0]), math.floor(turns[-1]) + 1)
    edges = np.interp(whole, turns, time)
    return edges[edges >= after]


# ---------------------------------------------------------------- runs
def search_thresholds(target_hz):
    """Frequencies at which the two band rules step past a target: the
    ring's own rule on the frequency, and the logic's on a 256-cycle count,
    which must exceed 256."""
    target = calibration.SEARCH_TARGET
    return target_hz, target_hz * (target + 1) / target


def bracket_bands(search, threshold, bands=ringtune.BANDS):
    """Bands still to simulate before a band rule can be applied to threshold.

    search maps band to its frequency at the search vctl. The rules need the
    first band above threshold and the band below it; the frequencies rise
    with band, so the bands below those two need no run. A missing pair is
    looked for around the crossing of a log-frequency line between the
    nearest known bands, the two bands either side of it at first."""
    known = sorted(search)
    values = [search[band] for band in known]
    if not known or any(band < 0 or band >= bands for band in known):
        raise ValueError("search bands missing or outside the code range")
    if not all(math.isfinite(value) and value > 0 for value in values) \
            or np.any(np.diff(values) <= 0):
        raise ValueError("search frequencies must be positive and rise with band")
    above = [band for band in known if search[band] > threshold]
    if not above:
        return [] if bands - 1 in search else [bands - 1]
    first = above[0]
    if first == 0 or first - 1 in search:
        return []
    lower = [band for band in known if band < first]
    if not lower:
        return list(range(max(first - 2, 0), first))
    below = lower[-1]
    share = math.log(threshold / search[below]) / math.log(search[first] / search[below])
    crossing = below + share * (first - below)
    wanted = {min(max(math.floor(crossing), below + 1), first), min(math.ceil(crossing), first)}
    return sorted(band for band in wanted if band not in search)


def filled_search(search, bands=ringtune.BANDS):
    """Search frequencies of every band, those not simulated read from a
    log-frequency line between their simulated neighbours. Where
    bracket_bands is satisfied, either band rule gives the same band from
    this array as from a full search."""
    known = sorted(search)
    if known[0] != 0 or known[-1] != bands - 1:
        raise ValueError("the search must hold the lowest and the highest band")
    logs = np.log([search[band] for band in known])
    return np.exp(np.interp(np.arange(bands), known, logs))


class Model:
    """Ring fits, pump figures and runs of one corner or sample.

    The ring's search points and tuning curves are simulated once and serve
    every word, the model's fits and the loop gain alike. The detectors and
    pump are simulated once, at PUMP_REFERENCE, pump_threads runs at a time."""

    def __init__(self, folder, header, netlist, vdd, pump_threads=1):
        self.folder = pathlib.Path(folder)
        self.pump_threads = pump_threads
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd = header, netlist, vdd
        self.search = {}
        self.tuning = {}
        self.fits = {}
        self.reference = None
        self.runs = 0
        build.build_turns(self.folder)
        build.build_logic(self.folder, parameters={"START": DIVIDER_START,
                                                   "LATENCY": datapath_ref.LATENCY})

    # ring
    def ring_run(self, points, name):
        """Ring frequencies at (band, vctl) points, in two decks side by side
        from RING_SPLIT points on."""
        points = list(points)
        if len(points) < RING_SPLIT:
            parts = [(points, name)]
        else:
            middle = (len(points) + 1) // 2
            parts = [(points[:middle], f"{name}a"), (points[middle:], f"{name}b")]
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            jobs = [pool.submit(self.ring_deck, part, part_name) for part, part_name in parts]
            return np.concatenate([job.result() for job in jobs])

    def ring_deck(self, points, name):
        frequencies, _ = ringtune.simulate(self.header, self.netlist, self.folder / "tune", points,
                                           name=name)
        return frequencies

    def search_for(self, targets_hz):
        """Simulate the search points that both band rules need for the targets."""
        if not self.search:
            coarse = ringtune.COARSE_BANDS
            self.search.update(zip(coarse, self.ring_run(
                [(band, ringtune.SEARCH_VCTL) for band in coarse], "coarse")))
        for _ in range(8):
            missing = sorted({band for target in targets_hz for threshold in search_thresholds(target)
                              for band in bracket_bands(self.search, threshold)})
            if not missing:
                return filled_search(self.search)
            self.runs += 1
            self.search.update(zip(missing, self.ring_run(
                [(band, ringtune.SEARCH_VCTL) for band in missing], f"search{self.runs}")))
        raise RuntimeError("the band search did not settle in eight runs")

    def band_for(self, target_hz):
        """Band of the ring's own search rule."""
        return ringtune.choose_band(self.search_for([target_hz]), target_hz)

    def count_band(self, ratio):
        """Band of the logic's search rule, on 256-cycle counts."""
        search = self.search_for([ratio * REF_HZ])
        return calibration.band_choice(calibration.counts_for(search, ratio,
                                                              calibration.SEARCH_CYCLES))

    def tune(self, bands):
        """Tuning curves of the bands not yet run, in one deck. The search
        run gave each band's point at the search vctl."""
        missing = sorted(set(bands) - set(self.tuning))
        if not missing:
            return
        if any(band not in self.search for band in missing):
            raise RuntimeError("a band is tuned before its search point was run")
        others = [volts for volts in FIT_VCTL if abs(volts - ringtune.SEARCH_VCTL) > 1e-9]
        self.runs += 1
        hz = iter(self.ring_run([(band, volts) for band in missing for volts in others],
                                f"tune{self.runs}"))
        for band in missing:
            self.tuning[band] = np.array([self.search[band] if volts not in others else next(hz)
                                          for volts in FIT_VCTL])

    def prepare(self, targets_hz=(), ratios=()):
        """Search and tune, in as few decks as possible, every band that the
        fits of targets_hz and the loop words ratios use."""
        targets = [*targets_hz, *(ratio * REF_HZ for ratio in ratios)]
        if not targets:
            return
        self.search_for(targets)
        self.tune({self.band_for(target) for target in targets_hz}
                  | {self.count_band(ratio) for ratio in ratios})

    def fit(self, target_hz):
        """Fitted law of the band that the band search picks for target_hz.

        A ring curve bends more than a quadratic over 0.5 to 1.2 V, which
        would put the slope at the lock point some 10% off, so the law is
        fitted over FIT_WINDOW_V alone. Its error is judged at the presets
        outside the window, and the calibration counts use the ring's own
        frequencies there."""
        band = self.band_for(target_hz)
        if band not in self.fits:
            self.tune([band])
            self.fits[band] = window_fit(FIT_VCTL, self.tuning[band], band,
                                         judged=(FIT_VCTL[0], FIT_VCTL[-1]))
        return self.fits[band]

    def ring_words(self, ratios):
        """Band, lock point, Kvco and calibrated code of loop words, as
        loopgain.ring_points gives them, from this model's ring runs."""
        self.prepare(ratios=ratios)
        search = self.search_for([ratio * REF_HZ for ratio in ratios])
        return loopgain.word_points(search, FIT_VCTL, self.tuning, ratios)

    # pump
    def pump(self, code):
        """Block figures at a pump code, scaled from the reference code."""
        if self.reference is None:
            self.reference = pfdcp.block_figures(self.folder / f"pump{PUMP_REFERENCE:02d}",
                                                 self.header, self.netlist, self.vdd,
                                                 pump_code=PUMP_REFERENCE,
                                                 threads=self.pump_threads)
        return scaled_pump(self.reference, code)

    def calibrated(self, ratio):
        """(fit, pump code, clamped) at a word, as band search and gain calibration leave them."""
        fit = self.fit(ratio * REF_HZ)
        code, clamped = calibration_pump_code(calibration_counts(fit["preset_hz"], ratio))
        return fit, code, clamped

    def run(self, name, fit, figures, words, stop, lead=START_LEAD_S, vctl=None, save_from=0.0,
            gain=()):
        """Run one model deck and return its waveforms, on the deck's times
        less the pre-run (model_deck). A run whose vctl reached a rail's
        clamp ran away, and raises."""
        text = model_deck(self.header, self.netlist, self.vdd, fit, figures, words, stop,
                          lead=lead, vctl=vctl, save_from=save_from, raw=f"{name}.raw", gain=gain)
        wave = ngspice.run_raw(self.folder, name, text)
        if "v(vctl)" in wave:
            low, high = float(np.min(wave["v(vctl)"])), float(np.max(wave["v(vctl)"]))
            if low < RAIL_MARGIN_V or high > self.vdd - RAIL_MARGIN_V:
                raise RuntimeError(f"model run {name}: vctl spans {low:.3f} to {high:.3f} V and "
                                   "reached a rail's clamp, so the loop ran away")
        wave["time"] = wave["time"] - start_times(fit, words[0][1], vctl, lead)["shift"]
        return wave


def reference_edges(fit, ratio, lead, stop, vctl=None):
    """Reference edge times of a model run, as model_deck places them, on
    the times that Model.run returns."""
    start = start_times(fit, ratio, vctl, lead)
    return np.arange(start["reference"] - start["shift"], stop, 1.0 / REF_HZ)


def wave_edges(wave, after=0.0):
    return output_edges(wave["time"], wave["v(phase_i)"], wave["v(phase_q)"], after)


# ---------------------------------------------------------------- figures
def spur_figures(context, words=SPUR_WORDS, pool=None):
    """Fractional spur of each word and the worst, with the calibrated pump.
    Returns (figures, failures); frac_spur_dbc is left out when a word
    could not be run, since the worst over part of the set means nothing.
    The words run on pool, or two at a time."""
    stop = SPUR_SETTLE_S + SPUR_WINDOW_S
    plans, failures = [], []
    for ratio in words:
        try:
            fit, code, clamped = context.calibrated(ratio)
        except ValueError as error:
            failures.append(f"N.F {ratio:g}: {error}")
            continue
        plans.append((ratio, fit, code, clamped, context.pump(code)))

    def one(plan):
        ratio, fit, code, _, figures = plan
        wave = context.run(f"spur_{word_tag(ratio)}", fit, figures, [(0.0, ratio)], stop,
                           save_from=SPUR_SETTLE_S - 10e-9)
        return spur_dbc(wave_edges(wave, SPUR_SETTLE_S), ratio * REF_HZ)

    if pool is None:
        with ThreadPoolExecutor(max_workers=2) as own:
            readings = list(own.map(one, plans))
    else:
        readings = [job.result() for job in [pool.submit(one, plan) for plan in plans]]

    figures = {}
    for (ratio, fit, code, clamped, _), reading in zip(plans, readings):
        tag = word_tag(ratio)
        figures[f"spur_{tag}_dbc"] = reading["dbc"]
        figures[f"spur_{tag}_offset_mhz"] = reading["offset_hz"] / 1e6
        figures[f"band_{tag}"] = fit["band"]
        figures[f"pump_code_{tag}"] = code
        figures[f"pump_clamped_{tag}"] = int(clamped)
    if not failures:
        word, worst = worst_spur({ratio: figures[f"spur_{word_tag(ratio)}_dbc"] for ratio in words})
        figures["frac_spur_dbc"] = worst
        figures["frac_spur_word"] = word
    return figures, failures


def relock_words(fit):
    """The step of the relock run: the band's frequencies at 0.7 and 1.0 V."""
    low, high = (float(law_hz(fit, v)) / REF_HZ for v in (RELOCK_FROM_V, RELOCK_TO_V))
    if not 12.0 <= low < high <= 24.0:
        raise ValueError(f"the step {low:.4f} to {high:.4f} lies outside 12.0 to 24.0")
    return low, high


def relock_figures(context):
    """Time to settle within 100 ppm after a step inside one band.

    The datapath alone is co-simulated, so the band is held through the step,
    and the pump code that the calibration recomputes from its stored counts
    is applied as a step of every cell's current by the nominal ratio of
    (code + 16). The band counts as changed when vctl settles outside the
    band's 0.6 to 1.1 V window, where the whole logic would restart band
    search."""
    fit = context.fit(RELOCK_TARGET_HZ)
    low, high = relock_words(fit)
    counts = calibration_counts(fit["preset_hz"], low)
    code, _ = calibration_pump_code(counts)
    after, _ = calibration_pump_code([count * low / high for count in counts])
    gain = [(RELOCK_BEFORE_S, (after + 16) / (code + 16))]
    stop = RELOCK_BEFORE_S + RELOCK_AFTER_S
    wave = context.run("relock", fit, context.pump(code), [(0.0, low), (RELOCK_BEFORE_S, high)],
                       stop, gain=gain)
    edges = wave_edges(wave)
    settle = settle_time(edges, high * REF_HZ, RELOCK_BEFORE_S)
    end = wave["time"] > stop - RELOCK_WINDOW_S
    vctl_end = float(np.mean(wave["v(vctl)"][end]))
    return {"relock_us": settle * 1e6, "relock_from": low, "relock_to": high,
            "relock_band": fit["band"], "relock_pump_before": code, "relock_pump_after": after,
            "relock_vctl_v": vctl_end,
            "relock_band_held": int(LOCK_WINDOW_V[0] <= vctl_end <= LOCK_WINDOW_V[1])}


def step_figures(context, ratio=STEP_WORD, lead=STEP_LEAD_S):
    """Response of the model to a reference phase step of lead."""
    fit, code, _ = context.calibrated(ratio)
    wave = context.run("step", fit, context.pump(code), [(0.0, ratio)], STEP_RUN_S, lead=lead)
    refs = reference_edges(fit, ratio, lead, STEP_RUN_S)
    times, error = reference_phase_error(refs, wave_edges(wave), ratio)
    response = step_response(times, error)
    return {"step_first_ps": response["first_s"] * 1e12, "step_peak_ps": response["peak_s"] * 1e12,
            "step_peak_time_us": response["peak_time_s"] * 1e6,
            "step_settle_us": response["settle_s"] * 1e6}


# ---------------------------------------------------------------- loop bench comparison
def comparison_window(vctl, reach=0.1):
    """Fit window for the comparison, centred on the loop's preset. A law
    fitted over the usual window missed the tuning table there by 208 ppm at
    tt, which the model then saw as a frequency step on top of the phase step."""
    return (vctl - reach, vctl + reach)


LONE_PULSE_S      = tuple(step * 0.2e-9 for step in range(9))   # widths of the lines into the filter
LONE_PULSE_REPEAT = 3     # cycles a width: slopes within 2.1% of 6 cycles, one cycle up to 7.2% off


def filter_load(text, vctl):
    """Block text of the detectors and pump with the held output replaced by
    the loop filter and the ring's gate, through a sense source. The bias
    block's vctl pin moves to vctl, as in the core."""
    held, bias = f"vhold out 0 {vctl}", "ibias out VDD 0 bias"
    if held not in text or bias not in text:
        raise RuntimeError("the block text holds no held output or bias pin to replace")
    load = (f"vsense out cpf 0\n"
            f"xflt   cpf vctl 0 filter\n"
            f"cring  vctl 0 {RING_VCTL_F:.3g}")
    return text.replace(held, load).replace(bias, "ibias vctl VDD 0 bias")


def lone_pulse_deck(header, netlist, vdd, vctl, pump_code, phases, raw):
    """One reference cycle at each phase, every cell on path A, the pump
    driving the loop filter from vctl."""
    period = 1.0 / REF_HZ
    ref_edges, div_edges = pfdcp.cycle_edges(phases)
    windows = pfdcp.pace_windows(ref_edges, div_edges, [True] * len(phases))
    stop = ref_edges[-1] + period - pfdcp.WINDOW_LEAD_S
    block = pfdcp.detectors_and_pump("up_a", "dn_a", "up_b", "dn_b", " ".join(["0"] * CELLS),
                                     pfdcp.levels(pump_code, 5),
                                     pfdcp.levels(pfdcp.TRIM_CODE, 5), vctl)
    return f"""lone pulses into the loop filter
.include {header}
.include {netlist}

* ---------------------------------------------------------------- detectors, pump and filter
{filter_load(block, vctl)}
vdd   VDD 0 {vdd}

* ---------------------------------------------------------------- clocks
{pfdcp.clock_source("ref", "ref", ref_edges, vdd, period / 2)}
{pfdcp.clock_source("diva", "div_a", div_edges, vdd, period / 2)}
{pfdcp.clock_source("divb", "div_b", div_edges + 1.0 / pfdcp.OSC_HZ, vdd, period / 2)}
{pfdcp.clear_source(pfdcp.FIRST_EDGE_S - pfdcp.CLEAR_S, vdd)}
cwref ref   0 8f
cwda  div_a 0 4f
cwdb  div_b 0 4f

{pfdcp.pacer(windows, pfdcp.COARSE_PACE)}
.ic v(cpf)={vctl:.5f} v(vctl)={vctl:.5f} v(xflt.nz)={vctl:.5f}

.control
set num_threads=1
option method=trap
save i(vsense) v(up_a) v(dn_a) v(up_b) v(dn_b)
tran 1p {stop:.6e} 0 {pfdcp.QUIET_STEP_S:.3g}
write {raw}
.endc
.end
"""


def lone_pulse_sequence(widths=LONE_PULSE_S, repeat=LONE_PULSE_REPEAT):
    """Phases of the run, and the cycles of the UP and DN sides. After a
    lead-in cycle the DN widths come first, widest from rest and then
    falling, as in the first cycles of the loop's step; zero cycles follow,
    then the UP widths rising. Each width runs repeat cycles, and the zero
    cycles belong to both sides."""
    widths = [float(width) for width in widths]
    if len(widths) < 3 or widths[0] != 0 or np.any(np.diff(widths) <= 0):
        raise ValueError("widths must rise from zero, three or more")
    if repeat < 1:
        raise ValueError("each width needs one cycle or more")
    phases = [0.0]
    for width in [*(-width for width in reversed(widths)), *widths[1:]]:
        phases += [width] * repeat
    up = [index for index, phase in enumerate(phases) if index and phase >= 0]
    down = [index for index, phase in enumerate(phases) if index and phase <= 0]
    return phases, up, down


def lone_pulse_curves(phases, charges, up, down):
    """UP and DN charge lines from the charge of each cycle, in the form of
    the pump bench's curves: the DN curve runs from a leading divider to zero
    phase. Each side is the least-squares line through its cycles, taken
    through zero charge at zero phase. The replica loop of the pump rings
    when the pump drives the filter, so one width's charge moves by up to
    69 fC from cycle to cycle at ff (doc/notes/cp-replica-loop-ring.md), and
    a curve through single cycles bent with it; the model's memoryless pump
    turned those bends into a wander at the fractional offset
    (doc/notes/model-agreement.md). The offset at zero phase is left out,
    since the model takes it from the pump's cell currents and skews."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise ValueError("one finite charge is needed for each phase")
    slopes = {}
    for name, side in (("UP", up), ("DN", down)):
        side_phases = phases[side]
        if np.unique(side_phases).size < 3:
            raise ValueError(f"the {name} side needs three or more widths")
        slopes[name] = float(np.polyfit(side_phases, charges[side], 1)[0])
        if not slopes[name] > 0:
            raise ValueError(f"the {name} charge does not grow with the pulse")
    up_phases = np.unique(phases[up])
    down_phases = np.unique(phases[down])
    return {"phase_s": up_phases, "charge_c": slopes["UP"] * up_phases,
            "phase_dn_s": down_phases, "charge_dn_c": slopes["DN"] * down_phases}


def pump_into_filter(folder, header, netlist, vdd, vctl, pump_code, widths=LONE_PULSE_S):
    """UP and DN charge lines of lone pulses into the loop filter at vctl,
    and the least reset overlap of either detector over the run."""
    phases, up, down = lone_pulse_sequence(widths)
    text = lone_pulse_deck(header, netlist, vdd, vctl, pump_code, phases, "lone.raw")
    wave = ngspice.run_raw(folder, "lone", text)
    ref_edges, _ = pfdcp.cycle_edges(phases)
    starts = ref_edges - pfdcp.WINDOW_LEAD_S
    charges = pfdcp.cycle_charges(wave["time"], wave["i(vsense)"], starts, 1.0 / REF_HZ)
    overlap = min(float(np.min(pfdcp.overlaps(wave["time"], wave[f"v(up_{path})"],
                                              wave[f"v(dn_{path})"], vdd / 2, starts,
                                              1.0 / REF_HZ)))
                  for path in ("a", "b"))
    return {**lone_pulse_curves(phases, charges, up, down), "overlap_s": overlap}


def loop_pump(folder, header, netlist, vdd, vctl, pump_code):
    """The comparison's model and pump figures: the cell currents and skews
    at pump_code, and the UP and DN curves of lone pulses into the loop
    filter from vctl, with their reset overlap. Neither needs the settling
    run, so the loop bench runs them beside it, one deck at a time."""
    context = Model(folder, header, netlist, vdd)
    figures = {**pfdcp.block_figures(context.folder / f"pump{pump_code:02d}", header, netlist,
                                     vdd, pump_code=pump_code, curves=False, threads=1),
               **pump_into_filter(context.folder / "lone", header, netlist, vdd, vctl, pump_code)}
    return context, figures


def compare_with_loop(folder, header, netlist, vdd, law_v, law_hz, vctl, settle, ratio,
                      pump_code, band, prepared=None):
    """model_error_pct of the model against the loop bench's settling run.

    The model starts as the settling run does (its vctl preset, its word,
    band and pump code), with the divider as far ahead as the settling run's
    output phase shows at its first reference edge, and with the oscillator
    fitted to the settling run's own tuning table. Its lone pulses follow
    the UP and DN charge lines into the loop filter from the preset, since
    the first cycles of the step are DN pulses of about 1 ns. prepared is
    what loop_pump returned for the same folder, vctl and pump code, or
    None to run it here."""
    from .edges import rising_edges

    ref_edges = rising_edges(settle["time"], settle["v(ref)"], vdd / 2)
    vco_edges = rising_edges(settle["time"], settle["v(vco)"], vdd / 2)
    loop_times, loop_error = reference_phase_error(ref_edges, vco_edges, ratio)
    loop = step_response(loop_times, loop_error)
    lead = loop["first_s"]

    context, figures = prepared or loop_pump(folder, header, netlist, vdd, vctl, pump_code)
    fit = window_fit(law_v, law_hz, band, window=comparison_window(vctl))
    stop = float(settle["time"][-1])
    wave = context.run("loop_start", fit, figures, [(0.0, ratio)], stop, lead=lead, vctl=vctl)
    model_times, model_error = reference_phase_error(reference_edges(fit, ratio, lead, stop, vctl),
                                                     wave_edges(wave), ratio)
    model = step_response(model_times, model_error)
    return {"model_error_pct": relative_difference_pct(model, loop), "model": model, "loop": loop}


# ---------------------------------------------------------------- spur against the settling run
COMPARE_WORD      = 23.3125                 # F = 5/16, the residue repeats every 16 cycles
COMPARE_FROM_S    = 1.0e-6
COMPARE_LOW_HZ    = 1.2e6                   # 1.8 cycles of the 1.5 us record
COMPARE_TABLE     = ROOT / "doc" / "spur_compare.md"


def spur_compare(folder, header, netlist, vdd, ratio=COMPARE_WORD):
    """Spur of one word in the loop bench's settling run and in the model
    started the same way, read over the same part of the run."""
    from . import loop
    from .edges import rising_edges

    folder = pathlib.Path(folder)
    target = ratio * REF_HZ
    loop.set_word(repr(ratio))
    tune = folder / "tune"
    points = [(band, ringtune.SEARCH_VCTL) for band in range(band_count())]
    search, _ = ringtune.simulate(header, netlist, tune, points, name="search")
    band = ringtune.choose_band(search, target)
    ring_hz = ringtune.tune(header, netlist, tune, band, ringtune.TUNE_VCTL)

    # settling run at the word
    n_bits, f_bits = word_bits(ratio)
    n_int = int("".join(map(str, n_bits)), 2)
    f_frac = int("".join(map(str, f_bits)), 2)
    build.build_datapath(folder, n_int, f_frac)
    law_v, law_hz = loop.deck_law(folder, header, netlist, vdd, band,
                                  np.array(ringtune.TUNE_VCTL), ring_hz, target)
    vctl = float(np.interp(target, law_hz, law_v))
    align = loop.open_loop(folder, "align", header, netlist, vdd, band, vctl,
                           loop.align_stop(ratio))
    settle, _ = loop.settling_run(folder, header, netlist, vdd, band, law_v, law_hz, vctl,
                                  loop.divider_fit(align, vdd))
    stop = float(settle["time"][-1])
    loop_edges = rising_edges(settle["time"], settle["v(vco)"], vdd / 2)
    loop_spur = spur_dbc(loop_edges[loop_edges >= COMPARE_FROM_S], target, COMPARE_LOW_HZ)

    # model from the same start
    context = Model(folder / "model", header, netlist, vdd)
    fit = window_fit(law_v, law_hz, band)
    wave = context.run("loop_start", fit, context.pump(loop.PUMP_CODE), [(0.0, ratio)], stop,
                       lead=loop.PHASE_LEAD_S, vctl=vctl)
    model_spur = spur_dbc(wave_edges(wave, COMPARE_FROM_S), target, COMPARE_LOW_HZ)
    return {"compare_word": ratio, "compare_band": band, "compare_stop_us": stop * 1e6,
            "spur_loop_dbc": loop_spur["dbc"], "spur_loop_offset_mhz": loop_spur["offset_hz"] / 1e6,
            "spur_model_dbc": model_spur["dbc"], "spur_model_offset_mhz": model_spur["offset_hz"] / 1e6}


def write_compare_table(values, run, path=COMPARE_TABLE):
    """The two spurs side by side as a short datasheet page."""
    text = f"""# Fractional spur, model against the settling run

## 1. Result

The word N.F = {values['compare_word']:g} (F a multiple of 1/16) was run at the typical corner in band {int(values['compare_band'])}, in the loop bench's settling run and in the model started from the same state. Both spurs are read from the output edges from {COMPARE_FROM_S * 1e6:g} us to the end of the {values['compare_stop_us']:.3g} us run, as the largest tone from {COMPARE_LOW_HZ / 1e6:g} to {SPUR_HIGH_HZ / 1e6:g} MHz off the carrier. The run was `{run}`.

The two readings are listed below.

| Run | Spur | Offset |
|---|---|---|
| settling run (transistor detectors, pump, bias and filter) | {values['spur_loop_dbc']:.1f} dBc | {values['spur_loop_offset_mhz']:.3f} MHz |
| model | {values['spur_model_dbc']:.1f} dBc | {values['spur_model_offset_mhz']:.3f} MHz |
"""
    pathlib.Path(path).write_text(text)


# ---------------------------------------------------------------- pump scaling check
SCALING_CODES = (0, 31)


def pump_scaling(folder, header, netlist, vdd, codes=SCALING_CODES, reference=PUMP_REFERENCE):
    """Block figures simulated at each code against those scaled from the
    reference code, side by side."""
    folder = pathlib.Path(folder)
    runs = (reference, *codes)
    with ThreadPoolExecutor(max_workers=2) as pool:
        simulated = dict(zip(runs, pool.map(
            lambda code: pfdcp.block_figures(folder / f"pump{code:02d}", header, netlist, vdd,
                                             pump_code=code, offset=True), runs)))
    values = {}
    for code in runs:
        figures = simulated[code]
        factors = [factor for _, factor in shape_table(figures)]
        values[f"icp_ua_{code}"] = figures["icp_a"] * 1e6
        values[f"skew_ps_{code}"] = figures["skew_s"] * 1e12
        values[f"overlap_ps_{code}"] = figures["overlap_s"] * 1e12
        values[f"offset_ps_{code}"] = figures["offset_s"] * 1e12
        values[f"shape_min_{code}"] = min(factors)
        values[f"shape_max_{code}"] = max(factors)
    base = [factor for _, factor in shape_table(simulated[reference])]
    for code in codes:
        scaled = scaled_pump(simulated[reference], code, reference)
        for name, value in scaling_error(scaled, simulated[code]).items():
            values[f"scaling_{name}_{code}"] = value
        factors = [factor for _, factor in shape_table(simulated[code])]
        values[f"scaling_shape_pct_{code}"] = 100 * max(abs(a - b) for a, b in zip(base, factors))
    return values


# ---------------------------------------------------------------- main
def cpu_seconds():
    """CPU seconds of this process and every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


class Stages:
    """CPU and wall seconds of each stage, to standard error."""

    def __init__(self):
        self.cpu, self.wall = cpu_seconds(), time.time()

    def mark(self, name):
        cpu, wall = cpu_seconds(), time.time()
        print(f"model: stage {name} cpu_s = {cpu - self.cpu:.0f} wall_s = {wall - self.wall:.0f}",
              file=sys.stderr, flush=True)
        self.cpu, self.wall = cpu, wall


def environment():
    return ngspice.signoff_environment("model", vdd=True)


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.model")
    parser.add_argument("--only", choices=["small", "spur", "relock", "step"], action="append",
                        help="run these parts only (default: all, or the spur alone in a sample run)")
    parser.add_argument("--spur-compare", action="store_true",
                        help="spur of one word in the model and the loop bench's settling run")
    parser.add_argument("--pump-scaling", action="store_true",
                        help="block figures at codes 0 and 31 against the scaled reference code")
    parser.add_argument("--table", nargs=1, metavar="RUN_FOLDER",
                        help="write the comparison table from a spur-compare run folder")
    options = parser.parse_args(argv)
    if options.table:
        run = pathlib.Path(options.table[0])
        log = run / "spur_compare.txt"
        if not log.is_file():
            print(f"Error: no {log}", file=sys.stderr)
            return 1
        values = {}
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            values[name] = float(value)
        write_compare_table(values, f"signoff sim signoff/ullfracn.toml spur_compare --corner tt ({run})")
        return 0

    folder, header, netlist, vdd = environment()
    started = time.time()
    if options.pump_scaling:
        print_figures(pump_scaling(folder / "scaling", header, netlist, vdd))
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
        return 0
    if options.spur_compare:
        values = spur_compare(folder / "compare", header, netlist, vdd)
        print_figures(values)
        (folder / "spur_compare.txt").write_text("".join(f"{name} = {value}\n"
                                                         for name, value in values.items()))
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
        return 0

    parts = options.only or (["spur"] if os.environ.get("SIGNOFF_SEED")
                             else ["small", "spur", "relock", "step"])
    failures = []

    # The pump's charge and static runs go side by side, beside the ring's
    # search and tuning, so that the bench's wall time is the ring's.
    stages = Stages()
    context = Model(folder / "model", header, netlist, vdd, pump_threads=2)
    stages.mark("build")

    # every band the parts use, searched and tuned in as few decks as
    # possible beside the detectors and pump at the reference code
    fits = {"spur": [ratio * REF_HZ for ratio in SPUR_WORDS], "relock": [RELOCK_TARGET_HZ],
            "step": [STEP_WORD * REF_HZ]}
    with ThreadPoolExecutor(max_workers=1) as pool:
        reference = pool.submit(context.pump, PUMP_REFERENCE)
        context.prepare([target for part in parts for target in fits.get(part, ())],
                        budget.RING_WORDS if "small" in parts else ())
        for target in (target for part in parts for target in fits.get(part, ())):
            context.fit(target)
        pump = reference.result()
    stages.mark("ring and pump")
    print_figures({"skew_ps": pump["skew_s"] * 1e12, "skew_up_ps": pump["skew_up_s"] * 1e12,
                   "overlap_ps": pump["overlap_s"] * 1e12, "icp_a_ua": pump["icp_a"] * 1e6})

    # bandwidth, peaking and the noise budget
    if "small" in parts:
        figures, spectra, missed = budget.small_signal(folder / "small", header, netlist, vdd,
                                                       pump=context.pump,
                                                       ring=context.ring_words(budget.RING_WORDS),
                                                       mark=stages.mark)
        print_figures(figures)
        # a word the rule cannot calibrate leaves its figure out, so its row
        # fails as unmeasured while the rest of the bench still runs
        for reason in missed:
            print(f"model: {reason}", file=sys.stderr)
        if spectra is not None:
            np.savez(folder / "phase_noise.npz", **spectra)
            print(budget.ESTIMATE)
        stages.mark("small")

    # transient runs, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        relock = pool.submit(relock_figures, context) if "relock" in parts else None
        step = pool.submit(step_figures, context) if "step" in parts else None
        if "spur" in parts:
            figures, missed = spur_figures(context, pool=pool)
            print_figures(figures)
            failures += missed
        if relock is not None:
            figures = relock.result()
            print_figures(figures)
            if not figures["relock_band_held"]:
                failures.append(f"vctl settled at {figures['relock_vctl_v']:.3f} V after the "
                                "step, outside the band's window, so the band would change")
        if step is not None:
            print_figures(step.result())
    stages.mark("transients")

    # oscillator fits of the bands used
    for band, fit in sorted(context.fits.items()):
        name = f"fit_{band:02d}"
        print_figures({f"{name}_f0_ghz": fit["f0"] / 1e9, f"{name}_k1_mhz_per_v": fit["k1"] / 1e6,
                       f"{name}_k2_mhz_per_v2": fit["k2"] / 1e6,
                       f"{name}_error_pct": 100 * fit["fit_error"]})

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
