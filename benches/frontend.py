#!/usr/bin/env python3
"""Front-end bench: the PFD driving both pumps and the filter, net charge onto vint with aligned inputs."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from pllsim import frontend, measure, mismatch, pump, spice  # noqa: E402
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
xpfd ref fb up upb dn dnb vdd 0 pfd
xbias ibias_int ibias_prop en vdd 0 pump_bias
xint upb dn en vint ibias_int vdd 0 cp_int
xprop up upb dn dnb icp2 icp1 icp0 en vprop ibias_prop vdd 0 cp_prop
xlpf vint vprop preset_en preset_sel1 preset_sel0 vdd 0 lpf
vint vint 0 {vint}
.option method=trap
.tran {STEP:g} {EDGE_AT + tail:g} 0 {STEP:g}
.control
{first}run
wrdata waves.txt i(vint) v(ref) v(fb) v(upb) v(dn) v(xint.up_gate_vint) v(xint.dn_gate_vint)
.endc
.end
"""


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


def netlist_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    return "".join(path.read_text(errors="replace") for path in sorted(spice.NETLISTS.glob("*.spice")))


def mismatch_run(aligned, early):
    text = netlist_text()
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
    if "--no-mismatch" not in sys.argv:
        mismatch_run(aligned, early)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, frontend.FrontendMeasureError, pump.PumpMeasureError, measure.MeasureError,
            ValueError) as error:
        sys.exit(f"frontend: {error}")
