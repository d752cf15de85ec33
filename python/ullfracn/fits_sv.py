# ==========================================================================
# fits_sv.py : loop model fits for the logic testbench
# ==========================================================================

import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------- settings
CORNERS     = ("tt", "ss", "ff")
V0          = 0.85
DEGREE      = 3
FIT_WINDOW  = (0.4, 1.3)
OUTPUT      = ROOT / "tests" / "rtl" / "loop_fits.svh"

# Pump current at code 16 with vctl at 0.85 V: cp bench, pump datasheet Section 4.
PUMP_CODE16_A = {"tt": 94.9e-6, "ss": 76.2e-6, "ff": 119.6e-6}
PUMP_SOURCE   = "cp bench, Icp at code 16 and 0.85 V"

# Preset levels 1, 2, 3: bias bench, bias datasheet Section 4.
PRESET_V      = {"tt": (0.499, 0.850, 1.202), "ss": (0.478, 0.808, 1.143),
                 "ff": (0.523, 0.891, 1.261)}
PRESET_SOURCE = "bias bench, preset levels on the loop filter"

# Filter of the architecture at the RC corners of the design review (DR-2),
# with the 90 fF ring gate load of the loop bench beside C3.
FILTER_NOMINAL = {"r1": 6e3, "c1": 120e-12, "c2": 2.5e-12, "r3": 8e3, "c3": 0.25e-12}
RING_LOAD_F    = 90e-15
RC_FACTORS     = {"tt": (1.0, 1.0), "ss": (1.19, 1.115), "ff": (0.85, 0.89)}
FILTER_SOURCE  = "filter values at the RC corners of the design review, 90 fF ring load"

# Synthetic ring: 32 bands 6% apart, Kvco/f 0.35/V at 0.85 V with some
# bend, band 15.5 at 0.85 GHz at tt, the whole bank x0.8 at ss, x1.25 at ff.
SYNTH_BANDS   = 32
SYNTH_STEP    = 1.06
SYNTH_SLOPE   = 0.35
SYNTH_BEND    = -0.15
SYNTH_MIDDLE  = 0.85e9
SYNTH_SPREAD  = {"tt": 1.0, "ss": 0.8, "ff": 1.25}
SYNTH_VCTL    = (0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.1, 1.2, 1.3)
SYNTH_DESCRIPTION = ("synthetic tables, not ring runs: 32 bands 6% apart, Kvco/f 0.35/V "
                     "at 0.85 V, bank x0.8 at ss and x1.25 at ff")


# ---------------------------------------------------------------- tables
def read_tuning(path):
    """vctl values and a (bands, points) frequency table from a tuning CSV."""
    lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: expected a header and two or more bands")
    names = lines[0].split(",")
    if names[0] != "band":
        raise ValueError(f"{path}: first column must be band")
    columns = [index for index, name in enumerate(names) if name.startswith("f_")]
    if len(columns) < 3:
        raise ValueError(f"{path}: {len(columns)} vctl points, need 3 or more")
    vctl = np.array([float(names[index][2:]) for index in columns])

    rows = []
    for number, line in enumerate(lines[1:]):
        fields = line.split(",")
        if len(fields) != len(names):
            raise ValueError(f"{path}: band row {number} has {len(fields)} fields")
        if int(fields[0]) != number:
            raise ValueError(f"{path}: band {fields[0]} where {number} was expected")
        rows.append([float(fields[index]) for index in columns])
    table = np.array(rows)

    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{path}: missing or non-positive frequency")
    if np.any(np.diff(vctl) <= 0):
        raise ValueError(f"{path}: vctl points must increase")
    if np.any(np.diff(table, axis=0) < 0):
        raise ValueError(f"{path}: frequency falls with band code")
    return vctl, table


def fit_bands(vctl, table, window=FIT_WINDOW):
    """Polynomial coefficients k0..k3 of each band in (vctl - V0), in Hz.

    A table of three points (the ring bench's 0.5, 0.85 and 1.2 V) gives the
    parabola through them, the curve the gain calibration fits, with k3 = 0."""
    vctl = np.asarray(vctl, dtype=float)
    inside = (vctl >= window[0] - 1e-9) & (vctl <= window[1] + 1e-9)
    if inside.sum() < 3:
        raise ValueError("too few vctl points inside the fit window")
    degree = min(DEGREE, int(inside.sum()) - 1)
    x = vctl[inside] - V0
    fits = [np.polynomial.polynomial.polyfit(x, row[inside], degree)
            for row in np.asarray(table, dtype=float)]
    return np.array([np.pad(fit, (0, DEGREE - degree)) for fit in fits])


def synthetic_table(corner):
    """Frequencies of the synthetic ring at one corner, (bands, points)."""
    if corner not in SYNTH_SPREAD:
        raise ValueError(f"no synthetic ring at corner {corner!r}")
    bands = np.arange(SYNTH_BANDS)[:, None]
    du = np.array(SYNTH_VCTL)[None, :] - V0
    base = SYNTH_MIDDLE / SYNTH_STEP ** ((SYNTH_BANDS - 1) / 2)
    return SYNTH_SPREAD[corner] * base * SYNTH_STEP ** bands * (1 + SYNTH_SLOPE * du + SYNTH_BEND * du ** 2)


