# ==========================================================================
# cold_start.py : model cold start with the whole logic
# ==========================================================================

import argparse
import os
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import build, calibration, model, ngspice, ringtune  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
RATE_OSDI = "osc_rate.osdi"

# ---------------------------------------------------------------- settings
WORDS          = (12.37, 23.99)
RESET_FROM_S   = 0.2e-9
REF_START_S    = 2e-9                       # first reference edge, after the reset
BUS_CYCLE      = 2                          # reference cycle of the first register write

# sequencer and lock detector cycle counts
WRITE_CYCLES   = 5                          # three writes, the word hand-off and the start
POWER_CYCLES   = 128
BAND_SETTLE    = 16
SEARCH_WINDOW  = 256
PRESET_SETTLE  = 128
CAL_WINDOW     = 1024
CAL_POINTS     = 3
FIT_CYCLES     = 256                        # gain unit, at most about 120 cycles
PARK_CYCLES    = 512
REARM_CYCLES   = 4
LOCK_WINDOW    = 1024
LOCK_WINDOWS   = 2
SPARE_WINDOWS  = 1                          # one failed first window and a new release

# register map
ADDR_CTRL      = 0x0
ADDR_N         = 0x1
ADDR_F         = 0x2
CTRL_ENABLE    = 1 << 0
CTRL_CANCEL    = 1 << 1
CTRL_DITHER    = 1 << 2
CTRL_DWA       = 1 << 3
CTRL_GAIN_CAL  = 1 << 5
CTRL_LOAD      = 1 << 6

PRESET_V       = (0.5, 0.85, 1.2)           # presets 1, 2 and 3
PRESET_GM      = 10e-3                      # behavioural preset driver, A/V
PRESET_MAX_A   = 240e-6                     # its current limit, 10 x ibias as in the bias block
FINAL_WINDOW_S = 4e-6                       # frequency averaged over the last 200 cycles
IBIAS_LOAD     = "sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=32"


# ---------------------------------------------------------------- bound
def lock_bound_cycles(bands_visited):
    """Reference cycles from the first register write to the latest lock
    that the sequencer's own counts allow with this many bands searched."""
    if not 1 <= bands_visited <= ringtune.BANDS:
        raise ValueError(f"{bands_visited} bands searched, not 1 to {ringtune.BANDS}")
    search = bands_visited * (BAND_SETTLE + SEARCH_WINDOW)
    gain = CAL_POINTS * (PRESET_SETTLE + CAL_WINDOW) + FIT_CYCLES
    lock = (LOCK_WINDOWS + SPARE_WINDOWS) * LOCK_WINDOW + REARM_CYCLES
    return WRITE_CYCLES + POWER_CYCLES + search + gain + PARK_CYCLES + lock


def bound_seconds(bands_visited, ref_hz=model.REF_HZ):
    return REF_START_S + (BUS_CYCLE + lock_bound_cycles(bands_visited)) / ref_hz


def bands_searched(search_hz, ratio, cycles=SEARCH_WINDOW):
    """Bands the upward search visits: up to the first whose count passes
    the target, or every band."""
    counts = calibration.counts_for(np.asarray(search_hz, dtype=float), ratio, cycles)
    for band, count in enumerate(counts):
        if count > calibration.SEARCH_TARGET:
            return band + 1
    return len(counts)


# ---------------------------------------------------------------- register bus
def user_writes(ratio, cancel=True, dither=True, dwa=True):
    """(address, data) writes of a user: the word as N and F, then CTRL with
    enable, the modes, gain calibration and LOAD."""
    n_bits, f_bits = model.word_bits(ratio)
    n_int = int("".join(map(str, n_bits)), 2)
    f_frac = int("".join(map(str, f_bits)), 2)
    ctrl = CTRL_ENABLE | CTRL_GAIN_CAL | CTRL_LOAD
    ctrl |= (CTRL_CANCEL if cancel else 0) | (CTRL_DITHER if dither else 0) | (CTRL_DWA if dwa else 0)
    return [(ADDR_N, n_int), (ADDR_F, f_frac), (ADDR_CTRL, ctrl)]


