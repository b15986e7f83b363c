"""PFD measurements (pulse widths, skew at the switch gates) and the kit's clock-driver cells."""
import os
import re
from pathlib import Path

import numpy as np

from pllsim import spice
from pllsim.measure import MeasureError, crossings

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"


def pulses(time, value, level, start=0.0):
    """(rise, fall) times of every whole high pulse that starts after start."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    rise = rise[rise >= start]
    pairs = []
    for index, begin in enumerate(rise):
        later = fall[fall > begin]
        if later.size == 0:
            break
        if index + 1 < rise.size and later[0] > rise[index + 1]:
            raise MeasureError(f"two rising edges at {begin:g} s and {rise[index + 1]:g} s with no fall between")
        pairs.append((begin, later[0]))
    return np.array(pairs, float).reshape(-1, 2)


def paired_pulses(up, dn, least=1):
    """The up and dn pulses of the same reference cycles, as two arrays of (rise, fall).

    Each up pulse is paired with the dn pulse that overlaps it, so a missing pulse on either side
    fails instead of shifting the pairs by a cycle."""
    pairs = []
    for begin, end in up:
        overlap = dn[(dn[:, 0] < end) & (dn[:, 1] > begin)]
        if overlap.shape[0] != 1:
            raise MeasureError(f"up pulse at {begin:g} s overlaps {overlap.shape[0]} dn pulses, not one")
        pairs.append((begin, end, *overlap[0]))
    if len(pairs) < least:
        raise MeasureError(f"{len(pairs)} pairs of up and dn pulses, {least} needed")
    pairs = np.array(pairs)
    if np.unique(pairs[:, 2]).size != pairs.shape[0]:
        raise MeasureError("one dn pulse overlaps two up pulses")
    return pairs[:, :2], pairs[:, 2:]


def on_time(up, dn):
    """Mean high time of up and dn together."""
    up, dn = paired_pulses(up, dn)
    return float(np.mean(np.concatenate([up[:, 1] - up[:, 0], dn[:, 1] - dn[:, 0]])))


def up_minus_dn(up, dn):
    """Mean difference of the up and dn high times, positive when up is longer."""
    up, dn = paired_pulses(up, dn)
    return float(np.mean((up[:, 1] - up[:, 0]) - (dn[:, 1] - dn[:, 0])))


def edge_skew(true_pulses, other_pulses):
    """Largest difference between the matching edges of two pulse trains of the same cycles."""
    first, second = paired_pulses(true_pulses, other_pulses)
    return float(np.max(np.abs(first - second)))


def kit_cells(names, path=None):
    """The named kit cells and the parasitic subcircuits under them, written for the kit's ngspice models.

    The kit's netlist is written the CDL way (M devices with W and $X comments), while the models are
    OSDI devices that ngspice only takes under names starting with N."""
    path = Path(path or KIT_NETLIST)
    text = path.read_text(errors="replace")
    parts = {}
    for part in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        parts[part.split(None, 1)[0].lower()] = ".subckt " + re.split(r"(?im)^\.ends\b", part, maxsplit=1)[0] + ".ends\n"
    out, wanted, done = [], [name.lower() for name in names], set()
    while wanted:
        name = wanted.pop()
        if name in done:
            continue
        if name not in parts:
            raise MeasureError(f"the kit's netlist {path} has no cell {name}")
        done.add(name)
        lines = []
        for line in parts[name].replace("\n+", " ").splitlines():
            line = re.sub(r"\s\$\S*=\S*|\s\$\s.*$", "", line).rstrip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0][0] in "Mm":
                words = ["N" + words[0]] + [word for word in words[1:] if not word.lower().startswith("w=")]
            elif words[0][0] in "Xx":
                wanted.append(words[-1].lower())
            lines.append(" ".join(words))
        out.append("\n".join(lines))
    return "\n".join(reversed(out)) + "\n"


def with_kit_cells(names):
    """The leaves' .include lines and the named kit cells that those files do not already define.

    Under signoff the bench's cells come in $SIGNOFF_NETLIST, so a missing one is an error there."""
    include = spice.netlist_include()
    text = ""
    for line in include.splitlines():
        path = Path(line.split(None, 1)[1].strip().strip("'\""))
        if not path.exists():
            raise spice.SimulationError(f"the netlist {path} does not exist")
        text += path.read_text(errors="replace").lower()
    missing = [name for name in names if not re.search(rf"(?m)^\.subckt\s+{re.escape(name.lower())}\s", text)]
    if missing and os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimulationError(f"the bench's cells lack {', '.join(missing)}")
    return include + (kit_cells(missing) if missing else "")
