# ==========================================================================
# ngspice.py : batch runs of ngspice decks
# ==========================================================================

import pathlib
import re
import resource
import subprocess


def run(folder, name, text):
    """Write folder/name.sp, run it in batch mode, and return its CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if re.search(r"\berror\b|\bfatal\b|interrupted|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed on {path}: {first}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
