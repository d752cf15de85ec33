# ==========================================================================
# pfdcp.py : detector and pump bench, and the model's block figures
# ==========================================================================

import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys

import numpy as np

from . import calibration, ngspice, ringtune
from .edges import rising_edges, waveform
from .lock import high_intervals

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORE = ROOT / "cells" / "ullfracn_core.spice"
EDGE = ROOT / "cells" / "ullfracn_edge.spice"

# ---------------------------------------------------------------- settings
REF_HZ        = 50e6
OSC_HZ        = 1.2e9                       # integer mode at N = 24
HOLD_V        = 0.85
PUMP_CODE     = 16
TRIM_CODE     = 16                          # reset value, no leak
CELLS         = 16
SOURCE_EDGE_S = 80e-12
FIRST_EDGE_S  = 5e-9                        # first reference edge
CLEAR_S       = 2e-9                        # detectors released before it
WINDOW_LEAD_S = 2e-9                        # a cycle's charge is read from here
QUIET_STEP_S  = 200e-12                     # largest step outside the paced windows
PACE_HZ       = 25e9                        # pacer sine, steps near 5 ps
COARSE_PACE   = 12e9                        # steps near 11 ps, for the curve and the spur
PACE_LIMIT_S  = 10e-12                      # largest step allowed in a paced window at PACE_HZ
PACE_LEAD_S   = 0.2e-9                      # window opens before the earlier edge
PACE_TAIL_S   = 1.2e-9                      # and closes after divider B's
SPUR_SETTLE   = 2                           # reference cycles before the ripple is read
SPUR_CYCLES   = 3
HARMONICS     = 10
RING_VCTL_F   = 90e-15                      # ring control gate, as in the loop bench
TRIM_CODES    = (31, 30, 29, 27, 23, 15, 0)
TRIM_TABLE    = TRIM_CODES + tuple(range(32))
PULSE_PINS    = ("up_a", "dn_a", "up_b", "dn_b")
OFFSET_START  = 0.0                         # phase of the first offset run
BRACKET_S     = 80e-12                      # phases of an offset reading, about the zero
SETTLE_CYCLES = 3                           # cycles a phase, the last one read
ZERO_MOVE_S   = 0.5e-12                     # zero settled once a placement moves it less
NOISE_MOVE_S  = 2e-12                       # or less than this from the third placement on
BRACKET_TRIES = 6                           # placements before the reading gives up
PRESETS       = (1, 2, 3)                   # preset codes of the gain calibration
PRESET_ORDER  = (2, 3, 1)                   # from 0.85 V, the smaller swing first
PRESET_HOLD_S = 600e-9
PRESET_READ_S = 50e-9
PRESET_FLAT_V = 0.5e-3                      # settled preset, 0.5 MHz of the ring at ff
STEP_RATIO    = 2770                        # pump current at code 16 over a trim step
CURVE_POINTS  = 9                           # 0 to one oscillator period
SKEW_MODULUS  = 24
SKEW_READ_S   = 19e-9                       # divider first rises near 19.8 ns, div_a near 20.6 ns
SKEW_STOP_S   = 23e-9
SKEW_STEP_S   = 50e-12                      # largest step before the read window
SKEW_REF_S    = 22e-9                       # reference edge, after both DN pulses have started
OSC_HIGH_S    = 0.5 / OSC_HZ - SOURCE_EDGE_S # oscillator source high between its ramps
FIRST_LEAD    = 0.6                         # first rises this many oscillator periods before its edge
OSC_BURST     = 3                           # oscillator periods each side of a divider edge
OSC_LOAD_F    = 32e-15                      # divider 10 fF, buffer 7 fF and wire 15 fF on the oscillator node


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def levels(value, width):
    return " ".join("VDD" if bit else "0" for bit in bits(value, width))


def environment():
    return ngspice.signoff_environment("pfdcp", vdd=True)