def bus_levels(writes, ref_hz=model.REF_HZ, first=BUS_CYCLE):
    """{pin: [(time, bit), ...]} of the bus, each write set up on the falling
    edge before its reference edge and held for one cycle."""
    period = 1.0 / ref_hz
    pins = ["we"] + [f"addr{bit}" for bit in range(4)] + [f"wdata{bit}" for bit in range(24)]
    levels = {pin: [(0.0, 0)] for pin in pins}
    for index, (address, data) in enumerate(writes):
        if not 0 <= address < 16 or not 0 <= data < 1 << 24:
            raise ValueError(f"write of {data:#x} to {address:#x} does not fit the bus")
        start = REF_START_S + (first + index - 0.5) * period
        values = {"we": 1, **{f"addr{bit}": (address >> bit) & 1 for bit in range(4)},
                  **{f"wdata{bit}": (data >> bit) & 1 for bit in range(24)}}
        for pin, bit in values.items():
            if levels[pin][-1][1] != bit:
                levels[pin].append((start, bit))
    end = REF_START_S + (first + len(writes) - 0.5) * period
    for pin in pins:
        if levels[pin][-1][1] != 0:
            levels[pin].append((end, 0))
    return levels


def bus_groups(groups, ref_hz=model.REF_HZ):
    """Bus levels of several groups of writes, each group given as (first
    cycle, writes) and made as bus_levels makes it."""
    levels = None
    finished = None
    for first, writes in sorted(groups, key=lambda group: group[0]):
        if not writes:
            raise ValueError(f"the group at cycle {first} holds no write")
        if finished is not None and first < finished:
            raise ValueError(f"the group at cycle {first} starts before the last one ends")
        finished = first + len(writes)
        part = bus_levels(writes, ref_hz, first)
        if levels is None:
            levels = part
        else:
            for pin, steps in part.items():
                levels[pin] += steps[1:]
    if levels is None:
        raise ValueError("no group of writes")
    return levels


# ---------------------------------------------------------------- deck
def band_tables(fits):
    """pwl point lists of f0, k1 and k2 (GHz and GHz per volt) against the
    band code, over the bands that have a fit."""
    bands = sorted(fits)
    if not bands or bands != list(range(bands[-1] + 1)):
        raise ValueError("the band fits must run from band 0 without a gap")
    tables = {}
    for key in ("f0", "k1", "k2"):
        points = [(band, fits[band][key] / 1e9) for band in bands]
        if len(points) == 1:
            points.append((1, points[0][1]))
        tables[key] = ", ".join(f"{band}, {value:.9g}" for band, value in points)
    return tables


