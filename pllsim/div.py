"""Checks of the divider bench, and the counter's fb driver for the loop's decks."""
import re

import numpy as np

from pllsim import measure


class DividerError(ValueError):
    pass


def divides_by(clock, divided, ratio, least):
    """1 when every period of divided, between rising edges, holds exactly ratio clock rising edges.

    clock and divided are rising-edge times. Divided edges after the last clock edge are left out, since
    the clock edges of their period may be missing. At least least whole periods of divided must be seen,
    or the divider counts as failed; so a stopped or slow output gives 0, never a pass."""
    clock, divided = _edge_times(clock, "clock"), _edge_times(divided, "divided")
    if int(ratio) != ratio or ratio < 1 or int(least) != least or least < 1:
        raise DividerError(f"ratio {ratio} and least {least} must be whole numbers of one or more")
    if divided[0] <= clock[0]:
        raise DividerError("the first divided edge has no clock edge before it")
    divided = divided[divided <= clock[-1]]
    if divided.size < least + 1:
        return 0
    counts = np.diff(np.searchsorted(clock, divided, side="left"))
    return int(np.all(counts == ratio))


def delay(clock, divided):
    """Mean time from the latest clock rising edge before each divided rising edge to that edge."""
    clock, divided = _edge_times(clock, "clock"), _edge_times(divided, "divided")
    divided = divided[divided > clock[0]]
    if divided.size == 0:
        raise DividerError("no divided edge follows a clock edge")
    launch = clock[np.searchsorted(clock, divided, side="left") - 1]
    return float(np.mean(divided - launch))


def mean_power(time, current, supply, start, stop):
    """Mean power drawn from a supply between start and stop; current flows into the source's plus node."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise DividerError("time and current must be equal one-dimensional finite arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise DividerError(f"window {start:g} to {stop:g} s lies outside the data")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(-supply * charge / (stop - start))


def rising_edges(time, value, level, start=0.0):
    """Rising crossings after start, as used by every check of the bench."""
    found = measure.crossings(time, value, level, "rise")
    return found[found >= start]


def _edge_times(edges, name):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise DividerError(f"{name} needs two or more finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise DividerError(f"{name} edge times do not increase")
    return edges


def start_up(table, modulus):
    """Check a counter's measured next-state table from every start.

    table maps each (state, tc) pair, state 0 to 7 and tc 0 or 1, to the pair after one clock edge.
    Gives (ok, cycles): ok is 1 when every start falls into one common cycle of modulus states in which
    tc is high exactly once, and cycles is the most clock edges any start needs to enter that cycle."""
    starts = [(state, tc) for tc in (0, 1) for state in range(8)]
    if sorted(table) != sorted(starts):
        raise DividerError("the next-state table must hold every state 0 to 7 with tc 0 and 1")
    if any(value not in table for value in table.values()):
        raise DividerError("the next-state table leads to a pair outside it")
    cycles, worst = set(), 0
    for start in starts:
        path, current = [], start
        while current not in path:
            path.append(current)
            current = table[current]
        entry = path.index(current)
        cycles.add(frozenset(path[entry:]))
        worst = max(worst, entry)
    if len(cycles) != 1:
        return 0, worst
    cycle = next(iter(cycles))
    ok = len(cycle) == modulus and sum(tc for _, tc in cycle) == 1
    return int(ok), worst


FB_DRIVER = "div_count_fb_driver"


def fb_driver(netlist, leaf="div_count", prefix="Nfb_"):
    """The counter's fb driver as a subcircuit of its own (input, fb, vdd, vss), copied from the built leaf.

    The driver is the chain of devices named prefix..., and the wire loads on the nets that they drive
    go with it. A deck can then drive it from a behavioural terminal count and give the detector the
    edge that the counter gives it."""
    blocks = re.findall(rf"(?ims)^\.subckt\s+{leaf}\s+(.*?)$(.*?)^\.ends\b", netlist)
    if len(blocks) != 1:
        raise DividerError(f"the netlist holds {len(blocks)} subcircuits {leaf}, not one")
    ports, body = blocks[0][0].split(), blocks[0][1]
    devices = [line.split() for line in body.splitlines() if line.lower().startswith(prefix.lower())]
    if len(devices) < 2 or any(len(words) < 6 for words in devices):
        raise DividerError(f"{leaf} has no fb driver devices named {prefix}")
    drains = {words[1] for words in devices}
    gates = {words[2] for words in devices}
    rails = {words[index] for words in devices for index in (3, 4)}
    inputs, outputs = gates - drains, drains - gates
    if len(inputs) != 1 or outputs != {"fb"} or "fb" not in ports or not rails <= {"vdd", "vss"}:
        raise DividerError(f"the fb driver of {leaf} is not one chain from one net to fb between vdd and vss")
    loads = [line for line in body.splitlines() if line[:1].lower() == "c" and len(line.split()) >= 4
             and line.split()[1] in drains and line.split()[2] == "vss"]
    if {line.split()[1] for line in loads} != drains:
        raise DividerError(f"a net of the fb driver of {leaf} has no wire load")
    lines = [f".subckt {FB_DRIVER} {inputs.pop()} fb vdd vss"] + [" ".join(words) for words in devices] + loads + [f".ends {FB_DRIVER}"]
    return "\n".join(lines) + "\n"
