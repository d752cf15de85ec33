# ==========================================================================
# ngspice.py : batch runs of ngspice decks
# ==========================================================================

import os
import pathlib
import re
import resource
import subprocess

from .spiceraw import read_raw

# Linear solver of the loop, ring, ring-kick and pump skew and static decks.
# KLU solves the same equations as ngspice's default Sparse solver. With it
# (ngspice 45, 2026-12-21), 12 ns of the loop's whole deck at tt gave output
# edges within 1e-5 ps in 76% of the CPU time, a tuning deck of the model
# gave ring frequencies within 0.2 ppm in 58%, the ring-kick deck 75%, the
# skew deck 85% and the static deck 79% with the same currents to 3e-16 A.
# The other decks keep Sparse: the pump's charge session stopped at its
# first step with KLU (timestep too small at the trim code's source), the
# settling and lone-pulse decks gain 3 to 5%, and KLU breaks .noise.
SOLVER = "option klu"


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


def analysis_seconds(log):
    """The transient time that 'rusage trantime' prints, which is CPU time in a one-thread run."""
    found = re.findall(r"(?m)^Transient analysis time = (\S+)", log)
    if len(found) != 1:
        raise ValueError(f"expected one transient analysis time, found {len(found)}")
    return float(found[0])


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


class Session:
    """One ngspice process in pipe mode that keeps its circuit loaded, for a
    search whose next run depends on the last. Loading SKY130's models and
    expanding the cells costs about 10 s a process, which a session pays once.

    The deck holds the circuit without a .control block. Standard output goes
    to name.log and standard error to name.err, as for run. A line that
    matches a pattern of allowed, such as the report of a measure that may
    fail or the note of a transient paused by a stop command (PAUSED), is
    not taken as a failure."""

    FAILED = re.compile(r"\berror\b|\bfatal\b|interrupted|aborted", re.IGNORECASE)
    PAUSED = (r"^\s*(tran )?simulation interrupted\s*$",)

    def __init__(self, folder, name, text, allowed=()):
        self.allowed = [re.compile(pattern) for pattern in allowed]
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.err_path = self.folder / f"{name}.err"
        self.err = open(self.err_path, "w")
        self.marks = 0
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=self.err, text=True)
        self.command([])

    def command(self, lines):
        """Send lines and wait until ngspice has done them; returns what they printed."""
        self.marks += 1
        mark = f"session mark {self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"ngspice session {self.name} ended early") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice session {self.name} ended early")
            self.log.write(line)
            if line.strip() == mark:
                break
            printed.append(line)
        self.log.flush()
        self.err.flush()
        failed = [line for line in printed + self.err_path.read_text(errors="replace").splitlines()
                  if self.FAILED.search(line) and not any(pattern.search(line) for pattern in self.allowed)]
        if failed:
            raise RuntimeError(f"ngspice failed in {self.folder / self.name}.sp: "
                               f"{failed[0].strip()}")
        return "".join(printed)

    def raw(self, name, vectors):
        """Write the vectors of the last analysis to name.raw and read them back."""
        path = self.folder / f"{name}.raw"
        path.unlink(missing_ok=True)
        self.command([f"write {name}.raw {' '.join(vectors)}"])
        if not path.is_file():
            raise RuntimeError(f"ngspice wrote no {path.name} in {self.folder}")
        return read_raw(path)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        code = self.process.wait()
        self.log.close()
        self.err.close()
        return code

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        code = self.close()
        if kind is None and code != 0:
            raise RuntimeError(f"ngspice session {self.name} exited with code {code}")
        return False
