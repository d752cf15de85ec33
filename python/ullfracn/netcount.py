# ==========================================================================
# netcount.py : device count of a hierarchical SPICE netlist
# ==========================================================================

import re

KIT_PREFIX = "sky130_fd_pr__"


def logical_lines(text):
    """Lines of a netlist with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(text):
    """{subcircuit name: list of (instance name, master)} for every .subckt in text."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if len(fields) < 2:
                raise ValueError(f"garbled .subckt line: {line}")
            current = fields[1].lower()
            subcircuits[current] = []
        elif word.startswith(".ends"):
            current = None
        elif current is not None and word[0] == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            if not positional:
                raise ValueError(f"garbled instance line: {line}")
            multiplier = 1
            match = re.search(r"\bm\s*=\s*(\d+)", line, re.IGNORECASE)
            if match:
                multiplier = int(match.group(1))
            subcircuits[current].append((fields[0], positional[-1].lower(), multiplier))
    return subcircuits


def count_devices(text, top):
    """Kit devices (transistors, resistors, capacitors) under subcircuit top, by kind."""
    subcircuits = parse_subcircuits(text)
    top = top.lower()
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top}")
    counts = {"transistors": 0, "resistors": 0, "capacitors": 0}

    def walk(name, factor, depth):
        if depth > 20:
            raise ValueError(f"hierarchy too deep at {name}")
        for _, master, multiplier in subcircuits[name]:
            if master.startswith(KIT_PREFIX):
                kind = master[len(KIT_PREFIX):]
                if "fet" in kind:
                    counts["transistors"] += factor
                elif kind.startswith("res"):
                    counts["resistors"] += factor
                elif kind.startswith("cap"):
                    counts["capacitors"] += factor
                else:
                    raise ValueError(f"unknown kit device {master}")
            elif master in subcircuits:
                walk(master, factor * multiplier, depth + 1)
            else:
                raise ValueError(f"{name} instantiates {master}, which is not defined")

    walk(top, 1, 0)
    return counts
