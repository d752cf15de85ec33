# ==========================================================================
# loop.py : the loop bench, started off lock
# ==========================================================================
# The whole transistor loop takes over an hour a corner for the 2.5 us the
# specification asks, so two runs serve in its place, as it allows:
#   settling run   the detectors, pump, bias and filter on transistors with
#                  the datapath co-simulated, around a behavioural oscillator
#                  and divider fitted to the whole deck at this corner; it
#                  gives lock_ppm over its last 40 reference cycles;
#   transistor run the whole deck for ten reference cycles, started at the
#                  lock vctl of the deck's tuning law with the divider 1 ns
#                  ahead, as the settling run starts; it gives the divider
#                  counts, the sign of the correction and power_mw.
# sel_margin_ns is the least of the two. The two runs go side by side, with
# the model's pump figures beside them, and the model, run from the settling
# run's start, follows; model_error_pct compares the two step responses
# (--no-model leaves it out). --whole runs the whole deck for 2.5 us instead
# (make loop-whole). Independent runs go two at a time.
#
# The co-simulated datapath runs with cancellation on from reset, and the
# sequencer is not part of these runs. Each run that closes the loop first
# gives the datapath its LATENCY divider edges with both detectors held
# clear, as the chip does long before release, so that the first compared
# edge sees a full pipeline. The word is N.F 23.99 unless --nf or the NF
# environment variable sets another (make loop NF=12.37).

import argparse
import os
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import build, datapath_ref, model, ngspice, ringtune
from .edges import frequency, rising_edges
from .lock import (crossings, frequency_error_ppm, high_intervals, interval_counts, least_gap,
                   mean_power, modulus_words, quiet_change)
from .netcount import count_devices

ROOT = pathlib.Path(__file__).resolve().parents[2]
WHOLE_INCLUDES = (ROOT / "cells" / "ullfracn_core.spice", ROOT / "cells" / "ullfracn_edge.spice",
                  ROOT / "cells" / "ullfracn_top.spice")

# ---------------------------------------------------------------- settings
REF_HZ        = 50e6
DEFAULT_NF    = "23.99"
NF_RANGE      = (12.0, 24.0)
N_INT         = 23
F_FRAC        = round(0.99 * 2**20)
TARGET_HZ     = (N_INT + F_FRAC / 2**20) * REF_HZ
RUN_S         = 2.5e-6
JUDGE_CYCLES  = 40
POWER_S       = 1.0e-6                      # power window of the whole-deck run
CHECK_CYCLES  = 10                          # reference cycles of the transistor run
PHASE_LEAD_S  = 1.0e-9                      # divider leads the reference at the first edge
ALIGN_SPARE   = 4                           # open-loop run: cycles past the last divider edge
PRESET_S      = 80e-9                       # run with vctl held by the preset
PRESET_WINDOW_S = 40e-9                     # its last part, where the frequency is read
PRESET_VOLTS  = {1: 0.5, 2: 0.85, 3: 1.2}
REF_PATH_S    = 0.1e-9                      # source edge to the reference node, roughly
QUIET_S       = 4e-9                        # before a reference edge, no pulse is on
MOD_LATENCY   = 0
BENCH_CELLS   = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_1",
                 "sky130_fd_sc_hd__clkbuf_16")   # reference buffer, power-down driver, spine load
RESET_S       = 10e-9
PUMP_CODE     = 16
TRIM_CODE     = 16
SEL_MARGIN_S  = 3e-9
STEPS_A_CYCLE = 50
CHECK_STEPS   = 50                          # transistor run, which reads power
WORKERS       = 2                           # ngspice runs side by side, one thread each

# settling run
LAW_POINTS     = 41                         # rows of the oscillator's tuning table
RING_VCTL_F    = 90e-15                     # ring control gate, 2/3 Cox W L of 8 x 2 um
DIVIDER_START  = 16                         # oscillator edges to the first divider edge
SETTLE_STEP_S  = 50e-12
SETTLE_MOST_S  = 200e-12                    # the d_osc and bridge edges set the steps


