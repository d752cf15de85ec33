# ==========================================================================
# loopgain.py : loop gain, bandwidth and peaking from measured blocks
# ==========================================================================

import math
import pathlib

import numpy as np

from . import calibration, pfdcp, ringtune
from .ngspice import run as run_ngspice

# ---------------------------------------------------------------- settings
REF_HZ        = 50e6
LOOP_WORDS    = (12.0, 18.3, 24.0)
CENTRE_HZ     = 2e6                         # the specification's bandwidth, 2 MHz +-40%
AC_SWEEP      = "dec 100 1e3 1e9"
BIAS_OHMS     = 1e12                        # DC path to the filter input, open at any AC frequency
HALF_POWER    = 1 / math.sqrt(2)


def band_count():
    """Bands of the ring, read from ringtune's own range check."""
    for band in range(257):
        try:
            ringtune.band_bits(band)
        except ValueError:
            return band
    raise RuntimeError("ringtune accepts every band code up to 256")


def band_ports(band):
    bits = ringtune.band_bits(band)
    names = [f"band{index}" for index in reversed(range(len(bits)))]
    return names, bits


# ---------------------------------------------------------------- ring at its lock points
def ring_points(folder, header, netlist, ratios, ref_hz=REF_HZ):
    """Band by the search rule, lock vctl, Kvco and calibrated pump code for each word.

    Two ring runs serve every word: the search point of each band, then the
    tuning of each band the search keeps.
    """
    folder = pathlib.Path(folder)
    bands = band_count()
    search, _ = ringtune.simulate(header, netlist, folder, [(band, ringtune.SEARCH_VCTL)
                                                            for band in range(bands)], name="search")
    chosen = sorted({calibration.band_choice(calibration.counts_for(search, ratio,
                                                                    calibration.SEARCH_CYCLES))
                     for ratio in ratios})
    tuning = list(ringtune.TUNE_VCTL)
    points = [(band, v) for band in chosen for v in tuning]
    frequencies, _ = ringtune.simulate(header, netlist, folder, points, name="tune")
    table = {band: frequencies[index * len(tuning):(index + 1) * len(tuning)]
             for index, band in enumerate(chosen)}
    return word_points(search, tuning, table, ratios, ref_hz)


def word_points(search, tuning, table, ratios, ref_hz=REF_HZ):
    """Band, lock point, Kvco and calibrated code of each word, from each
    band's frequency at the search vctl and the tuning curves in table
    (band to frequencies at the tuning vctl values)."""
    tuning = list(tuning)
    missing = [v for v in calibration.GAIN_VCTL if not any(abs(v - t) < 1e-9 for t in tuning)]
    if missing:
        raise RuntimeError(f"the ring tuning holds no point at {missing} V")

    def gain_points(band):
        if band not in table:
            raise RuntimeError(f"band {band} was not tuned")
        return [table[band][tuning.index(min(tuning, key=lambda t: abs(t - v)))]
                for v in calibration.GAIN_VCTL]

    # A word the ring cannot reach keeps its reason and no lock point, so
    # that the other words are still measured.
    results = {}
    for ratio in ratios:
        rule = calibration.calibrate(search, gain_points, ratio)
        band = rule["band"]
        word = {"ratio": ratio, "band": band, "counts": rule["counts"], "failure": None}
        results[ratio] = word
        if rule["cal_fail"]:
            word["failure"] = f"gain calibration sets cal_fail with counts {rule['counts']} in band {band}"
            continue
        try:
            vctl, kvco = ringtune.vctl_for(tuning, table[band], ratio * ref_hz)
        except ValueError as error:
            word["failure"] = f"no lock point in band {band}: {error}"
            continue
        word.update(vctl=vctl, kvco=kvco, code=rule["code"], saturated=rule["saturated"],
                    tuning_v=np.array(tuning), tuning_hz=np.array(table[band]))
    return {"bands": len(search), "search_hz": np.asarray(search), "words": results}


