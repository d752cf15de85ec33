# ==========================================================================
# pfdcp.py : detector and pump bench, and the model's block figures
# ==========================================================================

import argparse
import os
import pathlib
import re
import resource
import sys

import numpy as np

from . import ngspice, ringtune
from .edges import rising_edges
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
STEP_S        = 10e-12                      # largest step of the charge runs
SPUR_STEP_S   = 20e-12
SPUR_SETTLE   = 2                           # reference cycles before the ripple is read
SPUR_CYCLES   = 3
HARMONICS     = 10
RING_VCTL_F   = 90e-15                      # ring control gate, as in the loop bench
OFFSET_PHASES = (-80e-12, 120e-12)          # first try, divider late
REFINE_SPAN_S = 20e-12
TRIM_CODES    = (31, 30, 29, 27, 23, 15, 0)
REFINE_TRIES  = 2
CURVE_POINTS  = 9                           # 0 to one oscillator period
SKEW_MODULUS  = 24
SKEW_STOP_S   = 24.5e-9                     # the first divider edge comes near 20.6 ns
SKEW_STEP_S   = 10e-12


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
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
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


def zero_phase(phases, charges):
    """Phase of zero net charge, by linear interpolation between the two
    neighbouring points whose charges differ in sign. Returns (phase, slope);
    the slope is in A (charge per second of phase)."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.ndim != 1 or phases.shape != charges.shape or phases.size < 2:
        raise ValueError("phases and charges must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise ValueError("phases or charges hold NaN or infinite values")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases must differ")
    for index in range(phases.size - 1):
        low, high = charges[index], charges[index + 1]
        if low == 0:
            slope = (high - low) / (phases[index + 1] - phases[index])
            return float(phases[index]), float(slope)
        if low * high < 0 or high == 0:
            slope = (high - low) / (phases[index + 1] - phases[index])
            if slope <= 0:
                raise ValueError("net charge falls as the divider lags")
            return float(phases[index] - low / slope), float(slope)
    raise ValueError("the charges do not change sign over the phases given")


def next_phases(phases, charges, span=REFINE_SPAN_S):
    """Two phases around the zero of a straight line through the points, for a
    run that did not bracket it."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.size < 2 or phases.shape != charges.shape:
        raise ValueError("two or more points are needed")
    slope, intercept = np.polyfit(phases, charges, 1)
    if not slope > 0:
        raise ValueError("net charge does not rise as the divider lags")
    guess = -intercept / slope
    return (guess - span, guess + span)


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


