#!/usr/bin/env python3
"""Pump bench: integral-pump mismatch over the control range, proportional currents, charge per cycle, leakage."""
import functools
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import measure, pump, spice  # noqa: E402
from pllsim.pfd import kit_cells  # noqa: E402

VINT_LOW = 0.20
VINT_HIGH = 0.45
VINT_CENTRE = 0.325
VINT_STEP = 0.005
CHARGE_POINTS = {"020": 0.20, "0325": 0.325, "045": 0.45}
LEAK_POINTS = (0.20, 0.45)
# leak sweeps in small steps: each point starts from the last (disabled at ss, -40 C)
LEAK_STEP = 0.025
ICP_CODES = (0, 3, 7)
RSHUNT = 1e10
VPROP_SPAN = 0.05
VPROP_STEP = 0.005

PERIOD = 4e-9
WIDTH = 40e-12
EDGE = 20e-12
STEP = 1e-12
# A transient holds one pulse from the operating point, and the rest of the period is taken at the
# idle current. Within a nanosecond of the pulse the current is back to idle within a few pA.
LEAD = 0.25e-9
BEFORE = 0.15e-9
TAIL = 1e-9
IDLE_SPAN = 0.1e-9
SETTLE_TOLERANCE = 5e-19
# The drive is aligned at the pump inputs to this, as the PFD's own outputs are
ALIGN_TOLERANCE = 0.05e-12
ALIGN_RUNS = 4
DRIVER = "INVx2_ASAP7_75t_L"
CELLS = (DRIVER,)


@functools.lru_cache(maxsize=None)
def cells_include():
    """The leaves' .include lines, plus the kit cells that they do not already hold."""
    include = spice.netlist_include()
    text = ""
    for line in include.splitlines():
        text += Path(line.split(None, 1)[1]).read_text(errors="replace").lower()
    missing = [name for name in CELLS if f".subckt {name.lower()} " not in text]
    if missing and os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimulationError(f"the bench's cells lack {', '.join(missing)}")
    return include + (kit_cells(missing) if missing else "")


def operating_point_start(start=None):
    """Options and node set of the operating point: gmin stepping from scratch, or Newton from start, the
    nominal operating point of a mismatch run."""
    if start:
        return f"""* A mismatch seed starts from the nominal operating point, with the same shunt on every node.
.option rshunt={RSHUNT:g}
{start}"""
    return f"""* The first Newton pass of the operating point meets singular internal nodes in the reference
* amplifier, so we go straight to gmin stepping. With the pumps idle or disabled at ss and -40 C the
* operating point only converges with a shunt on every node; the shunt current at vint is taken
* back out of every figure.
.option noopiter rshunt={RSHUNT:g}
* Some mismatch seeds still lose the reference amplifier's operating point without a hint at its input.
.nodeset v(xbias.reference)={{2*vdd/7}}
"""


def write_start(path):
    """Control lines that write the operating point (the first steps of a short transient) to path."""
    return f"tran {STEP:g} {STEP:g}\nset filetype=ascii\nwrite {path}\n"


def pumps(vint_source, icp=3, start=None):
    """pump_bias feeding both pumps, the proportional one idle; vint and vprop are held by the sources
    that measure their currents."""
    vdd = spice.corner_value("vdd")
    bits = [(icp >> bit) & 1 for bit in (2, 1, 0)]
    return f"""{operating_point_start(start)}vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias ibias_int ibias_prop en vdd 0 pump_bias
xint upb dn en vint ibias_int vdd 0 cp_int
xprop up_p upb_p dn_p dnb_p icp2 icp1 icp0 en vprop ibias_prop vdd 0 cp_prop
vint vint 0 {vint_source}
vprop vprop 0 {{vdd/2}}
vup_p up_p 0 0
vupb_p upb_p 0 {vdd}
vdn_p dn_p 0 0
vdnb_p dnb_p 0 {vdd}
vicp2 icp2 0 {bits[0] * vdd}
vicp1 icp1 0 {bits[1] * vdd}
vicp0 icp0 0 {bits[2] * vdd}
"""


