# ==========================================================================
# build.py : compile the co-simulated logic and the oscillator model
# ==========================================================================

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"

# Names that the model decks expect in their run folder. ngspice lowers the
# case of d_cosim paths, so they stay in lower case.
DATAPATH_VVP = "datapath.vvp"
DIVIDER_SO = "divider.so"
LOGIC_SO = "logic.so"
OSC_OSDI = "osc.osdi"
TURNS_OSDI = "osc_turns.osdi"

F_BITS = 20

# the datapath's pipeline depth in the compiled image, which the benches'
# pre-run must match
LATENCY_PARAMETER = re.compile(r'\.param/l "LATENCY" .*\+C4<([01]+)>;')


class BuildError(RuntimeError):
    pass


def _run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BuildError(f"{what}: {error}") from None
    if done.returncode != 0:
        text = (done.stderr + done.stdout).strip().splitlines()
        raise BuildError(f"{what} failed: " + " | ".join(text[-8:]))
    return done


def _folder(workdir):
    folder = Path(workdir).resolve()
    if not folder.is_dir():
        raise BuildError(f"{folder} is not a folder")
    return folder


def check_word(n_int, f_frac):
    """Refuse a frequency word outside the datapath's range of 12.0 to 24.0."""
    if int(n_int) != n_int or int(f_frac) != f_frac:
        raise ValueError(f"N and F must be integers, not {n_int!r} and {f_frac!r}")
    if not 0 <= f_frac < 1 << F_BITS:
        raise ValueError(f"F = {f_frac} does not fit in {F_BITS} bits")
    ratio = n_int + f_frac / (1 << F_BITS)
    if not 12.0 <= ratio <= 24.0:
        raise ValueError(f"N.F = {ratio:.6f} is outside 12.0 to 24.0")
    return ratio


# ---------------------------------------------------------------- datapath
def build_datapath(workdir, n_int, f_frac, cancel=True, dither=True, dwa=True, mod_latency=0, sources=None):
    """Compile the datapath wrapper with its frequency word into workdir/datapath.vvp."""
    check_word(n_int, f_frac)
    if mod_latency not in (0, 1):
        raise ValueError(f"MOD_LATENCY must be 0 or 1, not {mod_latency!r}")
    if sources is None:
        sources = sorted(RTL.glob("*.sv"))
    sources = [Path(source).resolve() for source in sources]
    if not sources:
        raise BuildError(f"no SystemVerilog sources in {RTL}")
    if missing := [str(source) for source in sources if not source.is_file()]:
        raise BuildError(f"missing sources: {', '.join(missing)}")

    folder = _folder(workdir)
    target = folder / DATAPATH_VVP
    target.unlink(missing_ok=True)
    values = {"N_INT": int(n_int), "F_FRAC": int(f_frac), "CANCEL": int(bool(cancel)),
              "DITHER": int(bool(dither)), "DWA": int(bool(dwa)), "MOD_LATENCY": mod_latency}
    command = ["iverilog", "-g2012", "-s", "datapath_cosim", "-o", str(target)]
    command += [f"-Pdatapath_cosim.{name}={value}" for name, value in values.items()]
    command += [str(MODEL / "datapath_cosim.sv"), *map(str, sources)]
    _run(command, folder, "iverilog")
    if not target.is_file():
        raise BuildError(f"iverilog wrote no {target}")

    # build.py also runs as a script for the oscillator alone
    from . import datapath_ref

    found = LATENCY_PARAMETER.findall(target.read_text())
    if len(found) != 1 or int(found[0], 2) != datapath_ref.LATENCY:
        target.unlink()
        raise BuildError(f"the datapath's LATENCY is {', '.join(str(int(v, 2)) for v in found) or 'missing'}, "
                         f"the reference's {datapath_ref.LATENCY}")
    return target