def logic_text(ratio, vdd, later=()):
    """Bus sources, the verilated logic and its outputs as analog nodes.
    later holds further groups of writes as (first cycle, writes)."""
    levels = bus_groups([(BUS_CYCLE, user_writes(ratio)), *later])
    lines = ["* register bus, as a user writes it"]
    for pin, steps in levels.items():
        lines.append(model.level_source(f"v{pin}", pin, steps, vdd))
    bus = [f"wdata{bit}" for bit in reversed(range(24))] + [f"addr{bit}" for bit in reversed(range(4))] \
        + ["we"]
    lines += [f"abus   [{' '.join(bus)}]",
              f"+      [{' '.join('d_' + pin for pin in bus)}] level_in", ""]

    sels = " ".join(f"d_sel{index}" for index in reversed(range(model.CELLS)))
    codes = " ".join(f"d_{name}{bit}" for name in ("trim", "pump", "band") for bit in reversed(range(5)))
    lines += [
        "* divider, retime pair and whole logic, verilated (model/ctrl_model.sv)",
        f"alogic [{' '.join('d_' + pin for pin in bus)} d_rst_n d_osc d_ref]",
        f"+      [{sels} d_div_a d_div_b",
        f"+       d_cal_fail d_lost_lock d_locked d_hold_b d_hold_a d_pd d_preset1 d_preset0 {codes}] logic",
        f'.model logic d_cosim simulation="./{build.LOGIC_SO}" delay=10p irreversible=1',
        "",
        "* codes and flags as 0 to 1 V",
        f"acodes [{codes} d_preset1 d_preset0 d_hold_a d_hold_b d_locked d_cal_fail d_lost_lock d_pd]",
        f"+      [{codes.replace('d_', '')} preset_1 preset_0 hold_a hold_b locked cal_fail lost_lock pd_1]",
        "+      code_out",
        ".model code_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p",
        "bband  band 0 v = " + " + ".join(f"{1 << bit} * v(band{bit})" for bit in range(5)),
        "bpumpc pump 0 v = " + " + ".join(f"{1 << bit} * v(pump{bit})" for bit in range(5)),
        "bprst  preset 0 v = 2 * v(preset_1) + v(preset_0)",
        "",
        "* bias block controls at the supply",
        "actl   [d_pd d_preset1 d_preset0] [pd preset1 preset0] ctl_out",
        f".model ctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60p t_fall=60p",
    ]
    return "\n".join(lines)


def detector_text(figures):
    """The model's detectors and pump, held clear by the logic and scaled by
    its pump code from the figures at the reference code."""
    text = model.pump_text(figures, gain=[(1.0, 1.0)])
    replaced = {}
    for path in "ab":
        old = f"aclr_{path} [q_up_{path} q_dn_{path}] clr_{path} pfd_reset"
        replaced[old] = (f"aclr_{path} [q_up_{path} q_dn_{path}] pair_{path} pfd_reset\n"
                         f"ahold_{path} [pair_{path} d_hold_{path}] clr_{path} pfd_hold")
    lines = []
    for line in text.splitlines():
        if line in replaced:
            lines.append(replaced.pop(line))
        elif line.startswith(".model pfd_reset d_and "):
            # the hold gate adds its 1 ps to the reset path, so the AND gives it back
            treset = max(float(figures["overlap_s"]) - 2e-12, 1e-12)
            lines.append(f".model pfd_reset d_and rise_delay={treset:.4g} fall_delay=1p")
            replaced["reset"] = None
        elif line.startswith("vgain  gain 0 pwl("):
            lines.append(f"bgain  gain 0 v = (1 - v(pd_1)) * ({model.DAC_OFFSET} + v(pump))"
                         f" / {model.PUMP_REFERENCE + model.DAC_OFFSET}")
            replaced["gain"] = None
        else:
            lines.append(line)
    if replaced != {"gain": None, "reset": None}:
        raise RuntimeError("the pump text holds no detector reset or gain source to replace")
    lines.append(".model pfd_hold d_or rise_delay=1e-12 fall_delay=1e-12")
    return "\n".join(lines)


def preset_text(bias):
    """The vctl preset: the bias block's transistors, or a limited
    transconductance to the preset level that costs a model run no devices."""
    if bias == "transistor":
        return (f"xbias  pd preset1 preset0 ibias vctl VDD 0 bias\n"
                f"xibias ibias ibias 0 0 {IBIAS_LOAD}")
    if bias != "behavioural":
        raise ValueError(f"bias {bias!r} is neither transistor nor behavioural")
    low, hold, high = PRESET_V
    level = (f"(v(preset) > 0.5) * (v(preset) < 1.5) * {low} + (v(preset) > 1.5) * (v(preset) < 2.5)"
             f" * {hold} + (v(preset) > 2.5) * {high}")
    return (f"bpre   vctl 0 i = -(v(preset) > 0.5) * max(min({PRESET_GM:g} * (({level}) - v(vctl)),"
            f" {PRESET_MAX_A:g}), -{PRESET_MAX_A:g})")


