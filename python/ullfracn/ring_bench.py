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
from .edges import rising_edges

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
SWEEP_VCTL   = (0.5, 0.85, 1.2)
FINE_VCTL    = (0.6, 0.7, 1.0, 1.1)              # added in the two lock bands
WINDOW_VCTL  = (0.5, 1.2)
RANGE_HZ     = (0.6e9, 1.2e9)
TOP_HZ       = 1.2e9
CALIBRATION_BANDS = (0, 16, 31)                 # windows from the fit
CAP_STEP_V   = (0.6, 1.1)
CLOCK_STEP_S = 5e-12                            # 170 steps a cycle at 1.2 GHz, for the duty
CLOCK_CYCLES = 10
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
def open_sessions(header, netlist, folder, vdd, pool):
    """One tuning session a sweep vctl, each with the reference band's
    operating point at its vctl as the nodeset of all its points."""
    nodesets = ringtune.reference_ops(header, netlist, folder, "reference",
                                      [(vdd, None, vctl) for vctl in SWEEP_VCTL])

    def start(index):
        return ringtune.TuningSession(header, netlist, folder, f"sweep{index}", vdd,
                                      nodeset=nodesets[index])

    return list(pool.map(start, range(len(SWEEP_VCTL))))


def sweep(sessions, pool):
    """Frequency and ring power of every band at every sweep vctl, one vctl a session.

    Each session first runs the calibration bands with windows from the fit,
    then the other bands with windows sized from them. Every point starts
    from its own operating point and settles for the same time."""
    rest = [band for band in range(ringtune.BANDS) if band not in CALIBRATION_BANDS]

    def one(vctl, session):
        points = [(band, vctl) for band in CALIBRATION_BANDS]
        hz, watts = session.run(points)
        known = dict(zip(points, hz))
        others = [(band, vctl) for band in rest]
        more_hz, more_watts = session.run(others, ringtune.scaled_guesses(known, others))
        return dict(zip(points + others, zip(np.concatenate([hz, more_hz]),
                                            np.concatenate([watts, more_watts]))))

    results = {}
    for part in pool.map(one, SWEEP_VCTL, sessions):
        results.update(part)
    shape = (ringtune.BANDS, len(SWEEP_VCTL))
    frequencies, powers = np.zeros(shape), np.zeros(shape)
    for (band, vctl), (hz, watts) in results.items():
        frequencies[band, SWEEP_VCTL.index(vctl)] = hz
        powers[band, SWEEP_VCTL.index(vctl)] = watts
    if len(results) != len(CALIBRATION_BANDS) * len(SWEEP_VCTL) + len(rest) * len(SWEEP_VCTL):
        raise RuntimeError("the sweep left points out")
    return frequencies, powers


def settle_ties(session, frequencies, powers):
    """Search column with the bands of a close lock choice run again
    without bypass in the session of the search vctl."""
    column = SWEEP_VCTL.index(ringtune.SEARCH_VCTL)
    for target in RANGE_HZ:
        pair = ringtune.close_pair(dict(enumerate(frequencies[:, column])), target)
        if pair is None:
            continue
        points = [(band, ringtune.SEARCH_VCTL) for band in pair]
        hz, watts = session.run(points, [frequencies[band, column] for band in pair], bypass=False)
        for band, value, power in zip(pair, hz, watts):
            frequencies[band, column], powers[band, column] = value, power
    return frequencies, powers


def vctl_capacitance(session, band):
    """Charge drawn by vctl over a step, read as a capacitance. The step is
    the session's last run, because vctl keeps its ramp."""
    low, high = CAP_STEP_V
    path = session.folder / "vctlcap.txt"
    path.unlink(missing_ok=True)
    # bypass misreads the small gate current of the step by about 2%
    session.command(["option bypass=0", "unset autostop",
                     *ringtune.band_lines(band, session.vdd),
                     f"alter @vctl[pwl] = [ 0 {low} 3n {low} 5n {high} 12n {high} ]",
                     "tran 10p 12n 0 10p",
                     "wrdata vctlcap.txt i(vctl)"])
    time, (current,) = ringtune.read_wrdata(path, 1)

    # whole window from 1 ns, so the ring's periodic gate current averages out
    inside = time >= 1e-9
    charge = -np.trapezoid(current[inside], time[inside])
    if charge <= 0:
        raise RuntimeError(f"vctl drew a charge of {charge:.3g} C over a rising step")
    return charge / (high - low)