# ---------------------------------------------------------------- divider
def build_divider(workdir, mod_latency=0, start=6):
    """Verilate the behavioural divider into workdir/divider.so for d_cosim."""
    if mod_latency not in (0, 1):
        raise ValueError(f"MOD_LATENCY must be 0 or 1, not {mod_latency!r}")
    if not 1 <= start <= 31:
        raise ValueError(f"the first interval of {start} edges is outside 1 to 31")

    folder = _folder(workdir)
    target = folder / DIVIDER_SO
    target.unlink(missing_ok=True)
    # vlnggen names its library after a .v source and reads inputs.h from the
    # working folder, so it runs on a copy in a folder of its own.
    scratch = folder / "divider_build"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    shutil.copy(MODEL / "divider_model.sv", scratch / "divider.v")
    command = ["ngspice", "vlnggen", "--", "-sv", "--top-module", "divider_model",
               f"-GMOD_LATENCY={mod_latency}", f"-GSTART={start}", "divider.v"]
    _run(command, scratch, "vlnggen")
    built = scratch / DIVIDER_SO
    if not built.is_file():
        raise BuildError(f"vlnggen wrote no {built}")
    shutil.move(built, target)
    shutil.rmtree(scratch, ignore_errors=True)
    return target


# ---------------------------------------------------------------- model logic
def build_logic(workdir, top="digital_model", sources=None, parameters=None):
    """Verilate a model wrapper with the RTL into workdir/logic.so for d_cosim."""
    if sources is None:
        sources = [MODEL / f"{top}.sv", MODEL / "divider_model.sv", *sorted(RTL.glob("*.sv"))]
    sources = [Path(source).resolve() for source in sources]
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise BuildError(f"missing sources: {', '.join(missing)}")

    folder = _folder(workdir)
    target = folder / LOGIC_SO
    target.unlink(missing_ok=True)
    # vlnggen names its library after one .v file, so the sources are joined
    # into one in a folder of its own.
    scratch = folder / "logic_build"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    (scratch / "logic.v").write_text("\n".join(path.read_text() for path in sources))
    # The library is compiled without optimization, which takes a third off
    # the build. The deck calls it only at events, so the run is no slower.
    command = ["ngspice", "vlnggen", "--", "-sv", "--top-module", top, "-CFLAGS", "-O0"]
    command += [f"-G{name}={value}" for name, value in (parameters or {}).items()]
    _run(command + ["logic.v"], scratch, "vlnggen")
    built = scratch / LOGIC_SO
    if not built.is_file():
        raise BuildError(f"vlnggen wrote no {built}")
    shutil.move(built, target)
    shutil.rmtree(scratch, ignore_errors=True)
    return target


# ---------------------------------------------------------------- oscillator
def build_osc(workdir, source=None, name=OSC_OSDI):
    """Compile model/osc.va (or source) into workdir/name."""
    source = Path(source or MODEL / "osc.va").resolve()
    if not source.is_file():
        raise BuildError(f"missing source {source}")
    folder = _folder(workdir)
    target = folder / name
    target.unlink(missing_ok=True)
    _run(["openvaf", str(source), "-o", str(target)], folder, "openvaf")
    if not target.is_file():
        raise BuildError(f"openvaf wrote no {target}")
    return target


def build_turns(workdir):
    """Compile the model bench's oscillator and pacer, model/osc_turns.va."""
    return build_osc(workdir, MODEL / "osc_turns.va", TURNS_OSDI)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.build")
    parser.add_argument("what", choices=["datapath", "divider", "osc"])
    parser.add_argument("--folder", default=".")
    parser.add_argument("--n-int", type=int, default=23)
    parser.add_argument("--f-frac", type=int, default=1038090)
    parser.add_argument("--classical", action="store_true", help="cancellation off")
    parser.add_argument("--no-dither", action="store_true")
    parser.add_argument("--no-dwa", action="store_true")
    parser.add_argument("--mod-latency", type=int, default=0)
    parser.add_argument("--start", type=int, default=6)
    options = parser.parse_args(argv)

    # A build failure is printed as an ngspice-style error line, so that a
    # deck that ran this command is voided rather than hanging in d_cosim.
    try:
        if options.what == "datapath":
            build_datapath(options.folder, options.n_int, options.f_frac, cancel=not options.classical,
                           dither=not options.no_dither, dwa=not options.no_dwa, mod_latency=options.mod_latency)
        elif options.what == "divider":
            build_divider(options.folder, options.mod_latency, options.start)
        else:
            build_osc(options.folder)
    except (BuildError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
