# ==========================================================================
# lockplot.py : lock transient plot of a loop run
# ==========================================================================

import pathlib
import re
import sys

import numpy as np

from .edges import rising_edges
from .loop import JUDGE_CYCLES, REF_HZ, N_INT, F_FRAC
from .spiceraw import read_raw


RUNS = {
    "settle": ("settle.raw", "v(vco)",
               "Settling run: transistor detectors, pump, bias and filter,\n"
               "behavioural oscillator and divider fitted at tt (loop bench), N.F = {word:.2f}"),
    "loop":   ("loop.raw", "v(xtop.vco)",
               "Whole transistor loop, N.F = {word:.2f}, cancellation on, tt (schematic, loop_whole bench)"),
}


def run_target(run_folder):
    """Target frequency the run printed, or that of the default word."""
    log = pathlib.Path(run_folder) / "command.log"
    if log.is_file():
        match = re.search(r"^target_ghz\s*=\s*([0-9.eE+-]+)", log.read_text(), re.MULTILINE)
        if match:
            return float(match.group(1)) * 1e9
    return (N_INT + F_FRAC / 2**20) * REF_HZ


def plot(run_folder, output, run="settle", vdd=1.8):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    raw, vco, title = RUNS[run]
    wave = read_raw(pathlib.Path(run_folder) / raw)
    time_s = wave["time"]
    target = run_target(run_folder)

    # oscillator phase against the ideal output
    edges = rising_edges(time_s, wave[vco], vdd / 2)
    index = np.arange(edges.size)
    phase_ps = (edges - index / target) * 1e12
    phase_ps -= phase_ps[-1]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    upper.plot(time_s * 1e6, wave["v(vctl)"], linewidth=0.8)
    upper.set_ylabel("vctl (V)")
    upper.axvspan((time_s[-1] - JUDGE_CYCLES / REF_HZ) * 1e6, time_s[-1] * 1e6,
                  color="0.9", label="judged window")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(edges * 1e6, phase_ps, linewidth=0.8)
    lower.set_ylabel("output phase (ps)")
    lower.set_xlabel("time (us)")
    upper.set_title(title.format(word=target / REF_HZ), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] not in RUNS):
        raise SystemExit(f"usage: python3 -m ullfracn.lockplot RUN_FOLDER OUTPUT_PNG [{'|'.join(RUNS)}]")
    plot(*argv)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