def frequency_word(text):
    """(N, F) of an N.F setting given as text, F in 2^-20 steps."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"N.F {text!r} is not a number") from None
    if not NF_RANGE[0] <= value <= NF_RANGE[1]:
        raise ValueError(f"N.F {value} is outside {NF_RANGE[0]} to {NF_RANGE[1]}")
    integer = int(np.floor(value))
    fraction = round((value - integer) * 2**20)
    if fraction == 2**20:
        integer, fraction = integer + 1, 0
    return integer, fraction


def set_word(text):
    """Make N.F the word of every run of this process."""
    global N_INT, F_FRAC, TARGET_HZ
    N_INT, F_FRAC = frequency_word(text)
    TARGET_HZ = (N_INT + F_FRAC / 2**20) * REF_HZ


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def level(bit):
    return "VDD" if bit else "0"


def environment():
    return ngspice.signoff_environment("loop", vdd=True, corner=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Stages:
    """CPU and wall seconds of each stage, printed to standard error."""

    def __init__(self, stream=sys.stderr):
        self.stream = stream
        self.mark = (child_cpu(), time.time())

    def done(self, name):
        """Close a stage: CPU of every child that ended in it, and its wall time."""
        cpu, wall = child_cpu(), time.time()
        print(f"loop: {name:<24} cpu {cpu - self.mark[0]:6.0f} s  wall {wall - self.mark[1]:6.0f} s",
              file=self.stream, flush=True)
        self.mark = (cpu, wall)

    def timed(self, name, function):
        """function, printing its own wall time when it returns."""
        def run(*args, **kwargs):
            start = time.time()
            result = function(*args, **kwargs)
            print(f"loop:   {name:<22} wall {time.time() - start:6.0f} s", file=self.stream,
                  flush=True)
            return result
        return run


# ---------------------------------------------------------------- decks
def control_levels(band):
    """Node levels of the band, pump, trim and preset codes, in port order."""
    return {name: " ".join(level(bit) for bit in bits(value, width))
            for name, value, width in (("band", band, 5), ("pump", PUMP_CODE, 5),
                                       ("trim", TRIM_CODE, 5))}


def deck(header, netlist, vdd, ref_start, stop, saves, raw, loop, div_node, ics, step,
         preset=0, includes=(), most=None, after=(), control=True, release=None):
    """A loop deck: reference, reset, datapath and the run around the loop text.
    after holds control lines run once the transient is done. Without control
    the deck holds the circuit alone, for an ngspice session. The detectors
    are held clear until release, or never with None."""
    ref_period = 1.0 / REF_HZ
    if release is None:
        clear = "vclr   clr  0 0"
    else:
        clear = f"vclr   clr  0 pulse({vdd} 0 {release:.6g} 100p 100p 1 2)"
    mods = " ".join(f"mod{index}" for index in reversed(range(5)))
    sels = " ".join(f"sel{index}" for index in reversed(range(16)))
    preset_levels = " ".join(level(bit) for bit in bits(preset, 2))
    ic_text = " ".join(f"v({node})={value:.4f}" for node, value in ics.items())
    include_text = "".join(f".include {path}\n" for path in includes)
    after_text = "".join(f"{line}\n" for line in after)
    run_text = f""".control
set num_threads=1
option method=trap
{ngspice.SOLVER}
save {' '.join(saves)}
tran {step:.4g} {stop:.6g} 0 {most or step:.4g}
{after_text}write {raw}
.endc
""" if control else ""
    return f"""ullfracn loop
.include {header}
.include {netlist}
{include_text}.include {ROOT}/model/datapath_cosim.spice

* supplies
vdd    VDD  0 {vdd}
vddl   VDDL 0 {vdd}

* reference through a 50 ohm source and a kit buffer
vref   refsrc 0 pulse(0 {vdd} {ref_start} 100p 100p {ref_period / 2 - 100e-12} {ref_period})
rref   refsrc refin 50
xrf1   refin 0 0 VDDL VDDL refb sky130_fd_sc_hd__inv_2
xrf2   refb  0 0 VDDL VDDL ref  sky130_fd_sc_hd__inv_4

* powered up from the start, logic reset
vpd    pdsrc 0 {vdd}
xpd    pdsrc 0 0 VDDL VDDL pd sky130_fd_sc_hd__inv_1
vrst   rst_n 0 pwl(0 0 {RESET_S} 0 {RESET_S + 100e-12} {vdd})
xdp    ref {div_node} rst_n {mods} {sels} VDDL 0 datapath_cosim

* detectors held clear through the datapath's pre-run
{clear}

{loop.format(preset=preset_levels, mods=mods, sels=sels)}
* Start from the operating point with every bias settled. The values below
* hold for the operating point only: both detectors are held in reset, so
* that no pump pulse stands at t = 0. In the whole deck the ring's start
* clamps hold it unbalanced with its rail near its running level.
.ic {ic_text}

{run_text}.end
"""


def transistor_loop(band):
    """The whole transistor loop, with the clock spine load."""
    codes = control_levels(band)
    return f"""* loop on transistors
xtop   ref {codes['band']} {codes['pump']} {codes['trim']} {{preset}} pd clr clr {{mods}} {{sels}}
+      div_clk clk_out vctl VDD 0 ullfracn_top

* clock spine load
xspine clk_out 0 0 VDD VDD spine sky130_fd_sc_hd__clkbuf_16
cspine clk_out 0 300f

{ringtune.start_text("xtop.xring")}"""


def transistor_ics(vctl):
    """Starting state of the whole deck; the ring's own start clamps are in
    the loop text."""
    return {"vctl": vctl, "xtop.xcore.cpout": vctl, "xtop.xcore.xflt.nz": vctl,
            "xtop.xcore.xpfda.rstb": 0.0, "xtop.xcore.xpfdb.rstb": 0.0}


def behavioural_loop(band, vdd, law_v, law_hz, fit):
    """Detectors, pump, bias and filter on transistors; oscillator and divider
    behavioural, fitted to the whole deck at this corner."""
    codes = control_levels(band)
    controls = " ".join(f"{v:.4f}" for v in law_v)
    frequencies = " ".join(f"{hz:.6e}" for hz in law_hz)
    d_mods = " ".join(f"d_mod{index}" for index in reversed(range(5)))
    return f"""* oscillator: the whole deck's tuning in band {band} at this corner, as a
