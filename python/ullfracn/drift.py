# ==========================================================================
# drift.py : lock vctl across the supply and temperature box
# ==========================================================================
# signoff sets the process. The bench sets supply and temperature in its own
# decks, chooses the band for each target at each corner of the box by the
# band search rule, and finds the vctl the same band needs at the opposite
# corner.

import csv
import os
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import ringtune

# ---------------------------------------------------------------- settings
TARGETS_HZ    = (0.6e9, 0.9e9, 1.2e9)
SUPPLIES      = (1.71, 1.89)
TEMPERATURES  = (-40.0, 125.0)
COARSE_BANDS  = (0, 8, 16, 24, 31)
WINDOW        = 2                           # bands each side of the guessed crossing
TUNE_VCTL     = (0.4, 0.5, 0.7, 0.85, 1.0, 1.2, 1.3)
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
def search_result(search_hz, target_hz, bands=ringtune.BANDS):
    """Band the search rule picks from the bands simulated so far, or None.

    search_hz maps band to its frequency at the search vctl. The rule steps
    up from band 0 to the first band above the target and keeps the nearer
    of it and the band below (the upper on a tie)."""
    known = sorted(search_hz)
    if any(band < 0 or band >= bands for band in known):
        raise ValueError("band outside the code range")
    values = [search_hz[band] for band in known]
    if np.any(np.diff(values) <= 0):
        raise ValueError("search frequencies do not rise with band")
    above = [band for band in known if search_hz[band] > target_hz]
    if not above:
        return bands - 1 if bands - 1 in search_hz else None
    first = above[0]
    if first == 0:
        return 0
    if first - 1 not in search_hz:
        return None
    below_hz, above_hz = search_hz[first - 1], search_hz[first]
    return first if above_hz - target_hz <= target_hz - below_hz else first - 1


def guess_window(coarse_hz, target_hz, bands=ringtune.BANDS, width=WINDOW):
    """Bands around the crossing of target_hz, from a coarse search."""
    known = sorted(coarse_hz)
    if len(known) < 2:
        raise ValueError("need two or more coarse bands")
    logs = np.log([coarse_hz[band] for band in known])
    if np.any(np.diff(logs) <= 0):
        raise ValueError("coarse frequencies do not rise with band")
    crossing = float(np.interp(np.log(target_hz), logs, known))
    centre = int(np.clip(round(crossing), 0, bands - 1))
    return list(range(max(centre - width, 0), min(centre + width, bands - 1) + 1))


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
class Runs:
    """ngspice runs of the ring at one supply and temperature each."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = header, netlist, pathlib.Path(folder)
        self.count = 0

    def frequencies(self, corner, points, tag):
        vdd, temp = corner
        name = f"{tag}_{vdd:.2f}_{temp:+.0f}".replace(".", "p").replace("+", "p").replace("-", "m")
        hz, _ = ringtune.simulate(self.header, self.netlist, self.folder, points, name=name,
                                  vdd=vdd, temp=temp)
        return hz


def choose(runs, corner, coarse_hz, target_hz, tag):
    """Band for target_hz at corner, simulating bands near the crossing."""
    search = dict(coarse_hz)
    window = guess_window(coarse_hz, target_hz)
    for attempt in range(4):
        missing = [band for band in window if band not in search]
        if missing:
            hz = runs.frequencies(corner, [(band, ringtune.SEARCH_VCTL) for band in missing],
                                  f"{tag}_{attempt}")
            search.update(zip(missing, hz))
        band = search_result(search, target_hz)
        if band is not None:
            return band, search
        low, high = min(window), max(window)
        above = any(search[b] > target_hz for b in window)
        window = (list(range(max(low - 2 * WINDOW - 1, 0), low)) if above
                  else list(range(high + 1, min(high + 2 * WINDOW + 2, ringtune.BANDS))))
    raise RuntimeError(f"band search for {target_hz:.4g} Hz at {corner} did not settle")


def drift(header, netlist, folder):
    runs = Runs(header, netlist, folder)
    corners = box()

    def coarse(corner):
        points = [(band, ringtune.SEARCH_VCTL) for band in COARSE_BANDS]
        return dict(zip(COARSE_BANDS, runs.frequencies(corner, points, "coarse")))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        coarse_hz = dict(zip(corners, pool.map(coarse, corners)))

    tasks = [(corner, target) for corner in corners for target in TARGETS_HZ]

    def one(task):
        corner, target = task
        tag = f"search{target / 1e9:.1f}".replace(".", "g")
        band, search = choose(runs, corner, coarse_hz[corner], target, tag)
        far = opposite(corner)
        tune_tag = f"tune{target / 1e9:.1f}_{corner[0]:.2f}_{corner[1]:+.0f}"
        tune_tag = tune_tag.replace(".", "p").replace("+", "p").replace("-", "m")
        hz = runs.frequencies(far, [(band, vctl) for vctl in TUNE_VCTL], tune_tag)
        vctl, extrapolated = needed_vctl(TUNE_VCTL, hz, target)
        here = search[band]
        there = float(hz[TUNE_VCTL.index(ringtune.SEARCH_VCTL)])
        return dict(vdd=corner[0], temp=corner[1], target_hz=target, band=band,
                    vctl_v=vctl, extrapolated=extrapolated,
                    move_pct=100 * (there / here - 1))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(one, tasks))

    # supply sensitivity at fixed band and vctl, each temperature
    def sensitivity(temp):
        row = next(r for r in rows if r["temp"] == temp and r["vdd"] == SUPPLIES[0]
                   and r["target_hz"] == SUPPLY_HZ)
        points = [(row["band"], ringtune.SEARCH_VCTL)]
        low, = runs.frequencies((SUPPLIES[0], temp), points, "supply")
        high, = runs.frequencies((SUPPLIES[1], temp), points, "supply")
        return supply_sensitivity(low, high)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sensitivities = list(pool.map(sensitivity, TEMPERATURES))
    return rows, sensitivities


def write_rows(path, rows):
    names = ["vdd", "temp", "target_hz", "band", "vctl_v", "extrapolated", "move_pct"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


# ---------------------------------------------------------------- main
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"drift: {', '.join(missing)} not set; run through signoff")
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"])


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
