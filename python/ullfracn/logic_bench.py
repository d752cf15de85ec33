# ==========================================================================
# logic_bench.py : logic testbench on its own fits, and reset test
# ==========================================================================

import os
import pathlib
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import fits_sv, ngspice, ringtune

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
RTL         = ROOT / "rtl"
BENCHES     = ROOT / "tests" / "rtl"
LOOP_BENCH  = "logic_tb.sv"
RESET_BENCH = "ctrl_reset_tb.sv"
RUN_SECONDS = 1200
WORKERS     = 2                             # ngspice runs at once, one thread each

CASE_LINE    = re.compile(r"case (\S+): (\d+) passed, (\d+) failed")
SUMMARY_LINE = re.compile(r"logic bench: (\d+) cases, (\d+) checks passed, (\d+) failed")
RESET_LINE   = re.compile(r"reset test: (\d+) samples, (\d+) unknown output bits")

# ring points: every band at the presets' nominal levels
RING_VCTL         = (0.5, 0.85, 1.2)
CALIBRATION_BANDS = (0, 16, 31)             # first deck, whose results size the rest

# block figures
PUMP_CODE   = 16
HOLD_V      = 0.85
PRESET_PINS = ((0, 1), (1, 0), (1, 1))      # preset1 and preset0 of levels 1, 2 and 3
MID_HZ      = 1e6                           # C1 branch, R1 and C1 both matter
HIGH_HZ     = 1e8                           # C1 a short, C2 against R1
POLE_HZ     = 1e7                           # C3 against R3
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
BLOCK_NAMES = ("icp_idle", "icp_on", "preset1", "preset2", "preset3",
               "mid_in_re", "mid_in_im", "mid_r3_re", "mid_r3_im",
               "high_in_re", "high_in_im", "high_r3_re", "high_r3_im",
               "pole_re", "pole_im")


