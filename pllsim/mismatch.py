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