def sample_run():
    """True when signoff runs a mismatch sample: it sets SIGNOFF_SEED only then."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


# ---------------------------------------------------------------- measurements
def cycle_charges(time, current, starts, period):
    """Charge of current over [start, start + period) for each start."""
    time, current = waveform(time, current)
    starts = np.asarray(starts, dtype=float)
    if period <= 0 or starts.size == 0:
        raise ValueError("no cycles to integrate")
    if starts.min() < time[0] or starts.max() + period > time[-1] * (1 + 1e-12):
        raise ValueError("a charge window lies outside the run")
    charges = []
    for start in starts:
        stop = start + period
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(charges)


def overlaps(time, up, dn, threshold, starts, period):
    """Time that up and dn are both high, in each cycle [start, start + period)."""
    up_spans = high_intervals(time, up, threshold)
    dn_spans = high_intervals(time, dn, threshold)
    result = []
    for start in starts:
        stop = start + period
        best = 0.0
        for up_start, up_stop in up_spans:
            if up_stop <= start or up_start >= stop:
                continue
            for dn_start, dn_stop in dn_spans:
                if dn_stop <= start or dn_start >= stop:
                    continue
                best = max(best, min(up_stop, dn_stop) - max(up_start, dn_start))
        if best <= 0:
            raise ValueError(f"no UP and DN overlap in the cycle from {start * 1e9:.2f} ns")
        result.append(best)
    return np.array(result)


def skew(time, vco, div_a, div_b, pulse_a, pulse_b, threshold, after):
    """B's delay from its oscillator edge to its pump pulse, less A's. Each
    pulse is the first rising crossing after 'after'; its oscillator edge is
    the last one before the retimed divider edge that started it."""
    vco_edges = rising_edges(time, vco, threshold)
    firsts = []
    for signal in (div_a, div_b, pulse_a, pulse_b):
        edges = rising_edges(time, signal, threshold)
        edges = edges[edges > after]
        if not edges.size:
            raise ValueError("a divider edge or pump pulse is missing")
        firsts.append(edges[0])
    edge_a, edge_b, start_a, start_b = firsts
    if not (edge_a < start_a and edge_b < start_b and edge_a < edge_b):
        raise ValueError("divider edges and pump pulses are out of order")
    clock_a = vco_edges[vco_edges < edge_a]
    clock_b = vco_edges[vco_edges < edge_b]
    if not clock_a.size or not clock_b.size:
        raise ValueError("no oscillator edge before a divider edge")
    between = np.sum((vco_edges > clock_a[-1]) & (vco_edges <= clock_b[-1]))
    if between != 1:
        raise ValueError(f"div_b follows div_a by {between} oscillator edges, not one")
    return float((start_b - clock_b[-1]) - (start_a - clock_a[-1]))


def up_skew(time, pulse_a, pulse_b, threshold, after):
    """B's UP pulse start less A's, both from one reference edge: the first
    rising crossing of each after 'after'."""
    starts = []
    for signal in (pulse_a, pulse_b):
        edges = rising_edges(time, signal, threshold)
        edges = edges[edges > after]
        if not edges.size:
            raise ValueError("an UP pulse is missing")
        starts.append(edges[0])
    return float(starts[1] - starts[0])


def spur_dbc(time, vctl, kvco, ref_hz, start, cycles, harmonics=HARMONICS):
    """Worst narrowband FM spur of the ripple on vctl over whole reference
    cycles from start. Returns (worst dBc, its harmonic, dBc of each
    harmonic). The ramp left by a net charge is taken out first."""
    time = np.asarray(time, dtype=float)
    vctl = np.asarray(vctl, dtype=float)
    if time.ndim != 1 or time.shape != vctl.shape or time.size < 2:
        raise ValueError("time and vctl must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctl))):
        raise ValueError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if kvco <= 0 or ref_hz <= 0 or cycles < 1 or harmonics < 1:
        raise ValueError("gain, frequency, cycles and harmonics must be positive")
    stop = start + cycles / ref_hz
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError("the ripple window lies outside the run")

    points = 64 * harmonics * cycles
    grid = start + np.arange(points) * (stop - start) / points
    ripple = np.interp(grid, time, vctl)
    ends = np.interp([start, stop], time, vctl)
    ripple = ripple - (ends[0] + (ends[1] - ends[0]) * (grid - start) / (stop - start))

    levels_dbc = []
    for harmonic in range(1, harmonics + 1):
        frequency = harmonic * ref_hz
        amplitude = 2 * abs(np.mean(ripple * np.exp(-2j * np.pi * frequency * (grid - start))))
        beta = kvco * amplitude / (2 * frequency)
        levels_dbc.append(20 * np.log10(max(beta, 1e-30)))
    levels_dbc = np.array(levels_dbc)
    worst = int(np.argmax(levels_dbc))
    return float(levels_dbc[worst]), worst + 1, levels_dbc


def trim_code(offset_s, slope_a, weights_a, ref_hz=REF_HZ, zero=TRIM_CODE):
    """Trim code whose UP leak, against the one at code zero, best cancels
    offset_s. weights_a holds the leak of each bit while clear, from bit 0 up.
    Returns (code, offset left)."""
    weights_a = np.asarray(weights_a, dtype=float)
    if weights_a.shape != (5,) or not np.all(weights_a > 0) or not slope_a > 0:
        raise ValueError("five positive bit leaks and a positive slope are needed")
    if not np.isfinite(offset_s):
        raise ValueError("the offset must be finite")

    def leak(code):
        return sum(weight for bit, weight in enumerate(weights_a) if not (code >> bit) & 1)

    left = {code: offset_s - (leak(code) - leak(zero)) / ref_hz / slope_a for code in range(32)}
    code = min(left, key=lambda candidate: abs(left[candidate]))
    return code, float(left[code])


# ---------------------------------------------------------------- decks
def clock_points(edges, vdd, width):
    """PWL points of rising edges at the given times, each held high for width."""
    points = [0.0, 0.0]
    for edge in edges:
        points += [edge, 0.0, edge + SOURCE_EDGE_S, vdd, edge + width, vdd,
                   edge + width + SOURCE_EDGE_S, 0.0]
    return points


def pwl_text(points):
    return " ".join(f"{value:.6e}" for value in points)


def clock_source(name, node, edges, vdd, width):
    """A PWL source with rising edges at the given times, through 50 ohm and
    a kit inv_2 and inv_4, as the loop bench drives its reference."""
    return (f"v{name}  {name}src 0 pwl({pwl_text(clock_points(edges, vdd, width))})\n"
            f"r{name}  {name}src {name}in 50\n"
            f"x{name}1 {name}in 0 0 VDD VDD {name}b sky130_fd_sc_hd__inv_2\n"
            f"x{name}2 {name}b  0 0 VDD VDD {node} sky130_fd_sc_hd__inv_4\n")


def clear_source(release, vdd):
    """clr high through the operating point, released at 'release'."""
    return (f"vclr  clrsrc 0 pwl(0 0 {release:.6e} 0 {release + SOURCE_EDGE_S:.6e} {vdd})\n"
            f"xclr  clrsrc 0 0 VDD VDD clr sky130_fd_sc_hd__inv_1\n")


def detectors_and_pump(up_a, dn_a, up_b, dn_b, sels, pump, trim, vctl,
                       inputs="ref div_a div_b clr"):
    """Both detectors, the pump and its bias, with the output held at vctl.
    Every deck places them first and in the order of ullfracn_core. The kit
    draws each device's mismatch in netlist order, so this keeps one sample
    the same chip in every deck of the bench."""
    ref, div_a, div_b, clr = inputs.split()
    return f"""xpfda {ref} {div_a} {clr} {up_a} upb_a {dn_a} dnb_a VDD 0 pfd
xpfdb {ref} {div_b} {clr} {up_b} upb_b {dn_b} dnb_b VDD 0 pfd
xcp   up_a dn_a up_b dn_b {sels}
+     {pump} {trim} ibias out VDD 0 cp
xbias 0 0 0 ibias out VDD 0 bias
vhold out 0 {vctl}
"""


def cycle_edges(phases):
    """Reference and divider edge times of one cycle a phase."""
    period = 1.0 / REF_HZ
    ref = FIRST_EDGE_S + period * np.arange(len(phases))
    return ref, ref + np.asarray(phases, dtype=float)


def pace_windows(ref_edges, div_edges, read):
    """(start, stop) around the edges of each cycle that is read: from before
    the earlier of its reference and divider A edges to after divider B's."""
    osc_period = 1.0 / OSC_HZ
    return [(min(ref, div) - PACE_LEAD_S, max(ref, div + osc_period) + PACE_TAIL_S)
            for ref, div, flag in zip(ref_edges, div_edges, read) if flag]


