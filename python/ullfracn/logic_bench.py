# ==========================================================================
# logic_bench.py : logic testbench and reset test in Icarus
# ==========================================================================

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
RTL         = ROOT / "rtl"
BENCHES     = ROOT / "tests" / "rtl"
LOOP_BENCH  = "logic_tb.sv"
RESET_BENCH = "ctrl_reset_tb.sv"
RUN_SECONDS = 1200

CASE_LINE    = re.compile(r"case (\S+): (\d+) passed, (\d+) failed")
SUMMARY_LINE = re.compile(r"logic bench: (\d+) cases, (\d+) checks passed, (\d+) failed")
RESET_LINE   = re.compile(r"reset test: (\d+) samples, (\d+) unknown output bits")


# ---------------------------------------------------------------- logs
def parse_bench(text):
    """Cases and failed checks of a logic_tb log, checked against its summary."""
    cases = [(name, int(passed), int(failed)) for name, passed, failed in CASE_LINE.findall(text)]
    summaries = SUMMARY_LINE.findall(text)
    if len(summaries) != 1:
        raise ValueError(f"expected one summary line, found {len(summaries)}")
    count, passed, failed = (int(value) for value in summaries[0])
    if not cases or count != len(cases):
        raise ValueError(f"summary gives {count} cases, the log holds {len(cases)}")
    if passed != sum(case[1] for case in cases) or failed != sum(case[2] for case in cases):
        raise ValueError("case counts do not add up to the summary")
    names = [case[0] for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("a case is reported twice")
    empty = [case[0] for case in cases if case[1] + case[2] == 0]
    if empty:
        raise ValueError(f"cases with no check: {', '.join(empty)}")
    return {"cases": len(cases), "failures": failed, "passed": passed}


def parse_reset(text):
    """Unknown output bits of a ctrl_reset_tb log."""
    lines = RESET_LINE.findall(text)
    if len(lines) != 1:
        raise ValueError(f"expected one reset summary line, found {len(lines)}")
    samples, unknown = (int(value) for value in lines[0])
    if samples == 0:
        raise ValueError("the reset test sampled no output")
    listed = len(re.findall(r"^unknown \S+\[\d+\] at ", text, re.MULTILINE))
    if listed != unknown:
        raise ValueError(f"{listed} unknown bits listed, the summary gives {unknown}")
    return unknown


# ---------------------------------------------------------------- runs
def compile_bench(bench, image):
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog in {RTL}")
    command = ["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(image),
               str(BENCHES / bench)] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")


def run_image(image, log):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=RUN_SECONDS)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp {image.name} exited with {result.returncode}")
    return result.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        compile_bench(LOOP_BENCH, folder / "logic_tb.vvp")
        compile_bench(RESET_BENCH, folder / "ctrl_reset_tb.vvp")
        bench = parse_bench(run_image(folder / "logic_tb.vvp", folder / "logic_tb.log"))
        unknown = parse_reset(run_image(folder / "ctrl_reset_tb.vvp", folder / "ctrl_reset_tb.log"))
    except (RuntimeError, ValueError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {bench['failures']}")
    print(f"cases = {bench['cases']}")
    print(f"checks = {bench['passed'] + bench['failures']}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
