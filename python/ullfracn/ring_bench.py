# ==========================================================================
# ring_bench.py : ring tuning range, band overlap and gain
# ==========================================================================

import argparse
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import ngspice, ringtune

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
SWEEP_VCTL   = (0.5, 0.85, 1.2)
FINE_VCTL    = (0.6, 0.7, 1.0, 1.1)              # added in the two lock bands
WINDOW_VCTL  = (0.5, 1.2)
RANGE_HZ     = (0.6e9, 1.2e9)
TOP_HZ       = 1.2e9
WORKERS      = 3
CALIBRATION_BANDS = (0, 16, 31)                 # full operating point, windows from the fit
CAP_STEP_V   = (0.6, 1.1)
TABLE_NAME   = "tuning.csv"
PLOT_PATH    = ROOT / "doc" / "plots" / "ring_tuning.png"
RUNS         = ROOT / "build" / "signoff" / "ullfracn.sim.ring" / "spec" / "ring"
CORNERS      = ("tt", "ss", "ff")


# ---------------------------------------------------------------- figures
def band_spans(vctl_values, table, window=WINDOW_VCTL):
    """Lowest and highest frequency of each band (row) over the vctl window."""
    vctl_values = np.asarray(vctl_values, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != vctl_values.size or table.shape[0] < 2:
        raise ValueError("table needs one row a band and one column a vctl value")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("table holds missing or non-positive frequencies")
    if np.any(np.diff(vctl_values) <= 0):
        raise ValueError("vctl values must increase")
    low, high = window
    if vctl_values[0] > low or vctl_values[-1] < high:
        raise ValueError("the sweep does not cover the vctl window")

    inside = (vctl_values > low) & (vctl_values < high)
    spans = []
    for row in table:
        ends = np.interp([low, high], vctl_values, row)
        values = np.concatenate([ends, row[inside]])
        spans.append((values.min(), values.max()))
    return np.array(spans)


def continuous_range(spans, centre=sum(RANGE_HZ) / 2):
    """Ends of the unbroken stretch of the band union that holds centre."""
    spans = np.asarray(spans, dtype=float)
    if spans.ndim != 2 or spans.shape[1] != 2 or spans.shape[0] == 0:
        raise ValueError("spans must be (low, high) pairs")
    if np.any(spans[:, 1] < spans[:, 0]):
        raise ValueError("a span ends below its start")

    merged = []
    for low, high in sorted(map(tuple, spans)):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= centre <= high:
            return low, high
    widest = max(merged, key=lambda piece: piece[1] / piece[0])
    return widest[0], widest[1]


def least_overlap(spans, frequency_range=RANGE_HZ):
    """Least overlap of bands next in code, in percent of the narrower span.

    Only pairs that reach into frequency_range count. A gap gives a negative
    overlap."""
    spans = np.asarray(spans, dtype=float)
    if spans.ndim != 2 or spans.shape[1] != 2 or spans.shape[0] < 2:
        raise ValueError("need (low, high) spans of two or more bands")
    if np.any(spans[:, 1] <= spans[:, 0]):
        raise ValueError("every band must have a span")
    low, high = frequency_range

    shares = []
    for lower, upper in zip(spans[:-1], spans[1:]):
        if max(lower[1], upper[1]) < low or min(lower[0], upper[0]) > high:
            continue
        overlap = min(lower[1], upper[1]) - max(lower[0], upper[0])
        narrower = min(lower[1] - lower[0], upper[1] - upper[0])
        shares.append(100.0 * overlap / narrower)
    if not shares:
        raise ValueError("no pair of bands reaches into the frequency range")
    return min(shares)


# ---------------------------------------------------------------- simulations
def sweep(header, netlist, folder):
    """Frequency and ring power of every band at every sweep vctl, one vctl a worker.

    Each worker first runs the calibration bands from a full operating point
    and writes the operating point of the middle band. The other bands follow
    with that operating point as their nodeset and with windows sized from the
    calibration bands, so every point still starts from its own operating
    point and settles for the same time."""
    calibration = [(band, vctl) for vctl in SWEEP_VCTL for band in CALIBRATION_BANDS]
    rest = [band for band in range(ringtune.BANDS) if band not in CALIBRATION_BANDS]

    def one(vctl):
        name = f"sweep{SWEEP_VCTL.index(vctl)}"
        points = [(band, vctl) for band in CALIBRATION_BANDS]
        hz, watts = ringtune.simulate(header, netlist, folder, points, name=f"{name}a",
                                      reference=(ringtune.REFERENCE_BAND, vctl),
                                      cycles=ringtune.MEASURE_CYCLES)
        nodes = ringtune.read_nodeset(folder / f"{name}a_op.ic")
        known = dict(zip(points, hz))
        others = [(band, vctl) for band in rest]
        more_hz, more_watts = ringtune.simulate(header, netlist, folder, others, name=f"{name}b",
                                                guesses=ringtune.scaled_guesses(known, others),
                                                nodeset=nodes, cycles=ringtune.MEASURE_CYCLES)
        return dict(zip(points + others, zip(np.concatenate([hz, more_hz]),
                                            np.concatenate([watts, more_watts]))))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = {}
        for part in pool.map(one, SWEEP_VCTL):
            results.update(part)
    shape = (ringtune.BANDS, len(SWEEP_VCTL))
    frequencies, powers = np.zeros(shape), np.zeros(shape)
    for (band, vctl), (hz, watts) in results.items():
        frequencies[band, SWEEP_VCTL.index(vctl)] = hz
        powers[band, SWEEP_VCTL.index(vctl)] = watts
    if len(results) != len(calibration) + len(rest) * len(SWEEP_VCTL):
        raise RuntimeError("the sweep left points out")
    return frequencies, powers


def vctl_capacitance(header, netlist, folder, band, vdd):
    """Charge drawn by vctl over a step, read as a capacitance."""
    low, high = CAP_STEP_V
    bits = " ".join(("VDD" if bit else "0") for bit in ringtune.band_bits(band))
    text = f"""ring vctl load
.include {header}
.include {netlist}
.param vdd_mod={vdd}

vdd   VDD  0 {vdd}
vddr  VDDR 0 {vdd}
vctl  vctl 0 pwl(0 {low} 3n {low} 5n {high} 12n {high})
xdut  vctl {bits} 0 out outb iref VDDR 0 ring
xref  0 iref VDDR 0 ringref
{ringtune.load_text()}
{ringtune.start_text("xdut")}
.control
set num_threads=1
option method=trap
tran 10p 12n 0 10p
wrdata vctlcap.txt i(vctl)
.endc
.end
"""
    path = pathlib.Path(folder) / "vctlcap.txt"
    path.unlink(missing_ok=True)
    ringtune.run_ngspice(folder, "vctlcap", text)
    time, (current,) = ringtune.read_wrdata(path, 1)

    # whole window from 1 ns, so the ring's periodic gate current averages out
    inside = time >= 1e-9
    charge = -np.trapezoid(current[inside], time[inside])
    if charge <= 0:
        raise RuntimeError(f"vctl drew a charge of {charge:.3g} C over a rising step")
    return charge / (high - low)


# ---------------------------------------------------------------- table and plot
def write_table(path, frequencies, powers):
    header = "band," + ",".join(f"f_{vctl:.2f}" for vctl in SWEEP_VCTL) + "," + \
        ",".join(f"p_{vctl:.2f}" for vctl in SWEEP_VCTL)
    rows = [header]
    for band in range(len(frequencies)):
        rows.append(f"{band}," + ",".join(f"{value:.6e}" for value in frequencies[band]) + "," +
                    ",".join(f"{value:.6e}" for value in powers[band]))
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def read_table(path):
    lines = pathlib.Path(path).read_text().split()
    if len(lines) != ringtune.BANDS + 1:
        raise ValueError(f"{path}: expected a header and {ringtune.BANDS} bands, got {len(lines)} lines")
    names = lines[0].split(",")
    vctl = np.array([float(name[2:]) for name in names if name.startswith("f_")])
    data = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    if data.shape != (ringtune.BANDS, 1 + 2 * vctl.size) or vctl.size < 3:
        raise ValueError(f"{path}: garbled table of shape {data.shape}")
    return vctl, data[:, 1:1 + vctl.size], data[:, 1 + vctl.size:]


def plot(tables, image_path=PLOT_PATH):
    """Tuning curves of every band, one panel a corner, from the corners' run tables."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(tables), figsize=(4.2 * len(tables), 4.2), dpi=100,
                                  sharey=True, squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.95, ringtune.BANDS))
    for axes, (corner, path) in zip(panels[0], tables.items()):
        vctl, frequencies, _ = read_table(path)
        for band, row in enumerate(frequencies):
            axes.plot(vctl, row / 1e9, color=colours[band], linewidth=1.0)
            if band % 4 == 3:
                axes.annotate(str(band), (vctl[-1], row[-1] / 1e9), fontsize=6,
                              xytext=(2, 0), textcoords="offset points", va="center")
        axes.axvspan(*WINDOW_VCTL, color="0.92", zorder=0)
        for limit in RANGE_HZ:
            axes.axhline(limit / 1e9, color="0.4", linestyle="--", linewidth=0.8)
        axes.set_xlabel("vctl (V)")
        axes.set_title(f"{corner}", fontsize=10)
        axes.grid(True, linewidth=0.3)
    panels[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle("Ring tuning by band, schematic with its next stages, ring bench", fontsize=10)
    figure.tight_layout()
    pathlib.Path(image_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image_path)
    plt.close(figure)


# ---------------------------------------------------------------- main
def environment():
    return ngspice.signoff_environment("ring_bench")


def search_band(frequencies, target_hz):
    """Band the band search rule picks for target_hz from the sweep's 0.85 V column."""
    search = np.asarray(frequencies)[:, SWEEP_VCTL.index(ringtune.SEARCH_VCTL)]
    return ringtune.choose_band(search, target_hz)


def fine_values(sweep_hz, target_hz):
    """The fine vctl values that the three nearest points of the full grid
    hold, judged from the quadratic through the sweep points."""
    grid = np.array(sorted(SWEEP_VCTL + FINE_VCTL))
    fit = np.polyfit(SWEEP_VCTL, sweep_hz, 2)
    nearest = np.argsort(np.abs(np.polyval(fit, grid) - target_hz))[:3]
    return [float(value) for value in grid[np.sort(nearest)] if value in FINE_VCTL]


def lock_points(header, netlist, folder, frequencies, powers):
    """(band, vctl, Kvco, ring power) at 0.6 and 1.2 GHz, from the sweep and
    the fine vctl values near each lock in its band."""
    bands = {name: search_band(frequencies, hz) for name, hz in zip(("0g6", "1g2"), RANGE_HZ)}
    points, guesses = [], []
    for band, target in zip(bands.values(), RANGE_HZ):
        fit = np.polyfit(SWEEP_VCTL, frequencies[band], 2)
        for vctl in fine_values(frequencies[band], target):
            if (band, vctl) not in points:
                points.append((band, vctl))
                guesses.append(float(np.polyval(fit, vctl)))
    fine_hz, fine_w = ringtune.simulate(header, netlist, folder, points, name="fine", guesses=guesses,
                                        cycles=ringtune.MEASURE_CYCLES) if points else ([], [])
    fine = dict(zip(points, zip(fine_hz, fine_w)))

    locks = {}
    for (name, band), target in zip(bands.items(), RANGE_HZ):
        values = {vctl: (frequencies[band][index], powers[band][index])
                  for index, vctl in enumerate(SWEEP_VCTL)}
        values.update({vctl: result for (other, vctl), result in fine.items() if other == band})
        vctl_values = np.array(sorted(values))
        hz = np.array([values[vctl][0] for vctl in vctl_values])
        watts = np.array([values[vctl][1] for vctl in vctl_values])
        vctl, kvco = ringtune.vctl_for(vctl_values, hz, target)
        locks[name] = (band, vctl, kvco, float(np.interp(vctl, vctl_values, watts)))
    return locks


def main(argv):
    parser = argparse.ArgumentParser(prog="ullfracn.ring_bench")
    parser.add_argument("--plot", nargs="*", metavar="TABLE",
                        help="draw the tuning plot from the tt, ss and ff run tables and stop")
    arguments = parser.parse_args(argv)
    if arguments.plot is not None:
        paths = arguments.plot or [RUNS / corner / TABLE_NAME for corner in CORNERS]
        if len(paths) != len(CORNERS):
            raise SystemExit("ring_bench: --plot takes the tt, ss and ff tables")
        plot(dict(zip(CORNERS, paths)))
        print(f"wrote {PLOT_PATH}")
        return 0

    folder, header, netlist = environment()
    vdd = ringtune.supply_volts(header)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        frequencies, powers = sweep(header, netlist, folder)
        write_table(folder / TABLE_NAME, frequencies, powers)

        spans = band_spans(SWEEP_VCTL, frequencies)
        low, high = continuous_range(spans)
        overlap = least_overlap(spans)

        # the vctl load needs only the 1.2 GHz band, so it runs beside the fine points
        top_band = search_band(frequencies, TOP_HZ)
        with ThreadPoolExecutor(max_workers=2) as pool:
            load = pool.submit(vctl_capacitance, header, netlist, folder, top_band, vdd)
            locks = lock_points(header, netlist, folder, frequencies, powers)
            capacitance = load.result()
        band, vctl, kvco, power = locks["1g2"]
    except (RuntimeError, ValueError) as error:
        print(f"ring_bench: {error}", file=sys.stderr)
        return 1

    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    for (name, (band, vctl, kvco, _)), target in zip(locks.items(), RANGE_HZ):
        print(f"band_{name} = {band}")
        print(f"vctl_{name}_v = {vctl:.4f}")
        print(f"kvco_over_f_{name} = {kvco / target:.3f}")
    print(f"kvco_mhz_per_v_top = {locks['1g2'][2] / 1e6:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctl_cap_ff = {capacitance * 1e15:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