def write_tuning(path, vctl, table):
    header = "band," + ",".join(f"f_{value:.2f}" for value in vctl)
    rows = [header] + [f"{band}," + ",".join(f"{value:.6e}" for value in row)
                       for band, row in enumerate(table)]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------- include
def filter_values(corner):
    r_factor, c_factor = RC_FACTORS[corner]
    values = {name: value * (r_factor if name.startswith("r") else c_factor)
              for name, value in FILTER_NOMINAL.items()}
    values["c3"] += RING_LOAD_F
    return values


def render(fits, sources, description=None):
    """Text of loop_fits.svh from {corner: coefficients} and {corner: table path}."""
    if tuple(fits) != CORNERS:
        raise ValueError(f"fits must be given for {CORNERS} in that order")
    bands = {coefficients.shape[0] for coefficients in fits.values()}
    if len(bands) != 1:
        raise ValueError("every corner must have the same number of bands")
    count = bands.pop()
    if not 2 <= count <= 32:
        raise ValueError(f"{count} bands, the band code holds 2 to 32")

    names = ", ".join(str(sources[corner]) for corner in CORNERS)
    lines = [
        f"// Generated by python/ullfracn/fits_sv.py from {names}.",
        "// ============================================================================",
        "// loop_fits.svh : loop model fits at tt, ss and ff",
        "// ============================================================================",
        "",
    ]
    if description:
        lines += [f"// Band tables: {description}.", ""]
    lines += [
        f"// pump: {PUMP_SOURCE}",
        f"// presets: {PRESET_SOURCE}",
        f"// filter: {FILTER_SOURCE}",
        "",
        "localparam int  FIT_CORNERS = 3;",
        f"localparam int  FIT_BANDS   = {count};",
        f"localparam int  FIT_TERMS   = {DEGREE + 1};",
        f"localparam real FIT_V0      = {V0};",
        "",
        "string fit_corner  [FIT_CORNERS];",
        "real   fit_k       [FIT_CORNERS * FIT_BANDS * FIT_TERMS];",
        "real   fit_icp16   [FIT_CORNERS];",
        "real   fit_preset  [FIT_CORNERS * 4];",
        "real   fit_r1      [FIT_CORNERS];",
        "real   fit_c1      [FIT_CORNERS];",
        "real   fit_c2      [FIT_CORNERS];",
        "real   fit_r3      [FIT_CORNERS];",
        "real   fit_c3      [FIT_CORNERS];",
        "",
        "task automatic load_fits();",
    ]
    for index, corner in enumerate(CORNERS):
        filters = filter_values(corner)
        presets = (0.0,) + PRESET_V[corner]
        lines += [
            "",
            f"  // {corner}: {sources[corner]}",
            f"  fit_corner[{index}] = \"{corner}\";",
            f"  fit_icp16[{index}]  = {PUMP_CODE16_A[corner]:.4e};",
            f"  fit_r1[{index}]     = {filters['r1']:.4e};",
            f"  fit_c1[{index}]     = {filters['c1']:.4e};",
            f"  fit_c2[{index}]     = {filters['c2']:.4e};",
            f"  fit_r3[{index}]     = {filters['r3']:.4e};",
            f"  fit_c3[{index}]     = {filters['c3']:.4e};",
        ]
        for level, volts in enumerate(presets):
            lines.append(f"  fit_preset[{4 * index + level}] = {volts:.3f};")
        for band, row in enumerate(fits[corner]):
            base = (index * count + band) * (DEGREE + 1)
            terms = "  ".join(f"fit_k[{base + term}] = {value: .6e};" for term, value in enumerate(row))
            lines.append(f"  {terms}")
    lines += ["endtask", ""]
    return "\n".join(lines)


def generate(tables, output=OUTPUT, description=None):
    fits, sources = {}, {}
    for corner in CORNERS:
        if corner not in tables:
            raise ValueError(f"no tuning table for corner {corner}")
        vctl, table = read_tuning(tables[corner])
        fits[corner] = fit_bands(vctl, table)
        sources[corner] = relative(tables[corner])
    text = render(fits, sources, description)
    pathlib.Path(output).write_text(text)
    return text


def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(description="write the loop model fits of the logic testbench")
    parser.add_argument("tables", nargs="*", help="CORNER=PATH of a ring tuning table, for tt, ss and ff")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--description", help="the runs that made the tables, for the header")
    parser.add_argument("--synthetic", metavar="FOLDER",
                        help="write the synthetic tables into FOLDER and generate from them")
    options = parser.parse_args(argv)

    if options.synthetic:
        folder = pathlib.Path(options.synthetic)
        folder.mkdir(parents=True, exist_ok=True)
        tables = {}
        for corner in CORNERS:
            tables[corner] = folder / f"ring_synthetic_{corner}.csv"
            write_tuning(tables[corner], SYNTH_VCTL, synthetic_table(corner))
        generate(tables, options.output, SYNTH_DESCRIPTION)
        return 0

    tables = {}
    for item in options.tables:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            parser.error(f"expected CORNER=PATH with CORNER one of {CORNERS}, got {item!r}")
        tables[corner] = path
    generate(tables, options.output, options.description)
    return 0


if __name__ == "__main__":
    sys.exit(main())
