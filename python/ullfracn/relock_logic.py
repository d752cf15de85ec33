# ==========================================================================
# relock_logic.py : model relock in band with the whole logic
# ==========================================================================

import argparse
import pathlib
import sys
import time
import tomllib

import numpy as np

from . import cold_start, model, ngspice, ringtune

ROOT   = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ullfracn.limits.toml"

# ---------------------------------------------------------------- settings
WORD         = model.RELOCK_TARGET_HZ / model.REF_HZ
LIMIT_ROW    = "relock"
# The step can spoil the lock window it falls in and the next one, and a
# failed window costs a rearm and two good windows before lock is declared.
STEP_WINDOWS = 2
STEPS        = ("low", "high")                  # the words at 0.7 V, then at 1.0 V
VECTORS      = ("time", "v(phase_t)", "v(band)", "v(pump)", "v(locked)", "v(vctl)",
                "v(cal_fail)", "v(lost_lock)")


# ---------------------------------------------------------------- limit
def spec_limit(row=LIMIT_ROW, path=LIMITS):
    """The specification's maximum of a row of the limits file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no limits file {path}")
    with path.open("rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise ValueError(f"{path.name} holds no single row {row!r} with a maximum")
    return float(found[0]["max"])


# ---------------------------------------------------------------- schedule
def loaded_word(ratio):
    """N.F as the registers hold it, to 2^-20."""
    n_bits, f_bits = model.word_bits(ratio)
    return int("".join(map(str, n_bits)), 2) + int("".join(map(str, f_bits)), 2) / 2**20


def relock_bound_cycles():
    """Reference cycles from a LOAD group's first write to the latest lock
    that the sequencer and lock detector allow when the band is kept."""
    windows = STEP_WINDOWS + cold_start.LOCK_WINDOWS
    return cold_start.WRITE_CYCLES + windows * cold_start.LOCK_WINDOW + cold_start.REARM_CYCLES


def schedule(bands_visited, words, ref_hz=model.REF_HZ):
    """Write groups of the LOADs, the time of each LOAD's reference edge,
    the end of each reading and the run's stop."""
    period = 1.0 / ref_hz
    first = cold_start.BUS_CYCLE + cold_start.lock_bound_cycles(bands_visited)
    groups, loads, ends = [], [], []
    for index, ratio in enumerate(words):
        cycle = first + index * relock_bound_cycles()
        writes = cold_start.user_writes(ratio)
        groups.append((cycle, writes))
        loads.append(cold_start.REF_START_S + (cycle + len(writes) - 1) * period)
        ends.append(cold_start.REF_START_S + (cycle + relock_bound_cycles()) * period)
    return groups, loads, ends, ends[-1]