# ---------------------------------------------------------------- logs
def parse_bench(text):
    """Cases and failed checks of a logic_tb log, checked against its summary."""
    cases = [(name, int(passed), int(failed)) for name, passed, failed in CASE_LINE.findall(text)]
    summaries = SUMMARY_LINE.findall(text)
    if len(summaries) != 1:
        raise ValueError(f"expected one summary line, found {len(summaries)}")
    count, passed, failed = (int(value) for value in summaries[0])
    if not cases or count != len(cases):
        raise ValueError(f"summary gives {count} cases, the log holds {len(cases)}")
    if passed != sum(case[1] for case in cases) or failed != sum(case[2] for case in cases):
        raise ValueError("case counts do not add up to the summary")
    names = [case[0] for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("a case is reported twice")
    empty = [case[0] for case in cases if case[1] + case[2] == 0]
    if empty:
        raise ValueError(f"cases with no check: {', '.join(empty)}")
    return {"cases": len(cases), "failures": failed, "passed": passed}


def parse_reset(text):
    """Unknown output bits of a ctrl_reset_tb log."""
    lines = RESET_LINE.findall(text)
    if len(lines) != 1:
        raise ValueError(f"expected one reset summary line, found {len(lines)}")
    samples, unknown = (int(value) for value in lines[0])
    if samples == 0:
        raise ValueError("the reset test sampled no output")
    listed = len(re.findall(r"^unknown \S+\[\d+\] at ", text, re.MULTILINE))
    if listed != unknown:
        raise ValueError(f"{listed} unknown bits listed, the summary gives {unknown}")
    return unknown


# ---------------------------------------------------------------- block figures
def block_deck(header, netlist, vdd):
    """Pump current at code 16, the bias block's preset levels on the filter
    and the filter's admittances, in one deck."""
    pump = " ".join("VDD" if (PUMP_CODE >> bit) & 1 else "0" for bit in range(4, -1, -1))
    trim = "VDD 0 0 0 0"                    # trim code 16, no leak
    sels = " ".join(["0"] * 16)             # every cell on path A
    return f"""logic bench block figures
.include {header}
.include {netlist}

vdd   VDD 0 {vdd}

* pump at code 16 on path A, output held at {HOLD_V} V
vua   up_a 0 0
xcp   up_a 0 0 0 {sels}
+     {pump} {trim} ibias out VDD 0 cp
xbias 0 0 0 ibias out VDD 0 bias
vhold out 0 {HOLD_V}

* preset levels on the filter, pump idle
vp1   p1 0 0
vp0   p0 0 {vdd}
xcpp  0 0 0 0 {sels}
+     {pump} {trim} ibias_p in_p VDD 0 cp
xbiap 0 p1 p0 ibias_p vctl_p VDD 0 bias
xflp  in_p vctl_p 0 filter

* filter admittances: from its input with vctl shorted, and from vctl with
* the input shorted
vfa   fa 0 dc 0 ac 1
vsa   sa 0 0
xfla  fa sa 0 filter
vfb   fb 0 dc 0 ac 1
vsb   sb 0 0
xflb  sb fb 0 filter

.control
set num_threads=1
{ngspice.SOLVER}
op
let icp_idle = i(vhold)
let preset1  = v(vctl_p)
print icp_idle preset1
alter vua dc={vdd}
alter vp1 dc={vdd}
alter vp0 dc=0
op
let icp_on  = i(vhold)
let preset2 = v(vctl_p)
print icp_on preset2
alter vp0 dc={vdd}
op
let preset3 = v(vctl_p)
print preset3
ac lin 1 {MID_HZ:g} {MID_HZ:g}
let mid_in_re = real(-i(vfa))
let mid_in_im = imag(-i(vfa))
let mid_r3_re = real(i(vsa))
let mid_r3_im = imag(i(vsa))
print mid_in_re mid_in_im mid_r3_re mid_r3_im
ac lin 1 {HIGH_HZ:g} {HIGH_HZ:g}
let high_in_re = real(-i(vfa))
let high_in_im = imag(-i(vfa))
let high_r3_re = real(i(vsa))
let high_r3_im = imag(i(vsa))
print high_in_re high_in_im high_r3_re high_r3_im
ac lin 1 {POLE_HZ:g} {POLE_HZ:g}
let pole_re = real(-i(vfb))
let pole_im = imag(-i(vfb))
print pole_re pole_im
.endc
.end
"""


def read_block_log(text):
    """{name: value} of every figure the block deck prints, each exactly once."""
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in BLOCK_NAMES:
            if name in found:
                raise ValueError(f"block deck printed {name} twice")
            found[name] = float(value)
    missing = [name for name in BLOCK_NAMES if name not in found]
    if missing:
        raise ValueError(f"block deck printed no {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise ValueError("block deck printed a value that is not finite")
    return found


def filter_values(values):
    """R1, C1, C2, R3 and C3 of the filter from its admittances.

    The input admittance less the R3 branch is jwC2 + 1/(R1 + 1/jwC1).
    C2 is first taken from the high point, where C1 is a short, then the
    C1 branch at the middle point gives R1 and C1, and C2 is taken again
    less that branch."""
    w_mid, w_high, w_pole = (2 * np.pi * hz for hz in (MID_HZ, HIGH_HZ, POLE_HZ))
    y_mid = complex(values["mid_in_re"] - values["mid_r3_re"],
                    values["mid_in_im"] - values["mid_r3_im"])
    y_high = complex(values["high_in_re"] - values["high_r3_re"],
                     values["high_in_im"] - values["high_r3_im"])
    r3 = 1.0 / values["mid_r3_re"] if values["mid_r3_re"] > 0 else float("nan")

    c2 = y_high.imag / w_high
    r1 = c1 = float("nan")
    for _ in range(20):
        branch = 1.0 / (y_mid - 1j * w_mid * c2)
        r1, c1 = branch.real, -1.0 / (w_mid * branch.imag)
        c2 = (y_high - 1.0 / (r1 + 1.0 / (1j * w_high * c1))).imag / w_high
    c3 = values["pole_im"] / w_pole
    figures = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    bad = [name for name, value in figures.items() if not (np.isfinite(value) and value > 0)]
    if bad:
        raise ValueError(f"filter fit gave no positive {', '.join(bad)}")
    return figures


def block_figures(values):
    """Pump current, preset levels and filter from the block deck's values."""
    icp = values["icp_on"] - values["icp_idle"]
    if not icp > 0:
        raise ValueError(f"pump current at code {PUMP_CODE} is {icp:.3g} A")
    presets = tuple(values[f"preset{level}"] for level in (1, 2, 3))
    if not 0 < presets[0] < presets[1] < presets[2]:
        raise ValueError(f"preset levels {presets} do not rise")
    return {"icp16": icp, "presets": presets, "filter": filter_values(values)}


def block_run(folder, header, netlist, vdd):
    ngspice.run(folder, "blocks", block_deck(header, netlist, vdd))
    text = (pathlib.Path(folder) / "blocks.log").read_text(errors="replace")
    return block_figures(read_block_log(text))


# ---------------------------------------------------------------- ring table
def ring_table(folder, header, netlist, vdd, pool, blocks=None):
    """Frequency of every band at RING_VCTL, (bands, points). The
    calibration bands run first with windows from the tt guess, and the rest
    in two decks sized from them."""
    first = [(band, vctl) for band in CALIBRATION_BANDS for vctl in RING_VCTL]
    hz, _ = pool.submit(ringtune.simulate, header, netlist, folder, first,
                        name="ringcal", vdd=vdd, cycles=ringtune.MEASURE_CYCLES).result()
    known = dict(zip(first, hz))

    rest = [(band, vctl) for band in range(ringtune.BANDS) if band not in CALIBRATION_BANDS
            for vctl in RING_VCTL]
    guesses = ringtune.scaled_guesses(known, rest)
    middle = (len(rest) + 1) // 2
    jobs = [pool.submit(ringtune.simulate, header, netlist, folder, part, name=name, vdd=vdd,
                        guesses=guess, cycles=ringtune.MEASURE_CYCLES)
            for part, guess, name in ((rest[:middle], guesses[:middle], "ringa"),
                                      (rest[middle:], guesses[middle:], "ringb"))]
    for part, job in zip((rest[:middle], rest[middle:]), jobs):
        known.update(zip(part, job.result()[0]))

    table = np.array([[known[(band, vctl)] for vctl in RING_VCTL] for band in range(ringtune.BANDS)])
    fits_sv.check_table(RING_VCTL, table, "ring run")
    return table


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_fits(folder, header, netlist, vdd):
    """tt fit set of this run, its figures and the ngspice CPU seconds."""
    started = children_cpu()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        blocks = pool.submit(block_run, folder, header, netlist, vdd)
        table = ring_table(folder, header, netlist, vdd, pool)
        figures = blocks.result()
    base = fits_sv.fit_set("tt", fits_sv.fit_bands(RING_VCTL, table), figures["icp16"],
                           figures["presets"], figures["filter"], "this run")
    fits_sv.write_tuning(folder / "ring_tuning.csv", RING_VCTL, table)
    return base, table, children_cpu() - started


# ---------------------------------------------------------------- Icarus
def compile_bench(bench, image, include=BENCHES):
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog in {RTL}")
    command = ["iverilog", "-g2012", "-I", str(include), "-o", str(image),
               str(BENCHES / bench)] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")


def run_image(image, log):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=RUN_SECONDS)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp {image.name} exited with {result.returncode}")
    return result.stdout


def run_benches(folder):
    """(loop bench summary, unknown reset bits) with loop_fits.svh in folder."""
    if not (folder / "loop_fits.svh").is_file():
        raise RuntimeError(f"no loop_fits.svh in {folder}")
    compile_bench(LOOP_BENCH, folder / "logic_tb.vvp", folder)
    compile_bench(RESET_BENCH, folder / "ctrl_reset_tb.vvp", folder)
    bench = parse_bench(run_image(folder / "logic_tb.vvp", folder / "logic_tb.log"))
    unknown = parse_reset(run_image(folder / "ctrl_reset_tb.vvp", folder / "ctrl_reset_tb.log"))
    return bench, unknown


# ---------------------------------------------------------------- main
def fit_lines(sets, table, ring_cpu):
    base = sets[0]
    lines = [f"fit_icp16_ua = {base['icp16'] * 1e6:.3f}"]
    lines += [f"fit_preset{level}_v = {volts:.4f}" for level, volts in enumerate(base["presets"], 1)]
    lines += [f"fit_r1_ohm = {base['filter']['r1']:.1f}",
              f"fit_c1_pf = {base['filter']['c1'] * 1e12:.2f}",
              f"fit_c2_pf = {base['filter']['c2'] * 1e12:.3f}",
              f"fit_r3_ohm = {base['filter']['r3']:.1f}",
              f"fit_c3_pf = {base['filter']['c3'] * 1e12:.4f}",
              f"fit_band0_ghz = {table[0, RING_VCTL.index(0.85)] / 1e9:.4f}",
              f"fit_band31_ghz = {table[-1, RING_VCTL.index(0.85)] / 1e9:.4f}"]
    for fit in sets[1:]:
        lines.append(f"stress_{fit['name']}_offset = {fit['factors']['offset']:.4f}")
    lines.append(f"ngspice_cpu_s = {ring_cpu:.0f}")
    return lines


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"logic bench did not run: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)

    try:
        vdd = ringtune.supply_volts(header)
        base, table, ngspice_cpu = own_fits(folder, header, netlist, vdd)
        sets = fits_sv.stress_sets(base)
        fits_sv.generate(sets, folder / "loop_fits.svh",
                         f"ring, pump, bias and filter runs of this bench in {folder}")
        bench, unknown = run_benches(folder)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1

    for line in fit_lines(sets, table, ngspice_cpu):
        print(line)
    print(f"failures = {bench['failures']}")
    print(f"cases = {bench['cases']}")
    print(f"checks = {bench['passed'] + bench['failures']}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {children_cpu():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
