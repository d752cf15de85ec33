# ==========================================================================
# ringtune.py : ring frequency against band and vctl
# ==========================================================================

import os
import pathlib
import re

import numpy as np

from .edges import frequency, rising_edges
from .ngspice import SOLVER, Session
from .ngspice import run as run_ngspice

# ---------------------------------------------------------------- settings
BANDS          = 32
STEPS_A_CYCLE  = 50
SETTLE_S       = 5e-9                       # rail and bias node after the start clamps let go
MEASURE_CYCLES = 6
SLOW_MARGIN    = 0.7                        # slowest corner against the fit
RAIL_START_V   = 1.3                        # ring rail held here for the operating point
LEAST_CYCLES   = 4
SEARCH_VCTL    = 0.85
TUNE_VCTL      = (0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2)
COARSE_BANDS   = (0, 8, 16, 24, 31)         # first look of the band search
WINDOW         = 1                          # bands each side of the guessed crossing
MOD_WORD       = 16                         # divider held at one modulus as the ring's load

# ngspice sessions side by side in the ring and drift benches. RING_WORKERS
# asks for fewer on a shared host; each session runs its own points, so the
# figures do not depend on it.
WORKERS        = int(os.environ.get("RING_WORKERS", "3"))

# Rough tt fit of the band bank, used only to size each run's time step and
# length. The step is taken at 1.3 times the fit so that a fast corner still
# gets about 50 steps a cycle, and the measured part lasts six cycles at 0.7
# times the fit so that a slow corner still gets them.
FIT_TOP_HZ   = 1.46e9                       # band 31 at 0.85 V
FIT_SLOPE    = 0.4                          # per volt about 0.85 V
FIT_UNIT     = 0.051                        # bank unit over the top band's node load
HALF_UNITS   = 17                           # band4's capacitor, in bank units
FAST_MARGIN  = 1.3

# Margins about a guess scaled from points measured earlier in the same run,
# which is within a few per cent at every corner
MEASURED_FAST = 1.03
MEASURED_SLOW = 0.93

# Band of the operating point kept as a nodeset. With every band switch on it
# serves every band: a nodeset that holds off a switch which the point turns on
# leaves Newton failing, and ngspice falls back on gmin stepping.
REFERENCE_BAND = 0

# Nodes that a source of the tuning deck drives, left out of a nodeset
DRIVEN_NODES = {"vdd", "vddr", "vctl", *(f"band{bit}" for bit in range(5)),
                *(f"mod{bit}" for bit in range(5))}

# ---------------------------------------------------------------- sessions
# Solver of the sessions. KLU gives the same waveforms as the default
# solver. Device bypass skips a transistor whose terminal voltages moved
# less than the tolerances since its last evaluation, which reads a point up
# to 0.11% higher.
FAST_OPTIONS = ("option klu", "option bypass=1")
SAVED        = ("v(out)", "i(vddr)", "i(vctl)", "v(clk_out)", "v(spine)")

# A session ends each run at this rising edge after the settling time, one
# past the last that measure counts, so that a window sized with a margin
# stops early on the same waveform. In a window that ends first the measure
# fails, which is expected.
STOP_EDGE    = MEASURE_CYCLES + 2
STOP_FAILED  = (r"^Error: measure\s+ring_stop\s", r"^\s*\.meas tran ring_stop .* failed!$")

# Band choices nearer than this part of the target to a tie are run again
# without bypass, whose error could otherwise change the band chosen.
TIE_MARGIN   = 0.003


def bank_units(band):
    """Bank units on each ring node at band. Below band 16 the second bank
    doubles the binary bank's units and band4's capacitor is in."""
    units = BANDS // 2 - 1 - band % (BANDS // 2)
    return units if band >= BANDS // 2 else 2 * units + HALF_UNITS


def guess_hz(band, vctl):
    return FIT_TOP_HZ * max(1 + FIT_SLOPE * (vctl - SEARCH_VCTL), 0.5) / (1 + FIT_UNIT * bank_units(band))