# ---------------------------------------------------------------- readings
def checked_wave(wave):
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise ValueError(f"the run saved no {', '.join(missing)}")
    time = np.asarray(wave["time"], dtype=float)
    for name in VECTORS:
        values = np.asarray(wave[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} is not a finite vector as long as the time")
    if np.any(np.diff(time) < 0):
        raise ValueError("the time runs backwards")
    return wave


def turn_edges(time, turns):
    """Rising output edges, where the phase in turns passes a whole number."""
    time = np.asarray(time, dtype=float)
    turns = np.asarray(turns, dtype=float)
    if np.any(np.diff(turns) < 0):
        raise ValueError("the oscillator phase runs backwards")
    # ngspice repeats the time point at a source's breakpoint, such as each
    # bus write, so a sample that does not advance is dropped
    keep = np.concatenate([[True], np.diff(turns) > 0])
    whole = np.arange(np.ceil(turns[0]), np.floor(turns[-1]) + 1)
    return np.interp(whole, turns[keep], time[keep])


def before(wave, when):
    """The part of a wave up to a time."""
    keep = np.asarray(wave["time"]) <= when
    return {name: np.asarray(values)[keep] for name, values in wave.items()}


def lock_history(time, locked, start, stop):
    """'stayed', 'came back' or 'not declared again' for locked over
    [start, stop], with the first fall and the last rise after it."""
    falls = [value for value in cold_start.crossings(time, locked, 0.5, rising=False)
             if start < value <= stop]
    rises = [value for value in cold_start.crossings(time, locked, 0.5)
             if falls and falls[0] < value <= stop]
    at_end = float(np.interp(stop, time, locked)) > 0.5
    if not at_end:
        state = "not declared again"
    elif falls:
        state = "came back"
    else:
        state = "stayed"
    return state, (falls[0] if falls else None), (rises[-1] if rises else None)


def relock_reading(wave, ratio, load_s, end_s, limit_us):
    """Figures of one LOAD inside the band and its failures."""
    checked_wave(wave)
    time = np.asarray(wave["time"], dtype=float)
    if not time[0] <= load_s < end_s <= time[-1]:
        raise ValueError(f"the reading {load_s * 1e6:.3f} to {end_s * 1e6:.3f} us lies outside "
                         "the run")
    inside = (time >= load_s) & (time <= end_s)
    band = cold_start.code_at(wave, "band", load_s)
    codes = np.asarray(wave["v(band)"], dtype=float)[inside]
    figures = {
        "band_before": band,
        "band_after": cold_start.code_at(wave, "band", end_s),
        "pump_before": cold_start.code_at(wave, "pump", load_s),
        "pump_after": cold_start.code_at(wave, "pump", end_s),
    }
    failures = []
    if float(np.interp(load_s, time, wave["v(locked)"])) < 0.5:
        failures.append("locked was low at the LOAD")
    if np.any(np.abs(codes - band) > 0.5):
        failures.append(f"the band left {band}")
    for flag in ("cal_fail", "lost_lock"):
        if np.any(np.asarray(wave[f"v({flag})"], dtype=float)[inside] > 0.5):
            failures.append(f"{flag} was set")

    state, fall, rise = lock_history(time, wave["v(locked)"], load_s, end_s)
    figures["lock"] = state
    if fall is not None:
        figures["lock_fell_us"] = (fall - load_s) * 1e6
    if rise is not None:
        figures["lock_back_us"] = (rise - load_s) * 1e6
    if state == "not declared again":
        failures.append("lock was not declared again")

    counted = (time >= load_s - model.RELOCK_WINDOW_S) & (time <= end_s)
    edges = turn_edges(time[counted], np.asarray(wave["v(phase_t)"], dtype=float)[counted])
    try:
        figures["relock_us"] = model.settle_time(edges, ratio * model.REF_HZ, load_s) * 1e6
    except ValueError as error:
        failures.append(f"no relock time: {error}")
    else:
        if figures["relock_us"] > limit_us:
            failures.append(f"relock in {figures['relock_us']:.2f} us, over the "
                            f"specification's {limit_us:g} us")
    tail = inside & (time > end_s - cold_start.FINAL_WINDOW_S)
    figures["vctl_end_v"] = float(np.mean(np.asarray(wave["v(vctl)"], dtype=float)[tail]))
    return figures, failures


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.relock_logic")
    parser.add_argument("--header", required=True, help="corner header")
    parser.add_argument("--netlist", required=True, help="cells netlist")
    parser.add_argument("--folder", default="build/relock_logic", help="run folder")
    parser.add_argument("--word", type=float, default=WORD, help="N.F of the cold start")
    options = parser.parse_args(argv)

    for path in (options.header, options.netlist):
        if not pathlib.Path(path).is_file():
            print(f"Error: no {path}", file=sys.stderr)
            return 1
    header = str(pathlib.Path(options.header).resolve())
    netlist = str(pathlib.Path(options.netlist).resolve())
    folder = pathlib.Path(options.folder).resolve()
    vdd = ringtune.supply_volts(header)
    limit_us = spec_limit()
    ratio = options.word
    started = time.time()

    # band fits and the words of the locked band
    context = model.Model(folder / "model", header, netlist, vdd)
    cold_start.prepare_folder(folder / "cold")
    fits, visited = cold_start.band_fits(context, [ratio])
    band = context.count_band(ratio)
    if band not in fits:
        print(f"Error: band {band} lies past the bands searched", file=sys.stderr)
        return 1
    words = [loaded_word(word) for word in model.relock_words(fits[band])]
    figures = context.pump(model.PUMP_REFERENCE)
    groups, loads, ends, stop = schedule(visited[ratio], words)
    print(f"word = {ratio:g}")
    print(f"band_expected = {band}")
    for step, word in zip(STEPS, words):
        print(f"word_{step} = {word:.6f}")
    model.print_figures({f"load_{step}_us": load * 1e6 for step, load in zip(STEPS, loads)})
    print(f"stop_us = {stop * 1e6:.2f}")

    # one run from reset through both LOADs
    name = f"relock_{model.word_tag(ratio)}"
    text = cold_start.deck(header, netlist, vdd, fits, figures, ratio, stop, raw=f"{name}.raw",
                           later=groups)
    failures = []
    try:
        wave = ngspice.run_raw(folder / "cold", name, text)
    except RuntimeError as error:
        print(f"relock_logic: {error}", file=sys.stderr)
        return 1
    cpu = ngspice.analysis_seconds((folder / "cold" / f"{name}.log").read_text(errors="replace"))

    # cold start up to the first LOAD
    bound = cold_start.bound_seconds(visited[ratio])
    try:
        measured, missed = cold_start.judge(before(wave, loads[0]), ratio, bound)
    except ValueError as error:
        measured, missed = {}, [str(error)]
    model.print_figures({f"cold_{key}": value for key, value in measured.items()})
    failures += [f"cold start: {reason}" for reason in missed]
    if measured.get("band") not in (None, band):
        failures.append(f"the logic chose band {measured['band']}, the words come from band {band}")

    # each LOAD
    for step, word, load, end in zip(STEPS, words, loads, ends):
        try:
            reading, missed = relock_reading(wave, word, load, end, limit_us)
        except ValueError as error:
            reading, missed = {}, [str(error)]
        model.print_figures({f"{step}_{key}": value for key, value in reading.items()})
        failures += [f"LOAD of {word:.6f}: {reason}" for reason in missed]

    print(f"relock_limit_us = {limit_us:g}")
    print(f"transient_cpu_s = {cpu:.0f}")
    print(f"cpu_s = {model.cpu_seconds():.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    for failure in failures:
        print(f"relock_logic: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