def dc_deck(folder, include=None, integral_only=False, step=VINT_STEP):
    """UP alone and DN alone over the vint sweep; then idle, both alone with en low, and the proportional
    pump at each icp code, unless integral_only (the mismatch run)."""
    vdd = spice.corner_value("vdd")
    sweep = f"dc vint {VINT_LOW} {VINT_HIGH} {step}"
    lines = ["alter vupb dc=0", "alter vdn dc=0", sweep, f"wrdata {folder}/up.txt i(vint)",
             f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", sweep, f"wrdata {folder}/dn.txt i(vint)"]

    if not integral_only:
        leak_sweep = f"dc vint {LEAK_POINTS[0]} {LEAK_POINTS[1]} {LEAK_STEP}"
        lines += ["alter vdn dc=0", leak_sweep, f"wrdata {folder}/idle.txt i(vint)",
                  f"wrdata {folder}/supply.txt i(vdd)", f"wrdata {folder}/dump.txt v(xint.dump)",
                  "alter ven dc=0", "alter vupb dc=0", leak_sweep, f"wrdata {folder}/off_up.txt i(vint)",
                  f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", leak_sweep, f"wrdata {folder}/off_dn.txt i(vint)",
                  f"alter ven dc={vdd}", "alter vdn dc=0"]

        prop_sweep = f"dc vprop {vdd / 2 - VPROP_SPAN} {vdd / 2 + VPROP_SPAN} {VPROP_STEP}"
        for icp in ICP_CODES:
            for bit, name in zip((2, 1, 0), ("vicp2", "vicp1", "vicp0")):
                lines.append(f"alter {name} dc={((icp >> bit) & 1) * vdd}")
            for side, (up, dn) in (("up", (vdd, 0)), ("dn", (0, vdd))):
                lines += [f"alter vup_p dc={up}", f"alter vupb_p dc={vdd - up}", f"alter vdn_p dc={dn}",
                          f"alter vdnb_p dc={vdd - dn}", prop_sweep, f"wrdata {folder}/prop_{side}_{icp}.txt i(vprop)"]

    control = "\n".join(lines)
    return f"""* pump bench: DC sweeps
{spice.header()}{include or cells_include()}
{pumps(VINT_CENTRE)}vupb upb 0 {vdd}
vdn dn 0 0
.control
{control}
.endc
.end
"""


def pump_current(folder, name):
    """vint and the current the pumps push into vint, from one sweep file (the shunt's share removed)."""
    voltage, waves = spice.read_wrdata(folder / name, ["current"])
    return voltage, waves["current"] + voltage / RSHUNT


def integral_currents(folder):
    """vint and the UP and DN current magnitudes of the two vint sweeps in folder."""
    voltage, iup = pump_current(folder, "up.txt")
    dn_voltage, idn = pump_current(folder, "dn.txt")
    if dn_voltage.shape != voltage.shape or abs(dn_voltage - voltage).max() > 1e-9:
        raise spice.SimulationError("UP and DN sweeps differ in their points")

    # vint's source takes what the pump pushes in, so UP reads positive and DN negative
    idn = -idn
    if min(iup.min(), idn.min()) <= 0:
        raise spice.SimulationError("a pump current has the wrong sign")
    return voltage, iup, idn


def pulse(idle_high, leading, trailing):
    """PULSE whose 50 % crossings fall at leading and trailing, with EDGE edges, once a period."""
    low, high = ("{vdd}", "0") if idle_high else ("0", "{vdd}")
    start = leading - EDGE / 2
    flat = trailing - leading - EDGE
    return f"pulse({low} {high} {start:.9e} {EDGE:g} {EDGE:g} {flat:.9e} {PERIOD:g})"


def transient_deck(vint, timing, include=None, tail=TAIL, start=None, start_file=None):
    """The charge transient; it starts from start where given, and writes its operating point to
    start_file where given."""
    up_lead, up_trail, dn_lead, dn_trail = timing
    stop = LEAD + WIDTH + tail
    first = write_start(start_file) if start_file else ""
    return f"""* pump bench: overlapping UP and DN pulses at vint {vint} V
{spice.header()}{include or cells_include()}
{pumps(vint, start=start)}vupsource upsource 0 {pulse(False, up_lead, up_trail)}
vdnsource dnsource 0 {pulse(True, dn_lead, dn_trail)}
xupdriver 0 vdd upsource upb {DRIVER}
xdndriver 0 vdd dnsource dn {DRIVER}
.option method=trap
.tran {STEP:g} {stop:g} 0 {STEP:g}
.control
{first}run
wrdata waves.txt i(vint) v(upb) v(dn)
.endc
.end
"""


def pump_edges(time, upb, dn, level, start):
    """50 % crossings of the first UP and DN pulses after start at the pump inputs: UP lead, UP trail,
    DN lead, DN trail."""
    up_lead = measure.edges(time, upb, level, "fall", start, least=1)[0]
    up_trail = measure.edges(time, upb, level, "rise", up_lead, least=1)[0]
    dn_lead = measure.edges(time, dn, level, "rise", start, least=1)[0]
    dn_trail = measure.edges(time, dn, level, "fall", dn_lead, least=1)[0]
    return up_lead, up_trail, dn_lead, dn_trail


def period_charge(time, current, lead, hold, tolerance=SETTLE_TOLERANCE):
    """Net charge over the period of the one pulse that leads at lead, less the shunt's share at hold volts."""
    charge = pump.charge_per_period(time, current, lead - BEFORE, time[-1], PERIOD, IDLE_SPAN, tolerance)
    return charge + hold * PERIOD / RSHUNT


def read_charge(folder, vint, tail=TAIL, tolerance=SETTLE_TOLERANCE):
    """Net charge into vint over the pulse's period, and the drive's errors against pulses WIDTH wide
    that start together at the pump inputs."""
    vdd = spice.corner_value("vdd")
    time, waves = spice.read_wrdata(folder / "waves.txt", ["current", "upb", "dn"], LEAD + WIDTH + tail)
    edges = pump_edges(time, waves["upb"], waves["dn"], vdd / 2, 0.0)
    start = 0.5 * (edges[0] + edges[2])
    errors = [edges[0] - start, edges[1] - start - WIDTH, edges[2] - start, edges[3] - start - WIDTH]
    return period_charge(time, waves["current"], start, vint, tolerance), errors


def charge_per_cycle(vint, name, include=None, timing=None, start_file=None):
    """Net charge into vint over one period, with the drive aligned at the pump inputs, and the source
    timing that aligned it, starting from timing where given.

    The kit inverters' rise and fall delays differ and depend on the load, so the sources' timing is
    corrected until both pulses at the pump inputs are WIDTH wide and start together, the way the
    PFD delivers them."""
    folder = spice.run_folder(f"pump_charge_{name}")
    timing = list(timing or [LEAD, LEAD + WIDTH, LEAD, LEAD + WIDTH])
    for attempt in range(ALIGN_RUNS):
        spice.run(transient_deck(vint, timing, include, start_file=start_file), folder, f"run{attempt}")
        charge, errors = read_charge(folder, vint)
        if max(abs(error) for error in errors) < ALIGN_TOLERANCE:
            return charge, timing
        timing = [value - error for value, error in zip(timing, errors)]
    raise spice.SimulationError(f"drive at vint {vint} V not aligned after {ALIGN_RUNS} runs: {errors}")


def prop_deck(up, dn):
    """The proportional pump at icp 3 with UP, DN or both pulsed once a period through kit inverters."""
    vdd = spice.corner_value("vdd")
    stop = LEAD + WIDTH + TAIL
    drive = {"up_p": (up, True), "upb_p": (up, False), "dn_p": (dn, True), "dnb_p": (dn, False)}
    lines = []
    for node, (pulsed, active_high) in drive.items():
        source = f"v{node}source {node}source 0 "
        if pulsed:
            source += pulse(active_high, LEAD, LEAD + WIDTH)
        else:
            source += "{vdd}" if active_high else "0"
        lines += [source, f"x{node}driver 0 vdd {node}source {node} {DRIVER}"]
    base = pumps(VINT_CENTRE)
    base = "\n".join(line for line in base.splitlines()
                     if not line.split(" ", 1)[0] in ("vup_p", "vupb_p", "vdn_p", "vdnb_p")) + "\n"
    drives = "\n".join(lines)
    return f"""* pump bench: proportional pump, UP {'pulsed' if up else 'idle'}, DN {'pulsed' if dn else 'idle'}
{spice.header()}{cells_include()}
{base}vupb upb 0 {vdd}
vdn dn 0 0
{drives}
.option method=trap
.tran {STEP:g} {stop:g} 0 {STEP:g}
.control
run
wrdata waves.txt i(vprop) v(up_p) v(dn_p)
.endc
.end
"""


def prop_charge(name, up, dn):
    """Net charge into vprop over the last period, and the UP and DN widths at the pump inputs."""
    vdd = spice.corner_value("vdd")
    folder = spice.run_folder(f"pump_prop_{name}")
    spice.run(prop_deck(up, dn), folder)
    time, waves = spice.read_wrdata(folder / "waves.txt", ["current", "up", "dn"], LEAD + WIDTH + TAIL)
    widths = []
    for pulsed, wave in ((up, waves["up"]), (dn, waves["dn"])):
        if pulsed:
            lead = measure.edges(time, wave, vdd / 2, "rise", 0.0, least=1)[0]
            widths.append(measure.edges(time, wave, vdd / 2, "fall", lead, least=1)[0] - lead)
        else:
            widths.append(None)
    return period_charge(time, waves["current"], LEAD, 0.5 * vdd), widths


def prop_figures(folder):
    """Net charge of the proportional pump per cycle, and its charge per pulse against Ip x width."""
    vdd = spice.corner_value("vdd")
    currents = []
    for side in ("up", "dn"):
        sweep = spice.read_wrdata(folder / f"prop_{side}_3.txt", ["current"])
        currents.append(abs(pump.value_at(sweep[0], sweep[1]["current"], vdd / 2)))
    net, _ = prop_charge("both", True, True)
    spice.figure("prop_charge_fc", 1e15 * net)
    up_charge, (up_width, _) = prop_charge("up", True, False)
    dn_charge, (_, dn_width) = prop_charge("dn", False, True)
    if up_charge <= 0 or dn_charge >= 0:
        raise spice.SimulationError("a proportional pulse delivers charge of the wrong sign")
    ratios = [up_charge / (currents[0] * up_width), -dn_charge / (currents[1] * dn_width)]
    spice.figure("prop_gain_ratio_up", ratios[0])
    spice.figure("prop_gain_ratio_dn", ratios[1])
    spice.figure("prop_gain_ratio", max(ratios, key=lambda ratio: abs(ratio - 1)))


def dc_figures():
    vdd = spice.corner_value("vdd")
    folder = spice.run_folder("pump_dc")
    spice.run(dc_deck(folder), folder, "dc")
    voltage, iup, idn = integral_currents(folder)
    spice.figure("mismatch_pct", pump.worst_mismatch_pct(voltage, iup, idn, VINT_LOW, VINT_HIGH))
    ii = 0.5 * (pump.value_at(voltage, iup, VINT_CENTRE) + pump.value_at(voltage, idn, VINT_CENTRE))
    spice.figure("ii_ua", 1e6 * ii)

    for icp in ICP_CODES:
        prop_up = spice.read_wrdata(folder / f"prop_up_{icp}.txt", ["current"])
        prop_dn = spice.read_wrdata(folder / f"prop_dn_{icp}.txt", ["current"])
        current_up = pump.value_at(prop_up[0], prop_up[1]["current"], vdd / 2)
        current_dn = -pump.value_at(prop_dn[0], prop_dn[1]["current"], vdd / 2)
        if min(current_up, current_dn) <= 0:
            raise spice.SimulationError(f"proportional pump current has the wrong sign at icp {icp}")
        spice.figure(f"ip_ua_icp{icp}", 1e6 * 0.5 * (current_up + current_dn))

    idle = pump_current(folder, "idle.txt")
    leaks = [pump.value_at(*idle, point) for point in LEAK_POINTS]
    supply = spice.read_wrdata(folder / "supply.txt", ["current"])
    drawn = [-pump.value_at(supply[0], supply[1]["current"], point) for point in LEAK_POINTS]
    if min(drawn) <= 0:
        raise spice.SimulationError("the supply delivers no current")
    spice.figure("power_uw", 1e6 * vdd * max(drawn))
    dump = spice.read_wrdata(folder / "dump.txt", ["voltage"])
    offsets = [pump.value_at(dump[0], dump[1]["voltage"] - dump[0], point) for point in LEAK_POINTS]
    spice.figure("dump_offset_mv", 1e3 * pump.worst_magnitude(offsets))

    disabled = []
    for side in ("up", "dn"):
        off = pump_current(folder, f"off_{side}.txt")
        disabled += [pump.value_at(*off, point) for point in LEAK_POINTS]
    spice.figure("disabled_na", 1e9 * pump.worst_magnitude(disabled))
    return ii, leaks


def main():
    ii, leaks = dc_figures()
    # Each point is aligned from the uncorrected timing. Starting from the last point's timing saved
    # a run but left up to 0.09 ps of width difference at ss, which is 0.003 fC.
    charges = {}
    for name, vint in CHARGE_POINTS.items():
        charges[name] = charge_per_cycle(vint, name)[0]
        spice.figure(f"qnet_fc_{name}", 1e15 * charges[name])
    spice.figure("charge_offset_ps", 1e12 * pump.worst_magnitude(list(charges.values())) / ii)
    spice.figure("leak_na", 1e9 * pump.worst_magnitude(leaks))
    prop_figures(spice.run_folder("pump_dc"))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pump.PumpMeasureError, measure.MeasureError) as error:
        sys.exit(f"pump: {error}")