def supply_volts(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{header}: no .param vdd")
    return float(match.group(1))


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# ---------------------------------------------------------------- deck
BAND_SOURCES = ("vb4", "vb3", "vb2", "vb1", "vb0")


def load_text(node="out"):
    """The ring's real next stages on node, as in the analog top."""
    mods = " ".join(f"mod{index}" for index in reversed(range(5)))
    levels = "\n".join(f"vmod{index} mod{index} 0 {{vdd_mod}}" if (MOD_WORD >> index) & 1 else
                       f"vmod{index} mod{index} 0 0" for index in reversed(range(5)))
    return f"""* next stages: divider, retime pair and dummy, buffer with its spine load
{levels}
xdiv   {node} {mods} div_clk first VDD 0 divider
xrt1   {node} first div_a VDD 0 retime
xrt2   {node} div_a div_b VDD 0 retime
xrtd   {node} div_b dummy VDD 0 retime
xbuf   {node} clk_out VDD 0 buffer
xspine clk_out 0 0 VDD VDD spine sky130_fd_sc_hd__clkbuf_16
cspine clk_out 0 300f
cwvco  {node} 0 15f
"""


def start_text(ring):
    """Clamps that hold the ring unbalanced and its rail near its running level
    for the operating point only, then let go."""
    held = ((f"{ring}.n1", 0.0), (f"{ring}.n2", RAIL_START_V), (f"{ring}.n3", 0.0),
            (f"{ring}.vring", RAIL_START_V))
    lines = ["* ring start clamps, at t = 0 only",
             "* .ic is lost when the operating point falls back on gmin stepping, and a",
             "* ring started from its stalled point has its rail near 1.65 V, whose fall",
             "* upsets the bias node for several ns."]
    lines += [f"bstart{index} 0 {node} i=(time > 0) ? 0 : 0.05*({volts} - v({node}))"
              for index, (node, volts) in enumerate(held)]
    return "\n".join(lines) + "\n"


def timing(guess, measured):
    """Time step and stop time of one point from its guessed frequency.

    The stop time is put half a step off the step grid, because ngspice 45
    stops with a time step too small when a run ends on a multiple of its
    maximum step."""
    fast, slow = (MEASURED_FAST, MEASURED_SLOW) if measured else (FAST_MARGIN, SLOW_MARGIN)
    step = float(f"{1.0 / (STEPS_A_CYCLE * fast * guess):.4g}")
    stop = (np.floor((SETTLE_S + MEASURE_CYCLES / (slow * guess)) / step) + 0.5) * step
    return step, stop


def nodeset_lines(nodes):
    return [f".nodeset v({node})={volts:.9g}" for node, volts in sorted(nodes.items())
            if node not in DRIVEN_NODES]


def band_lines(band, vdd):
    return [f"alter {name} dc={vdd if bit else 0}" for name, bit in zip(BAND_SOURCES, band_bits(band))]


def circuit_text(header, netlist, vdd, nodeset=None, stop=False):
    """The tuning circuit at vdd without its control lines. stop adds the
    measure that ends a run at STOP_EDGE under autostop."""
    lines = [
        "ring tuning point by point",
        f".include {header}",
        f".include {netlist}",
        f".param vdd_mod={vdd}",
        "",
        f"vdd   VDD   0 {vdd}",
        f"vddr  VDDR  0 {vdd}",
        "vctl  vctl  0 0.85",
        *[f"{name}   band{4 - index} 0 0" for index, name in enumerate(BAND_SOURCES)],
        "xdut  vctl band4 band3 band2 band1 band0 0 out outb iref VDDR 0 ring",
        "xref  0 iref VDDR 0 ringref",
        load_text(),
        start_text("xdut"),
        *nodeset_lines(nodeset or {}),
        "",
    ]
    if stop:
        lines += [f".meas tran ring_stop when v(out)={vdd / 2:g} rise={STOP_EDGE} td={SETTLE_S:g}", ""]
    return "\n".join(lines)


def point_groups(points, vdd, prefix, guesses=None):
    """Control lines of each (band, vctl) point, which writes prefix_N.txt."""
    groups = []
    for index, (band, vctl) in enumerate(points):
        if guesses is None:
            step, stop = timing(guess_hz(band, vctl), measured=False)
        else:
            step, stop = timing(guesses[index], measured=True)
        groups.append([*band_lines(band, vdd),
                       f"alter vctl dc={vctl:.4f}",
                       f"tran {step:.4g} {stop:.9g} 0 {step:.4g}",
                       f"wrdata {prefix}_{index}.txt v(out) i(vddr)"])
    return groups


def point_lines(points, vdd, prefix, guesses=None):
    return [line for group in point_groups(points, vdd, prefix, guesses) for line in group]


def supply_lines(vdd):
    """Control lines that move every supply of the circuit to vdd."""
    lines = [f"alter vdd dc={vdd}", f"alter vddr dc={vdd}"]
    lines += [f"alter vmod{index} dc={vdd}" for index in range(5) if (MOD_WORD >> index) & 1]
    return lines


def deck(header, netlist, points, vdd, prefix, temp=None, guesses=None, nodeset=None, reference=None):
    """One deck that runs every (band, vctl) point in turn, at vdd and temp.

    guesses are frequencies measured nearby in the same run, which size each
    point tighter than the tt fit. nodeset holds operating-point node voltages
    at the same vctl, which spare each point's operating point its gmin
    stepping. reference is a (band, vctl) whose operating point the deck writes
    to prefix_op.ic first."""
    lines = [
        circuit_text(header, netlist, vdd, nodeset),
        ".control",
        "set num_threads=1",
        "option method=trap",
        SOLVER,
    ]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    if reference is not None:
        band, vctl = reference
        lines += band_lines(band, vdd)
        lines += [f"alter vctl dc={vctl:.4f}", "op", f"wrnodev {prefix}_op.ic"]
    lines += point_lines(points, vdd, prefix, guesses)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_nodeset(path):
    """Node voltages of a wrnodev file."""
    nodes = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.startswith(".ic"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line.strip())
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        nodes[match.group(1)] = float(match.group(2))
    if not nodes:
        raise ValueError(f"{path}: no node voltages")
    return nodes


def scaled_guesses(known, points):
    """Guesses for points from the fit, scaled by the ratio of measured to
    fitted frequency of the known points, interpolated over band.

    known maps (band, vctl) to a measured frequency. Points at a vctl with
    known points of its own use only those."""
    if not known:
        raise ValueError("no measured points to scale the guesses by")
    guesses = []
    for band, vctl in points:
        same = {key: hz for key, hz in known.items() if abs(key[1] - vctl) < 1e-9}
        ratios = {}
        for (known_band, known_vctl), hz in (same or known).items():
            ratios.setdefault(known_band, []).append(hz / guess_hz(known_band, known_vctl))
        bands = sorted(ratios)
        scale = np.interp(band, bands, [np.mean(ratios[known_band]) for known_band in bands])
        guesses.append(guess_hz(band, vctl) * scale)
    return guesses


def read_wrdata(path, columns):
    """Time and value columns of a wrdata file of the given vector count."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * columns} columns, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def measure(time, out, current, vdd, settle, cycles=None):
    """Frequency and supply power over the whole cycles after settle, at most
    cycles of them where given."""
    edges = rising_edges(time, out, vdd / 2)
    edges = edges[edges >= settle]
    if cycles is not None:
        edges = edges[:cycles + 1]
    if edges.size < LEAST_CYCLES + 1:
        raise ValueError(f"only {max(edges.size - 1, 0)} whole cycles after settling")
    inside = (time > edges[0]) & (time < edges[-1])
    window = np.concatenate([[edges[0]], time[inside], [edges[-1]]])
    charge = np.trapezoid(np.interp(window, time, current), window)
    power = -vdd * charge / (edges[-1] - edges[0])
    return frequency(edges), power


# ---------------------------------------------------------------- sweeps
def clear_points(folder, prefix, count):
    for index in range(count):
        (pathlib.Path(folder) / f"{prefix}_{index}.txt").unlink(missing_ok=True)


def read_points(folder, prefix, points, vdd, cycles=None):
    """(frequency in Hz, supply power in W) arrays from the files that
    point_lines wrote for points."""
    frequencies, powers = [], []
    for index, (band, vctl) in enumerate(points):
        path = pathlib.Path(folder) / f"{prefix}_{index}.txt"
        if not path.is_file():
            raise RuntimeError(f"{path} missing: band {band} vctl {vctl} was not simulated")
        time, (out, current) = read_wrdata(path, 2)
        try:
            hz, watts = measure(time, out, current, vdd, SETTLE_S, cycles)
        except ValueError as error:
            raise RuntimeError(f"band {band} vctl {vctl}: {error}") from error
        frequencies.append(hz)
        powers.append(watts)
    return np.array(frequencies), np.array(powers)


def check_run_name(name):
    if name != name.lower():
        raise ValueError(f"run name {name!r}: ngspice writes its files in lower case")


def simulate(header, netlist, workdir, points, name="tune", vdd=None, temp=None,
             guesses=None, nodeset=None, reference=None, cycles=None):
    """(frequency in Hz, supply power in W) arrays over (band, vctl) points.

    The power is that of the ring and its reference, on a supply of their own.
    guesses, nodeset and reference are those of deck(); the reference
    operating point is left in workdir/name_op.ic for read_nodeset. cycles
    caps the whole cycles measured, so that points run with the loose windows
    of the fit read the same early cycles as points sized from measured ones."""
    vdd = supply_volts(header) if vdd is None else vdd
    if guesses is not None and len(guesses) != len(points):
        raise ValueError("one guess is needed for each point")
    check_run_name(name)
    folder = pathlib.Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    clear_points(folder, name, len(points))
    (folder / f"{name}_op.ic").unlink(missing_ok=True)
    run_ngspice(folder, name, deck(header, netlist, points, vdd, name, temp, guesses, nodeset, reference))
    if reference is not None and not (folder / f"{name}_op.ic").is_file():
        raise RuntimeError(f"{name}: the reference operating point was not written")
    return read_points(folder, name, points, vdd, cycles)


def reference_ops(header, netlist, workdir, name, cases):
    """Node voltages of the reference band's operating point at each
    (vdd, temp, vctl) of cases, from one deck. temp None keeps the header's."""
    check_run_name(name)
    if not cases:
        raise ValueError("no operating points asked for")
    folder = pathlib.Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [circuit_text(header, netlist, cases[0][0]), ".control", "set num_threads=1",
             "option method=trap", "option klu"]
    for index, (vdd, temp, vctl) in enumerate(cases):
        (folder / f"{name}_{index}_op.ic").unlink(missing_ok=True)
        lines += supply_lines(vdd)
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        lines += band_lines(REFERENCE_BAND, vdd)
        lines += [f"alter vctl dc={vctl:.4f}", "op", f"wrnodev {name}_{index}_op.ic"]
    lines += [".endc", ".end", ""]
    run_ngspice(folder, name, "\n".join(lines))
    paths = [folder / f"{name}_{index}_op.ic" for index in range(len(cases))]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"{name}: operating points not written: {', '.join(missing)}")
    return [read_nodeset(path) for path in paths]