* control-to-frequency table whose phase d_osc integrates
aosc   vctl d_vco ring_law
.model ring_law d_osc cntl_array=[{controls}]
+      freq_array=[{frequencies}]
+      duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
cring  vctl 0 {RING_VCTL_F:.3g}   $ gate of the ring's control device, 16 um2

* divider and retime pair (model/divider_model.sv), with the whole deck's
* delay from an oscillator edge to div_a and its edge rate. The oscillator
* has no output bridge, because its ramps would set most of the time steps;
* its edges are written from the event node instead.
amod   [{{mods}}] [{d_mods}] mod_in
.model mod_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
adiv   [{d_mods} d_vco] [d_div_a d_div_b] divider
.model divider d_cosim simulation="./{build.DIVIDER_SO}" delay={fit['delay']:.4g} irreversible=2
aout   [d_div_a d_div_b] [div_a div_b] divider_out
.model divider_out dac_bridge out_low=0 out_high={vdd} t_rise={fit['rise']:.4g} t_fall={fit['rise']:.4g}

* detectors, pump, bias and filter on transistors
xcore  ref div_a div_b {codes['pump']} {codes['trim']} {{preset}} pd clr clr {{sels}}
+      vctl VDD 0 ullfracn_core
"""


def behavioural_ics(vctl):
    return {"vctl": vctl, "xcore.cpout": vctl, "xcore.xflt.nz": vctl,
            "xcore.xpfda.rstb": 0.0, "xcore.xpfdb.rstb": 0.0}


PULSES = ("up_a", "dn_a", "up_b", "dn_b")
SEL_SAVES = [f"v(sel{index})" for index in range(16)]
MOD_SAVES = [f"v(mod{index})" for index in range(5)]
PRE_SAVES = ["time", "v(vctl)", "v(xtop.vco)", "v(xtop.div_a)"]
WHOLE_SAVES = (["time", "v(vctl)", "v(ref)", "v(div_clk)", "v(xtop.vco)", "v(xtop.div_a)",
                "v(xtop.div_b)", "v(xtop.xcore.xflt.nz)", "i(vdd)"]
               + [f"v(xtop.xcore.{name})" for name in PULSES] + SEL_SAVES + MOD_SAVES)
SETTLE_SAVES = (["time", "v(vctl)", "v(ref)", "v(div_a)", "v(xcore.xflt.nz)"]
                + [f"v(xcore.{name})" for name in PULSES] + SEL_SAVES)


def whole_step():
    return 1.0 / (TARGET_HZ * STEPS_A_CYCLE)


def align_stop(ratio):
    """Length of an alignment run for divider_fit: reset, then two divider
    edges and a spare."""
    cycles = DIVIDER_START + 2 * ratio + ALIGN_SPARE
    return RESET_S + cycles / (ratio * REF_HZ)


# ---------------------------------------------------------------- pre-run
def prerun():
    """The datapath's fill before the locked start at this word, as
    datapath_ref.locked_start gives it."""
    return datapath_ref.locked_start(N_INT, F_FRAC, mod_latency=MOD_LATENCY)


def locked_stop(ratio):
    """Length of an alignment run that reaches the first divider edge after
    the pre-run."""
    return RESET_S + (DIVIDER_START + prerun()["periods"] + ALIGN_SPARE) / (ratio * REF_HZ)


def locked_start(edges, fill):
    """(release, locked edge, reference start) from the divider edges after
    the reset. The detectors are released halfway between the last edge of
    the pre-run and the first locked edge, and the reference comes
    PHASE_LEAD_S after that edge, plus the residue that weights it."""
    count = fill["edges"]
    if len(edges) < count + 1:
        raise RuntimeError(f"only {len(edges)} divider edges after the reset, "
                           f"the pre-run needs {count + 1}")
    locked = float(edges[count])
    reference = locked + PHASE_LEAD_S + fill["lead"] / TARGET_HZ - REF_PATH_S
    return 0.5 * (float(edges[count - 1]) + locked), locked, reference


def divider_edges(wave, name, vdd):
    edges = rising_edges(wave["time"], wave[name], vdd / 2)
    return edges[edges > RESET_S]


def shifted(wave, shift):
    """wave on times less shift."""
    return {**wave, "time": wave["time"] - shift}


def open_loop(folder, name, header, netlist, vdd, band, vctl, stop, preset=0, release=None):
    """Waveforms of the whole deck with the reference held low."""
    text = deck(header, netlist, vdd, 1.0, stop, PRE_SAVES, f"{name}.raw", transistor_loop(band),
                "div_clk", transistor_ics(vctl), whole_step(), preset, WHOLE_INCLUDES,
                release=release)
    return ngspice.run_raw(folder, name, text)


def held_run(folder, header, netlist, vdd, band, preset):
    """Waveforms of the whole deck with vctl held by the bias block's preset."""
    return open_loop(folder, f"preset{preset}", header, netlist, vdd, band,
                     PRESET_VOLTS[preset], PRESET_S, preset)


