# ==========================================================================
# test_layout.py : drawn pump ports, script arguments, dump-gate drive
# ==========================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# labels of the top cell that sit on a shape of their own metal
PROBE = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
found = {}
for metal in (68, 69, 70, 71):
    drawn = db.Region(top.begin_shapes_rec(layout.layer(metal, 20)))
    for shape in top.shapes(layout.layer(metal, 5)).each():
        if shape.is_text():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not drawn.interacting(spot).is_empty():
                found.setdefault(shape.text.string, []).append(metal)
print(json.dumps({"top": top.name, "labels": found}))
"""


def klayout_python():
    """$PYTHON_EXE where it is set, as in the Makefile, else the Python of the tests."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def schematic_ports():
    text = (ROOT / "cells" / "cp.spice").read_text()
    head = re.search(r"^\.subckt cp (.*?)^\*", text, re.S | re.M).group(1)
    return head.replace("+", " ").split()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "cp.gds"
    subprocess.run([klayout_python(), str(ROOT / "layout" / "cp.py"), str(gds)], check=True,
                   capture_output=True)
    probe = subprocess.run([klayout_python(), "-c", PROBE, str(gds)], check=True, capture_output=True,
                           text=True)
    return json.loads(probe.stdout)


def test_top_cell_is_cp(drawn):
    assert drawn["top"] == "cp"


def test_every_port_is_labelled_on_metal(drawn):
    ports = schematic_ports()
    assert len(ports) == 34
    assert sorted(drawn["labels"]) == sorted(ports)


@pytest.mark.parametrize("arguments", [[], ["cp.txt"], ["a.gds", "b.gds"]])
def test_script_refuses_garbled_arguments(arguments, tmp_path):
    result = subprocess.run([klayout_python(), str(ROOT / "layout" / "cp.py")] + arguments,
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
    assert not any(tmp_path.iterdir())


def schematic_devices():
    """(name, drain, gate, source, model) of every transistor line of the pump."""
    devices = []
    for line in (ROOT / "cells" / "cp.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("x") and "fet" in fields[5]:
            devices.append((fields[0], fields[1], fields[2], fields[3], fields[5]))
    return devices


@pytest.mark.parametrize("bus", ["bus_ua", "bus_ub", "bus_da", "bus_db"])
def test_dump_pmos_turns_off_after_out_pmos(bus):
    devices = schematic_devices()
    pmos = {(d, s): g for _, d, g, s, model in devices if "pfet" in model}
    out_gate, dump_gate = pmos[("out", bus)], pmos[("dump", bus)]
    inverter = {(d, g, model[-9:]) for _, d, g, s, model in devices if s in ("VDD", "VSS")}
    assert (dump_gate, out_gate, "pfet_01v8") in inverter
    assert (dump_gate, out_gate, "nfet_01v8") in inverter
