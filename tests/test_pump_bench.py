# ==========================================================================
# test_pump_bench.py : pump mismatch and bus wiring figures
# ==========================================================================

import numpy as np
import pytest

from ullfracn import pump_bench


# ---------------------------------------------------------------- mismatch
def test_mismatch_known_answer():
    vctl = np.arange(0.6, 1.1001, 0.05)
    up = np.full(vctl.size, 100e-6)
    dn = np.full(vctl.size, 100e-6)
    dn[3] = 98e-6
    assert pump_bench.mismatch_pct(vctl, up, dn) == pytest.approx(200 * 2 / 198)


def test_mismatch_worst_in_both_orders():
    vctl = np.arange(0.6, 1.1001, 0.05)
    up = np.full(vctl.size, 100e-6)
    dn = np.full(vctl.size, 100e-6)
    up[2], dn[8] = 101e-6, 97e-6
    forward = pump_bench.mismatch_pct(vctl, up, dn)
    backward = pump_bench.mismatch_pct(vctl[::-1], dn[::-1], up[::-1])
    assert forward == pytest.approx(200 * 3 / 197)
    assert backward == pytest.approx(forward)


def test_mismatch_outside_window_ignored():
    vctl = np.arange(0.4, 1.3001, 0.05)
    up = np.full(vctl.size, 100e-6)
    dn = np.full(vctl.size, 100e-6)
    dn[0], dn[-1] = 50e-6, 50e-6
    assert pump_bench.mismatch_pct(vctl, up, dn) == pytest.approx(0)


def test_mismatch_short_sweep_fails():
    vctl = np.arange(0.6, 0.8001, 0.05)
    with pytest.raises(ValueError):
        pump_bench.mismatch_pct(vctl, np.ones(vctl.size), np.ones(vctl.size))


def test_mismatch_wrong_sign_fails():
    vctl = np.arange(0.6, 1.1001, 0.05)
    with pytest.raises(ValueError):
        pump_bench.mismatch_pct(vctl, np.full(vctl.size, 1e-4), np.full(vctl.size, -1e-4))


# ---------------------------------------------------------------- sweep files
def test_read_sweep(tmp_path):
    path = tmp_path / "sweep_a.txt"
    path.write_text(" 6.0e-01  9.5e-05  6.0e-01  9.4e-05\n 6.5e-01  9.6e-05  6.5e-01  9.5e-05\n")
    vctl, up, dn = pump_bench.read_sweep(path)
    assert list(vctl) == [0.6, 0.65]
    assert list(up) == [9.5e-05, 9.6e-05]
    assert list(dn) == [9.4e-05, 9.5e-05]


def test_read_sweep_garbled_fails(tmp_path):
    path = tmp_path / "sweep_a.txt"
    path.write_text(" 6.0e-01  9.5e-05  6.0e-01\n")
    with pytest.raises(ValueError):
        pump_bench.read_sweep(path)
    path.write_text(" 6.0e-01  9.5e-05  6.5e-01  9.4e-05\n")
    with pytest.raises(ValueError):
        pump_bench.read_sweep(path)
    path.write_text("")
    with pytest.raises(ValueError):
        pump_bench.read_sweep(path)


# ---------------------------------------------------------------- wiring
NETLIST = """* extracted
.subckt other bus_ua VSS
C0 bus_ua VSS 100f
.ends
.subckt cp up_a bus_ua
+ VDD VSS
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
C0 bus_ua VSS 1.5f
C1 bus_ub VSS 2e-15
C2 bus_ua bus_ub 0.25f
C3 bus_da VSS 3f
C4 bus_db a_1_2# 0.004p
C5 out VSS 10f
.ends
"""


def test_bus_capacitance_known_answer(tmp_path):
    path = tmp_path / "cp.spice"
    path.write_text(NETLIST)
    totals = pump_bench.bus_capacitance(pump_bench.subckt_lines(path))
    assert totals["bus_ua"] == pytest.approx(1.75)
    assert totals["bus_ub"] == pytest.approx(2.25)
    assert totals["bus_da"] == pytest.approx(3.0)
    assert totals["bus_db"] == pytest.approx(4.0)


def test_bus_capacitance_schematic_and_missing_net(tmp_path):
    assert pump_bench.bus_capacitance(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"]) is None
    with pytest.raises(ValueError):
        pump_bench.bus_capacitance(["C0 bus_ua VSS 1f", "C1 bus_ub VSS 1f", "C2 bus_da VSS 1f"])
    with pytest.raises(ValueError):
        pump_bench.bus_capacitance(["C0 bus_ua VSS"])


def test_value_suffixes():
    assert pump_bench.value("1.5f") == pytest.approx(1.5e-15)
    assert pump_bench.value("2e-15") == pytest.approx(2e-15)
    assert pump_bench.value("3P") == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        pump_bench.value("abc")


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "cp.spice"
    path.write_text(".subckt pfd a b\n.ends\n")
    with pytest.raises(ValueError):
        pump_bench.subckt_lines(path)


def test_deck_sweeps_both_paths():
    text = pump_bench.deck("h.spice", "n.spice", 1.8, "bias.spice")
    assert text.count("dc vout 0.6") == 4
    assert "wrdata sweep_a.txt up dn" in text and "wrdata sweep_b.txt up dn" in text
    assert "alter vsel dc=1.8" in text and "alter vsel dc=0" in text