def held(folder, header, netlist, vdd, band, preset):
    """(vctl, frequency) of the whole deck with vctl held by the bias block's preset."""
    return held_point(held_run(folder, header, netlist, vdd, band, preset), vdd, preset)


def held_point(wave, vdd, preset):
    """(vctl, frequency) over the last part of a held run."""
    time_s = wave["time"]
    start = PRESET_S - PRESET_WINDOW_S
    edges = rising_edges(time_s, wave["v(xtop.vco)"], vdd / 2)
    edges = edges[edges >= start]
    if edges.size < 10:
        raise RuntimeError(f"only {edges.size} oscillator edges in the preset {preset} window")
    inside = time_s >= start
    vctl = float(np.mean(wave["v(vctl)"][inside]))
    return vctl, frequency(edges)


def second_preset(ring_vctl, ring_hz, target):
    """The preset level, 0.5 or 1.2 V, on the side of 0.85 V where the ring
    bench puts the target."""
    guess = np.interp(target, ring_hz, ring_vctl)
    return 3 if guess > PRESET_VOLTS[2] else 1


def deck_law(folder, header, netlist, vdd, band, ring_vctl, ring_hz, target, points=None):
    """Tuning of the whole deck in the band: the ring bench's curve scaled
    through two held preset points. Returns (vctl grid, Hz). points are the
    two held runs' (vctl, Hz) where they were run already."""
    if points is None:
        points = [held(folder, header, netlist, vdd, band, 2),
                  held(folder, header, netlist, vdd, band, second_preset(ring_vctl, ring_hz, target))]
    shape = np.polyfit(ring_vctl, ring_hz, 3)
    ratios = [(vctl, hz / np.polyval(shape, vctl)) for vctl, hz in points]
    for (vctl, hz), index in zip(points, range(2)):
        print(f"held_{index}_v = {vctl:.4f}")
        print(f"held_{index}_ghz = {hz / 1e9:.5f}")

    # deck over ring bench, linear in vctl between the two held points
    (v1, k1), (v2, k2) = ratios
    grid = np.linspace(min(ring_vctl), max(ring_vctl), 4001)
    deck_hz = np.polyval(shape, grid) * (k1 + (k2 - k1) * (grid - v1) / (v2 - v1))
    if np.any(np.diff(deck_hz) <= 0):
        raise RuntimeError("the whole deck's tuning is not monotonic in the band")
    if not deck_hz[0] <= target <= deck_hz[-1]:
        raise RuntimeError("the target is outside the band on the whole deck")
    return grid, deck_hz


def rise_times(time_s, value, vdd):
    """20 to 80% time of each rising edge: from each 80% crossing back to the
    last 20% crossing before it. The retime flop's output can lift by about
    0.4 V on the oscillator's first edge after the operating point, which
    crosses 20% alone, so the crossings are not paired by their order."""
    low = rising_edges(time_s, value, 0.2 * vdd)
    high = rising_edges(time_s, value, 0.8 * vdd)
    times = [edge - low[low < edge][-1] for edge in high if np.any(low < edge)]
    if not times:
        raise RuntimeError("no rising edge crosses 20% and then 80% of the supply")
    return np.array(times)


def divider_fit(wave, vdd):
    """Delay from an oscillator edge to div_a, and div_a's 0-100% edge time,
    from the alignment run of the whole deck."""
    time_s = wave["time"]
    vco = rising_edges(time_s, wave["v(xtop.vco)"], vdd / 2)
    div_a = rising_edges(time_s, wave["v(xtop.div_a)"], vdd / 2)
    div_a = div_a[div_a > vco[0]]
    if div_a.size < 2:
        raise RuntimeError("fewer than two divider edges in the alignment run")
    delay = float(np.mean([edge - vco[vco < edge][-1] for edge in div_a]))
    rise = float(np.median(rise_times(time_s, wave["v(xtop.div_a)"], vdd))) / 0.6
    if not (0 < rise < 1e-9 and 0 < delay < 1e-9):
        raise RuntimeError(f"divider fit out of range: delay {delay:.3g} s, edge {rise:.3g} s")
    # d_osc's own 1 ps, then d_cosim's delay, then half the bridge's ramp
    return {"delay": max(delay - 1e-12 - rise / 2, 1e-12), "rise": rise, "measured": delay}


def sel_margin(wave, prefix, after, vdd):
    """Least time between a sel edge after 'after' and a detector pulse."""
    time_s = wave["time"]
    pulses = np.concatenate([high_intervals(time_s, wave[f"v({prefix}{name})"], vdd / 2)
                             for name in PULSES])
    sel_edges = np.concatenate([crossings(time_s, wave[f"v(sel{index})"], vdd / 2)
                                for index in range(16)])
    sel_edges = sel_edges[sel_edges > after]
    if not sel_edges.size:
        return 0, float("nan")
    return sel_edges.size, least_gap(sel_edges, pulses)


