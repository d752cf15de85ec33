# ==========================================================================
# crossings.py : block benches at the crossings of the ranges
# ==========================================================================

import argparse
import datetime
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = "benches/crossings.toml"
CORNERS = ("slow_cold", "fast_hot_low", "ss_rc_low", "ff_rc_high")
REPORT = ROOT / "doc" / "crossings.md"

# shortest bench of each block
BENCHES = (
    ("ring", "ring_start"),
    ("buffer", "buffer"),
    ("divider", "divider"),
    ("retime", "retime"),
    ("pfd", "pfd"),
    ("cp", "cp"),
    ("bias", "bias"),
)

CORNER_TEXT = {
    "slow_cold":    "ss devices, 1.71 V, -40 C, typical R and C",
    "fast_hot_low": "ff devices, 1.71 V, 125 C, typical R and C",
    "ss_rc_low":    "ss devices, 1.71 V, 125 C, low R and C",
    "ff_rc_high":   "ff devices, 1.89 V, -40 C, high R and C",
}


# ---------------------------------------------------------------- reading
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def value(text):
    """A figure as signoff sim sums it up: one number, a span 'a..b' of the
    values printed under one name, 'a and N more', or 'none' for a measure
    that the bench lets fail."""
    text = text.strip()
    if re.fullmatch(NUMBER, text):
        return float(text)
    span = re.fullmatch(rf"({NUMBER})\.\.({NUMBER})", text)
    if span:
        return (float(span.group(1)), float(span.group(2)))
    if text == "none":
        return text
    more = re.fullmatch(rf"({NUMBER}) and (\d+) more", text)
    if more:
        return (float(more.group(1)), int(more.group(2)))
    raise ValueError(f"unparsed value {text!r}")


def shown(figure):
    if isinstance(figure, str):
        return figure
    if isinstance(figure, float):
        return f"{figure:.4g}"
    first, second = figure
    if isinstance(second, int):
        return f"{first:.4g} and {second} more"
    return f"{first:.4g} to {second:.4g}"


def figures(text, bench, corner):
    """Figures of one `signoff sim` run, from its 'BENCH CORNER: a=1, b=2' line."""
    pattern = rf"^{re.escape(bench)} {re.escape(corner)}: (.+)$"
    lines = re.findall(pattern, text, re.MULTILINE)
    if len(lines) != 1:
        raise ValueError(f"{bench} at {corner}: expected one line of figures, found {len(lines)}")
    values = {}
    for item in lines[0].split(", "):
        name, equals, number = item.partition("=")
        if not equals or not name.strip():
            raise ValueError(f"{bench} at {corner}: unparsed figure {item!r}")
        try:
            values[name.strip()] = value(number)
        except ValueError as error:
            raise ValueError(f"{bench} at {corner}: {name.strip()}: {error}") from error
    return values


# ---------------------------------------------------------------- runs
def outcome(bench, corner, text, code=0):
    if code != 0:
        return None, f"exit code {code}"
    try:
        return figures(text, bench, corner), ""
    except ValueError as error:
        return None, str(error)


def reread(bench, corner, folder):
    log = folder / f"{bench}.{corner}.log"
    if not log.is_file():
        return None, f"{log.relative_to(ROOT)} is missing"
    return outcome(bench, corner, log.read_text())


def run(bench, corner, folder):
    log = folder / f"{bench}.{corner}.log"
    # one output folder a run, as two runs of one bench may not share one
    out = folder / "runs" / f"{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
                           "--out", str(out.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    return outcome(bench, corner, done.stdout, done.returncode)


def report(results):
    today = datetime.date.today().isoformat()
    lines = ["# Block benches at the crossings", "",
             f"Made by `make crossings` (python/ullfracn/crossings.py) on {today}, on the "
             "schematics. Each block's shortest bench ran once at each crossing below, "
             "with `signoff sim benches/crossings.toml BENCH --corner CORNER`.", "",
             "| Crossing | Devices, supply, temperature, passives |", "|---|---|"]
    lines += [f"| {corner} | {CORNER_TEXT[corner]} |" for corner in CORNERS]
    for block, bench in BENCHES:
        lines += ["", f"## {block} ({bench} bench)", ""]
        failed = [(corner, why) for corner in CORNERS for values, why in [results[bench, corner]]
                  if values is None]
        for corner, why in failed:
            lines.append(f"The run at {corner} failed: {why}.")
        names = sorted({name for corner in CORNERS for values, _ in [results[bench, corner]]
                        if values for name in values})
        if not names:
            continue
        if failed:
            lines.append("")
        lines += ["| Figure | " + " | ".join(CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        for name in names:
            cells = []
            for corner in CORNERS:
                values, _ = results[bench, corner]
                cells.append(shown(values[name]) if values and name in values else "")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ullfracn.crossings")
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once")
    parser.add_argument("--only", nargs="+", metavar="BENCH",
                        help="run these benches again and read the others from their last logs")
    options = parser.parse_args(argv)
    known = [bench for _, bench in BENCHES]
    if options.only and not set(options.only) <= set(known):
        raise SystemExit(f"crossings: --only takes {', '.join(known)}")
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)

    pairs = [(bench, corner) for _, bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        outcomes = list(pool.map(
            lambda pair: (run if not options.only or pair[0] in options.only else reread)(*pair, folder),
            pairs))
    results = dict(zip(pairs, outcomes))
    REPORT.write_text(report(results))
    failures = [f"{bench} at {corner}: {why}" for (bench, corner), (values, why)
                in results.items() if values is None]
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
