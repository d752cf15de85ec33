# ==========================================================================
# noise.py : phase noise budget and integrated jitter
# ==========================================================================
# ngspice devices are silent in transient, so every figure here is an
# estimate: the ring's impulse sensitivity from charge kicks, device noise
# from .noise at frozen bias points, and the quantization residue from the
# bit-exact datapath reference, each shaped by its own loop transfer.

import math
import pathlib
import re

import numpy as np

from . import datapath_ref, loopgain, ringtune
from .edges import rising_edges
from .ngspice import SOLVER, run as run_ngspice, run_raw
from .spiceraw import read_raw

# ---------------------------------------------------------------- settings
REF_HZ          = 50e6
BAND_LOW_HZ     = 10e3
BAND_HIGH_HZ    = 25e6
JITTER_WORDS    = (23.99, 18.3)
TOP_WORD        = 23.99                     # 1.1995 GHz, where the ring's L(1 MHz) is judged
DATAPATH_CYCLES = 2**17
WELCH_SEGMENT   = 2**14

RING_NODES      = ("n1", "n2", "n3")        # the stage outputs ringtune starts from
RING_PARTS      = (".xring.", ".xring_ref.")  # the ring and its reference in the noise deck
KICKS           = 24
KICK_STRIDE     = 5.381966                  # cycles from one kick to the next
KICK_SETTLE     = 2                         # cycles before a kick's edges count
LEAD_CYCLES     = 40                        # the bias network settles for about 30 cycles
KICK_CHARGE_C   = 1e-15                     # about 0.5% of a stage's swing charge
KICK_WIDTH_S    = 20e-12
KICK_STEPS      = 200                       # time steps a cycle
BIAS_POINTS     = 12
NOISE_SWEEP     = "dec 10 1e3 3e9"
SHARED_SHARE    = 0.1                       # n2 over n1 share that marks a bias device
PUMP_TRIM       = 16
FILTER_FLOOR    = 2e-9                      # V/rtHz, R1 and R3 alone give about 15


# ---------------------------------------------------------------- jitter integration
def phase_from_dbc(l_dbc):
    """One-sided phase spectrum S_phi in rad^2/Hz from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)


def dbc_from_phase(s_phi):
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def integrated_phase(frequency, s_phi, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Phase variance in rad^2 of a one-sided spectrum between low and high.

    Between grid points the spectrum is taken as a power law, which is exact
    for flat and 1/f^n spectra on any grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if frequency.ndim != 1 or frequency.shape != s_phi.shape or frequency.size < 2:
        raise ValueError("frequency and spectrum must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s_phi))):
        raise ValueError("spectrum holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if np.any(s_phi < 0):
        raise ValueError("a phase spectrum is never negative")
    if not (0 < low < high and frequency[0] <= low * (1 + 1e-9) and high <= frequency[-1] * (1 + 1e-9)):
        raise ValueError(f"band {low:g} to {high:g} Hz is not inside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    # clip the grid to the band, with power-law values at its ends
    ends = [min(max(low, frequency[0]), frequency[-1]), min(high, frequency[-1])]
    values = [np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(s_phi, 1e-300))))
              for f in ends]
    inside = (frequency > ends[0]) & (frequency < ends[1])
    f = np.concatenate([[ends[0]], frequency[inside], [ends[1]]])
    s = np.concatenate([[values[0]], s_phi[inside], [values[1]]])

    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_seconds(variance_rad2, carrier_hz):
    if not (math.isfinite(variance_rad2) and variance_rad2 >= 0 and carrier_hz > 0):
        raise ValueError("variance must be finite and not negative, carrier positive")
    return math.sqrt(variance_rad2) / (2 * math.pi * carrier_hz)


# ---------------------------------------------------------------- impulse sensitivity
def kick_times(period_s):
    """Kick instants, a stride of KICK_STRIDE cycles apart.

    The fractional part of the stride is the golden section, so the kicks
    spread evenly over the cycle even when the true period differs a little
    from period_s.
    """
    return (LEAD_CYCLES + KICK_STRIDE * np.arange(KICKS)) * period_s


def sensitivity(edges, kicks, period_s, charge_c):
    """Phase within the cycle and timing advance per charge (s/C) of each kick.

    The settled edges between two kicks are fitted by a line of their own,
    so a slow drift of the period does not leak into the shifts. A kick's
    shift is the step between the lines on its two sides at the first edge
    after it, and its phase is read from the last edge before it.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < 4 or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be four or more finite rising times")
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kicks must be two or more rising times")
    if not (period_s > 0 and charge_c != 0):
        raise ValueError("period must be positive and charge nonzero")

    index = np.arange(edges.size)
    starts = np.concatenate([[kicks[0] - (KICK_STRIDE - 1) * period_s], kicks + KICK_SETTLE * period_s])
    stops = np.concatenate([kicks, [np.inf]])
    lines = []
    for start, stop in zip(starts, stops):
        chosen = np.flatnonzero((edges > start) & (edges < stop - 0.1 * period_s))
        if chosen.size < 2:
            raise ValueError(f"fewer than two settled edges between {start:.4g} s and {stop:.4g} s")
        lines.append(np.polyfit(index[chosen], edges[chosen], 1))

    shifts, phases, periods = np.empty(kicks.size), np.empty(kicks.size), []
    for number, kick in enumerate(kicks):
        before = np.flatnonzero(edges < kick)
        if not before.size:
            raise ValueError("a kick comes before the first edge")
        after = before[-1] + 1
        shifts[number] = np.polyval(lines[number + 1], after) - np.polyval(lines[number], after)
        period = lines[number][0]
        phases[number] = ((kick - edges[before[-1]]) / period) % 1.0
        periods.append(period)
    return phases, -shifts / charge_c, float(np.median(periods))