def pace_points(windows):
    """PWL points of the pacer's switch: 1 inside each window, else 0."""
    points = [0.0, 0.0]
    for start, stop in windows:
        points += [start, 0.0, start + 20e-12, 1.0, stop, 1.0, stop + 20e-12, 0.0]
    return points


def pacer(windows, pace_hz=PACE_HZ):
    """A sine on a node of its own, switched on inside each window. ngspice
    holds one largest step for a whole run, so the truncation error of this
    sine sets the step near the edges, and the quiet rest of each cycle runs
    at up to QUIET_STEP_S."""
    return (f"* time step pacer\n"
            f"vpace    pacewin 0 pwl({pwl_text(pace_points(windows))})\n"
            f"vpacesin pacesin 0 sin(0 1 {pace_hz:.6e})\n"
            f"bpace    pace    0 v=v(pacewin)*v(pacesin)\n"
            f"cpace    pace    0 1p\n")


def largest_step(time, windows):
    """Largest time step that starts inside any window, its ramp left out."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be an increasing 1-D array")
    if not windows:
        raise ValueError("no windows to check")
    steps = np.diff(time)
    largest = 0.0
    for start, stop in windows:
        inside = (time[:-1] >= start + 20e-12) & (time[:-1] < stop)
        if not np.any(inside):
            raise ValueError(f"no time point in the window from {start * 1e9:.2f} ns")
        largest = max(largest, float(steps[inside].max()))
    return largest


def check_steps(wave, windows, name, pace_hz=PACE_HZ):
    largest = largest_step(wave["time"], windows)
    if largest > PACE_LIMIT_S * PACE_HZ / pace_hz:
        raise RuntimeError(f"{name}: a step of {largest * 1e12:.1f} ps inside a paced window")


def oscillator_edges(div_edges, period):
    """Rising oscillator edges of a front-end run: on each divider edge and
    every oscillator period either side of it, OSC_BURST periods each way,
    from the first whole edge after time zero. The retime pair reads only
    the edges about its first-cell pulse, and a clock running the whole
    reference period moved the offset's charges by under 0.01 fC (ff, three
    cycles) at half again the CPU time. A PWL source needs its times in
    rising order, so edges that do not follow one another by a period fail."""
    osc_period = 1.0 / OSC_HZ
    if 2 * OSC_BURST + 1 >= period / osc_period:
        raise ValueError("the oscillator bursts fill the reference period")
    edges = np.concatenate([div + osc_period * np.arange(-OSC_BURST, OSC_BURST + 1)
                            for div in np.atleast_1d(div_edges)])
    edges = edges[edges >= 2 * SOURCE_EDGE_S]
    if edges.size < 2 or np.any(np.diff(edges) < osc_period * (1 - 1e-9)):
        raise ValueError("the oscillator edges of the cycles overlap")
    return edges


def first_points(div_edges, vdd):
    """PWL points of the source that a kit inv_1 turns into the divider's
    first-cell pulse: one oscillator period high around each divider edge."""
    osc_period = 1.0 / OSC_HZ
    points = [0.0, vdd]
    for div in np.atleast_1d(div_edges):
        rise = div - FIRST_LEAD * osc_period
        points += [rise, vdd, rise + SOURCE_EDGE_S, 0.0,
                   rise + osc_period, 0.0, rise + osc_period + SOURCE_EDGE_S, vdd]
    return points


def front_end(vdd, div_edges, period):
    """The retime pair as the chip clocks it: a 1.2 GHz oscillator clock
    through a kit inv_2 and inv_4, loaded as the oscillator node is, and the
    divider's first-cell pulse through a kit inv_1."""
    return (clock_source("vco", "vco", oscillator_edges(div_edges, period), vdd, OSC_HIGH_S)
            + f"cwvco vco 0 {OSC_LOAD_F:.3g}\n"
            + f"vfirst firstsrc 0 pwl({pwl_text(first_points(div_edges, vdd))})\n"
            + "xfirst firstsrc 0 0 VDD VDD first sky130_fd_sc_hd__inv_1\n"
            + "xedge vco first div_a div_b VDD 0 ullfracn_edge\n")


def charge_circuit(header, netlist, vdd, vctl, pump_code, front=False):
    """Both detectors and the pump with its bias, every cell on path A, the
    pump output held at vctl, with no control block: each run of a
    ChargeBench sets the clock edges, the pacer and the trim code. Divider A
    lags the reference by a phase and divider B follows it by one oscillator
    period, from PWL sources or, where front is true, from the retime pair
    (front_end), whose divider A edge trails the phase by the pair's delay.
    The trim pins follow the voltage of vtrimcode as an index into
    TRIM_TABLE, whose first entries are the codes of the leak sweep."""
    period = 1.0 / REF_HZ
    sels = " ".join(["0"] * CELLS)
    trims = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    tables = "".join(
        f"btrim{bit} trim{bit} 0 v=pwl(v(trimcode), "
        + ", ".join(f"{index}, {vdd * ((code >> bit) & 1):g}"
                    for index, code in enumerate(TRIM_TABLE)) + ")\n"
        for bit in range(5))
    return f"""pfdcp net charge against phase
.include {header}
.include {netlist}

* detectors, pump and bias, output held
* The bias block's vctl pin sits on the held node, as it sits on the filter
* in the loop, so its leakage counts in the net charge.
{detectors_and_pump("up_a", "dn_a", "up_b", "dn_b", sels, levels(pump_code, 5), trims, vctl)}
vdd   VDD 0 {vdd}

* trim code
vtrimcode trimcode 0 {TRIM_TABLE.index(TRIM_CODE, len(TRIM_CODES))}
{tables}
* clocks
{clock_source("ref", "ref", [FIRST_EDGE_S], vdd, period / 2)}
{front_end(vdd, [FIRST_EDGE_S], period) if front else
 clock_source("diva", "div_a", [FIRST_EDGE_S], vdd, period / 2)
 + clock_source("divb", "div_b", [FIRST_EDGE_S + 1.0 / OSC_HZ], vdd, period / 2)}
{clear_source(FIRST_EDGE_S - CLEAR_S, vdd)}
* wire estimates of the loop top
cwref ref   0 8f
cwda  div_a 0 4f
cwdb  div_b 0 4f

{pacer([(FIRST_EDGE_S - PACE_LEAD_S, FIRST_EDGE_S + PACE_TAIL_S)])}
{f".include {EDGE}" if front else ""}
.end
"""


