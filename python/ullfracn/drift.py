# ==========================================================================
# drift.py : lock vctl across the supply and temperature box
# ==========================================================================

import csv
import os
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
    move at 0.85 V) and the supply sensitivity at each temperature.

    One deck first writes each corner's operating point at the search vctl,
    which serves as the nodeset of every point of that corner's session. A
    point at a corner is simulated once, so the tuning of a band reuses its
    search point. The two bands of a close choice are the exception, run
    again without bypass."""
    corners = box()
    search_vctl = ringtune.SEARCH_VCTL
    found = {corner: {} for corner in corners}
    sessions = {}

    def frequencies(corner, points, loose=False, bypass=True):
        guesses = None
        if not loose:
            known = {(band, search_vctl): hz for band, hz in found[corner].items()}
            guesses = ringtune.scaled_guesses(known, points)
        hz, _ = sessions[corner].run(points, guesses, bypass)
        return hz

    def searched(corner, points, loose=False, bypass=True):
        hz = frequencies(corner, points, loose, bypass)
        found[corner].update((band, value) for (band, _), value in zip(points, hz))
        return hz

    def start(corner, nodeset):
        sessions[corner] = ringtune.TuningSession(header, netlist, folder, f"corner_{corner_name(corner)}",
                                                  vdd=corner[0], temp=corner[1], nodeset=nodeset)

    def search(corner):
        # the ends of the coarse bands from the fit, the middle ones sized from the ends
        ends = (ringtune.COARSE_BANDS[0], ringtune.COARSE_BANDS[-1])
        searched(corner, [(band, search_vctl) for band in ends], loose=True)
        searched(corner, [(band, search_vctl) for band in ringtune.COARSE_BANDS if band not in ends])

        # the first windows of every target in one run, then the rule for each
        bands = sorted({band for target in TARGETS_HZ
                        for band in ringtune.guess_window(found[corner], target)} - set(found[corner]))
        if bands:
            searched(corner, [(band, search_vctl) for band in bands])
        chosen = {}
        for target in TARGETS_HZ:
            band, _ = ringtune.band_search(lambda points, name: searched(corner, points),
                                           found[corner], target)
            pair = ringtune.close_pair(found[corner], target)
            if pair is not None:
                searched(corner, [(other, search_vctl) for other in pair], bypass=False)
                band = ringtune.search_result(found[corner], target)
            chosen[target] = band
        return chosen

    try:
        nodesets = ringtune.reference_ops(header, netlist, folder, "reference",
                                          [(vdd, temp, search_vctl) for vdd, temp in corners])
        with ThreadPoolExecutor(max_workers=ringtune.WORKERS) as pool:
            list(pool.map(start, corners, nodesets))
            bands = dict(zip(corners, pool.map(search, corners)))

            # tuning of each chosen band at the opposite corner, with the supply points
            wanted = {corner: set() for corner in corners}
            for corner in corners:
                for band in bands[corner].values():
                    wanted[opposite(corner)].update((band, vctl) for vctl in TUNE_VCTL)
            for temp in TEMPERATURES:
                wanted[(SUPPLIES[1], temp)].add((bands[(SUPPLIES[0], temp)][SUPPLY_HZ], search_vctl))
            tuned = {corner: {(band, search_vctl): hz for band, hz in found[corner].items()}
                     for corner in corners}

            def tune(corner):
                points = sorted(wanted[corner] - set(tuned[corner]))
                if points:
                    tuned[corner].update(zip(points, frequencies(corner, points)))

            list(pool.map(tune, corners))
    finally:
        for session in sessions.values():
            session.close()

    rows = []
    for corner in corners:
        there = opposite(corner)
        for target in TARGETS_HZ:
            band = bands[corner][target]
            hz = [tuned[there][(band, vctl)] for vctl in TUNE_VCTL]
            vctl, extrapolated = needed_vctl(TUNE_VCTL, hz, target)
            here = found[corner][band]
            rows.append(dict(vdd=corner[0], temp=corner[1], target_hz=target, band=band,
                             vctl_v=vctl, extrapolated=extrapolated,
                             move_pct=100 * (tuned[there][(band, search_vctl)] / here - 1),
                             search_hz=here))

    # supply sensitivity at fixed band and vctl, each temperature
    sensitivities = []
    for temp in TEMPERATURES:
        band = bands[(SUPPLIES[0], temp)][SUPPLY_HZ]
        sensitivities.append(supply_sensitivity(found[(SUPPLIES[0], temp)][band],
                                                tuned[(SUPPLIES[1], temp)][(band, search_vctl)]))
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

    # The sign-off queues this bench beside the loop bench's corners, whose
    # runs set its end, so its ngspice runs take the cores those leave.
    os.nice(10)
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
