# ==========================================================================
# lockplot.py : lock transient plot of a loop run
# ==========================================================================

import pathlib
import re
import sys

import numpy as np

from .edges import rising_edges
from .loop import JUDGE_CYCLES, REF_HZ, N_INT, F_FRAC, vcd_changes
from .spiceraw import read_raw


CORNERS = ("tt", "ss", "ff", "sf", "fs")

# raw file, oscillator source and title of each run; the settling run's
# oscillator is an event node, so its edges stand in the run's VCD
RUNS = {
    "settle":     ("settle.raw", ("settle.vcd", "d_vco"),
                   "Settling run: transistor detectors, pump, bias and filter,\n"
                   "behavioural oscillator and divider fitted at {corner} (loop bench), N.F = {word:.2f}"),
    "transistor": ("transistor.raw", "v(xtop.vco)",
                   "Transistor run: whole transistor loop for ten reference cycles,\n"
                   "{corner} (loop bench), N.F = {word:.2f}"),
    "loop":       ("loop.raw", "v(xtop.vco)",
                   "Whole transistor loop, N.F = {word:.2f}, cancellation on, {corner} (loop_whole bench)"),
}


def run_corner(run_folder):
    """Corner of a signoff run folder, which is named after it."""
    name = pathlib.Path(run_folder).resolve().name
    return name if name in CORNERS else "its corner"


def run_target(run_folder):
    """Target frequency the run printed, or that of the default word."""
    log = pathlib.Path(run_folder) / "command.log"
    if log.is_file():
        match = re.search(r"^target_ghz\s*=\s*([0-9.eE+-]+)", log.read_text(), re.MULTILINE)
        if match:
            return float(match.group(1)) * 1e9
    return (N_INT + F_FRAC / 2**20) * REF_HZ


def needed_files(run):
    raw, source, _ = RUNS[run]
    return [raw] + ([source[0]] if isinstance(source, tuple) else [])


def output_edges(folder, run, wave, vdd):
    """Rising output edges of a run, read as the loop bench reads them."""
    _, source, _ = RUNS[run]
    if isinstance(source, tuple):
        name, node = source
        times, levels = vcd_changes((folder / name).read_text(), node)
        return times[1:][np.diff(levels) > 0]
    if source not in wave:
        raise ValueError(f"{folder / RUNS[run][0]} holds no {source}")
    return rising_edges(wave["time"], wave[source], vdd / 2)


def lock_trace(run_folder, run="settle", vdd=1.8):
    """(time, vctl, edge times, output phase in ps against the target,
    taken to zero at the last edge) of a loop run."""
    folder = pathlib.Path(run_folder)
    missing = [name for name in needed_files(run) if not (folder / name).is_file()]
    if missing:
        raise FileNotFoundError(f"{folder} lacks {', '.join(missing)}: the {run} run of the "
                                f"loop bench did not finish there")
    wave = read_raw(folder / RUNS[run][0])
    if "v(vctl)" not in wave:
        raise ValueError(f"{folder / RUNS[run][0]} holds no v(vctl)")
    edges = output_edges(folder, run, wave, vdd)
    if edges.size < 2:
        raise ValueError(f"the {run} run of {folder} has {edges.size} output edges")
    phase_ps = (edges - np.arange(edges.size) / run_target(folder)) * 1e12
    return wave["time"], wave["v(vctl)"], edges, phase_ps - phase_ps[-1]


def plot(run_folder, output, run="settle", vdd=1.8):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_s, vctl, edges, phase_ps = lock_trace(run_folder, run, vdd)
    target = run_target(run_folder)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    upper.plot(time_s * 1e6, vctl, linewidth=0.8)
    upper.set_ylabel("vctl (V)")
    upper.axvspan((time_s[-1] - JUDGE_CYCLES / REF_HZ) * 1e6, time_s[-1] * 1e6,
                  color="0.9", label="judged window")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(edges * 1e6, phase_ps, linewidth=0.8)
    lower.set_ylabel("output phase (ps)")
    lower.set_xlabel("time (us)")
    upper.set_title(RUNS[run][2].format(word=target / REF_HZ, corner=run_corner(run_folder)),
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] not in RUNS):
        raise SystemExit(f"usage: python3 -m ullfracn.lockplot RUN_FOLDER OUTPUT_PNG [{'|'.join(RUNS)}]")
    try:
        plot(*argv)
    except (OSError, ValueError) as error:
        raise SystemExit(f"lockplot: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
