"""Bench of the TSPC and counter dividers."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from pllsim import div, pfd, spice  # noqa: E402

# Ring band edges and the counter's top clock for each corner, in GHz
FREQUENCIES = {
    "tt": {"low": 1.5, "high": 11.5, "count": 2.9},
    "ss": {"low": 1.5, "high": 9.5, "count": 2.4},
    "ff": {"low": 1.5, "high": 14.5, "count": 3.6},
}
KIT_CELLS = ["INVx2_ASAP7_75t_L"]
EDGE = 15e-12
RAMP = 100e-12
CLOCK_START = 300e-12
TSPC_SETTLE = 2
TSPC_CYCLES = 20
COUNT_SETTLE = 10
COUNT_CYCLES = 10
POWER_CYCLES = 3
DELAY_GHZ = 6.0
DELAY_NDIV = 2
FB_LOAD = "1.65f"
START_PAIRS = [(state, tc) for tc in (0, 1) for state in range(8)]
STATE_NODES = ["q2", "q1", "q0", "tc"]


def deck(title, folder, frequency, stop, ndiv, chain):
    """One transient from a supply ramp; chain drives in through div_tspc, else ck4 directly."""
    vdd = spice.corner_value("vdd")
    period = 1 / frequency
    step = min(1e-12 if chain else 2e-12, period / 50)
    clocked = "in" if chain else "ck4"
    lines = [
        f"* {title}",
        spice.header().rstrip(),
        pfd.with_kit_cells(KIT_CELLS).rstrip(),
        "",
        "* supplies ramp from zero, where the operating point is trivial",
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {vdd})",
        f"vdiv vdiv 0 pwl(0 0 {RAMP:g} {vdd})",
        f"vn1 ndiv1 0 pwl(0 0 {RAMP:g} {vdd if ndiv & 2 else 0})",
        f"vn0 ndiv0 0 pwl(0 0 {RAMP:g} {vdd if ndiv & 1 else 0})",
        "",
        "* clock source and kit driver",
        f"vclock source 0 pulse(0 {vdd} {CLOCK_START:g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})",
        f"xdriver 0 vdd source {clocked} INVx2_ASAP7_75t_L",
    ]
    if chain:
        lines += [
            "xtspc in ck4 vdiv 0 div_tspc",
            "* clock input of the logic",
            "xlogic 0 vdd ck4 logic_clock INVx2_ASAP7_75t_L",
        ]
    lines += [
        "xcount ck4 ndiv1 ndiv0 fb vdiv 0 div_count",
        "* PFD fb input and its wire",
        f"cfb fb 0 {FB_LOAD}",
        "",
        ".option method=trap",
        f".tran {step:.4g} {stop:.9e} 0 {step:.4g}",
        ".control",
        "run",
        f"wrdata {folder}/{title}.txt v({clocked}) v(ck4) v(fb) vdiv#branch",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(title, frequency, cycles, ndiv, chain):
    """Run one deck for a number of clock periods after the clock starts; gives the edges and data."""
    folder = spice.run_folder("div")
    stop = CLOCK_START + cycles / frequency
    spice.run(deck(title, folder, frequency, stop, ndiv, chain), folder, title)
    clocked = "in" if chain else "ck4"
    time, data = spice.read_wrdata(folder / f"{title}.txt", [clocked, "ck4", "fb", "current"], stop)
    level = spice.corner_value("vdd") / 2
    edges = {name: div.rising_edges(time, data[name], level) for name in (clocked, "ck4", "fb")}
    return time, data, edges


def start_deck(title, folder, frequency, ndiv, pair):
    """The counter set to one start pair by .ic, over two clock edges.

    These decks start from the operating point with the flip-flops held, which ngspice does not find at
    ff (-40 C), so the start sweep runs at tt and ss."""
    vdd = spice.corner_value("vdd")
    period = 1 / frequency
    stop = CLOCK_START + 2.5 * period
    state, tc = pair
    bits = {"q2": state >> 2 & 1, "q1": state >> 1 & 1, "q0": state & 1, "tc": tc}
    lines = [
        f"* {title}",
        spice.header().rstrip(),
        pfd.with_kit_cells(KIT_CELLS).rstrip(),
        "",
        f"vdd vdd 0 {vdd}",
        f"vn1 ndiv1 0 {vdd if ndiv & 2 else 0}",
        f"vn0 ndiv0 0 {vdd if ndiv & 1 else 0}",
        f"vclock source 0 pulse({vdd} 0 {CLOCK_START:g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})",
        "xdriver 0 vdd source ck4 INVx2_ASAP7_75t_L",
        "xcount ck4 ndiv1 ndiv0 fb vdd 0 div_count",
        f"cfb fb 0 {FB_LOAD}",
        ".ic " + " ".join(f"v(xcount.{name})={vdd * bit} v(xcount.{name}b)={vdd * (1 - bit)}"
                          for name, bit in bits.items()),
        ".option method=trap",
        f".tran 2p {stop:.9e} 0 2p",
        ".control",
        "run",
        f"wrdata {folder}/{title}.txt v(ck4) {' '.join(f'v(xcount.{name})' for name in STATE_NODES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def start_up():
    """Next-state table of the counter measured from every start, and the start-up it gives."""
    frequency = FREQUENCIES[spice.corner_name()]["count"] * 1e9
    vdd = spice.corner_value("vdd")
    folder = spice.run_folder("div")
    for ndiv in range(4):
        modulus = 4 + ndiv
        table = {}
        for pair in START_PAIRS:
            title = f"start_m{modulus}_{pair[0]}{pair[1]}"
            text, stop = start_deck(title, folder, frequency, ndiv, pair)
            spice.run(text, folder, title)
            time, data = spice.read_wrdata(folder / f"{title}.txt", ["ck4"] + STATE_NODES, stop)
            edges = div.rising_edges(time, data["ck4"], vdd / 2)
            if edges.size < 2:
                raise spice.SimulationError(f"{title}: the counter clock gave {edges.size} rising edges, 2 needed")
            samples = np.searchsorted(time, [CLOCK_START, edges[1] - 0.25 / frequency])
            read = [tuple(int(data[name][sample] > vdd / 2) for name in STATE_NODES) for sample in samples]
            first, second = ((4 * q2 + 2 * q1 + q0, tc) for q2, q1, q0, tc in read)
            if first != pair:
                raise spice.SimulationError(f"{title}: start {pair} read back as {first}")
            table[pair] = second
        ok, cycles = div.start_up(table, modulus)
        spice.figure(f"div_count_start_ok_M{modulus}", ok)
        spice.figure(f"div_count_start_cycles_M{modulus}", cycles)


def main():
    if sys.argv[1:] == ["starts"]:
        start_up()
        return
    if sys.argv[1:]:
        raise SystemExit("usage: div.py [starts]")
    corner = spice.corner_name()
    if corner not in FREQUENCIES:
        raise SystemExit(f"div bench: no frequencies for corner {corner}")
    frequencies = {name: value * 1e9 for name, value in FREQUENCIES[corner].items()}

    # div_tspc at the band edges
    tspc_delay = {}
    for name in ("low", "high"):
        frequency = frequencies[name]
        _, _, edges = simulate(f"tspc_{name}", frequency, 4 * (TSPC_SETTLE + TSPC_CYCLES + 2), 0, True)
        settled = edges["ck4"][edges["ck4"] > CLOCK_START + 4 * TSPC_SETTLE / frequency]
        ok = div.divides_by(edges["in"], settled, 4, TSPC_CYCLES)
        spice.figure(f"div_tspc_ok_{name}", ok)
        if ok:
            tspc_delay[name] = div.delay(edges["in"], settled)

    # div_count at its top clock, every modulus
    clock = frequencies["count"]
    for ndiv in range(4):
        modulus = 4 + ndiv
        _, _, edges = simulate(f"count_m{modulus}", clock, COUNT_SETTLE + (COUNT_CYCLES + 1) * modulus + 2, ndiv,
                               False)
        settled = edges["fb"][edges["fb"] > CLOCK_START + COUNT_SETTLE / clock]
        spice.figure(f"div_count_ok_M{modulus}", div.divides_by(edges["ck4"], settled, modulus, COUNT_CYCLES))

    # delay and power at 6 GHz, M = 6
    frequency = DELAY_GHZ * 1e9
    modulus = 4 + DELAY_NDIV
    time, data, edges = simulate("delay", frequency, 4 * (COUNT_SETTLE + (POWER_CYCLES + 1) * modulus + 2),
                                 DELAY_NDIV, True)
    settled = edges["fb"][edges["fb"] > CLOCK_START + 4 * COUNT_SETTLE / frequency]
    if div.divides_by(edges["ck4"], settled, modulus, POWER_CYCLES) != 1:
        raise spice.SimulationError(f"the dividers do not divide by {4 * modulus} at {DELAY_GHZ} GHz")
    to_ck4 = div.delay(edges["in"], edges["ck4"][edges["ck4"] > settled[0] - modulus * 4 / frequency])
    to_fb = div.delay(edges["ck4"], settled)

    # The in to ck4 delay is read modulo one input period, so the slower low-band run must agree with it.
    if "low" not in tspc_delay:
        raise spice.SimulationError("the low band did not divide, so the in to ck4 delay can't be checked")
    if abs(to_ck4 - tspc_delay["low"]) > 0.5 / frequency:
        raise spice.SimulationError(f"in to ck4 delay {to_ck4 * 1e12:.1f} ps at {DELAY_GHZ} GHz disagrees with "
                                    f"{tspc_delay['low'] * 1e12:.1f} ps in the low band; it may exceed an input period")
    spice.figure("div_delay_ps", (to_ck4 + to_fb) * 1e12)
    power = div.mean_power(time, data["current"], spice.corner_value("vdd"), settled[0], settled[-1])
    spice.figure("div_power_mw", power * 1e3)


if __name__ == "__main__":
    main()