def deck(header, netlist, vdd, fits, figures, ratio, stop, raw="cold.raw", step=model.STEP_S,
         bias="behavioural", later=()):
    tables = band_tables(fits)
    period = 1.0 / model.REF_HZ
    saves = ["v(phase_t)", "v(vctl)", "v(band)", "v(pump)", "v(preset)", "v(hold_a)", "v(hold_b)",
             "v(locked)", "v(cal_fail)", "v(lost_lock)"]
    title = f"ullfracn model cold start at N.F {ratio:g}"
    if later:
        title += f" with {len(later)} later LOAD{'s' if len(later) > 1 else ''}"
    return f"""{title}
.include {header}
.include {netlist}

* ---------------------------------------------------------------- supplies
vdd    VDD 0 {vdd}

* ---------------------------------------------------------------- reference and reset
vref   refsrc 0 pulse(0 {vdd} {REF_START_S - 0.5e-12:.6g} 1p 1p {period / 2:.6g} {period:.6g})
* a falling edge, because the verilated logic resets on it and not on a level
vrst   rstsrc 0 pwl(0 {vdd} {RESET_FROM_S:.4g} {vdd} {RESET_FROM_S + 1e-12:.6g} 0 {model.RESET_S:.4g} 0
+      {model.RESET_S + 1e-12:.6g} {vdd})
aref   [refsrc rstsrc] [d_ref d_rst_n] level_in
.model level_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
* the logic's clears hold the detectors, so their data inputs stay high
aarm   [VDD] [armed] level_in

{logic_text(ratio, vdd, later)}

* ---------------------------------------------------------------- oscillator
* fits of bands 0 to {max(fits)} at this corner, chosen by the logic's band code
bf0    f0 0 v = pwl(v(band), {tables['f0']})
bk1    k1 0 v = pwl(v(band), {tables['k1']})
bk2    k2 0 v = pwl(v(band), {tables['k2']})
brate  rate 0 v = max(v(f0) + v(k1) * (v(vctl) - {model.V0}) + v(k2) * (v(vctl) - {model.V0})^2, 0.01)
nosc   rate osc oscb phase_i phase_q phase_t VDD 0 ring_rate
.model ring_rate osc_rate slope=60
cring  vctl 0 {model.RING_VCTL_F:.3g}
aosc   [osc] [d_osc] level_in

* ---------------------------------------------------------------- detectors and pump
{detector_text(figures)}

* short steps in the lone part of each pulse
npace_a up_a dn_a 0 pulse_pace
npace_b up_b dn_b 0 pulse_pace
.model pulse_pace pulse_pace step={model.PACE_S:.4g}

* ---------------------------------------------------------------- bias preset and filter
{preset_text(bias)}
xfilt  cp vctl 0 filter

.ic v(phase_t)=-0.25 v(vctl)=0 v(cp)=0 v(xfilt.nz)=0 v(tau_a)=0 v(tau_b)=0

.control
set num_threads=1
pre_osdi {build.TURNS_OSDI}
pre_osdi {RATE_OSDI}
option method=trap
save {' '.join(saves)}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
rusage trantime tranpoints
write {raw}
.endc
.end
"""