# ---------------------------------------------------------------- filter
def filter_deck(header, netlist, vdd, loads, prefix):
    """AC runs of the filter loaded by the ring, one for each (band, vctl)."""
    names, _ = band_ports(loads[0][0])
    sources = "\n".join(f"v{name} {name} 0 0" for name in names)
    lines = [
        "loop filter transimpedance with the ring on vctl",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd   VDD 0 {vdd}",
        sources,
        "vbias bias 0 0.85",
        f"rbias bias in {BIAS_OHMS:g}",
        "iin   0 in dc 0 ac 1",
        "xflt  in vctl 0 filter",
        f"xring vctl {' '.join(names)} 0 out outb iref VDD 0 ring",
        "xrref 0 iref VDD 0 ringref",
        f".param vdd_mod={vdd}",
        ringtune.load_text("out"),
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, (band, vctl) in enumerate(loads):
        _, bits = band_ports(band)
        lines += [f"alter v{name} dc={vdd if bit else 0}" for name, bit in zip(names, bits)]
        lines += [f"alter vbias dc={vctl:.4f}",
                  f"ac {AC_SWEEP}",
                  "let zr = real(v(vctl))",
                  "let zi = imag(v(vctl))",
                  f"wrdata {prefix}_{index}.txt zr zi"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def filter_impedance(folder, header, netlist, vdd, loads, name="filter"):
    """Frequency and complex transimpedance from pump current to vctl, for each load."""
    folder = pathlib.Path(folder)
    header, netlist = (pathlib.Path(path).resolve() for path in (header, netlist))
    for index in range(len(loads)):
        (folder / f"{name}_{index}.txt").unlink(missing_ok=True)
    run_ngspice(folder, name, filter_deck(header, netlist, vdd, loads, name))
    results = []
    for index in range(len(loads)):
        path = folder / f"{name}_{index}.txt"
        if not path.is_file():
            raise RuntimeError(f"{path} missing: the AC run of load {loads[index]} did not finish")
        frequency, (real, imaginary) = ringtune.read_wrdata(path, 2)
        results.append((frequency, real + 1j * imaginary))
    return results


# ---------------------------------------------------------------- loop transfer
def open_loop(frequency, impedance, icp, kvco, ratio, delay_s=0.5 / REF_HZ):
    """Loop gain Icp Z Kvco / (N s), with the detector's sampling delay."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2:
        raise ValueError("frequency and impedance must be equal 1-D arrays")
    if not np.all(frequency > 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if not np.all(np.isfinite(impedance)):
        raise ValueError("impedance holds NaN or infinite values")
    for value, label in ((icp, "Icp"), (kvco, "Kvco"), (ratio, "N")):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{label} {value!r} is not a positive number")
    s = 2j * np.pi * frequency
    return icp * impedance * kvco / (ratio * s) * np.exp(-s * delay_s)


def closed_loop(gain):
    """Reference-to-output phase transfer over N."""
    gain = np.asarray(gain, dtype=complex)
    return gain / (1 + gain)


def bandwidth_hz(frequency, closed):
    """Highest frequency at which the closed loop still reaches -3 dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(closed, dtype=complex))
    if frequency.shape != magnitude.shape or frequency.size < 2 or not np.all(np.isfinite(magnitude)):
        raise ValueError("frequency and transfer must be equal finite arrays")
    if magnitude[0] < HALF_POWER:
        raise ValueError("the transfer starts below -3 dB, so the sweep misses the band")
    above = np.flatnonzero(magnitude >= HALF_POWER)
    last = above[-1]
    if last == frequency.size - 1:
        raise ValueError("the transfer never falls below -3 dB inside the sweep")
    # log frequency against dB between the two points around the crossing
    f1, f2 = np.log(frequency[last]), np.log(frequency[last + 1])
    d1, d2 = 20 * np.log10(magnitude[last]), 20 * np.log10(magnitude[last + 1])
    target = 20 * np.log10(HALF_POWER)
    return float(np.exp(f1 + (target - d1) * (f2 - f1) / (d2 - d1)))


def peaking_db(closed):
    magnitude = np.abs(np.asarray(closed, dtype=complex))
    if magnitude.size < 2 or not np.all(np.isfinite(magnitude)):
        raise ValueError("transfer must be a finite array")
    return float(20 * np.log10(magnitude.max()))


def worst_bandwidth(values_hz, centre_hz=CENTRE_HZ):
    """The bandwidth farthest from the centre of the specification's window."""
    values = np.asarray(values_hz, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("bandwidths must be finite and positive")
    return float(values[np.argmax(np.abs(values - centre_hz))])


def worst_peaking(values_db):
    values = np.asarray(values_db, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("peaking values must be finite")
    return float(values.max())


# ---------------------------------------------------------------- figures
def word_label(ratio):
    text = f"{ratio:.2f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "p")


def loop_figures(folder, header, netlist, vdd, ring, ratios=LOOP_WORDS, judged=LOOP_WORDS,
                 ref_hz=REF_HZ, pump=None):
    """Bandwidth and peaking of each word, and the worst over the judged words.

    ring is the result of ring_points. pump(code), where given, returns the
    block figures at a pump code, so that a bench simulates each code once.
    Returns the figures, the transfers the noise budget needs by word, and
    the reasons for words left unmeasured.
    """
    folder = pathlib.Path(folder)
    figures, transfers, failures = {}, {}, []
    for ratio in ratios:
        word = ring["words"][ratio]
        if word["failure"]:
            figures[f"band_{word_label(ratio)}"] = word["band"]
            figures[f"cal_fail_{word_label(ratio)}"] = 1
            failures.append(f"N.F {ratio}: {word['failure']}")
    words = [ring["words"][ratio] for ratio in ratios if not ring["words"][ratio]["failure"]]
    if not words:
        return figures, transfers, failures
    blocks = {}
    for word in words:
        if word["code"] in blocks:
            continue
        if pump is not None:
            blocks[word["code"]] = pump(word["code"])
        else:
            blocks[word["code"]] = pfdcp.block_figures(folder, header, netlist, vdd,
                                                       pump_code=word["code"], vctl=word["vctl"],
                                                       period_s=1 / (word["ratio"] * ref_hz))
    impedances = filter_impedance(folder, header, netlist, vdd,
                                  [(word["band"], word["vctl"]) for word in words])

    for word, (frequency, impedance) in zip(words, impedances):
        current = float(blocks[word["code"]]["icp_a"])
        gain = open_loop(frequency, impedance, current, word["kvco"], word["ratio"], 0.5 / ref_hz)
        closed = closed_loop(gain)
        bandwidth, peaking = bandwidth_hz(frequency, closed), peaking_db(closed)
        label = word_label(word["ratio"])
        figures.update({f"band_{label}": word["band"], f"vctl_v_{label}": word["vctl"],
                        f"kvco_mhz_per_v_{label}": word["kvco"] / 1e6,
                        f"pump_code_{label}": word["code"], f"icp_ua_{label}": current * 1e6,
                        f"bw_mhz_{label}": bandwidth / 1e6, f"peaking_db_{label}": peaking})
        if word["saturated"]:
            figures[f"pump_saturated_{label}"] = 1
        transfers[word["ratio"]] = {"frequency": frequency, "impedance": impedance, "gain": gain,
                                    "icp": current, "kvco": word["kvco"], "ratio": word["ratio"],
                                    "overlap_s": float(blocks[word["code"]]["overlap_s"])}
    # the worst is printed only when every judged word was measured
    if all(ratio in transfers for ratio in judged):
        figures["bw_mhz"] = worst_bandwidth([figures[f"bw_mhz_{word_label(r)}"] * 1e6
                                             for r in judged]) / 1e6
        figures["peaking_db"] = worst_peaking([figures[f"peaking_db_{word_label(r)}"]
                                               for r in judged])
    else:
        failures.append("bw_mhz and peaking_db are not printed, because a judged word has no loop")
    return figures, transfers, failures