def device_total(netlist):
    text = "\n".join(pathlib.Path(path).read_text() for path in
                     (netlist, *WHOLE_INCLUDES,
                      ROOT / "model" / "datapath_cosim.spice"))
    counts = count_devices(text, "ullfracn_top")
    interface = count_devices(text, "datapath_cosim")
    bench = [count_devices(text, cell) for cell in BENCH_CELLS]
    return sum(counts.values()) + sum(interface.values()) + sum(sum(c.values()) for c in bench)


# ---------------------------------------------------------------- oscillator events
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def vcd_changes(text, node):
    """(times in s, levels) of one node in an eprvcd dump: its value at the
    dump's start, then every change. Only 0 and 1 are accepted."""
    tokens = text.split()
    if "$enddefinitions" not in tokens:
        raise ValueError("VCD without $enddefinitions")
    header = tokens[:tokens.index("$enddefinitions")]
    body = tokens[tokens.index("$enddefinitions") + 2:]
    scale = code = None
    for index, token in enumerate(header):
        if token == "$timescale":
            number, unit = header[index + 1], header[index + 2]
            match = re.fullmatch(r"(\d+)([a-z]+)", number)
            if match:
                number, unit = match.groups()
            if unit not in VCD_UNITS or not number.isdigit():
                raise ValueError(f"VCD timescale {number} {unit} is not understood")
            scale = int(number) * VCD_UNITS[unit]
        elif token == "$var" and index + 4 < len(header) and header[index + 4] == node:
            code = header[index + 3]
    if scale is None or code is None:
        raise ValueError(f"VCD holds no timescale or no variable {node}")

    # the $dumpvars values stand at the dump's start, before any time mark
    times, levels, now = [], [], 0.0
    for token in body:
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise ValueError(f"VCD time {token!r} is not a whole number")
            now = int(token[1:]) * scale
        elif token[1:] == code:
            if token[0] not in "01":
                raise ValueError(f"{node} takes the value {token[0]!r} at {now} s")
            times.append(now)
            levels.append(int(token[0]))
    if len(times) < 2:
        raise ValueError(f"{node} has fewer than two values in the VCD")
    if np.any(np.diff(times) < 0):
        raise ValueError("VCD times go backwards")
    return np.array(times), np.array(levels)


def with_ramps(wave, name, times, levels, rise, vdd):
    """wave with name added as a dac_bridge would draw the levels: a ramp of
    rise from each change. Every vector is put on a time grid that holds the
    ramps' ends, by linear interpolation, which keeps each crossing time."""
    start = wave["time"][0]
    ramp_t = [start]
    ramp_v = [levels[0] * vdd]
    for when, old, new in zip(times[1:], levels[:-1], levels[1:]):
        if new == old:
            continue
        if when <= ramp_t[-1]:
            raise ValueError(f"{name} changes at {when:.6g} s, inside its last ramp")
        ramp_t += [when, when + rise]
        ramp_v += [old * vdd, new * vdd]
    grid = np.union1d(wave["time"], ramp_t)
    grid = grid[grid <= wave["time"][-1]]
    result = {key: np.interp(grid, wave["time"], values) for key, values in wave.items()
              if key != "time"}
    result["time"] = grid
    result[name] = np.interp(grid, ramp_t, ramp_v)
    return result


# ---------------------------------------------------------------- runs
def settling_run(folder, header, netlist, vdd, band, law_v, law_hz, vctl, fit):
    """2.5 us from the preset with the divider 1 ns ahead, behavioural
    oscillator and divider, after the datapath's pre-run. Returns (waveforms,
    reference start) on times less the pre-run, so that the first locked
    edge falls where the first divider edge falls without one; v(vco) is
    drawn from the oscillator's events with the divider's edge time."""
    grid = np.linspace(law_v[0], law_v[-1], LAW_POINTS)
    table_hz = np.interp(grid, law_v, law_hz)
    build.build_divider(folder, MOD_LATENCY, DIVIDER_START)
    loop = behavioural_loop(band, vdd, grid, table_hz, fit)
    ics = behavioural_ics(vctl)
    step = SETTLE_STEP_S
    includes = (ROOT / "cells" / "ullfracn_core.spice",)

    # where the behavioural divider's edges fall, reference held low and
    # detectors held clear
    wave = ngspice.run_raw(folder, "settle_align",
                    deck(header, netlist, vdd, 1.0, locked_stop(TARGET_HZ / REF_HZ),
                         ["time", "v(div_a)"],
                         "settle_align.raw", loop, "div_a", ics, step, 0, includes,
                         SETTLE_MOST_S, release=1.0))
    edges = divider_edges(wave, "v(div_a)", vdd)
    release, locked, ref_start = locked_start(edges, prerun())
    shift = locked - float(edges[0])

    path = pathlib.Path(folder) / "settle.vcd"
    path.unlink(missing_ok=True)
    wave = ngspice.run_raw(folder, "settle",
                    deck(header, netlist, vdd, ref_start, RUN_S + shift, SETTLE_SAVES, "settle.raw",
                         loop, "div_a", ics, step, 0, includes, SETTLE_MOST_S,
                         [f"eprvcd d_vco > {path.name}"], release=release))
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path.name} in {folder}")
    return drawn_settle(wave, path.read_text(), fit, vdd, shift), ref_start - shift


