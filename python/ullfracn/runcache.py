# ==========================================================================
# runcache.py : block figures reused between benches of one build
# ==========================================================================

import hashlib
import os
import pathlib
import tempfile
import zipfile

import numpy as np

from .netcount import logical_lines, parse_subcircuits

ROOT = pathlib.Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "cache"


def deck_text(deck):
    """A deck without its .include lines, whose paths name the run folder."""
    return "\n".join(line for line in logical_lines(deck)
                     if not line.lower().startswith(".include"))


def used_subcircuits(netlist, decks):
    """Text of the subcircuits of netlist (files or texts) that the decks
    instantiate, directly or through one another. A change in any other
    cell, such as a fault planted in the filter, leaves the key alone."""
    text = "\n".join(pathlib.Path(part).read_text() if isinstance(part, pathlib.Path) else part
                     for part in netlist)
    blocks, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if fields[0].lower().startswith(".ends"):
                current = None
    masters = parse_subcircuits(text)
    wanted, queue = set(), [name for deck in decks for name in top_masters(deck)]
    while queue:
        name = queue.pop()
        if name in blocks and name not in wanted:
            wanted.add(name)
            queue += [master for _, master, _ in masters[name]]
    return "\n".join("\n".join(blocks[name]) for name in sorted(wanted))


def top_masters(deck):
    """Subcircuits that the top level of a deck instantiates."""
    masters, depth = [], 0
    for line in logical_lines(deck):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif depth == 0 and word[0] == "x":
            positional = [field for field in line.split()[1:] if "=" not in field]
            if not positional:
                raise ValueError(f"garbled instance line: {line}")
            masters.append(positional[-1].lower())
    return masters


def spiceinit_text():
    """The init file that signoff gives ngspice, less its source path, which
    names the project's folder and moves when a fault runs in a copy."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = pathlib.Path(folder) / ".spiceinit" if folder else None
    if not (path and path.is_file()):
        return ""
    return "\n".join(line for line in path.read_text().splitlines() if "sourcepath" not in line)


def key(texts, values):
    """Digest of the texts (file contents, decks, sources) and values a run depends on."""
    digest = hashlib.sha256()
    for part in [*texts, repr(sorted(values.items()))]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def save(path, figures):
    """Write figures (names to numbers or arrays) in one step, so that a run
    reading beside a run writing finds the old file or the whole new one."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, suffix=".npz")
    os.close(handle)
    try:
        np.savez(scratch, **{name: np.asarray(value, dtype=float) for name, value in figures.items()})
        os.replace(scratch, path)
    finally:
        pathlib.Path(scratch).unlink(missing_ok=True)


def load(path):
    """Figures written by save, with numbers back as floats."""
    with np.load(path, allow_pickle=False) as stored:
        return {name: float(stored[name]) if stored[name].ndim == 0 else stored[name].copy()
                for name in stored.files}


def run_texts(header, netlist, decks, sources, libraries=()):
    """What a run of decks on a corner's header and netlist depends on: the
    header, the init file, the decks, the cells they use from the netlist and
    the libraries, and the source files that wrote and read the decks."""
    return [pathlib.Path(header).read_text(), spiceinit_text(), *map(deck_text, decks),
            used_subcircuits([pathlib.Path(netlist), *map(pathlib.Path, libraries)], decks),
            *(pathlib.Path(path).read_text() for path in sources)]


def reuse_run(kind, header, netlist, decks, sources, compute, libraries=(), values=None):
    """compute(), or the figures of an earlier run of the same decks (reuse)."""
    return reuse(kind, run_texts(header, netlist, decks, sources, libraries), values or {},
                 compute)


def reuse(kind, texts, values, compute, folder=None):
    """compute(), or the figures that an earlier run with the same inputs
    wrote. A file that cannot be read is run again and replaced."""
    path = pathlib.Path(folder or FOLDER) / kind / f"{key(texts, values)}.npz"
    if path.is_file():
        try:
            return load(path)
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
            pass
    figures = compute()
    save(path, figures)
    return figures
