# ==========================================================================
# ngspice.py : batch runs of ngspice decks
# ==========================================================================

import os
import pathlib
import re
import resource
import subprocess

from .spiceraw import read_raw


def run(folder, name, text):
    """Write folder/name.sp, run it in batch mode, and return its CPU seconds.

    Standard output goes to name.log and standard error to name.err. ngspice
    writes its notes to standard error unbuffered, so one file for both can
    cut an echoed line in two."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, err = folder / f"{name}.log", folder / f"{name}.err"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out_handle, open(err, "w") as err_handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out_handle,
                                stderr=err_handle)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace") + err.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|\bfatal\b|interrupted|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed on {path}: {first}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_raw(folder, name, text):
    """Run a deck that writes name.raw, and return its waveforms."""
    raw = pathlib.Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    run(folder, name, text)
    if not raw.is_file():
        raise RuntimeError(f"ngspice wrote no {raw.name} in {folder}")
    return read_raw(raw)


def signoff_environment(bench, vdd=False, corner=False):
    """Run folder, header and netlist that signoff gives a command bench, with
    the supply and corner where asked; exits when run outside signoff."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    names += ["SIGNOFF_VDD"] if vdd else []
    names += ["SIGNOFF_CORNER"] if corner else []
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; run through signoff")
    values = [pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
              os.environ["SIGNOFF_NETLIST"]]
    values += [float(os.environ["SIGNOFF_VDD"])] if vdd else []
    values += [os.environ["SIGNOFF_CORNER"]] if corner else []
    return tuple(values)
