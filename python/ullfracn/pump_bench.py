# ==========================================================================
# pump_bench.py : drawn pump's UP/DN mismatch and bus wiring
# ==========================================================================
"""The pump into a held output, every cell on path A and then on path B.

UP and DN currents are swept over the lock range of vctl at the nominal pump
code, with the bias block feeding ibias as in the loop. The wiring
capacitance of the four buses is summed from the extracted netlist."""

import pathlib
import re
import sys

import numpy as np

from . import ngspice
from .netcount import logical_lines

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUSES = ("bus_ua", "bus_ub", "bus_da", "bus_db")
WINDOW = (0.6, 1.1)
STEP = 0.025
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


# ---------------------------------------------------------------- deck
def deck(header, netlist, vdd, bias):
    """Both paths' UP and DN sweeps, written as columns to sweep_PATH.txt."""
    low, high = WINDOW
    lines = [
        "pump alone into a held output",
        f".include {header}",
        f".include {netlist}",
        f".include {bias}",
        "",
        "* supplies",
        f"vdd   VDD 0 {vdd}",
        "vss   VSS 0 0",
        "",
        "* pulses, select and codes",
        "vua   up_a  0 0",
        "vda   dn_a  0 0",
        "vub   up_b  0 0",
        "vdb   dn_b  0 0",
        "vsel  sel   0 0",
        f"vp4   pump4 0 {vdd}",
        "vp3   pump3 0 0",
        "vp2   pump2 0 0",
        "vp1   pump1 0 0",
        "vp0   pump0 0 0",
        f"vt4   trim4 0 {vdd}",
        "vt3   trim3 0 0",
        "vt2   trim2 0 0",
        "vt1   trim1 0 0",
        "vt0   trim0 0 0",
        "",
        "* bias and pump",
        "xbias 0 0 0 ibias vnc VDD VSS bias",
        "cvnc  vnc 0 1p",
        "xcp   up_a dn_a up_b dn_b " + " ".join(["sel"] * 16),
        "+     pump4 pump3 pump2 pump1 pump0 trim4 trim3 trim2 trim1 trim0 ibias out VDD VSS cp",
        "vout  out 0 0.85",
        "",
        ".control",
    ]
    for path, select in (("a", 0), ("b", vdd)):
        lines += [
            f"alter vsel dc={select}",
            f"alter vu{path} dc={vdd}",
            f"dc vout {low} {high + STEP / 2} {STEP}",
            "let up = i(vout)",
            "set upplot = $curplot",
            f"alter vu{path} dc=0",
            f"alter vd{path} dc={vdd}",
            f"dc vout {low} {high + STEP / 2} {STEP}",
            "let up = {$upplot}.up",
            "let dn = -i(vout)",
            f"alter vd{path} dc=0",
            f"wrdata sweep_{path}.txt up dn",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- measurements
def read_sweep(path):
    """vctl, UP and DN currents from a wrdata file of two vectors."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}: unexpected line {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no sweep points")
    table = np.array(rows)
    if not np.allclose(table[:, 0], table[:, 2]):
        raise ValueError(f"{path}: UP and DN sweeps differ in vctl")
    return table[:, 0], table[:, 1], table[:, 3]


def mismatch_pct(vctl, up, dn, window=WINDOW):
    """Largest UP/DN mismatch over the window, as a share of their mean."""
    vctl, up, dn = (np.asarray(values, dtype=float) for values in (vctl, up, dn))
    inside = (vctl >= window[0] - 1e-9) & (vctl <= window[1] + 1e-9)
    if inside.sum() < 2 or vctl[inside].min() > window[0] + STEP or vctl[inside].max() < window[1] - STEP:
        raise ValueError("the sweep does not span the lock range of vctl")
    if np.any(up[inside] <= 0) or np.any(dn[inside] <= 0):
        raise ValueError("UP or DN current is not positive in the lock range")
    return float(np.max(200 * np.abs(up[inside] - dn[inside]) / (up[inside] + dn[inside])))


def value(text):
    """A SPICE number with an optional scale suffix (1.5f, 2e-15, 3p)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnuma])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SUFFIXES.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def subckt_lines(netlist, name="cp"):
    """The joined lines of one subcircuit of a netlist."""
    body, inside = [], False
    for line in logical_lines(pathlib.Path(netlist).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise ValueError(f"{netlist}: no subcircuit {name}")


def bus_capacitance(lines, nets=BUSES):
    """Sum of every capacitor on each net, in fF, or None with no capacitor at all."""
    totals = {net: 0.0 for net in nets}
    found = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"unparsed capacitor: {line!r}")
        found += 1
        farads = value(words[3].split("=")[-1])
        for net in {words[1], words[2]}:
            if net in totals:
                totals[net] += farads * 1e15
    if not found:
        return None
    empty = [net for net, total in totals.items() if total <= 0]
    if empty:
        raise ValueError(f"no capacitance on {', '.join(empty)} in an extracted netlist")
    return totals


# ---------------------------------------------------------------- bench
def main(argv):
    if argv[1:]:
        sys.stderr.write("usage: pump_bench (run through signoff)\n")
        return 2
    folder, header, netlist, vdd = ngspice.signoff_environment("pump_bench", vdd=True)
    ngspice.run(folder, "pump", deck(header, netlist, vdd, ROOT / "cells" / "bias.spice"))

    figures = {}
    for path in ("a", "b"):
        vctl, up, dn = read_sweep(folder / f"sweep_{path}.txt")
        figures[f"mismatch_{path}_pct"] = mismatch_pct(vctl, up, dn)
        middle = int(np.argmin(np.abs(vctl - 0.85)))
        figures[f"up_{path}_ua"] = up[middle] * 1e6
        figures[f"dn_{path}_ua"] = dn[middle] * 1e6
    figures["mismatch_pct"] = max(figures["mismatch_a_pct"], figures["mismatch_b_pct"])

    wiring = bus_capacitance(subckt_lines(netlist))
    if wiring is None:
        print("note: the pump netlist holds no capacitor, so no bus wiring figures (schematic run)",
              file=sys.stderr)
    else:
        for net, total in wiring.items():
            figures[f"{net}_ff"] = total
        figures["bus_up_diff_ff"] = wiring["bus_ub"] - wiring["bus_ua"]
        figures["bus_dn_diff_ff"] = wiring["bus_db"] - wiring["bus_da"]

    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
