# ==========================================================================
# ringtune.py : ring frequency against band and vctl
# ==========================================================================

import os
import pathlib
import re

import numpy as np

from .edges import frequency, rising_edges
from .ngspice import run as run_ngspice

# ---------------------------------------------------------------- settings
STEPS_A_CYCLE  = 50
SETTLE_CYCLES  = 5
MEASURE_CYCLES = 14
LEAST_CYCLES   = 5
LOAD           = (25e-15, 10e-15)           # out, outb
SEARCH_VCTL    = 0.85
TUNE_VCTL      = (0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2)

# Rough tt fit of the band bank, used only to size each run's time step and
# length. The step is taken at 1.6 times the fit so that a fast corner still
# gets 50 steps a cycle, and a slow corner still gets five whole cycles.
FIT_TOP_HZ   = 1.45e9
FIT_SLOPE    = 0.45                         # per volt above 0.5 V
FIT_UNIT     = 0.139                        # band unit over the fixed node load
FAST_MARGIN  = 1.6


def guess_hz(band, vctl):
    return FIT_TOP_HZ * (1 + FIT_SLOPE * max(vctl - 0.5, 0.0)) / (1 + FIT_UNIT * (15 - band))


def supply_volts(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{header}: no .param vdd")
    return float(match.group(1))


def band_bits(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0 to 15")
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


# ---------------------------------------------------------------- deck
def deck(header, netlist, points, load, vdd, prefix):
    out_load, outb_load = load
    lines = [
        "ring tuning point by point",
        f".include {header}",
        f".include {netlist}",
        "",
        "vdd   VDD   0 {vdd}",
        "vctl  vctl  0 0.85",
        "vb3   band3 0 0",
        "vb2   band2 0 0",
        "vb1   band1 0 0",
        "vb0   band0 0 0",
        "xdut  vctl band3 band2 band1 band0 0 out outb VDD 0 ring",
        f"cout  out  0 {out_load:.4g}",
        f"coutb outb 0 {outb_load:.4g}",
        "",
        "* an unbalanced start kicks the ring from the operating point",
        ".ic v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
    ]
    for index, (band, vctl) in enumerate(points):
        guess = guess_hz(band, vctl)
        step = 1.0 / (STEPS_A_CYCLE * FAST_MARGIN * guess)
        stop = (SETTLE_CYCLES + MEASURE_CYCLES) / guess
        for name, bit in zip(("vb3", "vb2", "vb1", "vb0"), band_bits(band)):
            lines.append(f"alter {name} dc={vdd if bit else 0}")
        lines.append(f"alter vctl dc={vctl:.4f}")
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        lines.append(f"wrdata {prefix}_{index}.txt v(out) i(vdd)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path, columns):
    """Time and value columns of a wrdata file of the given vector count."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * columns} columns, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def measure(time, out, current, vdd, settle):
    """Frequency and supply power over the whole cycles after settle."""
    edges = rising_edges(time, out, vdd / 2)
    edges = edges[edges >= settle]
    if edges.size < LEAST_CYCLES + 1:
        raise ValueError(f"only {max(edges.size - 1, 0)} whole cycles after settling")
    inside = (time > edges[0]) & (time < edges[-1])
    window = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    charge = np.trapezoid(np.interp(window, time, current), window)
    power = -vdd * charge / (edges[-1] - edges[0])
    return frequency(edges), power


# ---------------------------------------------------------------- sweeps
def simulate(header, netlist, workdir, points, load=LOAD, name="tune"):
    """(frequency in Hz, supply power in W) arrays over (band, vctl) points."""
    vdd = supply_volts(header)
    folder = pathlib.Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(points)):
        (folder / f"{name}_{index}.txt").unlink(missing_ok=True)
    run_ngspice(folder, name, deck(header, netlist, points, load, vdd, name))

    frequencies, powers = [], []
    for index, (band, vctl) in enumerate(points):
        path = folder / f"{name}_{index}.txt"
        if not path.is_file():
            raise RuntimeError(f"{path} missing: band {band} vctl {vctl} was not simulated")
        time, (out, current) = read_wrdata(path, 2)
        settle = SETTLE_CYCLES / guess_hz(band, vctl)
        try:
            hz, watts = measure(time, out, current, vdd, settle)
        except ValueError as error:
            raise RuntimeError(f"band {band} vctl {vctl}: {error}") from error
        frequencies.append(hz)
        powers.append(watts)
    return np.array(frequencies), np.array(powers)


def tune(header, netlist, workdir, band, vctl_values, load=LOAD):
    frequencies, _ = simulate(header, netlist, workdir, [(band, v) for v in vctl_values],
                              load, name=f"band{band:02d}")
    return frequencies


def choose_band(search_hz, target_hz):
    search_hz = np.asarray(search_hz, dtype=float)
    if search_hz.shape != (16,) or not np.all(np.isfinite(search_hz)):
        raise ValueError("band search needs one finite frequency for each of the 16 bands")

    # step up from band 0 until the search frequency passes the target
    for band in range(16):
        if search_hz[band] >= target_hz:
            break
    if band == 0:
        return 0
    below, above = band - 1, band
    if search_hz[above] < target_hz:
        return above
    nearer_above = search_hz[above] - target_hz <= target_hz - search_hz[below]
    return above if nearer_above else below


def vctl_for(vctl_values, frequencies, target_hz):
    """vctl at target_hz and the slope there, from a local quadratic fit."""
    vctl_values = np.asarray(vctl_values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctl_values.size < 3 or vctl_values.shape != frequencies.shape:
        raise ValueError("need three or more (vctl, frequency) pairs")
    if np.any(np.diff(vctl_values) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency must rise with vctl")
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        raise ValueError(f"{target_hz:.4g} Hz lies outside {frequencies[0]:.4g} to "
                         f"{frequencies[-1]:.4g} Hz")

    nearest = np.argsort(np.abs(frequencies - target_hz))[:3]
    nearest.sort()
    fit = np.polyfit(vctl_values[nearest], frequencies[nearest], 2)
    roots = np.roots(fit - np.array([0.0, 0.0, target_hz]))
    low, high = vctl_values[nearest[0]], vctl_values[nearest[-1]]
    real = [root.real for root in roots if abs(root.imag) < 1e-9 and low - 1e-9 <= root.real <= high + 1e-9]
    if not real:
        raise ValueError("no vctl within the fitted points meets the target")
    vctl = real[0]
    return vctl, float(np.polyval(np.polyder(fit), vctl))


def lock_point(header, netlist, workdir, target_hz, load=LOAD):
    """(band, vctl in V, Kvco in Hz/V) where the ring meets target_hz."""
    search, _ = simulate(header, netlist, workdir, [(band, SEARCH_VCTL) for band in range(16)],
                         load, name="search")
    band = choose_band(search, target_hz)
    frequencies = tune(header, netlist, workdir, band, TUNE_VCTL, load)
    vctl, kvco = vctl_for(TUNE_VCTL, frequencies, target_hz)
    return band, vctl, kvco
