# ==========================================================================
# pfdcp.py : detector and pump figures for the model
# ==========================================================================

import pathlib
import re

import numpy as np

from .ngspice import run as run_ngspice

CELLS = 16
ICP_NOMINAL = 95e-6
CHARGE_POINTS = 33


def _figures(log, names):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    if missing := sorted(set(names) - set(found)):
        raise RuntimeError(f"the pump runs lack {', '.join(missing[:4])}")
    return found


def _bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# ---------------------------------------------------------------- decks
def cell_deck(header, netlist, vdd, pump_code, vctl):
    """Every cell alone on each path and side, output held at vctl."""
    sels = " ".join(f"s{index}" for index in reversed(range(CELLS)))
    pump = " ".join(f"p{index}" for index in reversed(range(5)))
    lines = [
        "pump cells one at a time",
        f".include {header}",
        f".include {netlist}",
        f"vdd   VDD 0 {vdd}",
        "vua   up_a 0 0",
        "vda   dn_a 0 0",
        "vub   up_b 0 0",
        "vdb   dn_b 0 0",
    ]
    lines += [f"vs{index} s{index} 0 0" for index in range(CELLS)]
    lines += [f"vp{index} p{index} 0 {vdd if bit else 0}"
              for index, bit in zip(reversed(range(5)), _bits(pump_code, 5))]
    lines += [f"vt{index} t{index} 0 {vdd if index == 4 else 0}" for index in range(5)]
    lines += [
        "xbias 0 0 0 ibias vnc VDD 0 bias",
        "cvnc  vnc 0 1p",
        f"xcp   up_a dn_a up_b dn_b {sels} {pump} t4 t3 t2 t1 t0 ibias out VDD 0 cp",
        f"vout  out 0 {vctl}",
        ".control",
        "set num_threads=1",
    ]
    for path in ("a", "b"):
        for side, sign in (("up", 1), ("dn", -1)):
            source = f"v{side[0]}{path}"
            lines.append(f"alter {source} dc={vdd}")
            for cell in range(CELLS):
                # the cell on this path, every other cell on the idle path
                for index in range(CELLS):
                    on_b = (index == cell) == (path == "b")
                    lines.append(f"alter vs{index} dc={vdd if on_b else 0}")
                lines.append("op")
                lines.append(f"let current = {sign} * i(vout)")
                lines.append(f'echo "cell_{side}_{path}_{cell} = $&current"')
            lines.append(f"alter {source} dc=0")
    for index in range(CELLS):
        lines.append(f"alter vs{index} dc=0")
    lines += ["alter vua dc=" + str(vdd), "op", "let current = i(vout)",
              'echo "icp_all_a = $&current"', ".endc", ".end", ""]
    return "\n".join(lines)


def overlap_deck(header, netlist, vdd):
    """One detector with reference and divider edges together."""
    return "\n".join([
        "detector reset overlap",
        f".include {header}",
        f".include {netlist}",
        f"vdd   VDD 0 {vdd}",
        f"vref  refs 0 pulse(0 {vdd} 2n 60p 60p 4n 10n)",
        f"vdiv  divs 0 pulse(0 {vdd} 2n 60p 60p 4n 10n)",
        "rref  refs ref 50",
        "rdiv  divs div 50",
        "xpfd  ref div up upb dn dnb VDD 0 pfd",
        "cup   up 0 5f",
        "cdn   dn 0 5f",
        ".control",
        "set num_threads=1",
        "tran 1p 18n",
        "* The flops may settle either way at the operating point, so the second",
        "* pair of edges is measured.",
        f"meas tran overlap_up trig v(up) val={vdd / 2} rise=1 td=10n targ v(up) val={vdd / 2} fall=1 td=10n",
        f"meas tran overlap_dn trig v(dn) val={vdd / 2} rise=1 td=10n targ v(dn) val={vdd / 2} fall=1 td=10n",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------- figures
def block_figures(folder, header, netlist, vdd, pump_code=16, vctl=0.85, period_s=1 / 1.2e9):
    """Cell currents, reset overlap, A/B skew and charge against phase.

    Cell currents and the overlap are simulated. The skew is taken as zero and
    the charge curve is the overlap and width times the measured currents,
    since neither the divider chain nor a pump transient is run here.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    names = [f"cell_{side}_{path}_{cell}" for path in "ab" for side in ("up", "dn")
             for cell in range(CELLS)] + ["icp_all_a"]
    run_ngspice(folder, "cells", cell_deck(header, netlist, vdd, pump_code, vctl))
    values = _figures((folder / "cells.log").read_text(), names)
    run_ngspice(folder, "overlap", overlap_deck(header, netlist, vdd))
    overlap = _figures((folder / "overlap.log").read_text(), ["overlap_up", "overlap_dn"])

    figures = {f"cell_{side}_{path}": np.array([values[f"cell_{side}_{path}_{cell}"]
                                                for cell in range(CELLS)])
               for path in "ab" for side in ("up", "dn")}
    for key, currents in figures.items():
        if not np.all(currents > 0):
            raise RuntimeError(f"{key} holds a current that is not positive")
    overlap_s = min(overlap.values())
    up = figures["cell_up_a"].sum()
    down = figures["cell_dn_a"].sum()
    phase = np.linspace(0.0, period_s, CHARGE_POINTS)
    charge = up * (phase + overlap_s) - down * overlap_s
    figures.update(overlap_s=overlap_s, skew_s=0.0, phase_s=phase, charge_c=charge,
                   offset_s=-(up - down) * overlap_s / up, icp_a=values["icp_all_a"])
    return figures