# ---------------------------------------------------------------- measurements
def crossings(time, signal, level, rising=True):
    """Times where signal passes level, upward or downward, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) < 0):
        raise ValueError("time must be finite and rising, the signal finite")
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, after):
    later = [float(value) for value in times if value > after]
    return later[0] if later else None


def step_times(wave):
    """Times of the sequence's steps, from the logic's outputs; a step not
    reached is None. Band search ends where the preset first leaves the
    0.85 V hold for 0.5 V, and gain calibration where it returns to the
    hold from 1.2 V."""
    time = wave["time"]
    preset = wave["v(preset)"]
    held = first_after(crossings(time, preset, 1.5), 0.0)
    steps = {"search_done_s": None, "cal_done_s": None, "release_s": None, "share_s": None,
             "lock_s": None}
    if held is not None:
        steps["search_done_s"] = first_after(crossings(time, preset, 1.5, rising=False), held)
    if steps["search_done_s"] is not None:
        high = first_after(crossings(time, preset, 2.5), steps["search_done_s"])
        if high is not None:
            steps["cal_done_s"] = first_after(crossings(time, preset, 2.5, rising=False), high)
    if steps["cal_done_s"] is not None:
        steps["release_s"] = first_after(crossings(time, wave["v(hold_a)"], 0.5, rising=False),
                                         steps["cal_done_s"])
    if steps["release_s"] is not None:
        steps["share_s"] = first_after(crossings(time, wave["v(hold_b)"], 0.5, rising=False),
                                       steps["release_s"])
        steps["lock_s"] = first_after(crossings(time, wave["v(locked)"], 0.5), steps["release_s"])
    return steps


def code_at(wave, name, when):
    value = float(np.interp(when, wave["time"], wave[f"v({name})"]))
    code = round(value)
    if abs(value - code) > 0.05:
        raise ValueError(f"{name} reads {value:.3f} at {when * 1e6:.3f} us, between codes")
    return code


def mean_frequency(time, turns, start, stop):
    """Mean frequency from the oscillator's phase in turns over [start, stop]."""
    time = np.asarray(time, dtype=float)
    turns = np.asarray(turns, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the run")
    if np.any(np.diff(turns) < 0):
        raise ValueError("the oscillator phase runs backwards")
    return float((np.interp(stop, time, turns) - np.interp(start, time, turns)) / (stop - start))


def frequency_error_ppm(wave, ratio, window=FINAL_WINDOW_S):
    stop = float(wave["time"][-1])
    hz = mean_frequency(wave["time"], wave["v(phase_t)"], stop - window, stop)
    return (hz / (ratio * model.REF_HZ) - 1) * 1e6


def judge(wave, ratio, bound_s):
    """Figures of one cold start and its failures."""
    steps = step_times(wave)
    figures = {}
    failures = []
    for name, value in steps.items():
        if value is None:
            failures.append(f"N.F {ratio:g}: {name[:-2].replace('_', ' ')} was not reached")
        else:
            figures[f"{name[:-2]}_us"] = value * 1e6
    if steps["release_s"] is not None:
        figures["band"] = code_at(wave, "band", steps["release_s"])
        figures["pump_code"] = code_at(wave, "pump", steps["release_s"])
    figures["bound_us"] = bound_s * 1e6
    if steps["lock_s"] is not None and steps["lock_s"] > bound_s:
        failures.append(f"N.F {ratio:g}: lock at {steps['lock_s'] * 1e6:.2f} us, after the "
                        f"bound of {bound_s * 1e6:.2f} us")
    for flag in ("cal_fail", "lost_lock"):
        if np.any(np.asarray(wave[f"v({flag})"]) > 0.5):
            figures[flag] = 1
            failures.append(f"N.F {ratio:g}: {flag} was set")
    figures["freq_error_ppm"] = frequency_error_ppm(wave, ratio)
    figures["vctl_end_v"] = float(np.mean(wave["v(vctl)"][wave["time"] > wave["time"][-1]
                                                          - FINAL_WINDOW_S]))
    return figures, failures


# ---------------------------------------------------------------- ring fits
def band_fits(context, ratios):
    """Fits of every band that the search visits for the words, from the
    model's own ring runs, and the number of bands searched for each word."""
    for _ in range(ringtune.BANDS):
        filled = context.search_for([ratio * model.REF_HZ for ratio in ratios])
        visited = {ratio: bands_searched(filled, ratio) for ratio in ratios}
        wanted = set(range(max(visited.values())))
        missing = sorted(wanted - set(context.search))
        if not missing:
            break
        context.runs += 1
        context.search.update(zip(missing, context.ring_run(
            [(band, ringtune.SEARCH_VCTL) for band in missing], f"cold{context.runs}")))
    else:
        raise RuntimeError("the searched bands did not settle")
    context.tune(sorted(wanted))
    fits = {}
    for band in sorted(wanted):
        fits[band] = model.window_fit(model.FIT_VCTL, context.tuning[band], band,
                                      judged=(model.FIT_VCTL[0], model.FIT_VCTL[-1]))
    return fits, visited


# ---------------------------------------------------------------- main
def prepare_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    build.build_logic(folder, top="ctrl_model", parameters={"START": model.DIVIDER_START})
    build.build_turns(folder)
    build.build_osc(folder, ROOT / "model" / "osc_rate.va", RATE_OSDI)


def run_word(folder, header, netlist, vdd, fits, figures, ratio, bound_s, bias):
    name = f"cold_{model.word_tag(ratio)}"
    text = deck(header, netlist, vdd, fits, figures, ratio, bound_s, raw=f"{name}.raw", bias=bias)
    wave = ngspice.run_raw(folder, name, text)
    measured, failures = judge(wave, ratio, bound_s)
    # the process's own CPU count cannot be split between the two words' decks
    log = (folder / f"{name}.log").read_text(errors="replace")
    return measured, failures, ngspice.analysis_seconds(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.cold_start")
    parser.add_argument("--header", help="corner header (default: the signoff bench's)")
    parser.add_argument("--netlist", help="cells netlist (default: the signoff bench's)")
    parser.add_argument("--folder", default="build/cold_start", help="run folder")
    parser.add_argument("--words", type=float, nargs="+", default=list(WORDS))
    parser.add_argument("--bias", choices=["behavioural", "transistor"], default="behavioural",
                        help="vctl preset from a behavioural driver or the bias block")
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2, help="words run at once")
    options = parser.parse_args(argv)

    if options.header or options.netlist:
        if not (options.header and options.netlist):
            parser.error("--header and --netlist go together")
        folder, header, netlist = pathlib.Path(options.folder), options.header, options.netlist
        for path in (header, netlist):
            if not pathlib.Path(path).is_file():
                print(f"Error: no {path}", file=sys.stderr)
                return 1
        header, netlist = str(pathlib.Path(header).resolve()), str(pathlib.Path(netlist).resolve())
    else:
        folder, header, netlist = ngspice.signoff_environment("cold_start")
    folder = folder.resolve()
    vdd = ringtune.supply_volts(header)
    started = time.time()

    stages = model.Stages()
    context = model.Model(folder / "model", header, netlist, vdd)
    prepare_folder(folder / "cold")
    stages.mark("build")
    fits, visited = band_fits(context, options.words)
    stages.mark("ring")
    figures = context.pump(model.PUMP_REFERENCE)
    stages.mark("pump")

    failures = []
    print(f"bias = {options.bias}")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = {ratio: pool.submit(run_word, folder / "cold", header, netlist, vdd, fits, figures,
                                   ratio, bound_seconds(visited[ratio]), options.bias)
                for ratio in options.words}
        for ratio, job in jobs.items():
            tag = model.word_tag(ratio)
            try:
                measured, missed, cpu = job.result()
            except (RuntimeError, ValueError) as error:
                failures.append(f"N.F {ratio:g}: {error}")
                continue
            measured["bands_searched"] = visited[ratio]
            measured["transient_cpu_s"] = cpu
            model.print_figures({f"{name}_{tag}": value for name, value in measured.items()})
            failures += missed
    stages.mark("transients")

    for band, fit in sorted(fits.items()):
        model.print_figures({f"fit_{band:02d}_f0_ghz": fit["f0"] / 1e9,
                             f"fit_{band:02d}_k1_mhz_per_v": fit["k1"] / 1e6,
                             f"fit_{band:02d}_error_pct": 100 * fit["fit_error"]})
    print(f"cpu_s = {model.cpu_seconds():.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    for failure in failures:
        print(f"cold_start: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
