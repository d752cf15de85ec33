# ==========================================================================
# pfdcp.py : detector and pump figures for the model
# ==========================================================================
# Stand-in until the detector and pump bench lands. Only the pump current is
# measured here, by two operating points of the pump and bias blocks. The
# detector figures are nominal: no skew, the reset overlap of the review
# estimate, and the cells sharing Icp equally with a linear charge law.

import pathlib
import re

import numpy as np

from .ngspice import run as run_ngspice

CELLS         = 16
OVERLAP_S     = 0.34e-9                     # reset overlap estimate at tt


def _level(bit, vdd):
    return f"{vdd}" if bit else "0"


def pump_deck(header, netlist, vdd, pump_code, vctl):
    code_bits = [(pump_code >> index) & 1 for index in (4, 3, 2, 1, 0)]
    pump = "\n".join(f"vp{4 - position} pump{4 - position} 0 {_level(bit, vdd)}"
                     for position, bit in enumerate(code_bits))
    return f"""pump current at one code, every cell on path A
.include {header}
.include {netlist}

vdd   VDD 0 {vdd}
vua   up_a  0 0
vda   dn_a  0 0
vub   up_b  0 0
vdb   dn_b  0 0
vsel  sel   0 0
{pump}
vt4   trim4 0 {vdd}
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
xbias 0 0 0 ibias vnc VDD 0 bias
xcp   up_a dn_a up_b dn_b sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+     pump4 pump3 pump2 pump1 pump0 trim4 trim3 trim2 trim1 trim0 ibias out VDD 0 cp
vout  out 0 {vctl}
cvnc  vnc 0 1p

.control
set num_threads=1
alter vua dc={vdd}
op
let upnow = i(vout)
echo "pump_up_a = $&upnow"
alter vua dc=0
alter vda dc={vdd}
op
let dnnow = -i(vout)
echo "pump_dn_a = $&dnnow"
.endc
.end
"""


def read_echo(log, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{name} missing from the pump run")
    return float(match.group(1))


def block_figures(folder, header, netlist, vdd, pump_code=16, vctl=0.85, period_s=1 / 1.2e9):
    if not 0 <= pump_code <= 31:
        raise ValueError(f"pump code {pump_code} is outside 0 to 31")
    folder = pathlib.Path(folder)
    name = f"pump{pump_code:02d}"
    header, netlist = (pathlib.Path(path).resolve() for path in (header, netlist))
    run_ngspice(folder, name, pump_deck(header, netlist, vdd, pump_code, vctl))
    log = (folder / f"{name}.log").read_text(errors="replace")
    up, dn = read_echo(log, "pump_up_a"), read_echo(log, "pump_dn_a")
    if not (up > 0 and dn > 0):
        raise RuntimeError(f"pump currents {up:.3g} A and {dn:.3g} A are not both positive")

    cell_up, cell_dn = np.full(CELLS, up / CELLS), np.full(CELLS, dn / CELLS)
    phase = np.linspace(0.0, period_s, 33)
    return {
        "cell_up_a": cell_up, "cell_dn_a": cell_dn,
        "cell_up_b": cell_up.copy(), "cell_dn_b": cell_dn.copy(),
        "overlap_s": OVERLAP_S, "skew_s": 0.0,
        "phase_s": phase, "charge_c": up * phase,
        "offset_s": 0.0, "icp_a": up,
    }