def periodic_sample(phases, values, at):
    """Values of a periodic function, sampled at phases, read at other phases."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(at) % 1.0, wrapped, np.tile(values, 3))


# ---------------------------------------------------------------- ring phase noise
def ring_phase_noise(frequency, carrier_hz, isf, signs, local, shared, white_index):
    """Free-running S_phi of the ring from its noise at frozen bias points.

    isf and signs hold the sensitivity (s/C) and the sign of the stage
    current at each bias point. local and shared are lists of per-device
    arrays (bias point by frequency) of noise current into one stage output,
    in A^2/Hz. A local device has a twin in each of the three stages, which
    is uncorrelated with it; a shared device drives all three in phase. The
    term near zero frequency uses the mean of isf times the signed noise
    amplitude, and the terms near the harmonics the mean of isf^2 times the
    noise, taken at white_index. Returns (total, flicker part, white part).
    """
    frequency = np.asarray(frequency, dtype=float)
    isf, signs = np.asarray(isf, dtype=float), np.asarray(signs, dtype=float)
    omega = 2 * math.pi * carrier_hz
    scale = omega**2 / (2 * math.pi * frequency) ** 2

    baseband = np.zeros(frequency.size)
    harmonic = 0.0
    for devices, coherent, copies in ((local, 1, 3), (shared, 3, 3)):
        for spectrum in devices:
            spectrum = np.asarray(spectrum, dtype=float)
            if spectrum.shape != (isf.size, frequency.size) or np.any(spectrum < 0):
                raise ValueError("device spectrum must be bias points by frequency, not negative")
            amplitude = signs[:, None] * np.sqrt(spectrum)
            c0 = np.mean(isf[:, None] * amplitude, axis=0)
            baseband += copies * coherent * c0**2
            harmonic += copies * (np.mean(isf**2 * spectrum[:, white_index]) - c0[white_index] ** 2)
    white = scale * (harmonic + baseband[white_index])
    flicker = scale * (baseband - baseband[white_index]).clip(min=0)
    return white + flicker, flicker, white


def corner_hz(frequency, flicker, white):
    """Offset at which the 1/f^3 part of the spectrum meets the 1/f^2 part."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(flicker, dtype=float) / np.asarray(white, dtype=float)
    if not np.all(np.isfinite(ratio)):
        raise ValueError("flicker and white parts must be finite and white positive")
    above = np.flatnonzero(ratio >= 1)
    if not above.size:
        return float(frequency[0])
    last = above[-1]
    if last == frequency.size - 1:
        raise ValueError("flicker dominates the whole sweep")
    if ratio[last + 1] <= 0:
        return float(frequency[last])
    f1, f2 = np.log(frequency[last]), np.log(frequency[last + 1])
    r1, r2 = np.log(ratio[last]), np.log(ratio[last + 1])
    return float(np.exp(f1 - r1 * (f2 - f1) / (r2 - r1)))