def drawn_settle(wave, vcd_text, fit, vdd, shift):
    """The settling run's waveforms with v(vco) drawn from the oscillator's
    events at the divider's edge time, on times less shift."""
    times, levels = vcd_changes(vcd_text, "d_vco")
    rise = float(f"{fit['rise']:.4g}")
    return shifted(with_ramps(wave, "v(vco)", times, levels, rise, vdd), shift)


def transistor_run(folder, header, netlist, vdd, band, vctl):
    """Ten reference cycles of the whole deck, started at vctl with the
    divider 1 ns ahead after the datapath's pre-run. Returns (waveforms,
    reference start).

    The run pauses at the first divider edge after the reset, then halfway
    into the last interval of the pre-run, where the detectors are released,
    and at the first locked edge, after which the reference is set to start
    1 ns later, so the run is its own alignment run. The step is capped at
    50 a cycle of the target, as for every frequency and power reading."""
    period = 1.0 / REF_HZ
    step = 1.0 / (TARGET_HZ * CHECK_STEPS)
    fill = prerun()
    bound = locked_stop(TARGET_HZ / REF_HZ) + PHASE_LEAD_S + (CHECK_CYCLES + 0.5) * period
    text = deck(header, netlist, vdd, 1.0, bound, WHOLE_SAVES, "transistor.raw",
                transistor_loop(band), "div_clk", transistor_ics(vctl), step, 0, WHOLE_INCLUDES,
                control=False, release=1.0)
    with ngspice.Session(folder, "transistor", text, ngspice.Session.PAUSED) as session:
        session.command(["set noaskquit", "set num_threads=1", "option method=trap",
                         ngspice.SOLVER, f"save {' '.join(WHOLE_SAVES)}", f"stop when time > {RESET_S:.6g}",
                         f"tran {step:.4g} {bound:.6g} 0 {step:.4g}"])
        first, _ = next_edge(session, RESET_S, vdd)

        # on into the last interval of the pre-run, where the detectors let go
        middle = first + 0.5 * (fill["before"] + fill["periods"]) / TARGET_HZ
        session.command(["delete all", f"stop when time > {middle:.6g}", "resume"])
        wave = session.raw("prerun", PRE_SAVES[1:])
        edges = divider_edges(wave, "v(xtop.div_a)", vdd)
        if edges.size != fill["edges"]:
            raise RuntimeError(f"{edges.size} divider edges before the release in the transistor "
                               f"run, the pre-run holds {fill['edges']}")
        release = float(wave["time"][-1]) + 100e-12
        session.command([f"alter @vclr[pulse] = [ {vdd} 0 {release:.6g} 1e-10 1e-10 1 2 ]"])

        locked, wave = next_edge(session, release, vdd)
        _, _, ref_start = locked_start([*edges, locked], fill)
        stop = ref_start + (CHECK_CYCLES + 0.5) * period
        if stop > bound or wave["time"][-1] >= ref_start:
            raise RuntimeError(f"the first locked divider edge at {locked * 1e9:.3f} ns leaves "
                               f"the transistor run no room")

        # reference from 1 ns after that edge, ten cycles on
        session.command(["delete all",
                         f"alter @vref[pulse] = [ 0 {vdd} {ref_start:.6g} 1e-10 1e-10 "
                         f"{period / 2 - 100e-12:.6g} {period:.6g} ]",
                         f"stop when time > {stop:.6g}", "resume"])
        return session.raw("transistor", WHOLE_SAVES[1:]), ref_start


def next_edge(session, after, vdd):
    """Run a paused session on to its first divider edge after 'after'.
    Returns the edge and the waveforms up to it."""
    for attempt in range(3):
        wave = session.raw("align", PRE_SAVES[1:])
        edges = divider_edges(wave, "v(xtop.div_a)", vdd)
        edges = edges[edges > after]
        if edges.size:
            return float(edges[0]), wave
        side = "<" if wave["v(xtop.div_a)"][-1] > vdd / 2 else ">"
        session.command(["delete all", f"stop when v(xtop.div_a) {side} {vdd / 2:.4g}",
                         "resume"])
    raise RuntimeError(f"no divider edge after {after * 1e9:.1f} ns in the transistor run")


def whole_run(folder, header, netlist, vdd, band, vctl, ref_start, release, shift):
    """The 2.5 us whole-deck run from the preset after the datapath's
    pre-run (make target, not in CI), on times less shift."""
    text = deck(header, netlist, vdd, ref_start, RUN_S + shift, WHOLE_SAVES, "loop.raw",
                transistor_loop(band), "div_clk", transistor_ics(vctl), whole_step(),
                0, WHOLE_INCLUDES, release=release)
    return shifted(ngspice.run_raw(folder, "loop", text), shift)