class ChargeBench:
    """The charge circuit in one ngspice session: the trim leaks, and runs of
    net charge against phase."""

    VECTORS = ("i(vhold)", "v(up_a)", "v(dn_a)", "v(up_b)", "v(dn_b)")
    FRONT_VECTORS = ("v(ref)", "v(div_a)")

    def __init__(self, folder, header, netlist, vdd, vctl=HOLD_V, pump_code=PUMP_CODE,
                 front=False):
        self.vdd, self.pump_code, self.front = vdd, pump_code, front
        self.vectors = self.VECTORS + (self.FRONT_VECTORS if front else ())
        self.session = ngspice.Session(folder, "front" if front else "charge",
                                       charge_circuit(header, netlist, vdd, vctl, pump_code,
                                                      front))
        self.session.command(["option method=trap", f"save {' '.join(self.vectors)}"])

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        return self.session.__exit__(kind, value, trace)

    def trim(self):
        """(mean step, leak of each bit) from one DC sweep over TRIM_CODES
        with both detectors cleared."""
        self.session.command([f"dc vtrimcode 0 {len(TRIM_CODES) - 1} 1"])
        current = self.session.raw("leaks", ["i(vhold)"])["i(vhold)"]
        if current.shape != (len(TRIM_CODES),) or not np.all(np.isfinite(current)):
            raise RuntimeError("the trim sweep did not give a finite current at every code")
        return trim_leaks({f"leak_{code}": value for code, value in zip(TRIM_CODES, current)})

    def run(self, name, phases, trim=TRIM_CODE, pace_hz=PACE_HZ):
        """Net charge into the held output of one reference cycle at each
        phase in turn, and the least reset overlap of either detector. The
        first cycle starts from the operating point. With the front end, the
        phases returned are those read at the detector inputs, div_a less
        ref at VDD/2, and not the phases asked for."""
        vdd, period = self.vdd, 1.0 / REF_HZ
        ref_edges, div_edges = cycle_edges(phases)
        windows = pace_windows(ref_edges, div_edges, [True] * len(phases))
        stop = ref_edges[-1] + period - WINDOW_LEAD_S
        sources = {"vref": clock_points(ref_edges, vdd, period / 2), "vpace": pace_points(windows)}
        if self.front:
            sources.update({"vvco": clock_points(oscillator_edges(div_edges, period), vdd,
                                                 OSC_HIGH_S),
                            "vfirst": first_points(div_edges, vdd)})
        else:
            sources.update({"vdiva": clock_points(div_edges, vdd, period / 2),
                            "vdivb": clock_points(div_edges + 1.0 / OSC_HZ, vdd, period / 2)})
        self.session.command([f"alter vtrimcode dc={TRIM_TABLE.index(trim, len(TRIM_CODES))}",
                              *(f"alter @{source}[pwl] = [ {pwl_text(points)} ]"
                                for source, points in sources.items()),
                              f"alter @vpacesin[sin] = [ 0 1 {pace_hz:.6e} ]",
                              f"tran 1p {stop:.6e} 0 {QUIET_STEP_S:.3g}"])
        wave = self.session.raw(name, self.vectors)
        check_steps(wave, windows, name, pace_hz)
        starts = ref_edges - WINDOW_LEAD_S
        charges = cycle_charges(wave["time"], wave["i(vhold)"], starts, period)
        least = min(float(np.min(overlaps(wave["time"], wave[f"v(up_{path})"],
                                          wave[f"v(dn_{path})"], vdd / 2, starts, period)))
                    for path in ("a", "b"))
        if self.front:
            phases = input_phases(wave["time"], wave["v(ref)"], wave["v(div_a)"], vdd / 2,
                                  starts, period)
        return np.array(phases, dtype=float), charges, least


def input_phases(time, ref, div_a, threshold, starts, period):
    """div_a less ref at the detector inputs in each cycle [start, start +
    period): their first rising crossings of threshold in it."""
    ref_edges = rising_edges(time, ref, threshold)
    div_edges = rising_edges(time, div_a, threshold)
    phases = []
    for start in starts:
        edges = [edges[(edges >= start) & (edges < start + period)]
                 for edges in (ref_edges, div_edges)]
        if not all(found.size for found in edges):
            raise ValueError(f"no reference or divider A edge in the cycle from "
                             f"{start * 1e9:.2f} ns")
        phases.append(float(edges[1][0] - edges[0][0]))
    return np.array(phases)


def static_states(vdd):
    """(label, {pin: level}) of each operating point of the static run, in
    sweep order: idle, each cell alone on each path with its pulse held high
    (the others steered to the other path), and all cells on path A with UP
    held."""
    def state(sels=(0,) * CELLS, pulse=None):
        levels = {f"sel{cell}": level for cell, level in enumerate(sels)}
        levels.update({pin: vdd if pin == pulse else 0.0 for pin in PULSE_PINS})
        return levels

    states = [("idle", state())]
    for path, alone in (("a", 0.0), ("b", vdd)):
        for index in range(CELLS):
            sels = [alone if cell == index else vdd - alone for cell in range(CELLS)]
            for pulse in ("up", "dn"):
                states.append((f"{pulse}_{path}_{index}", state(sels, f"{pulse}_{path}")))
    states.append(("icp_a", state(pulse="up_a")))
    return states