class TuningSession:
    """Tuning points at one supply and temperature in one ngspice process,
    which loads the kit once for every run it is given."""

    def __init__(self, header, netlist, workdir, name, vdd=None, temp=None, nodeset=None):
        check_run_name(name)
        self.folder = pathlib.Path(workdir)
        self.name = name
        self.vdd = supply_volts(header) if vdd is None else vdd
        self.runs = 0
        self.bypass = True
        self.session = Session(self.folder, name,
                               circuit_text(header, netlist, self.vdd, nodeset, stop=True) + ".end\n",
                               allowed=STOP_FAILED)
        setup = ["set num_threads=1", "option method=trap", *FAST_OPTIONS, f"save {' '.join(SAVED)}",
                 "set autostop"]
        if temp is not None:
            setup.append(f"option temp={temp:g}")
        self.session.command(setup)

    def run(self, points, guesses=None, bypass=True):
        """(frequency, power) arrays over points, as simulate gives them with
        the cycle cap. bypass False runs them with every device evaluated."""
        if guesses is not None and len(guesses) != len(points):
            raise ValueError("one guess is needed for each point")
        if bypass != self.bypass:
            self.session.command([f"option bypass={int(bypass)}"])
            self.bypass = bypass
        prefix = f"{self.name}_{self.runs}"
        self.runs += 1
        clear_points(self.folder, prefix, len(points))
        # one exchange a point, so that a failure names the point that failed
        for group in point_groups(points, self.vdd, prefix, guesses):
            self.session.command(group)
        return read_points(self.folder, prefix, points, self.vdd, MEASURE_CYCLES)

    def command(self, lines):
        return self.session.command(lines)

    def close(self):
        return self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        return self.session.__exit__(kind, value, trace)


