# ==========================================================================
# agreement.py : model comparison from a saved loop bench run
# ==========================================================================

import argparse
import pathlib
import sys

import numpy as np

from . import loop, model, ringtune
from .edges import frequency, rising_edges
from .spiceraw import read_raw


def bench_figures(text):
    """Figures that the loop bench printed, name to number. Stage lines are skipped."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("loop:"):
            continue
        name, separator, value = line.partition(" = ")
        if not separator:
            raise ValueError(f"unparsed line in the bench log: {line!r}")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{name.strip()} is not a number: {value!r}") from None
    for key in ("target_ghz", "band", "vctl_preset_v"):
        if key not in figures:
            raise ValueError(f"the bench log holds no {key}")
    return figures


def held_point(wave, vdd):
    """(vctl, frequency) over the read window of a held preset run, as loop.held reads it."""
    time_s = wave["time"]
    start = loop.PRESET_S - loop.PRESET_WINDOW_S
    edges = rising_edges(time_s, wave["v(xtop.vco)"], vdd / 2)
    edges = edges[edges >= start]
    if edges.size < 10:
        raise ValueError(f"only {edges.size} oscillator edges in the preset window")
    return float(np.mean(wave["v(vctl)"][time_s >= start])), frequency(edges)


def ring_curve(tune, band, vdd):
    """Frequencies of the band's tuning points from the two decks that ran them."""
    points = [(band, volts) for volts in ringtune.TUNE_VCTL]
    frequencies = []
    for part, letter in zip(loop.halves(points), "ab"):
        for index in range(len(part)):
            path = pathlib.Path(tune) / f"band{band:02d}{letter}_{index}.txt"
            time_s, (out, current) = ringtune.read_wrdata(path, 2)
            frequencies.append(ringtune.measure(time_s, out, current, vdd, ringtune.SETTLE_S)[0])
    return np.array(frequencies)


def saved_start(folder):
    """The settling run's start as the loop bench gave it to the model."""
    folder = pathlib.Path(folder)
    figures = bench_figures((folder / "command.log").read_text())
    header = folder / "header.spice"
    vdd = ringtune.supply_volts(header)
    loop.set_word(f"{figures['target_ghz'] * 1e9 / loop.REF_HZ:.6f}")
    band = int(figures["band"])
    tune_vctl = np.array(ringtune.TUNE_VCTL)
    ring_hz = ring_curve(folder / "tune", band, vdd)
    second = loop.second_preset(tune_vctl, ring_hz, loop.TARGET_HZ)
    points = [held_point(read_raw(folder / f"preset{preset}.raw"), vdd) for preset in (2, second)]
    law_v, law_hz = loop.deck_law(folder, header, folder / "cells.spice", vdd, band, tune_vctl,
                                  ring_hz, loop.TARGET_HZ, points)
    vctl = float(np.interp(loop.TARGET_HZ, law_hz, law_v))
    if abs(vctl - figures["vctl_preset_v"]) > 1e-4:
        raise ValueError(f"the rebuilt preset {vctl:.4f} V is not the bench's "
                         f"{figures['vctl_preset_v']:.4f} V")
    return {"header": header, "netlist": folder / "cells.spice", "vdd": vdd, "band": band,
            "law_v": law_v, "law_hz": law_hz, "vctl": vctl}


def saved_settle(folder, vdd):
    """The settling run as the loop bench gave it to the model: v(vco) drawn
    from its oscillator events, on times less the datapath's pre-run, which
    its alignment run shows."""
    folder = pathlib.Path(folder)
    fit = loop.divider_fit(read_raw(folder / "preset2.raw"), vdd)
    edges = loop.divider_edges(read_raw(folder / "settle_align.raw"), "v(div_a)", vdd)
    _, locked, _ = loop.locked_start(edges, loop.prerun())
    return loop.drawn_settle(read_raw(folder / "settle.raw"), (folder / "settle.vcd").read_text(),
                             fit, vdd, locked - float(edges[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.agreement")
    parser.add_argument("run", help="corner folder of a loop bench run")
    parser.add_argument("--out", help="folder of the model runs (default: RUN/agreement)")
    options = parser.parse_args(argv)
    folder = pathlib.Path(options.run)
    start = saved_start(folder)
    result = model.compare_with_loop(options.out or folder / "agreement", start["header"],
                                     start["netlist"], start["vdd"], start["law_v"],
                                     start["law_hz"], start["vctl"],
                                     saved_settle(folder, start["vdd"]),
                                     loop.TARGET_HZ / loop.REF_HZ, loop.PUMP_CODE, start["band"])
    loop.report_model(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
