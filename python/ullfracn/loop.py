# ==========================================================================
# loop.py : whole transistor loop, started off lock
# ==========================================================================

import os
import pathlib
import sys
import time

import numpy as np

from . import build, ngspice, ringtune
from .edges import frequency, rising_edges
from .lock import crossings, frequency_error_ppm, high_intervals, least_gap, mean_power
from .netcount import count_devices
from .spiceraw import read_raw

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
REF_HZ        = 50e6
N_INT         = 23
F_FRAC        = round(0.99 * 2**20)         # N.F = 23.99
RUN_S         = 2.5e-6
JUDGE_CYCLES  = 40
POWER_S       = 1.0e-6
PHASE_LEAD_S  = 1.0e-9                      # divider leads the reference at the first edge
ALIGN_S       = 80e-9                       # open-loop run that finds the first divider edge
PRESET_S      = 80e-9                       # run with vctl held by the preset
PRESET_WINDOW_S = 40e-9                     # its last part, where the frequency is read
PRESET_VOLTS  = {1: 0.5, 2: 0.85, 3: 1.2}
REF_PATH_S    = 0.1e-9                      # source edge to the reference node, roughly
MOD_LATENCY   = 0
BENCH_CELLS   = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_1",
                 "sky130_fd_sc_hd__clkbuf_16")   # reference buffer, power-down driver, spine load
RESET_S       = 10e-9
PUMP_CODE     = 16
TRIM_CODE     = 16
SEL_MARGIN_S  = 3e-9
MAX_DEVICES   = 850
STEPS_A_CYCLE = 50


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def level(bit):
    return "VDD" if bit else "0"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop: {', '.join(missing)} not set; run through signoff")
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_CORNER"])


# ---------------------------------------------------------------- deck
def deck(header, netlist, vdd, band, vctl, ref_start, stop, saves, raw, preset=0):
    target = (N_INT + F_FRAC / 2**20) * REF_HZ
    step = 1.0 / (target * STEPS_A_CYCLE)
    ref_period = 1.0 / REF_HZ
    band_levels = " ".join(level(bit) for bit in bits(band, 4))
    pump_levels = " ".join(level(bit) for bit in bits(PUMP_CODE, 5))
    trim_levels = " ".join(level(bit) for bit in bits(TRIM_CODE, 5))
    preset_levels = " ".join(level(bit) for bit in bits(preset, 2))
    mods = " ".join(f"mod{index}" for index in reversed(range(5)))
    sels = " ".join(f"sel{index}" for index in reversed(range(16)))
    return f"""ullfracn loop on transistors
.include {header}
.include {netlist}
.include {ROOT}/cells/ullfracn_top.spice
.include {ROOT}/model/datapath_cosim.spice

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

* loop
xtop   ref {band_levels} {pump_levels} {trim_levels} {preset_levels} pd {mods} {sels}
+      div_clk clk_out vctl VDD 0 ullfracn_top
xdp    ref div_clk rst_n {mods} {sels} VDDL 0 datapath_cosim

* clock spine load
xspine clk_out 0 0 VDD VDD spine sky130_fd_sc_hd__clkbuf_16
cspine clk_out 0 300f

* Start from the operating point with every bias settled. One ring stage node
* is held low and both detectors are held in reset for the operating point
* only, so that the ring starts at once and no pump pulse stands at t = 0.
.ic v(vctl)={vctl:.4f} v(xtop.cpout)={vctl:.4f} v(xtop.xflt.nz)={vctl:.4f} v(xtop.xring.n1)=0
.ic v(xtop.xpfda.rstb)=0 v(xtop.xpfdb.rstb)=0

.control
set num_threads=1
option method=trap
save {' '.join(saves)}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
write {raw}
.endc
.end
"""


