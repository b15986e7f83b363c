#!/usr/bin/env python3
"""Front-end bench: the PFD driving both pumps and the filter, net charge onto vint with aligned inputs."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from pllsim import frontend, loop, measure, mismatch, pump, spice  # noqa: E402
from pllsim.pfd import kit_cells, with_kit_cells  # noqa: E402

VINT_POINTS = {"020": 0.20, "0325": 0.325, "045": 0.45}
CENTRE = "0325"
LEAD = 20e-12
PERIOD = 4e-9
EDGE = 20e-12
RSHUNT = 1e10
STEP = 2e-12
ICP = 3
DRIVER = "INVx2_ASAP7_75t_L"
SEEDS = range(1, 33)
CELLS = ("pfd", "pump_bias", "cp_int", "cp_prop")

# One reference and feedback edge from the operating point, then the rest of the period at the idle
# current, as in the pump bench
EDGE_AT = 0.35e-9
BEFORE = 0.15e-9
TAIL = 1e-9
IDLE_SPAN = 0.1e-9
# At ss the current is still 70 pA off idle 1 ns after the edge, though under 0.00001 fC of charge
# is left in the tail. The bound takes that current over the whole rest of the period, so it is wide.
SETTLE_TOLERANCE = 5e-19
# With the reference 20 ps early the tail settles later, and at ss it needs more than a nanosecond.
# It still ends before the falling edges. 0.001 fC is 0.14 % of what the early reference adds.
LEAD_TAIL = 1.8e-9
LEAD_TOLERANCE = 1e-18
# The seeds spread by picoseconds, so the rest of their tail is bounded at 0.001 fC. A 0.7 ns tail was
# not enough for every seed at ss.
SEED_TAIL = TAIL
SEED_TOLERANCE = 1e-18

FRONT_END = """xpfd ref fb up upb dn dnb vdd 0 pfd
xbias ibias_int ibias_prop en vdd 0 pump_bias
xint upb dn en vint ibias_int vdd 0 cp_int
xprop up upb dn dnb icp2 icp1 icp0 en vprop ibias_prop vdd 0 cp_prop
xlpf vint vprop preset_en preset_sel1 preset_sel0 vdd 0 lpf
"""

# fb from div_count as txpll_osc drives it, at the lock points of N = 24 (loop bench fit) and N = 28
# (model bench) of each corner, with the logic's trim there
DIVIDER_POINTS = {"tt": {24: 0.3315, 28: 0.2918}, "ss": {24: 0.2972, 28: 0.3230}, "ff": {24: 0.3498, 28: 0.3432}}
DIVIDER_ICP = {"tt": 2, "ss": 4, "ff": 1}
DIVIDER_TARGETS = (-1.5e-12, 1.5e-12)
PROBE_REF = 1e-9
PROBE_STOP = PROBE_REF + 2 * PERIOD
RAMP = 100e-12
CK4_START = 0.2e-9
# The first cycle carries the pumps' start. The next two agree within 0.002 fC (0.05 ps of error at
# tt, N = 28), so the bound is 0.005 fC.
SKIP_CYCLES = 1
DIVIDER_CYCLES = 2
CYCLE_TOLERANCE = 5e-18
# the last reference edge of the last cycle is inside the run
EDGE_AFTER = 0.1e-9


def deck(vint, lead=0.0, include=None, tail=TAIL, start=None, start_file=None):
    """The detector, bias, pumps and filter wired as in txpll_front, vint held by the source that takes its
    current. It starts from start where given (a mismatch seed), and writes its operating point to
    start_file where given."""
    # The drivers are pairs of inverters, so the sources rise a little before EDGE_AT.
    ref_delay = EDGE_AT - lead - EDGE / 2
    fb_delay = EDGE_AT - EDGE / 2
    bits = [(ICP >> bit) & 1 for bit in (2, 1, 0)]
    if start:
        options = f""".option rshunt={RSHUNT:g}
{start}"""
    else:
        options = f""".option noopiter rshunt={RSHUNT:g}