# ---------------------------------------------------------------- output clock
def time_above(time, value, level, start, stop):
    """Time that the linearly interpolated value spends above level in start to stop."""
    inside = time[(time > start) & (time < stop)]
    grid = np.concatenate([[start], inside, [stop]])
    over = np.interp(grid, time, value) - level
    before, after, width = over[:-1], over[1:], np.diff(grid)
    crossing = (before >= 0) != (after >= 0)
    share = np.where(crossing, np.maximum(before, after) / np.maximum(np.abs(after - before), 1e-30),
                     (before >= 0).astype(float))
    return float(np.sum(share * width))


def clock_figures(time, out, clock, spine, vdd, settle=ringtune.SETTLE_S):
    """Duty and swing of clock over the whole ring cycles after settle, and
    the ring cycles in which clock or spine did not rise exactly once."""
    level = vdd / 2
    cycles = rising_edges(time, out, level)
    cycles = cycles[cycles >= settle]
    if cycles.size < ringtune.LEAST_CYCLES + 1:
        raise ValueError(f"only {max(cycles.size - 1, 0)} whole ring cycles after settling")
    start, stop = cycles[0], cycles[-1]
    duty = 100.0 * time_above(time, clock, level, start, stop) / (stop - start)

    peaks, troughs = [], []
    for begin, end in zip(cycles[:-1], cycles[1:]):
        inside = clock[(time >= begin) & (time <= end)]
        peaks.append(inside.max())
        troughs.append(inside.min())
    swing = 100.0 * (min(peaks) - max(troughs)) / vdd

    missed = 0
    for wave in (clock, spine):
        rises = rising_edges(time, wave, level)
        counts = np.histogram(rises, bins=cycles)[0]
        missed += int(np.count_nonzero(counts != 1))
    return duty, swing, missed


def output_clock(session, band, vctl, target_hz):
    """clk_out and the spine clkbuf_16's output, the ring at (band, vctl)
    driving its real next stages, every device evaluated."""
    path = session.folder / f"clock_{session.name}.txt"
    path.unlink(missing_ok=True)
    stop = (np.floor((ringtune.SETTLE_S + (CLOCK_CYCLES + 2) / (ringtune.MEASURED_SLOW * target_hz))
                     / CLOCK_STEP_S) + 0.5) * CLOCK_STEP_S
    session.command(["option bypass=0", "unset autostop",
                     *ringtune.band_lines(band, session.vdd),
                     f"alter vctl dc={vctl:.4f}",
                     f"tran {CLOCK_STEP_S:g} {stop:.9g} 0 {CLOCK_STEP_S:g}",
                     f"wrdata {path.name} v(out) v(clk_out) v(spine)"])
    time, (out, clock, spine) = ringtune.read_wrdata(path, 3)
    try:
        return clock_figures(time, out, clock, spine, session.vdd)
    except ValueError as error:
        raise RuntimeError(f"output clock at band {band} vctl {vctl:.4f}: {error}") from error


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


def lock_bands(frequencies):
    return {name: search_band(frequencies, hz) for name, hz in zip(("0g6", "1g2"), RANGE_HZ)}


def fine_requests(frequencies):
    """(points, guesses) of the fine vctl values near each lock, grouped by
    the sweep vctl nearest to each point."""
    requests = {vctl: ([], []) for vctl in SWEEP_VCTL}
    asked = set()
    for band, target in zip(lock_bands(frequencies).values(), RANGE_HZ):
        fit = np.polyfit(SWEEP_VCTL, frequencies[band], 2)
        for vctl in fine_values(frequencies[band], target):
            if (band, vctl) in asked:
                continue
            asked.add((band, vctl))
            nearest = min(SWEEP_VCTL, key=lambda sweep_vctl: abs(sweep_vctl - vctl))
            requests[nearest][0].append((band, vctl))
            requests[nearest][1].append(float(np.polyval(fit, vctl)))
    return requests