def line_deviation(phases, charges):
    """Slope of the least-squares line and the largest deviation from it, as
    a share of the charge span."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.size < 3 or phases.shape != charges.shape:
        raise ValueError("three or more points are needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise ValueError("phases or charges hold NaN or infinite values")
    slope, intercept = np.polyfit(phases, charges, 1)
    span = charges.max() - charges.min()
    if span <= 0:
        raise ValueError("the charge does not move with phase")
    deviation = np.max(np.abs(charges - (slope * phases + intercept))) / span
    return float(slope), float(deviation)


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


def echoed(log_text, prefix):
    """{name: value} of the lines 'prefix name = value' in an ngspice log."""
    values = {}
    for match in re.finditer(rf"^{re.escape(prefix)}\s+(\S+)\s*=\s*(\S+)\s*$", log_text,
                             re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise ValueError(f"garbled value in '{match.group(0)}'") from error
    return values


# ---------------------------------------------------------------- decks
def clock_source(name, node, edges, vdd, width):
    """A PWL source with rising edges at the given times, through 50 ohm and
    a kit inv_2 and inv_4, as the loop bench drives its reference."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + SOURCE_EDGE_S:.6e} {vdd}",
                   f"{edge + width:.6e} {vdd}", f"{edge + width + SOURCE_EDGE_S:.6e} 0"]
    text = " ".join(points)
    return (f"v{name}  {name}src 0 pwl({text})\n"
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


def charge_deck(header, netlist, vdd, phases, trim, vctl, pump_code, raw):
    """Both detectors and the pump with its bias, every cell on path A, the
    pump output held at vctl. Divider A lags the reference by each phase in
    turn, one reference cycle each, and divider B follows it by one
    oscillator period."""
    period = 1.0 / REF_HZ
    osc_period = 1.0 / OSC_HZ
    ref_edges, div_edges = cycle_edges(phases)
    stop = ref_edges[-1] + period - WINDOW_LEAD_S
    sels = " ".join(["0"] * CELLS)
    return f"""pfdcp net charge against phase
.include {header}
.include {netlist}

* detectors, pump and bias, output held
* The bias block's vctl pin sits on the held node, as it sits on the filter
* in the loop, so its leakage counts in the net charge.
{detectors_and_pump("up_a", "dn_a", "up_b", "dn_b", sels, levels(pump_code, 5),
                    levels(trim, 5), vctl)}
vdd   VDD 0 {vdd}

* clocks
{clock_source("ref", "ref", ref_edges, vdd, period / 2)}
{clock_source("diva", "div_a", div_edges, vdd, period / 2)}
{clock_source("divb", "div_b", div_edges + osc_period, vdd, period / 2)}
{clear_source(FIRST_EDGE_S - CLEAR_S, vdd)}
* wire estimates of the loop top
cwref ref   0 8f
cwda  div_a 0 4f
cwdb  div_b 0 4f

.control
set num_threads=1
option method=gear
save time i(vhold) v(up_a) v(dn_a) v(up_b) v(dn_b)
tran 1p {stop:.6e} 0 {STEP_S:.3g}
write {raw}
.endc
.end
"""


def static_deck(header, netlist, vdd, vctl, pump_code, cells=True):
    """Operating points: each cell alone on each path with its pulse held
    high, all cells on path A, and the trim leak at TRIM_CODES."""
    sels = " ".join(f"sel{index}" for index in reversed(range(CELLS)))
    trims = "trim4 trim3 trim2 trim1 trim0"
    lines = [f"""pfdcp cell currents and trim step
.include {header}
.include {netlist}

* detectors cleared and unconnected, pump pins driven
{detectors_and_pump("idle_up_a", "idle_dn_a", "idle_up_b", "idle_dn_b", sels,
                    "pump4 pump3 pump2 pump1 pump0", trims, vctl, "0 0 0 VDD")}
vdd   VDD 0 {vdd}
vua   up_a 0 0
vda   dn_a 0 0
vub   up_b 0 0
vdb   dn_b 0 0
"""]
    for index in range(CELLS):
        lines.append(f"vsel{index} sel{index} 0 0\n")
    for index, bit in enumerate(bits(pump_code, 5)):
        lines.append(f"vp{4 - index} pump{4 - index} 0 {vdd if bit else 0}\n")
    for index, bit in enumerate(bits(TRIM_CODE, 5)):
        lines.append(f"vt{4 - index} trim{4 - index} 0 {vdd if bit else 0}\n")
    lines.append("""
.control
set num_threads=1
op
let now = i(vhold)
set idle = "$&now"
echo "static idle = $idle"
""")
    # each cell alone on a path, the others steered to the other one
    for path, alone in (("a", 0), ("b", vdd)) if cells else ():
        for index in range(CELLS):
            for cell in range(CELLS):
                level = alone if cell == index else vdd - alone
                lines.append(f"alter vsel{cell} dc={level}\n")
            for source, pulse, sign in (("u", "up", 1), ("d", "dn", -1)):
                lines.append(f"alter v{source}{path} dc={vdd}\nop\n"
                             f"let cell = {sign}*(i(vhold) - $idle)\n"
                             f'echo "static {pulse}_{path}_{index} = $&cell"\n'
                             f"alter v{source}{path} dc=0\n")
    for cell in range(CELLS):
        lines.append(f"alter vsel{cell} dc=0\n")
    if cells:
        lines.append(f"""alter vua dc={vdd}
op
let whole = i(vhold) - $idle
echo "static icp_a = $&whole"
alter vua dc=0
""")
    # trim leak with every bit set, with each bit alone cleared, and at code 0
    for code in TRIM_CODES:
        for index, bit in enumerate(bits(code, 5)):
            lines.append(f"alter vt{4 - index} dc={vdd if bit else 0}\n")
        lines.append(f'op\nlet leak = i(vhold)\necho "static leak_{code} = $&leak"\n')
    lines.append(".endc\n.end\n")
    return "".join(lines)


def skew_deck(header, netlist, vdd, vctl, pump_code, raw):
    """The retime pair on a 1.2 GHz clock from a kit inverter pair, as the
    ring's output taper drives it, with first from the divider at M = 24 and
    every load the oscillator node carries in the loop top. The reference
    stays low, so each detector's DN pulse starts at its divider edge and
    stays on."""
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

* reference held low, detectors released
vref  refsrc 0 0
rref  refsrc refin 50
xref1 refin 0 0 VDD VDD refb sky130_fd_sc_hd__inv_2
xref2 refb  0 0 VDD VDD ref  sky130_fd_sc_hd__inv_4
cwref ref 0 8f
{clear_source(release, vdd)}
.control
set num_threads=1
option method=gear
save time v(vco) v(div_a) v(div_b) v(dn_a) v(dn_b) v(xcp.dnb_a) v(xcp.dnb_b)
tran 1p {SKEW_STOP_S:.6e} 0 {SKEW_STEP_S:.3g}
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

.control
set num_threads=1
option method=gear
save time v(vctl)
tran 1p {stop:.6e} 0 {SPUR_STEP_S:.3g}
write {raw}
.endc
.end
"""


# ---------------------------------------------------------------- runs
def charge_run(folder, name, header, netlist, vdd, phases, trim=TRIM_CODE, vctl=HOLD_V,
               pump_code=PUMP_CODE, steady=False):
    """Net charge of each phase into the held output, and the least reset
    overlap of either detector. The first phase is run twice and its first
    cycle, which starts from the operating point, is not read. With steady,
    every phase is run twice and only its second cycle is read, so that each
    cycle read follows one like it, as in lock."""
    run = [phase for phase in phases for _ in range(2)] if steady else [phases[0], *phases]
    raw = f"{name}.raw"
    wave = ngspice.run_raw(folder, name, charge_deck(header, netlist, vdd, run, trim, vctl,
                                                     pump_code, raw))
    period = 1.0 / REF_HZ
    ref_edges, _ = cycle_edges(run)
    starts = (ref_edges[1::2] if steady else ref_edges[1:]) - WINDOW_LEAD_S
    charges = cycle_charges(wave["time"], wave["i(vhold)"], starts, period)
    least = min(float(np.min(overlaps(wave["time"], wave[f"v(up_{path})"],
                                      wave[f"v(dn_{path})"], vdd / 2, starts, period)))
                for path in ("a", "b"))
    return np.array(phases, dtype=float), charges, least


def static_run(folder, header, netlist, vdd, vctl=HOLD_V, pump_code=PUMP_CODE, cells=True):
    """Cell currents in A, Icp of path A and the trim leaks. Without cells,
    only the trim is run and the others come back empty."""
    ngspice.run(folder, "static", static_deck(header, netlist, vdd, vctl, pump_code, cells))
    values = echoed((folder / "static.log").read_text(errors="replace"), "static")
    trim = trim_leaks(values)
    if not cells:
        return {}, None, trim
    currents = {}
    for name in ("up_a", "dn_a", "up_b", "dn_b"):
        keys = [f"{name}_{index}" for index in range(CELLS)]
        missing = [key for key in keys if key not in values]
        if missing:
            raise RuntimeError(f"static run printed no {', '.join(missing[:3])}")
        currents[name] = np.array([values[key] for key in keys])
        if not np.all(currents[name] > 0):
            raise RuntimeError(f"a {name} cell current is not positive")
    if "icp_a" not in values:
        raise RuntimeError("static run printed no icp_a")
    return currents, values["icp_a"], trim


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


def offset_run(folder, header, netlist, vdd, **deck):
    """Zero-charge phase and the charge slope there, from steady cycles at
    OFFSET_PHASES and up to REFINE_TRIES more runs where those do not
    bracket it."""
    phases, charges, _ = charge_run(folder, "offset", header, netlist, vdd, list(OFFSET_PHASES),
                                    steady=True, **deck)
    phases, charges = list(phases), list(charges)
    for attempt in range(REFINE_TRIES):
        try:
            return zero_phase(phases, charges)
        except ValueError:
            pass
        more, more_charges, _ = charge_run(folder, f"offset_refine{attempt}", header, netlist,
                                           vdd, list(next_phases(phases, charges)), steady=True,
                                           **deck)
        phases += list(more)
        charges += list(more_charges)
    return zero_phase(phases, charges)


def skew_run(folder, header, netlist, vdd, vctl=HOLD_V, pump_code=PUMP_CODE):
    wave = ngspice.run_raw(folder, "skew",
                           skew_deck(header, netlist, vdd, vctl, pump_code, "skew.raw"))
    gate = {path: 0.5 * (wave[f"v(dn_{path})"] + vdd - wave[f"v(xcp.dnb_{path})"])
            for path in ("a", "b")}
    return skew(wave["time"], wave["v(vco)"], wave["v(div_a)"], wave["v(div_b)"],
                gate["a"], gate["b"], vdd / 2, 1e-9)


def block_figures(folder, header, netlist, vdd, pump_code=16, vctl=0.85, period_s=1 / 1.2e9):
    """Figures of the detectors and pump that the model takes, at the corner
    and sample of the header. Runs its own decks in folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    currents, icp, trim = static_run(folder, header, netlist, vdd, vctl, pump_code)
    offset, slope = offset_run(folder, header, netlist, vdd, vctl=vctl, pump_code=pump_code)
    phases, charges, overlap = charge_run(folder, "curve", header, netlist, vdd,
                                          list(np.linspace(0.0, period_s, CURVE_POINTS)),
                                          vctl=vctl, pump_code=pump_code)
    return {
        "cell_up_a": currents["up_a"], "cell_dn_a": currents["dn_a"],
        "cell_up_b": currents["up_b"], "cell_dn_b": currents["dn_b"],
        "overlap_s": overlap,
        "skew_s": skew_run(folder, header, netlist, vdd, vctl, pump_code),
        "phase_s": phases, "charge_c": charges,
        "offset_s": offset, "offset_slope_a": slope,
        "icp_a": icp, "trim_a": trim,
    }


# ---------------------------------------------------------------- main
def trim_step_s(step_a, slope_a):
    """Phase moved by one trim step: its leak over a reference period, at the
    charge slope."""
    return step_a / REF_HZ / slope_a


def offset_figures(folder, header, netlist, vdd, offset, slope, trim):
    """Trim code from the untrimmed offset and the leak of each trim bit,
    checked by one run at zero phase. The trim moves the charge curve and
    leaves its slope, so the trimmed offset is the net charge at zero phase
    over the untrimmed slope."""
    step_a, weights = trim
    step = trim_step_s(step_a, slope)
    code, left = trim_code(offset, slope, weights)
    _, charges, _ = charge_run(folder, "trimmed", header, netlist, vdd, [0.0], trim=code,
                               steady=True)
    trimmed = -charges[0] / slope
    print(f"trim_step_ps = {step * 1e12:.3f}")
    print(f"trim_code = {code}")
    print(f"offset_trim_expected_ps = {left * 1e12:.3f}")
    print(f"offset_trim_ps = {abs(trimmed) * 1e12:.3f}")
    print(f"offset_trim_signed_ps = {trimmed * 1e12:.3f}")


def write_curve(path, phases, charges):
    rows = ["phase_ps,charge_fc"]
    rows += [f"{phase * 1e12:.3f},{charge * 1e15:.4f}" for phase, charge in zip(phases, charges)]
    path.write_text("\n".join(rows) + "\n")


def spread(name, values, scale=1e6, unit="ua"):
    print(f"{name}_min_{unit} = {np.min(values) * scale:.4f}")
    print(f"{name}_max_{unit} = {np.max(values) * scale:.4f}")


def nominal(folder, header, netlist, vdd):
    figures = block_figures(folder, header, netlist, vdd, PUMP_CODE, HOLD_V, 1 / OSC_HZ)
    offset = figures["offset_s"]
    print(f"offset_ps = {abs(offset) * 1e12:.3f}")
    print(f"offset_signed_ps = {offset * 1e12:.3f}")
    print(f"offset_slope_ua = {figures['offset_slope_a'] * 1e6:.3f}")
    offset_figures(folder, header, netlist, vdd, offset, figures["offset_slope_a"],
                   figures["trim_a"])

    # model figures
    print(f"skew_ps = {figures['skew_s'] * 1e12:.3f}")
    print(f"overlap_ps = {figures['overlap_s'] * 1e12:.2f}")
    print(f"icp_a_ua = {figures['icp_a'] * 1e6:.3f}")
    for name in ("up_a", "dn_a", "up_b", "dn_b"):
        spread(f"cell_{name}", figures[f"cell_{name}"])
    slope, deviation = line_deviation(figures["phase_s"], figures["charge_c"])
    print(f"charge_slope_ua = {slope * 1e6:.3f}")
    print(f"charge_nl_pct = {deviation * 100:.3f}")
    write_curve(folder / "charge_curve.csv", figures["phase_s"], figures["charge_c"])

    # reference spur at the ring's gain near 1.2 GHz
    band, lock_vctl, kvco = ringtune.lock_point(header, netlist, folder / "ring", OSC_HZ)
    print(f"ring_band = {band}")
    print(f"ring_vctl_v = {lock_vctl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    wave = ngspice.run_raw(folder, "spur", spur_deck(header, netlist, vdd, offset, HOLD_V,
                                                     PUMP_CODE, "spur.raw"))
    ref_edges, _ = cycle_edges([offset] * (SPUR_SETTLE + SPUR_CYCLES))
    start = ref_edges[SPUR_SETTLE] - WINDOW_LEAD_S
    worst, harmonic, _ = spur_dbc(wave["time"], wave["v(vctl)"], kvco, REF_HZ, start,
                                  SPUR_CYCLES)
    print(f"ref_spur_dbc = {worst:.2f}")
    print(f"ref_spur_harmonic = {harmonic}")


def sample(folder, header, netlist, vdd):
    """Offset and trim only, for a mismatch sample."""
    _, _, trim = static_run(folder, header, netlist, vdd, cells=False)
    offset, slope = offset_run(folder, header, netlist, vdd)
    print(f"offset_ps = {abs(offset) * 1e12:.3f}")
    print(f"offset_signed_ps = {offset * 1e12:.3f}")
    print(f"offset_slope_ua = {slope * 1e6:.3f}")
    offset_figures(folder, header, netlist, vdd, offset, slope, trim)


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
