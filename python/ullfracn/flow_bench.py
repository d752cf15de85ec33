# ==========================================================================
# flow_bench.py : routed logic's slack, violations, area and power
# ==========================================================================

import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
FLOW_SCRIPT  = ROOT / "flow" / "run.sh"
OWN_FOLDER   = ROOT / "build" / "flow_bench"
STAGE_DIR    = pathlib.Path("sky130hd") / "ullfracn" / "base"
CORNERS      = ("slow", "fast")

DRC_METRIC = "detailedroute__route__drc_errors"

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE  = re.compile(rf"^(\w+)\s+({NUMBER})\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s")


# ---------------------------------------------------------------- reports
def split_sections(text):
    """Lines of a corner report under each of its headings."""
    sections = {}
    current = None
    for line in text.splitlines():
        if re.match(r"^(Corner|Cells|Power at 50 MHz)\b", line):
            current = line.strip()
            if current in sections:
                raise ValueError(f"section '{current}' appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    return sections


def section_values(lines, names):
    """The named 'name value' lines of one section, each exactly once."""
    values = {}
    for line in lines:
        match = VALUE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise ValueError(f"{match.group(1)} given twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return values


def section_power_w(lines):
    totals = [POWER_TOTAL.match(line.strip()) for line in lines]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ValueError(f"expected one power total, found {len(totals)}")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ValueError("power groups do not add up to the total")
    return total


def parse_corners(text):
    """Worst slack of both corners, cell area and the higher power at 50 MHz."""
    sections = split_sections(text)
    slack = {}
    power = {}
    for corner in CORNERS:
        if f"Corner: {corner}" not in sections:
            raise ValueError(f"no timing of the {corner} corner")
        slack[corner] = section_values(sections[f"Corner: {corner}"],
                                       ("setup_slack_ns", "hold_slack_ns"))
        if f"Power at 50 MHz: {corner}" not in sections:
            raise ValueError(f"no power of the {corner} corner")
        power[corner] = section_power_w(sections[f"Power at 50 MHz: {corner}"])
    if "Cells" not in sections:
        raise ValueError("no cell area")
    cells = section_values(sections["Cells"], ("cell_count", "cell_area_um2"))
    if cells["cell_count"] <= 0 or cells["cell_area_um2"] <= 0:
        raise ValueError("the layout holds no cell")
    return {
        "setup_slack_ns": min(slack[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns":  min(slack[corner]["hold_slack_ns"] for corner in CORNERS),
        "cell_count":     int(cells["cell_count"]),
        "cell_area_um2":  cells["cell_area_um2"],
        "power_mw":       1e3 * max(power.values()),
    }


def parse_route_drc(text):
    """Violations left after detailed routing, from the route step's metrics."""
    metrics = json.loads(text)
    if DRC_METRIC not in metrics:
        raise ValueError(f"no {DRC_METRIC} in the route metrics")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{DRC_METRIC} is not a count: {count!r}")
    return count


def parse_antennas(text):
    """Nets and pins that break the antenna rule, from check_antennas' report."""
    nets = pins = None
    for line in text.splitlines():
        match = re.match(r"^\[INFO ANT-\d+\] Found (\d+) net violations\.", line.strip())
        if match:
            nets = int(match.group(1))
        match = re.match(r"^\[INFO ANT-\d+\] Found (\d+) pin violations\.", line.strip())
        if match:
            pins = int(match.group(1))
    if nets is None or pins is None:
        raise ValueError("no violation counts in the antenna report")
    return nets, pins


# ---------------------------------------------------------------- run
def run_flow(work, log):
    if work.exists():
        shutil.rmtree(work)
    environment = dict(os.environ, FLOW_WORK=str(work))
    with open(log, "w") as stream:
        result = subprocess.run(["bash", str(FLOW_SCRIPT)], stdout=stream,
                                stderr=subprocess.STDOUT, cwd=ROOT, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"the flow exited with {result.returncode}, see {log}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", OWN_FOLDER))
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "work"

    try:
        run_flow(work, folder / "flow.log")
        reports = work / "reports" / STAGE_DIR
        logs = work / "logs" / STAGE_DIR
        figures = parse_corners((reports / "6_corners.rpt").read_text())
        route_drc = parse_route_drc((logs / "5_2_route.json").read_text())
        grt_nets, _ = parse_antennas((logs / "5_1_grt.log").read_text())
        antenna_nets, antenna_pins = parse_antennas((logs / "5_2_route.log").read_text())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow bench did not run: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets_grt = {grt_nets}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if antenna_nets or antenna_pins:
        print("flow bench failed: antenna violations remain after detailed routing",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