def static_deck(header, netlist, vdd, vctl, pump_code, raw, nodeset=None):
    """Operating points of static_states as one DC sweep of a state index,
    each point starting from the one before. Without a nodeset the deck
    writes the idle state's operating point to idle.ic in place of the
    sweep. Under the init file that signoff gives ngspice, the sweep falls
    back to gmin stepping at every point unless the idle state's node
    voltages are given as its nodeset."""
    states = static_states(vdd)
    sels = " ".join(f"sel{index}" for index in reversed(range(CELLS)))
    pins = [*(f"sel{index}" for index in range(CELLS)), *PULSE_PINS]
    lines = [f"""pfdcp cell currents
.include {header}
.include {netlist}

* detectors cleared and unconnected, pump pins driven
{detectors_and_pump("idle_up_a", "idle_dn_a", "idle_up_b", "idle_dn_b", sels,
                    levels(pump_code, 5), levels(TRIM_CODE, 5), vctl, "0 0 0 VDD")}
vdd   VDD 0 {vdd}
"""]

    # pins as tables of the state index
    lines.append("vstate state 0 0\n")
    for pin in pins:
        table = ", ".join(f"{number}, {pin_levels[pin]:g}"
                          for number, (_, pin_levels) in enumerate(states))
        lines.append(f"b{pin} {pin} 0 v=pwl(v(state), {table})\n")
    # KLU aborts on a nodeset at a node that only a source drives
    if nodeset:
        driven = {"vdd", "out", "state", *(pin.lower() for pin in pins)}
        lines += [f".nodeset v({node})={volts:.9g}\n" for node, volts in sorted(nodeset.items())
                  if node.lower() not in driven]
        analysis = f"save i(vhold)\ndc vstate 0 {len(states) - 1} 1\nwrite {raw}"
    else:
        analysis = "op\nwrnodev idle.ic"
    lines.append(f"""
.control
set num_threads=1
{ngspice.SOLVER}
{analysis}
.endc
.end
""")
    return "".join(lines)