def tune(header, netlist, workdir, band, vctl_values):
    frequencies, _ = simulate(header, netlist, workdir, [(band, v) for v in vctl_values],
                              name=f"band{band:02d}")
    return frequencies


def choose_band(search_hz, target_hz):
    search_hz = np.asarray(search_hz, dtype=float)
    if search_hz.shape != (BANDS,) or not np.all(np.isfinite(search_hz)):
        raise ValueError(f"band search needs one finite frequency for each of the {BANDS} bands")

    # step up from band 0 until the search frequency passes the target
    for band in range(BANDS):
        if search_hz[band] > target_hz:
            break
    if band == 0:
        return 0
    below, above = band - 1, band
    if search_hz[above] <= target_hz:
        return above
    nearer_above = search_hz[above] - target_hz <= target_hz - search_hz[below]
    return above if nearer_above else below


def search_result(search_hz, target_hz, bands=BANDS):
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


def close_pair(search_hz, target_hz, margin=TIE_MARGIN):
    """(below, above) bands between which the search rule decides for
    target_hz by less than margin of it, or None.

    search_hz maps band to its frequency at the search vctl and must hold
    the pair that the rule compares."""
    above = [band for band in sorted(search_hz) if search_hz[band] > target_hz]
    if not above or above[0] == 0:
        return None
    first = above[0]
    if first - 1 not in search_hz:
        raise ValueError(f"band {first - 1} below the crossing of {target_hz:.4g} Hz is not known")
    difference = (search_hz[first] - target_hz) - (target_hz - search_hz[first - 1])
    return (first - 1, first) if abs(difference) < margin * target_hz else None