# ---------------------------------------------------------------- quantization residue
def residue_spectrum(errors_periods, ref_hz=REF_HZ, segment=WELCH_SEGMENT):
    """One-sided PSD (periods^2/Hz) of the detector's error sequence, Hann windows."""
    errors = np.asarray(errors_periods, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * segment or not np.all(np.isfinite(errors)):
        raise ValueError(f"need {2 * segment} or more finite error samples")
    window = np.hanning(segment)
    step = segment // 2
    spectra = []
    for start in range(0, errors.size - segment + 1, step):
        piece = errors[start:start + segment]
        piece = (piece - piece.mean()) * window
        spectra.append(np.abs(np.fft.rfft(piece)) ** 2)
    psd = np.mean(spectra, axis=0) / (ref_hz * np.sum(window**2))
    psd[1:-1] *= 2
    frequency = np.fft.rfftfreq(segment, 1 / ref_hz)
    return frequency[1:], psd[1:]


def residues(ratio, cycles=DATAPATH_CYCLES):
    """Residues of cycles edges once the datapath's pipeline has filled."""
    n_int, f_frac = datapath_ref.word_from_ratio(ratio)
    trace = datapath_ref.run(n_int, f_frac, cancel=True, cycles=cycles + datapath_ref.LATENCY)
    return trace.residue[trace.valid]


def pump_duty(overlap_s, carrier_hz, residue, ref_hz=REF_HZ):
    """Share of the reference cycle in which a pump cell drives the filter.

    With residue r, the 16 - r cells of path A are on for r/16 of an
    oscillator period and the r cells of path B for 1 - r/16 of it, each on
    top of the reset overlap.
    """
    residue = np.asarray(residue, dtype=float)
    if residue.size == 0 or np.any((residue < 0) | (residue > 15)):
        raise ValueError("residues must lie in 0 to 15")
    if not (overlap_s >= 0 and carrier_hz > 0):
        raise ValueError("overlap must not be negative and the carrier must be positive")
    share = np.mean(2 * residue * (16 - residue)) / 256
    return (overlap_s + share / carrier_hz) * ref_hz


def residue_errors(ratio, cancel, cycles=DATAPATH_CYCLES):
    """Errors of cycles edges once the datapath's pipeline has filled."""
    n_int, f_frac = datapath_ref.word_from_ratio(ratio)
    trace = datapath_ref.run(n_int, f_frac, cancel=cancel, dither=True, dwa=True,
                             cycles=cycles + datapath_ref.LATENCY)
    return datapath_ref.residue_error(trace)


# ---------------------------------------------------------------- shaping to the output
def through(frequency, gain_frequency, gain):
    """Loop gain read at other frequencies, by log-frequency interpolation."""
    log_f = np.log(np.asarray(frequency, dtype=float))
    log_g = np.log(np.asarray(gain_frequency, dtype=float))
    if log_f.min() < log_g[0] - 1e-9 or log_f.max() > log_g[-1] + 1e-9:
        raise ValueError("the loop gain does not cover the noise sweep")
    return (np.interp(log_f, log_g, np.real(gain)) + 1j * np.interp(log_f, log_g, np.imag(gain)))


def shaped_vco(s_phi, gain):
    """Oscillator phase noise at the output: high-passed by the loop."""
    return np.asarray(s_phi) * np.abs(1 / (1 + np.asarray(gain))) ** 2


def shaped_residue(psd_periods, gain):
    """Detector error in oscillator periods to output phase in rad^2/Hz."""
    return (2 * math.pi) ** 2 * np.asarray(psd_periods) * np.abs(gain / (1 + np.asarray(gain))) ** 2


def shaped_pump(psd_current, gain, icp, ratio):
    """Pump noise current (A^2/Hz, averaged over the cycle) to output phase."""
    return np.asarray(psd_current) * (2 * math.pi * ratio / icp) ** 2 \
        * np.abs(gain / (1 + np.asarray(gain))) ** 2


def shaped_filter(frequency, psd_volts, gain, kvco):
    """Filter noise voltage on vctl to output phase."""
    return np.asarray(psd_volts) * (kvco / np.asarray(frequency)) ** 2 \
        * np.abs(1 / (1 + np.asarray(gain))) ** 2


# ---------------------------------------------------------------- decks
def ring_lines(band, vctl, vdd, name="xring", control="vctl", loaded=True, started=True):
    """The ring with its own reference; loaded, it drives its real next stages
    (one loaded ring a deck, as the stage nodes are global); started, it has
    the start clamps of a transient."""
    names, bits = loopgain.band_ports(band)
    sources = [f"v{name}_{port} {name}_{port} 0 {vdd if bit else 0}" for port, bit in zip(names, bits)]
    ports = " ".join(f"{name}_{port}" for port in names)
    lines = sources + [f"{name} {control} {ports} 0 {name}_out {name}_outb {name}_iref VDD 0 ring",
                       f"{name}_ref 0 {name}_iref VDD 0 ringref"]
    if loaded:
        lines += [f".param vdd_mod={vdd}", ringtune.load_text(f"{name}_out")]
    return lines + ([ringtune.start_text(name)] if started else [])


def kick_deck(header, netlist, vdd, band, vctl, period_s, kicks):
    """The ring kicked on its first stage. Its next stages are left out: they
    hang behind the output chain, and with them the run costs
    several times as much."""
    peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
    points = ["0 0"]
    for time_s in kicks:
        points += [f"{time_s - KICK_WIDTH_S / 2:.6e} 0", f"{time_s:.6e} {peak:.4e}",
                   f"{time_s + KICK_WIDTH_S / 2:.6e} 0"]
    step = period_s / KICK_STEPS
    stop = kicks[-1] + (KICK_STRIDE + 1) * period_s
    first, second, third = (f"xring.{node}" for node in RING_NODES)
    return "\n".join([
        "ring impulse sensitivity by charge kicks",
        f".include {header}",
        f".include {netlist}",
        f"vdd   VDD  0 {vdd}",
        f"vctl  vctl 0 {vctl:.5f}",
        *ring_lines(band, vctl, vdd, loaded=False),
        f"ikick 0 {first} pwl({' '.join(points)})",
        ".control",
        "set num_threads=1",
        "option method=trap",
        SOLVER,
        f"save time v(xring_out) v({first}) v({second}) v({third})",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "write kicks.raw",
        ".endc",
        ".end",
        "",
    ])


def noise_decks(header, netlist, vdd, ring_word, bias_levels, pump_code, prefix):
    """Two decks: ring stage currents at frozen bias points, then pump and
    filter noise. The ring runs without the pump, whose 16 cells make each
    of its 24 analyses some fifteen times as long, and the two circuits share
    only ideal sources."""
    band, vctl = ring_word["band"], ring_word["vctl"]
    first, second, third = (f"xring.{node}" for node in RING_NODES)
    code_bits = [(pump_code >> index) & 1 for index in (4, 3, 2, 1, 0)]
    trim_bits = [(PUMP_TRIM >> index) & 1 for index in (4, 3, 2, 1, 0)]

    def deck(title, circuit, analyses):
        return "\n".join([
            title,
            f".include {header}",
            f".include {netlist}",
            f"vdd   VDD  0 {vdd}",
            f"vctl  vctl 0 {vctl:.5f} ac 1",
            "",
            *circuit,
            "",
            ".control",
            "set num_threads=1",
            "set sparse",
            *analyses,
            ".endc",
            ".end",
            "",
        ])

    def noise_lines(output, number, raw):
        return [f"noise v({output}) vctl {NOISE_SWEEP} 1", f"setplot noise{2 * number - 1}",
                f"write {raw}"]

    # ring
    ring = [
        "* ring with its stage outputs held; its next stages, behind the output",
        "* chain, add no noise to the stage outputs and only slow the operating points",
        *ring_lines(band, vctl, vdd, loaded=False, started=False),
        f"vs1   {first} h1 0",
        "vh1   h1 0 0",
        f"vs2   {second} h2 0",
        "vh2   h2 0 0",
        f"vh3   {third} 0 0",
        "hs1   o1 0 vs1 1",
        "hs2   o2 0 vs2 1",
    ]
    analyses, number = [], 0
    for index, levels in enumerate(bias_levels):
        analyses += [f"alter vh1 dc={levels[0]:.5f}", f"alter vh2 dc={levels[1]:.5f}",
                     f"alter vh3 dc={levels[2]:.5f}", "op", "let stage = i(vs1)",
                     f'echo "stage_current_{index} = $&stage"']
        for output in ("o1", "o2"):
            number += 1
            analyses += noise_lines(output, number, f"{prefix}_{output}_{index}.raw")
    ring_deck = deck("ring noise at frozen bias points", ring, analyses)

    # pump and filter
    pump = [
        "* pump with UP and DN of path A on, output held at vctl",
        *[f"vp{4 - k} pump{4 - k} 0 {vdd if bit else 0}" for k, bit in enumerate(code_bits)],
        *[f"vt{4 - k} trim{4 - k} 0 {vdd if bit else 0}" for k, bit in enumerate(trim_bits)],
        f"vup   up 0 {vdd}",
        "vsel  sel 0 0",
        "xbias 0 0 0 ibias vnc VDD 0 bias",
        "xcp   up up 0 0 " + " ".join(["sel"] * 16),
        "+     pump4 pump3 pump2 pump1 pump0 trim4 trim3 trim2 trim1 trim0 ibias cpout VDD 0 cp",
        "vscp  cpout hcp 0",
        f"vhcp  hcp 0 {vctl:.5f}",
        "hcp   o3 0 vscp 1",
        "cvnc  vnc 0 1p",
        "",
        "* filter loaded by a ring, pump output open",
        f"vfb   fbias 0 {vctl:.5f}",
        f"rfb   fbias fin {loopgain.BIAS_OHMS:g}",
        "xflt  fin fvctl 0 filter",
        *ring_lines(band, vctl, vdd, name="xload", control="fvctl", loaded=False, started=False),
    ]
    analyses = [line for number, output in enumerate(("o3", "fvctl"), 1)
                for line in noise_lines(output, number, f"{prefix}_{output}.raw")]
    return ring_deck, deck("pump and filter noise", pump, analyses)


def device_spectra(vectors):
    """Per-device output noise density (V/rtHz) from a .noise spectrum plot."""
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_"))
             and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        # a part (flicker, thermal, gate terms) extends its device's name
        cuts = [position for position, letter in enumerate(name) if letter in "._"]
        if any(name[:position] in known for position in cuts):
            continue
        totals[name] = np.asarray(vectors[name], dtype=float)
    if not totals:
        raise RuntimeError("the noise run gave no per-device contributions")
    return totals


def read_noise(path):
    if not path.is_file():
        raise RuntimeError(f"{path} missing: a noise analysis did not finish")
    vectors = read_raw(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise RuntimeError(f"{path}: not a noise spectrum plot")
    return np.real(vectors["frequency"]), vectors


def read_echo(log, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{name} missing from the noise run")
    return float(match.group(1))


# ---------------------------------------------------------------- runs
def ring_kicks(folder, header, netlist, vdd, word, ref_hz=REF_HZ):
    """Impulse sensitivity and the free-running cycle of the ring at a lock point."""
    period = 1 / (word["ratio"] * ref_hz)
    kicks = kick_times(period)
    wave = run_raw(folder, "kicks", kick_deck(header, netlist, vdd, word["band"], word["vctl"],
                                              period, kicks))
    time_s = np.real(wave["time"])
    edges = rising_edges(time_s, np.real(wave["v(xring_out)"]), vdd / 2)
    phases, isf, fitted = sensitivity(edges, kicks, period, KICK_CHARGE_C)

    # one free cycle before the first kick gives the bias points
    free = edges[(edges > 3 * fitted) & (edges < kicks[0] - 1.2 * fitted)]
    if not free.size:
        raise RuntimeError("no free cycle before the first kick")
    start = free[-1]
    at = start + fitted * np.arange(BIAS_POINTS) / BIAS_POINTS
    levels = np.array([[np.interp(t, time_s, np.real(wave[f"v(xring.{node})"])) for node in RING_NODES]
                       for t in at])
    return {"phases": phases, "isf": isf, "period": fitted, "levels": levels,
            "bias_phases": np.arange(BIAS_POINTS) / BIAS_POINTS}


def device_noise(folder, header, netlist, vdd, word, levels, pump_code):
    """Stage currents and per-device spectra at each bias point, pump and filter noise."""
    for old in folder.glob("noise_*.raw"):
        old.unlink()
    ring_deck, pump_deck = noise_decks(header, netlist, vdd, word, levels, pump_code, "noise")
    run_ngspice(folder, "noise", ring_deck)
    run_ngspice(folder, "noise_pump", pump_deck)
    log = (folder / "noise.log").read_text(errors="replace")

    stage, first, second = [], [], []
    for index in range(len(levels)):
        stage.append(read_echo(log, f"stage_current_{index}"))
        frequency, one = read_noise(folder / f"noise_o1_{index}.raw")
        _, two = read_noise(folder / f"noise_o2_{index}.raw")
        first.append(device_spectra(one))
        second.append(device_spectra(two))
    _, pump = read_noise(folder / "noise_o3.raw")
    _, filt = read_noise(folder / "noise_fvctl.raw")

    # The kit's .lib resistor models are silent in .noise; only a model set
    # that gives the poly resistors their 4kTR can serve this budget.
    floor = np.min(np.asarray(filt["onoise_spectrum"], dtype=float)[frequency < 1e5])
    if not floor > FILTER_FLOOR:
        raise RuntimeError(f"filter noise {floor:.3g} V/rtHz on vctl: the resistors are silent")
    return {"frequency": frequency, "stage_current": np.array(stage), "first": first,
            "second": second, "pump": np.asarray(pump["onoise_spectrum"], dtype=float) ** 2,
            "filter": np.asarray(filt["onoise_spectrum"], dtype=float) ** 2}


def split_devices(first, second):
    """Per-device power spectra (bias point by frequency) into local and shared.

    A device that puts a comparable noise current into the second stage's
    output as into the first's is shared by the stages (the bias network and
    the ring's reference).
    """
    missing = [part for part in RING_PARTS if not any(part in name for name in first[0])]
    if missing:
        raise RuntimeError(f"the noise run gave no devices of {', '.join(missing)}")
    names = [name for name in first[0] if any(part in name for part in RING_PARTS)]
    local, shared = [], []
    for name in names:
        power = np.array([points[name] ** 2 for points in first])
        other = np.array([points.get(name, np.zeros_like(points[name])) ** 2 for points in second])
        if not np.any(power > 0):
            continue
        (shared if other.sum() > SHARED_SHARE * power.sum() else local).append(power)
    return local, shared


# ---------------------------------------------------------------- budget
def budget(folder, header, netlist, vdd, ring, transfers, ratio=TOP_WORD, ref_hz=REF_HZ):
    """Noise figures of one word, and the output spectra by source."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = (pathlib.Path(path).resolve() for path in (header, netlist))
    word, loop = ring["words"][ratio], transfers[ratio]
    carrier = ratio * ref_hz

    # ring: sensitivity, then its own noise at the bias points
    kicks = ring_kicks(folder, header, netlist, vdd, word, ref_hz)
    isf = periodic_sample(kicks["phases"], kicks["isf"], kicks["bias_phases"])
    noise = device_noise(folder, header, netlist, vdd, word, kicks["levels"], word["code"])
    signs = np.sign(noise["stage_current"])
    local, shared = split_devices(noise["first"], noise["second"])
    frequency = noise["frequency"]
    white_index = int(np.argmin(np.abs(np.log(frequency / carrier))))
    free, flicker, white = ring_phase_noise(frequency, carrier, isf, signs, local, shared, white_index)
    l_free = dbc_from_phase(free)
    l1m = float(np.interp(np.log(1e6), np.log(frequency), l_free))
    corner = corner_hz(frequency, flicker, white)

    # every source at the output
    inside = frequency <= 1e8
    grid = frequency[inside]
    gain = through(grid, loop["frequency"], loop["gain"])
    duty = pump_duty(loop["overlap_s"], carrier, residues(ratio), ref_hz)
    spectra = {
        "ring": shaped_vco(free[inside], gain),
        "pump": shaped_pump(noise["pump"][inside] * duty, gain, loop["icp"], ratio),
        "filter": shaped_filter(grid, noise["filter"][inside], gain, loop["kvco"]),
    }
    variance = {name: integrated_phase(grid, values) for name, values in spectra.items()}

    residue = {}
    for cancel, name in ((True, "residue_on"), (False, "residue_off")):
        steps, psd = residue_spectrum(residue_errors(ratio, cancel), ref_hz)
        shaped = shaped_residue(psd, through(steps, loop["frequency"], loop["gain"]))
        residue[name] = (steps, shaped)
        variance[name] = integrated_phase(steps, shaped)

    common = variance["ring"] + variance["pump"] + variance["filter"]
    jitter_on = jitter_seconds(common + variance["residue_on"], carrier)
    jitter_off = jitter_seconds(common + variance["residue_off"], carrier)
    figures = {
        "jitter_ps": jitter_on * 1e12,
        "jitter_off_ps": jitter_off * 1e12,
        "cancel_gain_db": 20 * math.log10(jitter_off / jitter_on),
        "ring_l1m_dbc": l1m,
        "ring_f3_corner_mhz": corner / 1e6,
        "ring_isf_rms_fs_per_fc": float(np.sqrt(np.mean(kicks["isf"] ** 2))),
        "ring_isf_mean_fs_per_fc": float(np.mean(kicks["isf"])),
        "ring_shared_devices": len(shared),
        "ring_local_devices": len(local),
        "pump_duty_pct": duty * 100,
    }
    for name, value in variance.items():
        figures[f"jitter_{name}_ps"] = jitter_seconds(value, carrier) * 1e12
    plot = {"frequency": grid, "free": l_free[inside], **spectra,
            "residue_frequency": residue["residue_on"][0], "residue_on": residue["residue_on"][1],
            "residue_off": residue["residue_off"][1]}
    return figures, plot


def worst_budget(by_word, top_word=TOP_WORD):
    """Row figures over the budget's words: the most jitter, the least
    cancellation and the highest 1/f^3 corner, with L(1 MHz) of the top word."""
    names = ("jitter_ps", "cancel_gain_db", "ring_l1m_dbc", "ring_f3_corner_mhz")
    if top_word not in by_word:
        raise ValueError(f"the budget holds no N.F {top_word}")
    for ratio, figures in by_word.items():
        if not all(isinstance(figures.get(name), float) and math.isfinite(figures[name])
                   for name in names):
            raise ValueError(f"N.F {ratio}: budget figures missing or not finite")
    return {
        "jitter_ps": max(figures["jitter_ps"] for figures in by_word.values()),
        "cancel_gain_db": min(figures["cancel_gain_db"] for figures in by_word.values()),
        "ring_l1m_dbc": by_word[top_word]["ring_l1m_dbc"],
        "ring_f3_corner_mhz": max(figures["ring_f3_corner_mhz"] for figures in by_word.values()),
    }