def lock_figures(wave, vco, vdd):
    """lock over the last reference cycles of a run."""
    time_s = wave["time"]
    stop = time_s[-1]
    start = stop - JUDGE_CYCLES / REF_HZ
    edges = rising_edges(time_s, wave[vco], vdd / 2)
    error = frequency_error_ppm(edges, start, stop, TARGET_HZ)
    print(f"lock_ppm = {abs(error):.3f}")
    print(f"lock_signed_ppm = {error:.3f}")


def transistor_figures(wave, vdd):
    """Counts, correction and power of the transistor run; returns failures."""
    failures = []
    time_s = wave["time"]
    ref_edges = rising_edges(time_s, wave["v(ref)"], vdd / 2)
    vco_edges = rising_edges(time_s, wave["v(xtop.vco)"], vdd / 2)
    div_edges = rising_edges(time_s, wave["v(xtop.div_a)"], vdd / 2)
    words = modulus_words(time_s, [wave[f"v(mod{index})"] for index in reversed(range(5))], vdd)
    check = interval_counts(vco_edges, div_edges, words, ref_edges[0])
    wrong = int(np.sum(check[:, 0] != check[:, 1]))
    print(f"intervals_checked = {len(check)}")
    print(f"count_errors = {wrong}")
    if wrong or len(check) < CHECK_CYCLES - 1:
        failures.append(f"{wrong} of {len(check)} divider intervals hold the wrong count")

    # C1 is read before the first and last reference edges, when no pulse is on
    correction = quiet_change(time_s, wave["v(xtop.xcore.xflt.nz)"], ref_edges, QUIET_S)
    print(f"correction_mv = {correction * 1e3:.3f}")
    if not correction < 0:
        failures.append("with the divider ahead, the filter did not move vctl down")
    power = mean_power(time_s, -wave["i(vdd)"], vdd, ref_edges[0], time_s[-1])
    print(f"power_mw = {power * 1e3:.3f}")
    return failures


# ---------------------------------------------------------------- side by side
def halves(points):
    """points in two parts, the first the larger, leaving out an empty part."""
    middle = (len(points) + 1) // 2
    return [part for part in (points[:middle], points[middle:]) if part]


def ring_points(pool, header, netlist, folder, points, name):
    """Ring frequencies at (band, vctl) points, from two decks side by side."""
    jobs = [pool.submit(ringtune.simulate, header, netlist, folder, part, name=f"{name}{letter}")
            for part, letter in zip(halves(points), "ab")]
    return np.concatenate([job.result()[0] for job in jobs])