def guess_window(coarse_hz, target_hz, bands=BANDS, width=WINDOW):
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


def band_search(frequencies, coarse_hz, target_hz, name="search", vctl=SEARCH_VCTL):
    """Band for target_hz by the band search rule, simulating only the bands
    near the crossing. frequencies(points, name) runs (band, vctl) points."""
    search = dict(coarse_hz)
    window = guess_window(coarse_hz, target_hz)
    for attempt in range(4):
        missing = [band for band in window if band not in search]
        if missing:
            hz = frequencies([(band, vctl) for band in missing], f"{name}_{attempt}")
            search.update(zip(missing, hz))
        band = search_result(search, target_hz)
        if band is not None:
            return band, search
        low, high = min(window), max(window)
        if any(search[other] > target_hz for other in window):
            window = list(range(max(low - 2 * WINDOW - 1, 0), low))
        else:
            window = list(range(high + 1, min(high + 2 * WINDOW + 2, BANDS)))
    raise RuntimeError(f"band search for {target_hz:.4g} Hz did not settle")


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


def tune_points_needed(known, target_hz, grid=TUNE_VCTL, count=3):
    """Points of grid not yet in known ({vctl: Hz}) that could still be among
    the count nearest to target_hz in frequency. Frequency rises with vctl, so
    a point beyond a known one on the far side of the target is farther."""
    distance = {vctl: abs(hz - target_hz) for vctl, hz in known.items()}
    if len(distance) < count:
        limit = np.inf
    else:
        limit = sorted(distance.values())[count - 1]
    needed = []
    for vctl in grid:
        if vctl in known:
            continue
        bound = 0.0
        for other, hz in known.items():
            if (vctl > other and hz >= target_hz) or (vctl < other and hz <= target_hz):
                bound = max(bound, distance[other])
        if bound < limit:
            needed.append(vctl)
    return needed


