#!/usr/bin/env python3
"""Compare two netlists of one leaf with netgen: devices, nets, fin counts and passive values.

Both sides are the netlist step's output (flat subcircuit, N devices, passives as {VALUE*scale}).
netgen reads them as M devices without the junction areas, which follow from nfin; nfin must agree
exactly, and so must every resistor and capacitor. Prints one line a side and the result; exit 1
unless the circuits match uniquely with no property error.
"""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

JUNCTION = ("asej=", "adej=", "psej=", "pdej=")
SETUP = """\
foreach model {nmos_lvt pmos_lvt} {
  foreach circuit {1 2} {
    property "-circuit$circuit $model" add {nfin integer}
    property "-circuit$circuit $model" delete l w
    property "-circuit$circuit $model" tolerance {nfin 0}
  }
}
foreach model {r c} {
  foreach circuit {1 2} {
    property "-circuit$circuit $model" tolerance {value 1e-6}
  }
}
"""
SIDE = re.compile(r"Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices\.[^\n]*\s*"
                  r"Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets\.")
PASSIVE = re.compile(r"^\{(.+)\*[rc]?scale\}$")


class CompareError(Exception):
    pass


def for_netgen(text):
    """The netlist as netgen reads it: M devices without junction areas, passives at their values."""
    out = []
    params = dict(re.findall(r"(?im)^\.param\s+(\w+)=(\S+)\s*$", text))
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".param":
            continue
        letter = words[0][0].upper()
        if letter == "N":
            words = ["M" + words[0][1:]] + [word for word in words[1:] if not word.lower().startswith(JUNCTION)]
        elif letter in "RC":
            if len(words) == 4 and words[3].strip("{}") in params:
                words[3] = "{%s*scale}" % params[words[3].strip("{}")]
            if len(words) != 4 or not PASSIVE.match(words[3]):
                raise CompareError(f"passive not in the form NAME P M {{VALUE*scale}}: {line}")
            words = words[:3] + [PASSIVE.match(words[3]).group(1)]
        elif not words[0].lower().startswith((".subckt", ".ends")):
            raise CompareError(f"unexpected line: {line}")
        out.append(" ".join(words))
    if not any(line.lower().startswith(".subckt") for line in out):
        raise CompareError("no subcircuit")
    return "\n".join(out) + "\n"


def compare(reference, drawn, leaf, folder):
    """netgen's verdict on two netlists of leaf: (devices, nets) of each side, matched, report text."""
    folder = Path(folder)
    for name, path in (("reference", reference), ("drawn", drawn)):
        (folder / f"{name}.spice").write_text(for_netgen(Path(path).read_text()))
    (folder / "setup.tcl").write_text(SETUP)
    report = folder / "netgen.txt"
    done = subprocess.run(["netgen", "-batch", "lvs", f"{folder / 'reference.spice'} {leaf}",
                           f"{folder / 'drawn.spice'} {leaf}", str(folder / "setup.tcl"), str(report)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not report.exists():
        raise CompareError(f"netgen failed:\n{done.stdout}{done.stderr}")
    text = report.read_text()
    sides = SIDE.search(done.stdout)
    if not sides:
        raise CompareError("netgen printed no device and net counts")
    counts = tuple(int(value) for value in sides.groups())
    matched = ("Final result: Circuits match uniquely." in text and "property errors" not in text
               and "Property errors" not in text)
    return {"reference": (counts[0], counts[2]), "drawn": (counts[1], counts[3]), "matched": matched, "report": text}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference", type=Path)
    parser.add_argument("drawn", type=Path)
    parser.add_argument("--leaf", help="subcircuit name (default: the drawn file's stem)")
    parser.add_argument("--report", type=Path, help="where to keep netgen's report")
    options = parser.parse_args()
    leaf = options.leaf or options.drawn.stem
    try:
        with tempfile.TemporaryDirectory() as folder:
            result = compare(options.reference, options.drawn, leaf, folder)
    except (CompareError, OSError) as error:
        sys.exit(f"compare_leaf: {leaf}: {error}")
    if options.report:
        options.report.parent.mkdir(parents=True, exist_ok=True)
        options.report.write_text(result["report"])
    for side in ("reference", "drawn"):
        devices, nets = result[side]
        print(f"{leaf} {side}: {devices} devices, {nets} nets")
    print(f"{leaf}: {'match' if result['matched'] else 'NO MATCH'}")
    sys.exit(0 if result["matched"] else 1)


if __name__ == "__main__":
    main()