.nodeset v(xbias.reference)={{2*vdd/7}}
"""
    first = f"tran {STEP:g} {STEP:g}\nset filetype=ascii\nwrite {start_file}\n" if start_file else ""
    return f"""* front-end bench at vint {vint} V, reference lead {lead * 1e12:g} ps
{spice.header()}{include or with_kit_cells([DRIVER])}
* The detector's latches have two DC states, so the operating point holds the detector in reset,
* where it rests between edges; .ic lets go at the start of the run. The pumps and their bias need
* a shunt on every node at -40 C; its current at vint is taken back out of the charge. A mismatch
* seed starts from the nominal operating point.
{options}.ic {frontend.reset_state()}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vdrive drive 0 {{vdd}}
vpe preset_en 0 0
vps1 preset_sel1 0 0
vps0 preset_sel0 0 {{vdd}}
vicp2 icp2 0 {{{bits[0]}*vdd}}
vicp1 icp1 0 {{{bits[1]}*vdd}}
vicp0 icp0 0 {{{bits[2]}*vdd}}
vrefsource refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:g})
vfbsource fbsource 0 pulse(0 {{vdd}} {fb_delay:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:g})
xrefa 0 drive refsource refb {DRIVER}
xrefb 0 drive refb ref {DRIVER}
xfba 0 drive fbsource fbb {DRIVER}
xfbb 0 drive fbb fb {DRIVER}
{FRONT_END}vint vint 0 {vint}
.option method=trap
.tran {STEP:g} {EDGE_AT + tail:g} 0 {STEP:g}
.control
{first}run
wrdata waves.txt i(vint) v(ref) v(fb) v(upb) v(dn) v(xint.up_gate_vint) v(xint.dn_gate_vint)
.endc
.end
"""


def divider_deck(vint, n, icp, ref_delay, stop, include=None):
    """The front end with fb from div_count, its ck4 from a kit pair, and every control line on the
    logic's driver cells."""
    ndiv = n // 4 - 4
    ck4_period = PERIOD / (n // 4)
    return f"""* front-end bench with fb from div_count, vint {vint} V, N = {n}
{spice.header()}{include or with_kit_cells([DRIVER])}
* The detector is held in reset as in the aligned decks. The counter's supply and modulus lines
* ramp from zero, since ngspice finds no operating point for the counter at -40 C.
.option noopiter
.nodeset v(xbias.reference)={{2*vdd/7}}
.ic {frontend.reset_state()}
vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}
vcount vcount 0 pwl(0 0 {RAMP:g} {{vdd}})
vndiv1 ndiv1 0 pwl(0 0 {RAMP:g} {{{(ndiv >> 1) & 1}*vdd}})
vndiv0 ndiv0 0 pwl(0 0 {RAMP:g} {{{ndiv & 1}*vdd}})
{loop.front_controls(icp, cell=DRIVER)}vrefsource refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:g})
xrefa 0 drive refsource refb {DRIVER}
xrefb 0 drive refb ref {DRIVER}
vck4source ck4source 0 pulse(0 {{vdd}} {CK4_START:g} {EDGE:g} {EDGE:g} {ck4_period / 2 - EDGE:.6e} {ck4_period:.6e})
xck4a 0 drive ck4source ck4b {DRIVER}
xck4b 0 drive ck4b ck4 {DRIVER}
xcount ck4 ndiv1 ndiv0 fb vcount 0 div_count
{FRONT_END}vint vint 0 {vint}
.option method=trap
.tran {STEP:g} {stop:.6e} 0 {STEP:g}
.control
run
wrdata waves.txt i(vint) v(ref) v(fb)
.endc
.end
"""


DIVIDER_COLUMNS = ["current", "ref", "fb"]


def divider_run(name, vint, n, icp, ref_delay, stop):
    folder = spice.run_folder(f"frontend/{name}")
    spice.run(divider_deck(vint, n, icp, ref_delay, stop), folder)
    time, waves = spice.read_wrdata(folder / "waves.txt", DIVIDER_COLUMNS, stop)
    level = 0.5 * spice.corner_value("vdd")
    return time, waves, measure.crossings(time, waves["ref"], level, "rise"), measure.crossings(time, waves["fb"], level, "rise")


def divider_offset(vint, n, icp):
    """fb - ref where the net charge into vint per cycle is zero, with fb from div_count.

    A probe gives the counter's fb edges and the reference drivers' delay, and two runs with the
    reference placed about the balance give the charge on each side of it."""
    time, waves, ref, fb = divider_run(f"divider{n}_probe", vint, n, icp, PROBE_REF, PROBE_STOP)
    fb = fb[fb > CK4_START]
    if ref.size < 1 or fb.size < 2 or np.any(np.abs(np.diff(fb) - PERIOD) > 1e-12):
        raise spice.SimulationError(f"the counter's fb edges {fb} are not one every reference period from the start")
    driver_delay = ref[0] - (PROBE_REF + EDGE / 2)
    rise = {name: loop.rise_time(time, waves[name]) for name in ("ref", "fb")}
    points = []
    for index, target in enumerate(DIVIDER_TARGETS):
        first_ref = fb[0] - target
        stop = first_ref + (SKIP_CYCLES + DIVIDER_CYCLES) * PERIOD + EDGE_AFTER
        time, waves, ref, fb_edges = divider_run(f"divider{n}_{index}", vint, n, icp, first_ref - driver_delay - EDGE / 2, stop)
        ref = ref[SKIP_CYCLES:SKIP_CYCLES + DIVIDER_CYCLES + 1]
        if ref.size != DIVIDER_CYCLES + 1:
            raise spice.SimulationError(f"{ref.size} reference edges after the first, {DIVIDER_CYCLES + 1} needed")
        charges = frontend.cycle_charges(time, waves["current"], ref, PERIOD)
        points.append((float(np.mean(loop.pair_errors(ref[:-1], fb_edges))), frontend.settled_charge(charges, CYCLE_TOLERANCE)))
    errors, charges = zip(*points)
    return frontend.zero_crossing(errors, charges), rise


def divider_case():
    corner = spice.corner_name()
    offsets = {}
    for n, vint in DIVIDER_POINTS[corner].items():
        offsets[n], rise = divider_offset(vint, n, DIVIDER_ICP[corner])
        spice.figure(f"divider_offset_ps_n{n}", 1e12 * offsets[n])
        if n == 24:
            spice.figure("divider_ref_rise_ps", 1e12 * rise["ref"])
            spice.figure("divider_fb_rise_ps", 1e12 * rise["fb"])
    spice.figure("divider_offset_ps", 1e12 * frontend.worst_signed(list(offsets.values())))


COLUMNS = ["current", "ref", "fb", "upb", "dn", "up_gate", "dn_gate"]


def read(folder, tail=TAIL):
    return spice.read_wrdata(folder / "waves.txt", COLUMNS, EDGE_AT + tail)


def one_cycle(time, waves, vint, tolerance=SETTLE_TOLERANCE):
    """The reference edge, and the charge into vint over its period (the shunt's share removed)."""
    level = 0.5 * spice.corner_value("vdd")
    edge = measure.edges(time, waves["ref"], level, "rise", 0.0, least=1)[0]
    charge = pump.charge_per_period(time, waves["current"], edge - BEFORE, time[-1], PERIOD, IDLE_SPAN, tolerance)
    return edge, charge + vint * PERIOD / RSHUNT


def run(name, vint, lead=0.0, tail=TAIL, start_file=None):
    folder = spice.run_folder(f"frontend/{name}")
    spice.run(deck(vint, lead, tail=tail, start_file=start_file), folder)
    return read(folder, tail)


def start_file():
    return spice.run_folder(f"frontend/{CENTRE}") / "start.raw"


def nominal():
    vdd = spice.corner_value("vdd")
    offsets = {}
    charges = {}
    for name, vint in VINT_POINTS.items():
        time, waves = run(name, vint, start_file=start_file() if name == CENTRE else None)
        edge, charges[name] = one_cycle(time, waves, vint)
        spice.figure(f"qnet_fc_{name}", 1e15 * charges[name])
        if name == CENTRE:
            fb_edge = measure.edges(time, waves["fb"], vdd / 2, "rise", edge - PERIOD / 4, least=1)[0]
            spice.figure("detector_input_skew_ps", round(1e12 * (fb_edge - edge), 3))
            for tag, up, dn in (("input", "upb", "dn"), ("switch", "up_gate", "dn_gate")):
                found = frontend.pulse_edges(time, waves[up], waves[dn], vdd / 2, edge - BEFORE)
                lead_skew, trail_skew, width = frontend.skews(*found)
                spice.figure(f"{tag}_lead_skew_ps", 1e12 * lead_skew)
                spice.figure(f"{tag}_trail_skew_ps", 1e12 * trail_skew)
                spice.figure(f"{tag}_width_difference_ps", 1e12 * width)
                if tag == "switch":
                    spice.figure("t_on_ps", 1e12 * (found[1] - found[0]))

    time, waves = run("early", VINT_POINTS[CENTRE], LEAD, LEAD_TAIL)
    early = one_cycle(time, waves, VINT_POINTS[CENTRE], LEAD_TOLERANCE)[1]
    for name in VINT_POINTS:
        offsets[name] = frontend.phase_offset(charges[name], early, LEAD)
        spice.figure(f"offset_ps_{name}", 1e12 * offsets[name])
    worst = frontend.worst_signed(list(offsets.values()))
    spice.figure("charge_offset_signed_ps", 1e12 * worst)
    spice.figure("charge_offset_ps", 1e12 * abs(worst))
    return charges[CENTRE], early


def mismatch_run(aligned, early):
    text = spice.netlist_text()
    for name in CELLS:
        if len(re.findall(rf"(?im)^\.subckt\s+{name}\s", text)) != 1:
            raise spice.SimulationError(f"the netlist does not hold exactly one subcircuit {name}")
    drivers = "" if f".subckt {DRIVER.lower()} " in text.lower() else kit_cells([DRIVER])
    held = [item.split("=")[0][2:-1] for item in frontend.reset_state().split()]
    start = mismatch.nominal_start(start_file().read_text(errors="replace"), skip=held)
    # the gain is the nominal one, since the offsets move it by well under a percent
    offsets = []
    for seed in SEEDS:
        folder = spice.run_folder(f"frontend/seed{seed}")
        copy = folder / "netlist.spice"
        copy.write_text(mismatch.with_mismatch(text, seed, CELLS))
        spice.run(deck(VINT_POINTS[CENTRE], 0.0, f".include {copy}\n{drivers}", SEED_TAIL, start), folder)
        charge = one_cycle(*read(folder, SEED_TAIL), VINT_POINTS[CENTRE], SEED_TOLERANCE)[1]
        offsets.append(frontend.phase_offset(charge, early - aligned + charge, LEAD))
    spice.figure("charge_offset_sigma_ps", 1e12 * pump.spread(offsets))
    spice.figure("charge_offset_worst_ps", 1e12 * pump.worst_magnitude(offsets))
    spice.figure("charge_offset_mean_ps", 1e12 * float(np.mean(offsets)))


def main():
    aligned, early = nominal()
    divider_case()
    if "--no-mismatch" not in sys.argv:
        mismatch_run(aligned, early)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, frontend.FrontendMeasureError, pump.PumpMeasureError, measure.MeasureError,
            ValueError) as error:
        sys.exit(f"frontend: {error}")
