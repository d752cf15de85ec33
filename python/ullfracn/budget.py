# ==========================================================================
# budget.py : small-signal figures of the model bench
# ==========================================================================

import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import loopgain, noise

RING_WORDS = tuple(dict.fromkeys(loopgain.LOOP_WORDS + noise.JITTER_WORDS))
ESTIMATE = ("note: random jitter and phase noise are estimates from simulated impulse "
            "sensitivity and device noise (.noise); ngspice devices are silent in transient")


def small_signal(folder, header, netlist, vdd, pump=None, ring=None, mark=None):
    """Bandwidth, peaking and the noise budget, the spectra for the plot, and
    the reasons for any figure left out. ring, where given, holds the lock
    points of RING_WORDS as loopgain.ring_points returns them, and mark(name),
    where given, is called at the end of each stage."""
    mark = mark or (lambda name: None)
    folder = pathlib.Path(folder)
    for part in ("ring", "loop", "noise"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    if ring is None:
        ring = loopgain.ring_points(folder / "ring", header, netlist, RING_WORDS)
    figures, transfers, failures = loopgain.loop_figures(folder / "loop", header, netlist, vdd, ring,
                                                         ratios=RING_WORDS,
                                                         judged=loopgain.LOOP_WORDS, pump=pump)
    mark("loop gain")
    missing = [ratio for ratio in noise.JITTER_WORDS if ratio not in transfers]
    if missing:
        failures.append(f"no loop at N.F {missing}, so the noise budget is not run")
        return figures, None, failures

    # the words two at a time
    def one(ratio):
        return noise.budget(folder / "noise" / loopgain.word_label(ratio), header, netlist, vdd,
                            ring, transfers, ratio)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, noise.JITTER_WORDS))
    mark("noise budget")
    by_word, spectra = {}, None
    for ratio, (budget, word_spectra) in zip(noise.JITTER_WORDS, results):
        label = loopgain.word_label(ratio)
        by_word[ratio] = budget
        figures.update({f"{name}_{label}": value for name, value in budget.items()})
        if ratio == noise.TOP_WORD:
            spectra = word_spectra
    figures.update(noise.worst_budget(by_word))
    return figures, spectra, failures


def plot(spectra_path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(spectra_path)
    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=110)
    frequency = data["frequency"]
    axis.semilogx(frequency, data["free"], color="0.6", linestyle=":", label="ring, free running")
    for name, colour in (("ring", "C0"), ("pump", "C1"), ("filter", "C2")):
        axis.semilogx(frequency, noise.dbc_from_phase(data[name]), color=colour, label=name)
    axis.semilogx(data["residue_frequency"], noise.dbc_from_phase(data["residue_on"]), color="C3",
                  label="quantization, cancellation on")
    axis.semilogx(data["residue_frequency"], noise.dbc_from_phase(data["residue_off"]), color="C3",
                  linestyle="--", label="quantization, cancellation off")
    axis.axvspan(noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ, color="0.95", zorder=0)
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_title(f"Phase noise by source, N.F {noise.TOP_WORD}, estimate")
    axis.grid(True, which="both", color="0.85", linewidth=0.5)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.budget")
    parser.add_argument("--plot", nargs=2, metavar=("RUN_DIR", "PNG"), required=True,
                        help="plot the spectra a model run left in RUN_DIR")
    options = parser.parse_args(argv)
    plot(pathlib.Path(options.plot[0]) / "phase_noise.npz", options.plot[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
