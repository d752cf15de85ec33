# ==========================================================================
# drift.py : lock vctl across the supply and temperature box
# ==========================================================================

import csv
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import ngspice, ringtune

# ---------------------------------------------------------------- settings
TARGETS_HZ    = (0.6e9, 0.9e9, 1.2e9)
SUPPLIES      = (1.71, 1.89)
TEMPERATURES  = (-40.0, 125.0)
TUNE_VCTL     = (0.5, 0.85, 1.2)             # quadratic through three, extended past the ends
SUPPLY_HZ     = 0.9e9                       # band used for the supply sensitivity
WORKERS       = 3
TABLE_NAME    = "drift.csv"


def box():
    return [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]


def opposite(corner):
    vdd, temp = corner
    return (SUPPLIES[1] if vdd == SUPPLIES[0] else SUPPLIES[0],
            TEMPERATURES[1] if temp == TEMPERATURES[0] else TEMPERATURES[0])


# ---------------------------------------------------------------- measures
def needed_vctl(vctl_values, frequencies, target_hz):
    """vctl at target_hz on a rising tuning curve, extrapolated past its ends.

    Returns (vctl, extrapolated)."""
    vctl_values = np.asarray(vctl_values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctl_values.size < 3 or vctl_values.shape != frequencies.shape:
        raise ValueError("need three or more (vctl, frequency) pairs")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequency must rise with vctl")
    if frequencies[0] <= target_hz <= frequencies[-1]:
        return ringtune.vctl_for(vctl_values, frequencies, target_hz)[0], False
    ends = slice(0, 2) if target_hz < frequencies[0] else slice(-2, None)
    slope = np.diff(frequencies[ends])[0] / np.diff(vctl_values[ends])[0]
    anchor = 0 if target_hz < frequencies[0] else -1
    return float(vctl_values[anchor] + (target_hz - frequencies[anchor]) / slope), True


def supply_sensitivity(low_hz, high_hz, low_v=SUPPLIES[0], high_v=SUPPLIES[1]):
    """Per cent of frequency for one per cent of supply, from two runs."""
    if not (low_hz > 0 and high_hz > 0 and high_v > low_v > 0):
        raise ValueError("need positive frequencies and two rising supplies")
    return 100 * (high_hz / low_hz - 1) / (100 * (high_v / low_v - 1))


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if not values.size or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[np.argmax(np.abs(values))])


# ---------------------------------------------------------------- simulations
def corner_name(corner):
    vdd, temp = corner
    return f"{vdd * 100:.0f}v_{'m' if temp < 0 else 'p'}{abs(temp):.0f}c"


def drift(header, netlist, folder):
    """Rows of (corner, target, band, vctl needed at the opposite corner,
    move at 0.85 V) and the supply sensitivity at each temperature."""
    corners = box()

    def frequencies(corner, points, name):
        hz, _ = ringtune.simulate(header, netlist, folder, points, name=f"{name}_{corner_name(corner)}",
                                  vdd=corner[0], temp=corner[1])
        return hz

    def coarse(corner):
        points = [(band, ringtune.SEARCH_VCTL) for band in ringtune.COARSE_BANDS]
        return dict(zip(ringtune.COARSE_BANDS, frequencies(corner, points, "coarse")))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        coarse_hz = dict(zip(corners, pool.map(coarse, corners)))

    tasks = [(corner, target) for corner in corners for target in TARGETS_HZ]

    def one(task):
        corner, target = task
        tag = f"f{target / 1e8:.0f}"
        band, search = ringtune.band_search(
            lambda points, name: frequencies(corner, points, name), coarse_hz[corner], target,
            f"search_{tag}")
        hz = frequencies(opposite(corner), [(band, vctl) for vctl in TUNE_VCTL],
                         f"tune_{tag}_from_{corner_name(corner)}")
        vctl, extrapolated = needed_vctl(TUNE_VCTL, hz, target)
        here = search[band]
        there = float(hz[TUNE_VCTL.index(ringtune.SEARCH_VCTL)])
        return dict(vdd=corner[0], temp=corner[1], target_hz=target, band=band,
                    vctl_v=vctl, extrapolated=extrapolated,
                    move_pct=100 * (there / here - 1), search_hz=here)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(one, tasks))

    # supply sensitivity at fixed band and vctl, each temperature
    def sensitivity(temp):
        row = next(r for r in rows if r["temp"] == temp and r["vdd"] == SUPPLIES[0]
                   and r["target_hz"] == SUPPLY_HZ)
        high, = frequencies((SUPPLIES[1], temp), [(row["band"], ringtune.SEARCH_VCTL)], "supply")
        return supply_sensitivity(row["search_hz"], high)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sensitivities = list(pool.map(sensitivity, TEMPERATURES))
    return rows, sensitivities


def write_rows(path, rows):
    names = ["vdd", "temp", "target_hz", "band", "vctl_v", "extrapolated", "move_pct", "search_hz"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


# ---------------------------------------------------------------- main
def environment():
    return ngspice.signoff_environment("drift")


def main():
    folder, header, netlist = environment()
    try:
        rows, sensitivities = drift(header, netlist, folder)
    except (RuntimeError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    write_rows(folder / TABLE_NAME, rows)
    for row in rows:
        if row["extrapolated"]:
            print(f"drift: {row['target_hz'] / 1e9:.1f} GHz chosen at {row['vdd']} V "
                  f"{row['temp']:+.0f} C needs {row['vctl_v']:.3f} V at the opposite corner, "
                  "beyond the swept vctl (extrapolated)", file=sys.stderr)

    vctl = [row["vctl_v"] for row in rows]
    print(f"vctl_min_v = {min(vctl):.4f}")
    print(f"vctl_max_v = {max(vctl):.4f}")
    print(f"move_pct = {largest_magnitude([row['move_pct'] for row in rows]):.2f}")
    print(f"supply_pct_per_pct = {largest_magnitude(sensitivities):.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
