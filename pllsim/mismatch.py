"""Threshold mismatch for fixed-seed runs: 10 mV sigma for one fin, over the root of the fin count."""
import re

import numpy as np

SIGMA_ONE_FIN = 0.010
DEVICE = re.compile(r"(?im)^(N\S*\s.*?\bnfin\s*=\s*([\d.eE+-]+)\b.*)$")


def with_mismatch(netlist, seed, cells=None):
    """The netlist with delvtrand on every device of the named subcircuits (all where cells is None).

    Leaves are flat, so each device of a leaf gets its own draw. The draw follows the order of the
    devices in the text, so a seed gives the same offsets for the same netlist."""
    if seed is None or int(seed) < 0:
        raise ValueError("a mismatch run needs a seed of zero or more")
    generator = np.random.default_rng(int(seed))
    out, current, count = [], None, 0
    for line in netlist.splitlines():
        lower = line.lower()
        if lower.startswith(".subckt"):
            current = line.split()[1]
        elif lower.startswith(".ends"):
            current = None
        match = DEVICE.match(line)
        if match and current is not None and (cells is None or current in cells):
            if "delvtrand" in lower:
                raise ValueError(f"device already has a threshold offset: {line}")
            fins = float(match.group(2))
            if fins <= 0:
                raise ValueError(f"device with no fins: {line}")
            offset = generator.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins))
            line = f"{line} delvtrand={offset:.6e}"
            count += 1
        out.append(line)
    if count == 0:
        raise ValueError("no device of the named cells was found")
    return "\n".join(out) + "\n"


LINE_NODES = 40


def nominal_start(raw, skip=()):
    """A .nodeset line from the first point of an ngspice ASCII raw file: the node voltages of the
    nominal operating point.

    The seeds leave the nominal operating point by millivolts, so from it Newton finds theirs in a few
    iterations instead of a whole gmin stepping. Currents and the nodes in skip are left out."""
    skip = {name.lower() for name in skip}
    if "\nVariables:" not in raw or "\nValues:" not in raw:
        raise ValueError("no operating point to start from")
    head, values = raw.split("\nValues:", 1)
    names = []
    for line in head.split("\nVariables:", 1)[1].strip().splitlines():
        words = line.split()
        if len(words) >= 3:
            names.append((words[1], words[2]))
    numbers = values.split()
    if len(numbers) < len(names) + 1:
        raise ValueError("the operating point holds fewer values than names")
    first = [float(number.split(",")[0]) for number in numbers[1:len(names) + 1]]
    nodes = []
    for (name, kind), value in zip(names, first):
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if kind == "voltage" and node.lower() not in skip and np.isfinite(value):
            nodes.append(f"v({node})={value:.10e}")
    if len(nodes) < 2:
        raise ValueError("no node voltages to start from")
    lines = [nodes[index:index + LINE_NODES] for index in range(0, len(nodes), LINE_NODES)]
    return "".join(".nodeset " + " ".join(line) + "\n" for line in lines)
