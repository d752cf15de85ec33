# ==========================================================================
# behave.py : variants of the behavioural loop bench
# ==========================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ullfracn import build
from ullfracn.ngspice import analysis_seconds

ROOT = build.ROOT
SIGNOFF = ROOT / "build" / "signoff" / "ullfracn.sim.behave"
BASE_RUN = SIGNOFF / "spec" / "behave" / "tt"
FIGURES = ("lock_ppm", "vctl_lock", "vctl_pp_mv", "error_pp_ps", "error_mean_ps", "path_a_pp_ps")

DATAPATH_BUILD = re.compile(r"(?m)^(shell .*-m ullfracn\.build datapath\b.*)$")
DIVIDER_BUILD = re.compile(r"(?m)^(shell .*-m ullfracn\.build divider\b.*)$")
OSC_BUILD = re.compile(r"(?m)^pre_shell .*build\.py osc\s*$\n?")
END = re.compile(r"(?m)^\.end\s*$")

VARIANTS = {
    "classical": "cancellation off",
    "sel_off":   "cancel mode with every cell on path A",
    "latency1":  "cancel mode, MOD_LATENCY 1 in datapath and divider",
}


# ---------------------------------------------------------------- decks
def variant_deck(text, name):
    """The generated cancel-mode deck changed into one of VARIANTS."""
    for pattern, what in ((DATAPATH_BUILD, "datapath build"), (DIVIDER_BUILD, "divider build"),
                          (OSC_BUILD, "oscillator build"), (END, ".end")):
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"the deck must hold exactly one {what} line")

    # The oscillator is built beside the deck, since the relative path of
    # the pre_shell line holds only in the signoff run folder.
    text = OSC_BUILD.sub("", text)
    if name == "classical":
        text = DATAPATH_BUILD.sub(r"\1 --classical", text)
    elif name == "sel_off":
        text = END.sub(".param sel_on = 0\n.end", text)
    elif name == "latency1":
        text = DATAPATH_BUILD.sub(r"\1 --mod-latency 1", text)
        text = DIVIDER_BUILD.sub(r"\1 --mod-latency 1", text)
    else:
        raise ValueError(f"unknown variant {name!r}; known: {', '.join(VARIANTS)}")
    return text


def figures(log, names=FIGURES):
    """{name: value} of the lines 'name = number' in an ngspice log."""
    found = {}
    for line in log.splitlines():
        if re.match(r"\s*(Error|error:)", line) or "simulation(s) aborted" in line:
            raise ValueError(f"the run failed: {line.strip()}")
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"the log lacks {', '.join(missing)}")
    return found


# ---------------------------------------------------------------- runs
def run_variant(name, deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    build.build_osc(folder)
    shutil.copy(BASE_RUN / "cells.spice", folder)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(SIGNOFF / "spice"))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {done.returncode}, see {folder / 'run.log'}")
    text = (folder / "run.log").read_text()
    return name, figures(text), analysis_seconds(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.behave")
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "behave"))
    options = parser.parse_args(argv)

    base = BASE_RUN / "run.sp"
    if not base.is_file():
        print(f"Error: no {base}; run signoff sim signoff/ullfracn.toml behave --corner tt first")
        return 1
    text = base.read_text()
    decks = {name: variant_deck(text, name) for name in options.variants}
    folder = Path(options.folder)
    shutil.rmtree(folder, ignore_errors=True)

    # two runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_variant, name, deck, folder / name) for name, deck in decks.items()]
        results = [job.result() for job in jobs]

    # the cancel-mode figures are those of the signoff run itself
    rows = results
    print(f"{'run':<10}" + "".join(f"{name:>15}" for name in FIGURES) + f"{'cpu_s':>10}")
    for name, values, cpu in rows:
        print(f"{name:<10}" + "".join(f"{values[key]:>15.4g}" for key in FIGURES) + f"{cpu:>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