PRE_SAVES = ["time", "v(vctl)", "v(xtop.vco)", "v(xtop.div_a)"]
SAVES = (["time", "v(vctl)", "v(ref)", "v(div_clk)", "v(xtop.vco)", "v(xtop.div_a)",
          "v(xtop.div_b)", "v(xtop.up_a)", "v(xtop.dn_a)", "v(xtop.up_b)", "v(xtop.dn_b)",
          "i(vdd)"] + [f"v(sel{index})" for index in range(16)] + [f"v(mod{index})" for index in range(5)])


def run_ngspice(folder, name, text):
    cpu = ngspice.run(folder, name, text)
    if not (folder / f"{name}.raw").is_file():
        raise RuntimeError(f"ngspice wrote no {name}.raw in {folder}")
    return cpu


def open_loop(folder, name, header, netlist, vdd, band, vctl, stop, preset=0):
    """Waveforms of a run with the reference held low."""
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    cpu = run_ngspice(folder, name, deck(header, netlist, vdd, band, vctl, 1.0, stop,
                                         PRE_SAVES, raw.name, preset))
    return read_raw(raw), cpu


def held(folder, header, netlist, vdd, band, preset):
    """(vctl, frequency) of the whole deck with vctl held by the bias block's preset."""
    wave, cpu = open_loop(folder, f"preset{preset}", header, netlist, vdd, band,
                          PRESET_VOLTS[preset], PRESET_S, preset)
    time_s = wave["time"]
    start = PRESET_S - PRESET_WINDOW_S
    edges = rising_edges(time_s, wave["v(xtop.vco)"], vdd / 2)
    edges = edges[edges >= start]
    if edges.size < 10:
        raise RuntimeError(f"only {edges.size} oscillator edges in the preset {preset} window")
    inside = time_s >= start
    vctl = float(np.mean(wave["v(vctl)"][inside]))
    return vctl, frequency(edges), cpu


def preset_point(folder, header, netlist, vdd, band, ring_vctl, ring_hz, target):
    """vctl of the whole deck at target, from two preset points and the ring's curve shape."""
    guess = np.interp(target, ring_hz, ring_vctl)
    points = [held(folder, header, netlist, vdd, band, 2),
              held(folder, header, netlist, vdd, band, 3 if guess > PRESET_VOLTS[2] else 1)]
    shape = np.polyfit(ring_vctl, ring_hz, 3)
    ratios = [(vctl, hz / np.polyval(shape, vctl)) for vctl, hz, _ in points]
    for (vctl, hz, _), index in zip(points, range(2)):
        print(f"held_{index}_v = {vctl:.4f}")
        print(f"held_{index}_ghz = {hz / 1e9:.5f}")

    # deck over ring bench, linear in vctl between the two held points
    (v1, k1), (v2, k2) = ratios
    grid = np.linspace(min(ring_vctl), max(ring_vctl), 4001)
    deck_hz = np.polyval(shape, grid) * (k1 + (k2 - k1) * (grid - v1) / (v2 - v1))
    if not deck_hz[0] <= target <= deck_hz[-1] or np.any(np.diff(deck_hz) <= 0):
        raise RuntimeError("the target is outside the band on the whole deck")
    vctl = float(np.interp(target, deck_hz, grid))
    slope = float(np.interp(vctl, grid[1:], np.diff(deck_hz) / np.diff(grid)))
    return vctl, slope, sum(cpu for _, _, cpu in points)


