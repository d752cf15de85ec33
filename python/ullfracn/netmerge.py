# ==========================================================================
# netmerge.py : parallel fingers of an extracted netlist merged
# ==========================================================================
# Magic writes every finger of a drawn transistor as a device of its own, and
# the loop bench's CPU time follows the device count. Fingers of one model,
# width and length on the same four nets are one device with m = N: m
# multiplies every current and charge, the junction areas and perimeters are
# taken as the fingers' mean so that their sums are kept, and mult = N keeps
# the kit's mismatch at that of N fingers (its threshold spread goes as
# 1/sqrt(l w mult)). Every capacitor and every other line stays as written.

import collections
import sys

from .netcount import KIT_PREFIX, logical_lines

AREAS = ("ad", "pd", "as", "ps")


def transistor(fields):
    """(nets, model, parameters) of a kit MOSFET instance line, else None."""
    if len(fields) < 6 or not fields[5].startswith(KIT_PREFIX) or "fet" not in fields[5]:
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise ValueError(f"garbled parameter {field!r} in: {' '.join(fields)}")
        parameters[key.lower()] = value
    missing = [key for key in ("w", "l", *AREAS) if key not in parameters]
    if missing:
        raise ValueError(f"{fields[0]} has no {', '.join(missing)}")
    if set(parameters) - {"w", "l", *AREAS}:
        raise ValueError(f"{fields[0]} has parameters other than w, l and areas")
    return fields[1:5], fields[5], parameters


def merge(text):
    """Netlist text with parallel fingers merged; returns (text, fingers, devices)."""
    output, groups = [], collections.OrderedDict()
    fingers = 0

    def flush():
        for index, ((model, gate, bulk, drain, source, width, length), areas) in enumerate(groups.items()):
            count = len(areas)
            mean = {key: sum(area[key] for area in areas) / count for key in AREAS}
            line = (f"XF{index} {drain} {gate} {source} {bulk} {model} "
                    + " ".join(f"{key}={mean[key]:.6g}" for key in AREAS)
                    + f" w={width} l={length}")
            output.append(line + (f" m={count} mult={count}" if count > 1 else ""))
        merged = len(groups)
        groups.clear()
        return merged

    devices = 0
    inside = False
    for line in logical_lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if inside:
                raise ValueError("nested .subckt")
            inside = True
        elif word.startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            devices += flush()
            inside = False
        elif inside and word[0] == "x":
            found = transistor(fields)
            if found:
                (drain, gate, source, bulk), model, parameters = found
                areas = {key: float(parameters[key]) for key in AREAS}
                # drain and source in one order, their areas with them
                if source < drain:
                    drain, source = source, drain
                    areas = {"ad": areas["as"], "pd": areas["ps"],
                             "as": areas["ad"], "ps": areas["pd"]}
                key = (model, gate, bulk, drain, source, parameters["w"], parameters["l"])
                groups.setdefault(key, []).append(areas)
                fingers += 1
                continue
        output.append(line)
    if inside:
        raise ValueError("netlist ends inside a .subckt")
    if not fingers:
        raise ValueError("no kit transistor found")
    return "\n".join(output) + "\n", fingers, devices


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m ullfracn.netmerge EXTRACTED.spice MERGED.spice")
    try:
        with open(argv[0]) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, ValueError) as error:
        raise SystemExit(f"netmerge: {error}")
    with open(argv[1], "w") as handle:
        handle.write(f"* {argv[0]} with its parallel fingers merged (python3 -m ullfracn.netmerge)\n")
        handle.write(text)
    print(f"netmerge: {fingers} transistors into {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
