#!/usr/bin/env python3
"""PFD bench: on-time, skew at the switch gates, gain around zero phase, and power at 250 MHz."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from pllsim import pfd, spice
from pllsim.measure import crossings

PERIOD = 4e-9
EDGE = 20e-12
CYCLES = 5
SETTLE_CYCLES = 2
STEP = 0.5e-12
RAMP = 100e-12
GATE_LOAD = "1.2f"
OUTPUTS = ["up", "upb", "dn", "dnb"]
DRIVER = "INVx2_ASAP7_75t_L"

# Reference phase against fb, positive when ref is early
CASES = {"aligned": 0.0, "early": 20e-12, "late": -20e-12}


def deck(lead):
    stop = CYCLES * PERIOD
    # The drivers invert, so the sources idle high and the PFD sees rising edges half a cycle in.
    ref_delay = PERIOD / 2 - lead / 2
    fb_delay = PERIOD / 2 + lead / 2
    return f"""* pfd bench, reference lead {lead * 1e12:g} ps
{spice.header()}{pfd.with_kit_cells([DRIVER])}
* The supply ramps up because the PFD's latches and its reset loop defeat the DC solution at -40 C.
vpfd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})
vdrive vdrive 0 {{vdd}}

* clock drivers
vref refsource 0 pulse({{vdd}} 0 {ref_delay:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:g})
vfb fbsource 0 pulse({{vdd}} 0 {fb_delay:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:g})
xref 0 vdrive refsource ref {DRIVER}
xfb 0 vdrive fbsource fb {DRIVER}

xdut ref fb up upb dn dnb vdd 0 pfd

* pump switch gates
cup up 0 {GATE_LOAD}
cupb upb 0 {GATE_LOAD}
cdn dn 0 {GATE_LOAD}
cdnb dnb 0 {GATE_LOAD}

.tran {STEP:g} {stop:g} 0 {STEP:g}
.control
run
wrdata waves.txt v(ref) v(fb) {' '.join(f'v({name})' for name in OUTPUTS)} i(vpfd)
.endc
.end
"""


def main():
    vdd = spice.corner_value("vdd")
    level = vdd / 2
    start = SETTLE_CYCLES * PERIOD
    stop = CYCLES * PERIOD
    results = {}
    for case, lead in CASES.items():
        folder = spice.run_folder(f"pfd_{case}")
        spice.run(deck(lead), folder)
        time, waves = spice.read_wrdata(folder / "waves.txt", ["ref", "fb", *OUTPUTS, "supply"], stop)
        trains = {name: pfd.pulses(time, waves[name], level, start) for name in ("up", "dn")}
        trains |= {name: pfd.pulses(time, vdd - waves[name], level, start) for name in ("upb", "dnb")}
        results[case] = (time, waves, trains)

    # Skews are printed to 1 fs, since the 0.5 ps step resolves them to a few fs only.
    time, waves, trains = results["aligned"]
    spice.figure("t_on_ps", 1e12 * pfd.on_time(trains["up"], trains["dn"]))
    skew = max(pfd.edge_skew(trains["up"], trains["dn"]), pfd.edge_skew(trains["upb"], trains["dnb"]))
    spice.figure("skew_ps", round(1e12 * skew, 3))
    switches = max(pfd.edge_skew(trains["upb"], trains["dn"]), pfd.edge_skew(trains["dnb"], trains["up"]))
    spice.figure("switch_skew_ps", round(1e12 * switches, 3))
    complement = max(pfd.edge_skew(trains["up"], trains["upb"]), pfd.edge_skew(trains["dn"], trains["dnb"]))
    spice.figure("complement_skew_ps", round(1e12 * complement, 3))

    for case in ("early", "late"):
        _, _, case_trains = results[case]
        spice.figure(f"up_minus_dn_{case}_ps", 1e12 * pfd.up_minus_dn(case_trains["up"], case_trains["dn"]))

    ref_rise = crossings(time, waves["ref"], level, "rise")
    ref_rise = ref_rise[ref_rise >= start]
    if ref_rise.size < 2:
        raise spice.SimulationError("no whole reference cycle for the power figure")
    window = (time >= ref_rise[0]) & (time <= ref_rise[-1])
    current = np.trapezoid(waves["supply"][window], time[window]) / (time[window][-1] - time[window][0])
    spice.figure("pfd_power_uw", -1e6 * current * vdd)


if __name__ == "__main__":
    main()