def report_model(agreement):
    for source in ("model", "loop"):
        for key, scale, unit in (("peak_s", 1e12, "ps"), ("peak_time_s", 1e6, "us"),
                                 ("settle_s", 1e6, "us")):
            print(f"{source}_{key[:-2]}_{unit} = {agreement[source][key] * scale:.4g}")
    print(f"model_error_pct = {agreement['model_error_pct']:.2f}")


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.loop")
    parser.add_argument("--no-model", action="store_true",
                        help="leave out the model run and model_error_pct")
    parser.add_argument("--whole", action="store_true",
                        help="run the whole deck for 2.5 us in place of the two runs")
    parser.add_argument("--nf", default=os.environ.get("NF") or DEFAULT_NF,
                        help="frequency word N.F, 12.0 to 24.0 (default: $NF or 23.99)")
    options = parser.parse_args(argv)
    folder, header, netlist, vdd, corner = environment()
    started = time.time()
    try:
        set_word(options.nf)
    except ValueError as error:
        raise SystemExit(f"loop: {error}")
    print(f"target_ghz = {TARGET_HZ / 1e9:.6f}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        failures = closed_loop(pool, options, folder, header, netlist, vdd)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    for failure in failures:
        print(f"loop: {failure}", file=sys.stderr)
    return 1 if failures else 0


def closed_loop(pool, options, folder, header, netlist, vdd):
    """Every run of the bench at one corner; prints the figures and returns
    the failures."""
    stages = Stages()
    build.build_datapath(folder, N_INT, F_FRAC, cancel=True, dither=True, dwa=True,
                         mod_latency=MOD_LATENCY)

    # band by the band search rule
    tune = folder / "tune"
    tune.mkdir(exist_ok=True)

    def ring_runs(points, name):
        return ring_points(pool, header, netlist, tune, points, name)

    coarse = ringtune.COARSE_BANDS
    coarse_hz = dict(zip(coarse, ring_runs([(b, ringtune.SEARCH_VCTL) for b in coarse], "coarse")))
    band, search = ringtune.band_search(ring_runs, coarse_hz, TARGET_HZ)
    print(f"band = {band}")
    stages.done("ring search")

    # The held runs need only the band, so they start beside the ring's curve.
    # The second preset is chosen from the band's search point at 0.85 V,
    # and checked against the curve once it is in.
    def held_job(preset):
        return pool.submit(stages.timed(f"held run {preset}", held_run),
                           folder, header, netlist, vdd, band, preset)

    held_jobs = {2: held_job(2)}
    guessed = 3 if TARGET_HZ > search[band] else 1
    held_jobs[guessed] = held_job(guessed)
    tune_vctl = np.array(ringtune.TUNE_VCTL)
    ring_hz = ring_points(pool, header, netlist, tune, [(band, v) for v in tune_vctl],
                          f"band{band:02d}")
    ring_vctl, _ = ringtune.vctl_for(tune_vctl, ring_hz, TARGET_HZ)
    print(f"vctl_ring_bench_v = {ring_vctl:.4f}")
    second = second_preset(tune_vctl, ring_hz, TARGET_HZ)
    if second not in held_jobs:
        held_jobs[second] = held_job(second)
    held_waves = {preset: held_jobs[preset].result() for preset in (2, second)}
    law_v, law_hz = deck_law(folder, header, netlist, vdd, band, tune_vctl, ring_hz, TARGET_HZ,
                             [held_point(held_waves[preset], vdd, preset) for preset in (2, second)])
    stages.done("ring tune, held runs")
    vctl = float(np.interp(TARGET_HZ, law_hz, law_v))
    kvco = float(np.interp(vctl, law_v[1:], np.diff(law_hz) / np.diff(law_v)))
    print(f"vctl_preset_v = {vctl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    devices = device_total(netlist)
    print(f"device_count = {devices}")

    # The divider's delay hardly moves with vctl (0.2 ps between 0.85 V and
    # the lock point at tt), so it is read from the held run at 0.85 V, and
    # the settling run waits for no alignment run.
    fit = divider_fit(held_waves[2], vdd)
    print(f"divider_delay_ps = {fit['measured'] * 1e12:.1f}")

    failures = []
    if options.whole:
        align = open_loop(folder, "align", header, netlist, vdd, band, vctl,
                          locked_stop(TARGET_HZ / REF_HZ), release=1.0)
        edges = divider_edges(align, "v(xtop.div_a)", vdd)
        release, locked, ref_start = locked_start(edges, prerun())
        shift = locked - float(edges[0])
        stages.done("alignment run")
        wave = whole_run(folder, header, netlist, vdd, band, vctl, ref_start, release, shift)
        ref_start -= shift
        stages.done("whole run")
        lock_figures(wave, "v(xtop.vco)", vdd)
        stop = wave["time"][-1]
        power = mean_power(wave["time"], -wave["i(vdd)"], vdd, stop - POWER_S, stop)
        print(f"power_mw = {power * 1e3:.3f}")
        edges, margin = sel_margin(wave, "xtop.xcore.", ref_start, vdd)
    else:
        # The settling and transistor runs go side by side. The model's pump
        # figures and lone-pulse lines need only the preset, so they run
        # beside both, and the model starts once the settling run is in. The
        # bench runs up to three ngspice processes at a time.
        if not options.no_model:
            comparing = ThreadPoolExecutor(max_workers=1)
            prepared = comparing.submit(stages.timed("model's pump", model.loop_pump),
                                        folder / "model", header, netlist, vdd, vctl, PUMP_CODE)
        settling = pool.submit(stages.timed("settling runs", settling_run), folder, header,
                               netlist, vdd, band, law_v, law_hz, vctl, fit)
        checking = pool.submit(stages.timed("transistor run", transistor_run), folder, header,
                               netlist, vdd, band, vctl)
        settle, settle_ref = settling.result()
        lock_figures(settle, "v(vco)", vdd)
        settle_edges, settle_margin = sel_margin(settle, "xcore.", settle_ref, vdd)
        ref_edges = rising_edges(settle["time"], settle["v(ref)"], vdd / 2)
        end = ref_edges[-1] - QUIET_S
        print(f"settle_vctl_v = {float(np.interp(end, settle['time'], settle['v(vctl)'])):.4f}")

        # the model from the settling run's start
        if not options.no_model:
            def compare():
                return model.compare_with_loop(folder / "model", header, netlist, vdd, law_v,
                                               law_hz, vctl, settle, TARGET_HZ / REF_HZ,
                                               PUMP_CODE, band, prepared=prepared.result())
            agreement = comparing.submit(stages.timed("model comparison", compare))

        wave, ref_start = checking.result()
        stages.done("settling, transistor runs")
        failures += transistor_figures(wave, vdd)
        edges, margin = sel_margin(wave, "xtop.xcore.", ref_start, vdd)
        if settle_edges and (not edges or settle_margin < margin):
            margin = settle_margin
        edges += settle_edges

        if not options.no_model:
            report_model(agreement.result())
            comparing.shutdown()
            stages.done("transistor run, model")

    print(f"sel_edges = {edges}")
    print(f"sel_margin_ns = {margin * 1e9:.3f}")
    if not edges:
        failures.append("no sel edge was seen, so the residue never reached the pump")
    elif not margin >= SEL_MARGIN_S:
        failures.append(f"a sel edge lies {margin * 1e9:.2f} ns from a detector pulse")
    return failures


if __name__ == "__main__":
    sys.exit(main())