# ---------------------------------------------------------------- main
def main():
    folder, header, netlist, vdd, corner = environment()
    started = time.time()
    target = (N_INT + F_FRAC / 2**20) * REF_HZ
    cpu = 0.0

    # tuning in the band the target needs, then the preset on the whole deck
    (folder / "tune").mkdir(exist_ok=True)
    search, _ = ringtune.simulate(header, netlist, folder / "tune",
                                  [(band, ringtune.SEARCH_VCTL) for band in range(16)],
                                  name="search")
    band = ringtune.choose_band(search, target)
    ring_hz = ringtune.tune(header, netlist, folder / "tune", band, ringtune.TUNE_VCTL)
    ring_vctl, _ = ringtune.vctl_for(ringtune.TUNE_VCTL, ring_hz, target)
    print(f"band = {band}")
    print(f"vctl_ring_bench_v = {ring_vctl:.4f}")

    build.build_datapath(folder, N_INT, F_FRAC, cancel=True, dither=True, dwa=True,
                         mod_latency=MOD_LATENCY)
    vctl, kvco, used = preset_point(folder, header, netlist, vdd, band,
                                    np.array(ringtune.TUNE_VCTL), ring_hz, target)
    cpu += used
    print(f"vctl_preset_v = {vctl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # device count of the whole deck
    text = "\n".join(pathlib.Path(path).read_text() for path in
                     (netlist, ROOT / "cells" / "ullfracn_top.spice",
                      ROOT / "model" / "datapath_cosim.spice"))
    counts = count_devices(text, "ullfracn_top")
    interface = count_devices(text, "datapath_cosim")
    bench = [count_devices(text, cell) for cell in BENCH_CELLS]
    devices = sum(counts.values()) + sum(interface.values()) + sum(sum(c.values()) for c in bench)
    print(f"device_count = {devices}")

    # first divider edge at the preset, for the phase offset
    wave, used = open_loop(folder, "align", header, netlist, vdd, band, vctl, ALIGN_S)
    cpu += used
    divider = rising_edges(wave["time"], wave["v(xtop.div_a)"], vdd / 2)
    first = divider[divider > RESET_S]
    if not first.size:
        raise RuntimeError("no divider edge after reset in the alignment run")
    ref_start = first[0] + PHASE_LEAD_S - REF_PATH_S

    # the loop run
    raw = folder / "loop.raw"
    cpu += run_ngspice(folder, "loop", deck(header, netlist, vdd, band, vctl, ref_start,
                                            RUN_S, SAVES, raw.name))
    wave = read_raw(raw)
    time_s = wave["time"]
    ref_edges = rising_edges(time_s, wave["v(ref)"], vdd / 2)
    divider_edges = rising_edges(time_s, wave["v(xtop.div_a)"], vdd / 2)
    lead = divider_edges[divider_edges < ref_edges[0]]
    print(f"initial_phase_ns = {(ref_edges[0] - lead[-1]) * 1e9:.3f}" if lead.size
          else "initial_phase_ns = nan")

    # lock over the last reference cycles
    stop = time_s[-1]
    start = stop - JUDGE_CYCLES / REF_HZ
    vco_edges = rising_edges(time_s, wave["v(xtop.vco)"], vdd / 2)
    error = frequency_error_ppm(vco_edges, start, stop, target)
    print(f"lock_ppm = {abs(error):.3f}")
    print(f"lock_signed_ppm = {error:.3f}")

    # supply power of the analog loop
    power = mean_power(time_s, -wave["i(vdd)"], vdd, stop - POWER_S, stop)
    print(f"power_mw = {power * 1e3:.3f}")

    # select edges against detector pulses
    pulses = np.concatenate([high_intervals(time_s, wave[f"v(xtop.{name})"], vdd / 2)
                             for name in ("up_a", "dn_a", "up_b", "dn_b")])
    sel_edges = np.concatenate([crossings(time_s, wave[f"v(sel{index})"], vdd / 2)
                                for index in range(16)])
    sel_edges = sel_edges[sel_edges > ref_edges[0]]
    margin = least_gap(sel_edges, pulses) if sel_edges.size else float("nan")
    print(f"sel_edges = {sel_edges.size}")
    print(f"sel_margin_ns = {margin * 1e9:.3f}")
    print(f"vctl_end_v = {wave['v(vctl)'][-1]:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")

    failures = []
    if not sel_edges.size:
        failures.append("no sel edge was seen, so the residue never reached the pump")
    elif margin < SEL_MARGIN_S:
        failures.append(f"a sel edge lies {margin * 1e9:.2f} ns from a detector pulse")
    if devices >= MAX_DEVICES:
        failures.append(f"the deck holds {devices} devices")
    for failure in failures:
        print(f"loop: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
