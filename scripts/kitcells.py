#!/usr/bin/env python3
"""Copy the named kit cells, with the subcircuits they call, out of the kit's SPICE library for runs outside signoff."""
import argparse
import os
import re
import sys
from pathlib import Path

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def for_ngspice(line):
    """Kit devices as BSIM-CMG instances: names start with N, and the width and layout positions go."""
    words = line.split()
    if not words or words[0][0] not in "Mm":
        return line
    kept = [word for word in words[1:] if not word.lower().startswith(("w=", "$x=", "$y="))]
    return " ".join(["N" + words[0], *kept])


def subcircuits(text):
    found, name, lines = {}, None, []
    for line in map(for_ngspice, joined(text)):
        lower = line.lower()
        if lower.startswith(".subckt"):
            name, lines = line.split()[1], [line]
        elif name is not None:
            lines.append(line)
            if lower.startswith(".ends"):
                found[name] = "\n".join(lines)
                name = None
    return found


def needed(found, cells):
    order, queue = [], list(cells)
    while queue:
        name = queue.pop(0)
        if name in order:
            continue
        if name not in found:
            sys.exit(f"kitcells: {name} is not in {LIBRARY}")
        order.append(name)
        for line in found[name].splitlines():
            if line[:1].lower() == "x":
                queue.append(re.split(r"\s+", line.strip())[-1])
    return order


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args()
    found = subcircuits(LIBRARY.read_text())
    order = needed(found, options.cells)
    options.output.parent.mkdir(parents=True, exist_ok=True)
    body = "\n".join(found[name] for name in reversed(order))
    options.output.write_text(f"* kit cells {' '.join(options.cells)}, copied from the kit's SPICE library by scripts/kitcells.py\n{body}\n")


if __name__ == "__main__":
    main()
