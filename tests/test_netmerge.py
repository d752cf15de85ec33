# ==========================================================================
# test_netmerge.py : parallel fingers of an extracted netlist merged
# ==========================================================================

import pytest

from ullfracn import netmerge

EXTRACTED = """* cp, extracted by Magic
.subckt cp a b VDD VSS
X0 VDD g out VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=1
X1 out g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=1
X2 VDD g out VDD sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=1
X3 VDD g out VDD sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=1
X4 out g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42
+ l=0.15
X5 top VSS sky130_fd_pr__cap_mim_m3_1 l=31.6 w=31.6
Cw0 out VSS 1.2e-15
Cw1 g out 3e-17
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_fingers_on_the_same_nets_become_one_device():
    text, fingers, count = netmerge.merge(EXTRACTED)
    assert (fingers, count) == (5, 3)
    merged = devices(text)
    wide = [fields for fields in merged if "w=2" in fields]
    assert len(wide) == 1
    fields = wide[0]
    assert fields[1:5] == ["VDD", "g", "out", "VDD"]
    assert fields[-2:] == ["m=3", "mult=3"]

    # X1 is written source first, so its areas swap before the mean
    values = dict(field.split("=") for field in fields[6:])
    assert float(values["ad"]) == pytest.approx((0.28 + 0.28 + 0.57) / 3, rel=1e-5)
    assert float(values["as"]) == pytest.approx((0.57 + 0.57 + 0.28) / 3, rel=1e-5)
    assert float(values["pd"]) == pytest.approx((2.28 + 2.28 + 4.57) / 3, rel=1e-5)
    assert float(values["ps"]) == pytest.approx((4.57 + 4.57 + 2.28) / 3, rel=1e-5)


def test_other_sizes_nets_and_lines_are_kept():
    text, _, _ = netmerge.merge(EXTRACTED)
    merged = devices(text)
    assert any("w=1" in fields and "m=3" not in fields for fields in merged)
    assert any(fields[1:5] in (["out", "g", "VSS", "VSS"], ["VSS", "g", "out", "VSS"])
               and "l=0.15" in fields for fields in merged)
    for line in ("X5 top VSS sky130_fd_pr__cap_mim_m3_1 l=31.6 w=31.6", "Cw0 out VSS 1.2e-15",
                 "Cw1 g out 3e-17", ".subckt cp a b VDD VSS"):
        assert line in text.splitlines()
    assert text.splitlines()[-1] == ".ends"


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(" l=1\nX1", "\nX1", 1),
    lambda text: text.replace("ad=0.28 pd=2.28 as=0.57", "ad= pd=2.28 as=0.57", 1),
    lambda text: text.replace("w=2 l=1\nX2", "w=2 l=1 nf=2\nX2", 1),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text.replace(".subckt cp a b VDD VSS\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if "fet" not in line),
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(ValueError):
        netmerge.merge(garble(EXTRACTED))


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    source, target = tmp_path / "cp.spice", tmp_path / "cp_merged.spice"
    source.write_text(EXTRACTED)
    assert netmerge.main([str(source), str(target)]) == 0
    assert len(devices(target.read_text())) == 3
    assert "5 transistors into 3" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="netmerge"):
        netmerge.main([str(tmp_path / "missing.spice"), str(target)])