def lock_points(frequencies, powers, fine):
    """(band, vctl, Kvco, ring power) at 0.6 and 1.2 GHz, from the sweep and
    fine, which maps each (band, vctl) of fine_requests to (Hz, W)."""
    locks = {}
    for (name, band), target in zip(lock_bands(frequencies).items(), RANGE_HZ):
        values = {vctl: (frequencies[band][index], powers[band][index])
                  for index, vctl in enumerate(SWEEP_VCTL)}
        values.update({vctl: result for (other, vctl), result in fine.items() if other == band})
        vctl_values = np.array(sorted(values))
        hz = np.array([values[vctl][0] for vctl in vctl_values])
        watts = np.array([values[vctl][1] for vctl in vctl_values])
        vctl, kvco = ringtune.vctl_for(vctl_values, hz, target)
        locks[name] = (band, vctl, kvco, float(np.interp(vctl, vctl_values, watts)))
    return locks


def finish(sessions, pool, frequencies, powers):
    """Lock points and vctl load, the fine points in the session nearest in
    vctl and the load step last in the middle session."""
    requests = fine_requests(frequencies)
    top_band = search_band(frequencies, TOP_HZ)
    middle = len(SWEEP_VCTL) // 2

    def one(index):
        points, guesses = requests[SWEEP_VCTL[index]]
        fine = {}
        if points:
            hz, watts = sessions[index].run(points, guesses)
            fine = dict(zip(points, zip(hz, watts)))
        capacitance = vctl_capacitance(sessions[index], top_band) if index == middle else None
        return fine, capacitance

    fine, capacitance = {}, None
    for part, load in pool.map(one, range(len(sessions))):
        fine.update(part)
        capacitance = load if load is not None else capacitance
    return lock_points(frequencies, powers, fine), capacitance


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
    sessions = []
    try:
        with ThreadPoolExecutor(max_workers=ringtune.WORKERS) as pool:
            sessions = open_sessions(header, netlist, folder, vdd, pool)
            frequencies, powers = sweep(sessions, pool)
            frequencies, powers = settle_ties(sessions[SWEEP_VCTL.index(ringtune.SEARCH_VCTL)],
                                              frequencies, powers)
            write_table(folder / TABLE_NAME, frequencies, powers)

            spans = band_spans(SWEEP_VCTL, frequencies)
            low, high = continuous_range(spans)
            overlap = least_overlap(spans)
            locks, capacitance = finish(sessions, pool, frequencies, powers)
            # one lock point a session, in the two end sessions
            clocks = list(pool.map(lambda session, name, target: output_clock(
                session, locks[name][0], locks[name][1], target),
                (sessions[0], sessions[-1]), ("0g6", "1g2"), RANGE_HZ))
        band, vctl, kvco, power = locks["1g2"]
    except (RuntimeError, ValueError) as error:
        print(f"ring_bench: {error}", file=sys.stderr)
        return 1
    finally:
        for session in sessions:
            session.close()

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
    for name, (duty, swing, _) in zip(("0g6", "1g2"), clocks):
        print(f"clk_out_duty_{name}_pct = {duty:.2f}")
        print(f"clk_out_swing_{name}_pct = {swing:.1f}")
    print(f"clk_out_duty_min_pct = {min(duty for duty, _, _ in clocks):.2f}")
    print(f"clk_out_duty_max_pct = {max(duty for duty, _, _ in clocks):.2f}")
    print(f"clk_out_swing_pct = {min(swing for _, swing, _ in clocks):.1f}")
    print(f"clock_missed_cycles = {sum(missed for _, _, missed in clocks)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
