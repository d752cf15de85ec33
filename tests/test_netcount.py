# ==========================================================================
# test_netcount.py : device count of a netlist
# ==========================================================================

import pytest

from ullfracn.netcount import count_devices

NETLIST = """
.subckt inv a y VDD VSS
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ pull-up
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends
.subckt pair a y VDD VSS
x1 a m VDD VSS inv
x2 m y VDD VSS inv m=3
xr m VSS VSS sky130_fd_pr__res_high_po_1p41 l=10
xc y VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw y VSS 2f
.ends
"""


def test_count_known():
    counts = count_devices(NETLIST, "pair")
    assert counts == {"transistors": 8, "resistors": 1, "capacitors": 1}
    assert count_devices(NETLIST, "inv")["transistors"] == 2


def test_count_missing_master():
    with pytest.raises(ValueError):
        count_devices(NETLIST.replace("x2 m y VDD VSS inv", "x2 m y VDD VSS nand"), "pair")
    with pytest.raises(ValueError):
        count_devices(NETLIST, "top")