def skew_deck(header, netlist, vdd, vctl, pump_code, raw):
    """The retime pair on a 1.2 GHz clock from a kit inverter pair, as the
    ring's output chain drives it, with first from the divider at M = 24 and
    every load the oscillator node carries in the loop top. The reference
    stays low until both DN pulses have started at their divider edges, and
    its one edge at SKEW_REF_S then starts both UP pulses."""
    osc_period = 1.0 / OSC_HZ
    release = 1e-9
    mods = levels(SKEW_MODULUS, 5)
    sels = " ".join(["0"] * (CELLS // 2) + ["VDD"] * (CELLS // 2))
    return f"""pfdcp A/B skew from the divider to the pumps
.include {header}
.include {netlist}
.include {EDGE}

* detectors, pump and bias, eight cells on each path
{detectors_and_pump("up_a", "dn_a", "up_b", "dn_b", sels, levels(pump_code, 5),
                    levels(TRIM_CODE, 5), vctl)}
vdd   VDD 0 {vdd}

* oscillator node and its loads
vosc  oscsrc 0 pulse(0 {vdd} 0.2n 60p 60p {osc_period / 2 - 60e-12:.6e} {osc_period:.6e})
rosc  oscsrc oscin 50
xosc1 oscin 0 0 VDD VDD oscb sky130_fd_sc_hd__inv_1
xosc2 oscb  0 0 VDD VDD vco  sky130_fd_sc_hd__inv_2
cwvco vco 0 15f
xdiv  vco {mods} div_clk first VDD 0 divider
cdiv  div_clk 0 17f
xlog  div_clk 0 0 VDD VDD div_clkb sky130_fd_sc_hd__inv_1
xedge vco first div_a div_b VDD 0 ullfracn_edge
xbuf  vco clk_out VDD 0 buffer
cspn  clk_out 0 300f   $ spine wire, the clkbuf_16 behind it left out

* reference, one edge after both DN pulses, detectors released
vref  refsrc 0 pwl(0 0 {SKEW_REF_S:.6e} 0 {SKEW_REF_S + SOURCE_EDGE_S:.6e} {vdd})
rref  refsrc refin 50
xref1 refin 0 0 VDD VDD refb sky130_fd_sc_hd__inv_2
xref2 refb  0 0 VDD VDD ref  sky130_fd_sc_hd__inv_4
cwref ref 0 8f
{clear_source(release, vdd)}
{pacer([(SKEW_READ_S, SKEW_STOP_S)])}
.control
set num_threads=1
option method=trap
{ngspice.SOLVER}
save time v(vco) v(div_a) v(div_b) v(dn_a) v(dn_b) v(xcp.dnb_a) v(xcp.dnb_b)
+    v(up_a) v(up_b) v(xcp.upb_a) v(xcp.upb_b)
tran 1p {SKEW_STOP_S:.6e} 0 {SKEW_STEP_S:.3g}
write {raw}
.endc
.end
"""


def preset_points(vdd, pin):
    """PWL points of preset pin 'preset1' or 'preset0' over PRESET_ORDER,
    PRESET_HOLD_S a preset."""
    index = ("preset1", "preset0").index(pin)
    points = []
    for step, preset in enumerate(PRESET_ORDER):
        level = vdd * bits(preset, 2)[index]
        start = step * PRESET_HOLD_S
        points += [start + (SOURCE_EDGE_S if step else 0.0), level,
                   start + PRESET_HOLD_S, level]
    return points


def preset_deck(header, netlist, vdd, pump_code, raw):
    """The bias block driving the loop filter at each preset in turn, the
    detectors cleared and the pump idle, as in the gain calibration. A
    transient, because the operating point of the driver's loop is not
    pinned down to within millivolts at the solver's tolerances."""
    sels = " ".join(["0"] * CELLS)
    start = calibration.GAIN_VCTL[PRESETS.index(PRESET_ORDER[0])]
    return f"""pfdcp preset levels of the bias block
.include {header}
.include {netlist}
.include {CORE}

* detectors cleared, pump idle, bias block driving the filter
xcore 0 0 0 {levels(pump_code, 5)} {levels(TRIM_CODE, 5)} preset1 preset0 0 VDD VDD
+     {sels} vctl VDD 0 ullfracn_core
cring vctl 0 {RING_VCTL_F:.3g}   $ ring control gate
vdd   VDD 0 {vdd}
vpreset1 preset1 0 pwl({pwl_text(preset_points(vdd, "preset1"))})
vpreset0 preset0 0 pwl({pwl_text(preset_points(vdd, "preset0"))})

.ic v(vctl)={start} v(xcore.cpout)={start} v(xcore.xflt.nz)={start}

.control
set num_threads=1
option method=trap
save time v(vctl)
tran 1n {len(PRESET_ORDER) * PRESET_HOLD_S:.6e}
write {raw}
.endc
.end
"""


def spur_deck(header, netlist, vdd, phase, vctl, pump_code, raw):
    """The reference-rate part of the loop with its filter, locked in integer
    mode: divider A lags the reference by the static offset every cycle,
    every cell on path A, trim at its reset value."""
    period = 1.0 / REF_HZ
    osc_period = 1.0 / OSC_HZ
    ref_edges, div_edges = cycle_edges([phase] * (SPUR_SETTLE + SPUR_CYCLES))
    read = [cycle >= SPUR_SETTLE for cycle in range(SPUR_SETTLE + SPUR_CYCLES)]
    stop = ref_edges[-1] + period - WINDOW_LEAD_S
    sels = " ".join(["0"] * CELLS)
    return f"""pfdcp vctl ripple in integer mode
.include {header}
.include {netlist}
.include {CORE}

* detectors, pump, bias and filter
xcore ref div_a div_b {levels(pump_code, 5)} {levels(TRIM_CODE, 5)} 0 0 0 clr clr
+     {sels} vctl VDD 0 ullfracn_core
cring vctl 0 {RING_VCTL_F:.3g}   $ ring control gate
vdd   VDD 0 {vdd}

* clocks
{clock_source("ref", "ref", ref_edges, vdd, period / 2)}
{clock_source("diva", "div_a", div_edges, vdd, period / 2)}
{clock_source("divb", "div_b", div_edges + osc_period, vdd, period / 2)}
{clear_source(FIRST_EDGE_S - CLEAR_S, vdd)}cwda  div_a 0 4f
cwdb  div_b 0 4f

.ic v(vctl)={vctl} v(xcore.cpout)={vctl} v(xcore.xflt.nz)={vctl}

{pacer(pace_windows(ref_edges, div_edges, read), COARSE_PACE)}
.control
set num_threads=1
option method=trap
save time v(vctl)
tran 1p {stop:.6e} 0 {QUIET_STEP_S:.3g}
write {raw}
.endc
.end
"""


# ---------------------------------------------------------------- runs
def static_values(states, current):
    """{label: value} of a static sweep: each cell current and icp_a as the
    rise of the held output's current above idle, the sign turned for DN."""
    current = np.asarray(current, dtype=float)
    if current.shape != (len(states),):
        raise RuntimeError(f"static run gave {current.size} points, not {len(states)}")
    if not np.all(np.isfinite(current)):
        raise RuntimeError("static run holds values that are not finite")
    values = {}
    for (label, _), value in zip(states[1:], current[1:]):
        values[label] = (-1 if label.startswith("dn_") else 1) * (value - current[0])
    return values


def static_run(folder, header, netlist, vdd, vctl=HOLD_V, pump_code=PUMP_CODE):
    """Cell currents in A ({path and side: 16 currents}) and Icp of path A,
    from the idle state's operating point and the sweep that starts there."""
    folder = pathlib.Path(folder)
    (folder / "idle.ic").unlink(missing_ok=True)
    ngspice.run(folder, "static_idle", static_deck(header, netlist, vdd, vctl, pump_code, None))
    if not (folder / "idle.ic").is_file():
        raise RuntimeError(f"the idle operating point was not written in {folder}")
    nodeset = ringtune.read_nodeset(folder / "idle.ic")
    wave = ngspice.run_raw(folder, "static", static_deck(header, netlist, vdd, vctl, pump_code,
                                                         "static.raw", nodeset))
    if "i(vhold)" not in wave:
        raise RuntimeError("static run wrote no i(vhold)")
    values = static_values(static_states(vdd), wave["i(vhold)"])
    if not values["icp_a"] > 0:
        raise RuntimeError("icp_a is not positive")
    currents = {}
    for name in ("up_a", "dn_a", "up_b", "dn_b"):
        currents[name] = np.array([values[f"{name}_{index}"] for index in range(CELLS)])
        if not np.all(currents[name] > 0):
            raise RuntimeError(f"a {name} cell current is not positive")
    return currents, values["icp_a"]


def preset_levels(folder, header, netlist, vdd, pump_code=PUMP_CODE):
    """vctl that the bias block gives at each preset of PRESETS, in V: the
    mean over the last PRESET_READ_S of each preset's hold, which must lie
    within PRESET_FLAT_V of the mean over the same time before it."""
    wave = ngspice.run_raw(folder, "presets", preset_deck(header, netlist, vdd, pump_code,
                                                         "presets.raw"))
    time, vctl = waveform(wave["time"], wave["v(vctl)"])
    held = {}
    for step, preset in enumerate(PRESET_ORDER):
        stop = (step + 1) * PRESET_HOLD_S
        means = []
        for end in (stop - PRESET_READ_S, stop):
            grid = np.linspace(end - PRESET_READ_S, end, 201)
            means.append(float(np.mean(np.interp(grid, time, vctl))))
        if abs(means[1] - means[0]) > PRESET_FLAT_V:
            raise RuntimeError(f"preset {preset} still moved {abs(means[1] - means[0]) * 1e3:.2f} "
                               "mV at the end of its hold")
        held[preset] = means[1]
    volts = [held[preset] for preset in PRESETS]
    if np.any(np.diff(volts) <= 0) or volts[0] <= 0 or volts[-1] >= vdd:
        raise RuntimeError("preset levels do not rise inside the supply: "
                           + ", ".join(f"{value:.4f}" for value in volts) + " V")
    return tuple(volts)


def trim_leaks(values):
    """(mean step, leak of each bit from bit 0 up) in A. A bit adds its leak
    while it is clear, so its weight is the leak with it alone cleared less
    the leak with every bit set."""
    for code in TRIM_CODES:
        if f"leak_{code}" not in values:
            raise RuntimeError(f"static run printed no leak_{code}")
    step = (values["leak_0"] - values["leak_31"]) / 31
    weights = np.array([values[f"leak_{31 - (1 << bit)}"] - values["leak_31"]
                        for bit in range(5)])
    if not step > 0 or not np.all(weights > 0):
        raise RuntimeError("the trim leak does not fall as the code rises")
    return step, weights


def offset_run(bench, trim):
    """Zero-charge phase at the detector inputs, the charge slope there, and
    the phase asked of the sources less the phase read at the inputs. Each
    reading runs two phases BRACKET_S apart for SETTLE_CYCLES cycles each
    and reads the last cycle, whose bias nodes have left the operating
    point. The zero lies on the line through the two, and the bracket is
    placed on it again until it moves by less than ZERO_MOVE_S. The first
    placement comes from one cycle at OFFSET_START, at a slope taken from
    the trim step by STEP_RATIO, since the pump and the trim both mirror
    ibias (tt, ss and ff agree within 2%)."""
    runs = 0

    def settled(phase, cycles=SETTLE_CYCLES):
        nonlocal runs
        read, charges, _ = bench.run(f"offset{runs}", [phase] * cycles)
        runs += 1
        return float(read[-1]), float(charges[-1])

    read, charge = settled(OFFSET_START, 1)
    lead = OFFSET_START - read
    zero = read - charge / (STEP_RATIO * trim[0] * (16 + bench.pump_code) / 32)
    for placing in range(BRACKET_TRIES):
        asked = [zero + lead - BRACKET_S / 2, zero + lead + BRACKET_S / 2]
        (low, low_charge), (high, high_charge) = (settled(phase) for phase in asked)
        slope = (high_charge - low_charge) / (high - low)
        if not slope > 0:
            raise RuntimeError("net charge does not rise as the divider lags")
        placed, zero = zero, low - low_charge / slope
        lead = 0.5 * (asked[0] - low + asked[1] - high)
        if abs(zero - placed) < ZERO_MOVE_S:
            return zero, slope, lead
        # A cycle's charge scatters by about 0.05 fC between runs at low
        # pump codes, which can keep the zero from ever moving less than
        # ZERO_MOVE_S. From the third placement on, two zeros within
        # NOISE_MOVE_S of each other are taken as settled at their mean.
        if placing >= 2 and abs(zero - placed) < NOISE_MOVE_S:
            return 0.5 * (zero + placed), slope, lead
    raise RuntimeError(f"offset bracket did not settle in {BRACKET_TRIES} placements, last "
                       f"{placed * 1e12:.2f} and {zero * 1e12:.2f} ps")


def skew_run(folder, header, netlist, vdd, vctl=HOLD_V, pump_code=PUMP_CODE):
    """A/B skew of the DN pulses from the divider, and of the UP pulses from
    the reference, each at the pump's bus gates."""
    wave = ngspice.run_raw(folder, "skew", skew_deck(header, netlist, vdd, vctl, pump_code,
                                                     "skew.raw"))
    check_steps(wave, [(SKEW_READ_S, SKEW_STOP_S)], "skew")
    gate = {(side, path): 0.5 * (wave[f"v({side}_{path})"] + vdd - wave[f"v(xcp.{side}b_{path})"])
            for side in ("up", "dn") for path in ("a", "b")}
    return {"skew_s": skew(wave["time"], wave["v(vco)"], wave["v(div_a)"], wave["v(div_b)"],
                           gate["dn", "a"], gate["dn", "b"], vdd / 2, SKEW_READ_S),
            "skew_up_s": up_skew(wave["time"], gate["up", "a"], gate["up", "b"], vdd / 2,
                                 SKEW_REF_S)}


def charge_figures(folder, header, netlist, vdd, vctl, pump_code, period_s=None, trimmed=False):
    """Trim leaks, offset and slope from one charge session, with the
    trimmed check where asked. Where period_s is given, the charge curves
    from 0 to period_s (UP alone first) and from -period_s to 0 (DN alone
    first), with the least overlap of both."""
    with ChargeBench(folder, header, netlist, vdd, vctl, pump_code, front=True) as bench:
        trim = bench.trim()
        offset, slope, lead = offset_run(bench, trim)
        figures = {"trim_a": trim, "offset_s": offset, "offset_slope_a": slope}
        if trimmed:
            figures["trimmed"] = trimmed_offset(bench, offset, slope, trim, lead)
    if period_s is not None:
        figures.update(curve_figures(folder, header, netlist, vdd, vctl, pump_code, period_s))
    return figures


def charge_curves(bench, period_s):
    """Charge curves from 0 to period_s (UP alone first) and from -period_s
    to 0 (DN alone first), with the least overlap of both. Path A's lone
    pulse is a DN pulse whenever the cells are split, and its charge does
    not follow the UP curve."""
    phases, charges, overlap = bench.run("curve", list(np.linspace(0.0, period_s, CURVE_POINTS)),
                                         pace_hz=COARSE_PACE)
    down, down_charges, down_overlap = bench.run(
        "curve_dn", list(np.linspace(-period_s, 0.0, CURVE_POINTS)), pace_hz=COARSE_PACE)
    return {"phase_s": phases, "charge_c": charges, "phase_dn_s": down,
            "charge_dn_c": down_charges, "overlap_s": min(overlap, down_overlap)}


def curve_figures(folder, header, netlist, vdd, vctl, pump_code, period_s):
    """The charge curves alone, from a charge session of their own."""
    with ChargeBench(folder, header, netlist, vdd, vctl, pump_code) as bench:
        return charge_curves(bench, period_s)


def block_tasks(pool, folder, header, netlist, vdd, pump_code, vctl, period_s, curves=True,
                offset=False):
    """Futures of the block runs on pool: static, skew, and a charge session
    with the charge curves unless curves is false, and the offset search
    where offset is true."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tasks = [pool.submit(static_run, folder, header, netlist, vdd, vctl, pump_code),
             pool.submit(skew_run, folder, header, netlist, vdd, vctl, pump_code)]
    if offset:
        tasks.append(pool.submit(charge_figures, folder, header, netlist, vdd, vctl, pump_code,
                                 period_s if curves else None))
    elif curves:
        tasks.append(pool.submit(curve_figures, folder, header, netlist, vdd, vctl, pump_code,
                                 period_s))
    return tasks


def block_results(static, skew_s, charge=None):
    currents, icp = static.result()
    return {
        "cell_up_a": currents["up_a"], "cell_dn_a": currents["dn_a"],
        "cell_up_b": currents["up_b"], "cell_dn_b": currents["dn_b"],
        **skew_s.result(), "icp_a": icp, **(charge.result() if charge else {}),
    }


def workers(count=2):
    """Threads for the runs: each ngspice run is a process of one thread, so
    the bench keeps two runs going at most."""
    return concurrent.futures.ThreadPoolExecutor(max_workers=count)


def block_figures(folder, header, netlist, vdd, pump_code=16, vctl=0.85, period_s=1 / 1.2e9,
                  curves=True, offset=False, threads=2):
    """Cell currents, Icp, A/B skews and, unless curves is false, the charge
    curves with their least overlap, at the corner and sample of the header,
    with the offset, its slope and the trim leaks where offset is true.
    Runs its own decks in folder, threads at a time."""
    with workers(threads) as pool:
        return block_results(*block_tasks(pool, folder, header, netlist, vdd, pump_code, vctl,
                                          period_s, curves, offset))


# ---------------------------------------------------------------- main
def trim_step_s(step_a, slope_a):
    """Phase moved by one trim step: its leak over a reference period, at the
    charge slope."""
    return step_a / REF_HZ / slope_a


def trimmed_offset(bench, offset, slope, trim, lead=0.0):
    """Trim code from the untrimmed offset and the leak of each trim bit,
    checked by a run asked for lead, which puts the detector inputs near
    zero phase, read in its last cycle as the offset is. The trim moves the
    charge curve and leaves its slope, so the trimmed offset is the phase
    read less the run's net charge over the untrimmed slope. Returns the
    figures to print."""
    step_a, weights = trim
    code, left = trim_code(offset, slope, weights)
    read, charges, _ = bench.run("trimmed", [lead] * SETTLE_CYCLES, trim=code)
    trimmed = read[-1] - charges[-1] / slope
    return {"trim_step_ps": f"{trim_step_s(step_a, slope) * 1e12:.3f}",
            "trim_code": f"{code}",
            "offset_trim_expected_ps": f"{left * 1e12:.3f}",
            "offset_trim_ps": f"{abs(trimmed) * 1e12:.3f}",
            "offset_trim_signed_ps": f"{trimmed * 1e12:.3f}"}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def offset_lines(offset, slope, band, code):
    return {"offset_ps": f"{abs(offset) * 1e12:.3f}",
            "offset_signed_ps": f"{offset * 1e12:.3f}",
            "offset_slope_ua": f"{slope * 1e6:.3f}",
            "offset_band": f"{band}",
            "offset_pump_code": f"{code}"}


def spur_run(folder, header, netlist, vdd, offset, kvco):
    """Worst reference spur and its harmonic with divider A at offset."""
    ref_edges, div_edges = cycle_edges([offset] * (SPUR_SETTLE + SPUR_CYCLES))
    wave = ngspice.run_raw(folder, "spur", spur_deck(header, netlist, vdd, offset, HOLD_V,
                                                     PUMP_CODE, "spur.raw"))
    read = [cycle >= SPUR_SETTLE for cycle in range(SPUR_SETTLE + SPUR_CYCLES)]
    check_steps(wave, pace_windows(ref_edges, div_edges, read), "spur", COARSE_PACE)
    start = ref_edges[SPUR_SETTLE] - WINDOW_LEAD_S
    worst, harmonic, _ = spur_dbc(wave["time"], wave["v(vctl)"], kvco, REF_HZ, start,
                                  SPUR_CYCLES)
    return worst, harmonic


def nominal(folder, header, netlist, vdd):
    """Offset with its trim at the calibrated pump code, and the reference
    spur at the ring's gain. The model and loop benches run the pump's
    static, skew and curve decks of their own."""
    folder = pathlib.Path(folder)
    presets = preset_levels(folder, header, netlist, vdd)
    searched, code = search_and_code(header, netlist, folder / "cal", presets)
    with workers() as pool:
        ring = pool.submit(ringtune.lock_point, header, netlist, folder / "ring", OSC_HZ,
                           searched, presets[1])
        charge = charge_figures(folder, header, netlist, vdd, HOLD_V, code, trimmed=True)
        band, lock_vctl, kvco = ring.result()
        worst, harmonic = spur_run(folder, header, netlist, vdd, charge["offset_s"], kvco)

    show(preset_lines(presets))
    show(offset_lines(charge["offset_s"], charge["offset_slope_a"], searched[0], code))
    show(charge["trimmed"])

    # reference spur at the ring's gain near 1.2 GHz
    print(f"ring_band = {band}")
    print(f"ring_vctl_v = {lock_vctl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"ref_spur_dbc = {worst:.2f}")
    print(f"ref_spur_harmonic = {harmonic}")


def preset_lines(presets):
    return {f"cal_preset{preset}_v": f"{volts:.4f}" for preset, volts in zip(PRESETS, presets)}


def search_and_code(header, netlist, workdir, presets, target_hz=OSC_HZ):
    """(searched, pump code): the band search for target_hz
    (ringtune.searched_band) and the code that gain calibration gives in
    its band, each ring deck run in workdir with vctl at the preset levels
    given, as the bias block sets them on the chip."""
    frequencies = ringtune.runner(header, netlist, workdir, "cal")
    searched = ringtune.searched_band(frequencies, target_hz, presets[1])
    return searched, calibrated_code(frequencies, searched, presets, target_hz)


def calibrated_code(frequencies, searched, presets, target_hz=OSC_HZ):
    """Pump code that gain calibration gives for target_hz in the band of
    the band search searched (ringtune.searched_band, run at presets[1]),
    at the reset entry of the pump table: the divider counts at the three
    preset levels. frequencies runs the two presets away from the search
    point (ringtune.runner)."""
    band, search = searched
    low, high = frequencies([(band, presets[0]), (band, presets[2])], "cal_presets")
    counts = calibration.counts_for([low, search[band], high], target_hz / REF_HZ,
                                    calibration.GAIN_CYCLES)
    status = calibration.pump_status(*counts, calibration.TABLE_RESET)
    if status["cal_fail"]:
        raise RuntimeError(f"gain calibration fails at band {band} with counts "
                           + ", ".join(str(count) for count in counts))
    return status["code"]


def sample(folder, header, netlist, vdd):
    """Offset and trim only, for a mismatch sample: the preset levels, the
    calibration's ring runs and one charge session."""
    folder = pathlib.Path(folder)
    presets = preset_levels(folder, header, netlist, vdd)
    searched, code = search_and_code(header, netlist, folder / "cal", presets)
    figures = charge_figures(folder, header, netlist, vdd, HOLD_V, code, trimmed=True)
    show(preset_lines(presets))
    show(offset_lines(figures["offset_s"], figures["offset_slope_a"], searched[0], code))
    show(figures["trimmed"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.pfdcp")
    parser.add_argument("--sample", action="store_true",
                        help="offset and trim only, as for a mismatch sample")
    options = parser.parse_args(argv)
    folder, header, netlist, vdd = environment()
    try:
        if options.sample or sample_run():
            sample(folder, header, netlist, vdd)
        else:
            nominal(folder, header, netlist, vdd)
    except (RuntimeError, ValueError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        return 1
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