def tune_search(frequencies, known, target_hz, grid=TUNE_VCTL, guide=None):
    """{vctl: Hz} over the points of grid that could be among the three
    nearest to target_hz, from known and runs of frequencies(vctls): two
    points in the first run, then one a run, nearest the expected crossing
    first. Points of guide ({vctl: Hz}) place the crossing and are not
    returned."""
    known = dict(known)
    for attempt in range(len(grid)):
        needed = tune_points_needed(known, target_hz, grid)
        if not needed:
            return known
        expected = crossing({**(guide or {}), **known}, target_hz)
        needed = sorted(needed, key=lambda vctl: abs(vctl - expected))
        needed = needed[:2 if attempt == 0 else 1]
        known.update(zip(needed, (float(hz) for hz in frequencies(needed))))
    raise RuntimeError("the tuning points did not settle")


def crossing(tuning, target_hz, step=0.15):
    """vctl where target_hz is expected, from the two known points ({vctl: Hz})
    nearest to it in frequency, or a step from a lone point."""
    vctls = sorted(tuning, key=lambda vctl: abs(tuning[vctl] - target_hz))[:2]
    if len(vctls) == 1:
        return vctls[0] + (step if tuning[vctls[0]] < target_hz else -step)
    (v0, v1), (f0, f1) = vctls, (tuning[vctls[0]], tuning[vctls[1]])
    return v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0)


def runner(header, netlist, workdir, prefix="ring"):
    """frequencies(points, name=None): the ring's frequency at each (band,
    vctl) point, each call a deck of its own in workdir, named prefix and
    its count unless named."""
    runs = []

    def frequencies(points, name=None):
        runs.append(points)
        return simulate(header, netlist, workdir, points,
                        name=name or f"{prefix}{len(runs) - 1}")[0]

    return frequencies


def searched_band(frequencies, target_hz, vctl=SEARCH_VCTL):
    """(band, {band: Hz at vctl}) of the band search for target_hz: the
    coarse bands, then only the bands near the crossing, which picks the
    band that choose_band picks from all 32. vctl is the search preset's
    level."""
    coarse = dict(zip(COARSE_BANDS, frequencies([(band, vctl) for band in COARSE_BANDS])))
    return band_search(frequencies, coarse, target_hz, vctl=vctl)


def lock_point(header, netlist, workdir, target_hz, searched=None, search_vctl=SEARCH_VCTL):
    """(band, vctl in V, Kvco in Hz/V) where the ring meets target_hz.

    The band comes from searched_band, or from searched where the search
    was run already at search_vctl, and the band is tuned only at the
    points of TUNE_VCTL that can be among the three that vctl_for fits."""
    frequencies = runner(header, netlist, workdir)
    if searched is None:
        searched = searched_band(frequencies, target_hz, search_vctl)
    band, search = searched
    # An off-grid search point only guides the tuning. Next to a grid
    # point it can leave all three fitted points on one side of the target.
    searched_point = {search_vctl: search[band]}
    known = searched_point if search_vctl in TUNE_VCTL else {}
    tuning = tune_search(lambda vctls: frequencies([(band, vctl) for vctl in vctls]),
                         known, target_hz, guide=searched_point)
    vctls = sorted(tuning)
    return (band, *vctl_for(vctls, [tuning[value] for value in vctls], target_hz))
