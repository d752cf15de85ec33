# ==========================================================================
# test_runcache.py : figures reused between benches of one build
# ==========================================================================

import numpy as np
import pytest

from ullfracn import runcache


class Counter:
    def __init__(self, figures):
        self.figures, self.calls = figures, 0

    def __call__(self):
        self.calls += 1
        return self.figures


FIGURES = {"icp_a": 9.5e-5, "cell_up_a": np.linspace(5.9e-6, 6.1e-6, 16), "skew_s": -1.2e-12}


def test_same_inputs_run_once_and_read_back_equal(tmp_path):
    compute = Counter(FIGURES)
    first = runcache.reuse("pump", ["header", "netlist"], {"vdd": 1.8}, compute, tmp_path)
    second = runcache.reuse("pump", ["header", "netlist"], {"vdd": 1.8}, compute, tmp_path)
    assert compute.calls == 1
    assert first is FIGURES
    assert isinstance(second["icp_a"], float) and second["icp_a"] == FIGURES["icp_a"]
    assert second["skew_s"] == FIGURES["skew_s"]
    assert np.array_equal(second["cell_up_a"], FIGURES["cell_up_a"])


@pytest.mark.parametrize("texts, values", [(["header", "netlist 2"], {"vdd": 1.8}),
                                           (["netlist", "header"], {"vdd": 1.8}),
                                           (["header", "netlist"], {"vdd": 1.71})])
def test_any_changed_input_runs_again(tmp_path, texts, values):
    compute = Counter(FIGURES)
    runcache.reuse("pump", ["header", "netlist"], {"vdd": 1.8}, compute, tmp_path)
    runcache.reuse("pump", texts, values, compute, tmp_path)
    assert compute.calls == 2


def test_garbled_file_runs_again_and_is_replaced(tmp_path):
    compute = Counter(FIGURES)
    runcache.reuse("pump", ["header"], {}, compute, tmp_path)
    (stored,) = (tmp_path / "pump").glob("*.npz")
    stored.write_bytes(b"not a zip archive")
    again = runcache.reuse("pump", ["header"], {}, compute, tmp_path)
    assert compute.calls == 2 and again is FIGURES
    assert runcache.load(stored)["icp_a"] == FIGURES["icp_a"]


CELLS = """* The cells of bench model
.subckt inv a y VDD VSS
xp y a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
.subckt pfd ref div up VDD VSS
x1 ref up VDD VSS inv
.ends
.subckt filter in vctl VSS
xr in nz VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends
"""

DECK = """pump deck
.include /run/one/header.spice
.include /run/one/cells.spice
xpfda ref div
+     up VDD 0 pfd
vdd VDD 0 1.8
.end
"""


def test_used_subcircuits_follow_the_deck_and_skip_other_cells():
    used = runcache.used_subcircuits([CELLS], [DECK])
    assert ".subckt pfd" in used and ".subckt inv" in used and "filter" not in used
    changed_filter = CELLS.replace("l=20", "l=10")
    assert runcache.used_subcircuits([changed_filter], [DECK]) == used
    changed_inverter = CELLS.replace("w=0.5", "w=0.6")
    assert runcache.used_subcircuits([changed_inverter], [DECK]) != used


def test_deck_text_leaves_out_the_run_folder_only():
    other = DECK.replace("/run/one/", "/run/two/")
    assert runcache.deck_text(other) == runcache.deck_text(DECK)
    assert runcache.deck_text(DECK.replace("1.8", "1.71")) != runcache.deck_text(DECK)


def test_garbled_instance_fails():
    with pytest.raises(ValueError):
        runcache.top_masters("deck\nx1 a=1 b=2\n.end\n")


def test_init_file_counts_without_its_source_path(tmp_path, monkeypatch):
    one, two = tmp_path / "one", tmp_path / "two"
    for folder, root in ((one, "/work/project"), (two, "/var/tmp/copy/project")):
        folder.mkdir()
        (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(one))
    first = runcache.spiceinit_text()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(two))
    assert runcache.spiceinit_text() == first == "set ngbehavior=hsa"
    (two / ".spiceinit").write_text("set ngbehavior=ps\n")
    assert runcache.spiceinit_text() != first
