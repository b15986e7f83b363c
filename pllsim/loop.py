"""Closed-loop runs: block measurements for the model, the settling run and the transistor run."""
import re
import resource
from dataclasses import dataclass, field

import numpy as np

from model.params import VMID
from pllsim import cosim, div, frontend, measure, spice
from pllsim.spice import SimulationError

F_REF = 250e6
PERIOD = 1.0 / F_REF
M_DEFAULT = 6
ICP_DEFAULT = 3
# pump current code of every run here; the loop bench sets it from the logic's trim
ICP = ICP_DEFAULT
STEP = 20e-12
STEP_CYCLE = 3
TRANSISTOR_CYCLES = 20
# The step response's largest model difference falls within eight cycles of the step at every corner.
STEP_RUN_CYCLES = 14
JITTER_CYCLES = 10
# 1e-5 of 6 GHz drifts 0.04 ps a reference cycle, well inside the 2 ps hold row over 20 cycles
FIT_TOLERANCE = 1e-5
SETTLE_CYCLES = 500
WINDOW = 10
# Step limit of every run with the ring on transistors, the fit's included: 50 points a ring cycle at
# 6 GHz. The ring's numerical frequency error is then the same in the fit and in the transistor runs.
RING_STEP = "3.3p"
DRIVER_CELL = "INVx2_ASAP7_75t_L"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def deck_head(title):
    return f"{title}\n{spice.header()}{spice.netlist_include()}.include {spice.ROOT / 'analog' / 'txpll.sp'}\n"


def code_sources(band, ndiv, icp):
    lines = []
    for index, bit in zip(range(5, -1, -1), bits(band, 6)):
        lines.append(f"vband{index} band{index} 0 {{{bit}*vdd}}")
    for index, bit in zip(range(1, -1, -1), bits(ndiv, 2)):
        lines.append(f"vndiv{index} ndiv{index} 0 {{{bit}*vdd}}")
    for index, bit in zip(range(2, -1, -1), bits(icp, 3)):
        lines.append(f"vicp{index} icp{index} 0 {{{bit}*vdd}}")
    return "\n".join(lines) + "\n"


def pwl_clock(edges, width, rise=20e-12):
    """A PWL clock that rises at each edge time (its 50 % point) and stays high for width."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, 1.0), (edge + width - rise / 2, 1.0), (edge + width + rise / 2, 0.0)]
    return " ".join(f"{when:.6e} {{{level}*vdd}}" for when, level in points)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- ring and divider


OSC_BENCH = """* vdd ramps because the detector's latches find no DC solution at a fixed supply.
vdd vdd 0 pwl(0 0 50p {{vdd}})
vosc vddosc 0 {{vdd}}
vdrive drive 0 {{vdd}}
vint vint 0 {vint:.6f}
vprop vprop 0 {vprop:.6f}
{codes}xosc vint vprop band5 band4 band3 band2 band1 band0 ndiv1 ndiv0 osc ck4 fb clkp clkn vdd vddosc 0 txpll_osc
xloadp 0 vdd clkp loadp INVx3_ASAP7_75t_L
xloadn 0 vdd clkn loadn INVx3_ASAP7_75t_L
cwirep clkp 0 20f
cwiren clkn 0 20f
xpfd 0 fb up upb dn dnb vdd 0 pfd
{kick}
{bias}
.option method=trap trtol=1
.tran 0.5p {stop:.4e} 0 {step}
.control
run
wrdata {name}.txt v(osc) v(fb) v(xosc.xring.vbias) v(xosc.xcount.tcb){extra}
.endc
.end
"""
OSC_COLUMNS = ["osc", "fb", "vbias", "tcb"]
# the ring's first cycles after its kick, well inside the bias filter's 20 ns
BIAS_WINDOW = (0.3e-9, 1.5e-9)


def ring_kick(path):
    """One stage held mid-rail at the start, so the ring oscillates at once."""
    return f".ic v({path}.stage1)=0 v({path}.stage2)={{vdd}} v({path}.stage3)={{vdd/2}}"


def ring_bias_start(path, bias_step):
    """The ring's filtered bias started below vddosc by the step its first cycles couple onto it.

    Started at vddosc, the bias sits about 0.4 mV high at ss after the kick and decays through its
    10 kOhm and 2 pF over the whole run, and the ring slows by about 190 ppm meanwhile."""
    return f".ic v({path}.vbias)={{vdd-({bias_step:.6e})}}"


def ring_bias_step(time, waves, window=BIAS_WINDOW):
    """Mean of the ring's bias over whole ring cycles in window, less vddosc."""
    edges = measure.crossings(time, waves["osc"], 0.5 * spice.corner_value("vdd"), "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < 3:
        raise measure.MeasureError(f"fewer than two ring cycles inside {window}")
    inside = (time >= edges[0]) & (time <= edges[-1])
    mean = np.trapezoid(waves["vbias"][inside], time[inside]) / np.ptp(time[inside])
    return float(mean - spice.corner_value("vdd"))


def driven_lines(levels, cell=DRIVER_CELL):
    """Logic-level lines, each through a kit inverter on the drive supply, as the logic drives them."""
    if set(levels.values()) - {0, 1}:
        raise ValueError(f"levels must be 0 or 1: {levels}")
    lines = []
    for name, bit in levels.items():
        lines.append(f"v{name}_b {name}_b 0 {{{1 - bit}*vdd}}")
        lines.append(driver_cell(name, cell))
    return "\n".join(lines) + "\n"


def driver_cell(name, cell=DRIVER_CELL):
    """A kit inverter on the drive supply from <name>_b to the line."""
    return f"xdrive_{name} 0 drive {name}_b {name} {cell}"


def code_levels(band, ndiv):
    if not 0 <= band < 64 or not 0 <= ndiv < 4:
        raise ValueError(f"band {band} or ndiv {ndiv} out of range")
    levels = dict(zip([f"band{index}" for index in range(5, -1, -1)], bits(band, 6)))
    levels.update(zip(["ndiv1", "ndiv0"], bits(ndiv, 2)))
    return levels


def driven_codes(band, ndiv, cell=DRIVER_CELL):
    """Band and ndiv lines on the logic's driver cells, as in the whole PLL.

    The ring runs about 800 ppm faster at ss with its band lines on these drivers than on ideal
    sources, so the fit must see the same drivers as the transistor runs."""
    return driven_lines(code_levels(band, ndiv), cell)


def front_controls(icp, enable=1, cell=DRIVER_CELL):
    """The pump and filter control lines in lock, preset off, on the logic's driver cells."""
    if not 0 <= icp < 8:
        raise ValueError(f"icp {icp} out of range")
    levels = dict(zip(["icp2", "icp1", "icp0"], bits(icp, 3)))
    levels.update(en=int(enable), preset_en=0, preset_sel1=0, preset_sel0=1)
    return driven_lines(levels, cell)


def driven_controls(band, ndiv, icp, enable, cell=DRIVER_CELL):
    """Every control line of the whole PLL in lock, preset off, on the logic's driver cells."""
    return driven_codes(band, ndiv, cell) + front_controls(icp, enable, cell)


def logic_controls(logic, cell=DRIVER_CELL):
    """Every control line of the whole PLL from txpll_ctrl in d_cosim, on the same driver cells."""
    return cosim.deck_lines(logic) + "".join(driver_cell(name, cell) + "\n" for name in cosim.LINES)


def plate_nodes(band):
    """The bank's bottom plates whose switches are off in this band, held to their stage node."""
    return [f"stage{stage}_bit{bit}_plate" for stage in (1, 2, 3) for bit in range(6) if not (band >> bit) & 1]


def ring_plate_start(path, plates):
    """.ic of the off bank plates at their settled level."""
    if not plates:
        return ""
    return ".ic " + " ".join(f"v({path}.{node})={value:.6f}" for node, value in sorted(plates.items()))


def osc_deck(band, vint, vprop, stop, name, step=RING_STEP, bias_step=0.0, plates=None, save_plates=False):
    extra = "".join(f" v(xosc.xring.{node})" for node in plate_nodes(band)) if save_plates else ""
    return deck_head("ring and dividers at one control point") + OSC_BENCH.format(
        vint=vint, vprop=vprop, codes=driven_codes(band, M_DEFAULT - 4), stop=stop, name=name, step=step, extra=extra,
        kick=ring_kick("xosc.xring"), bias=ring_bias_start("xosc.xring", bias_step) + "\n" + ring_plate_start("xosc.xring", plates))


# The off bank plates follow their stage node through the hold device and settle 5 to 10 ns after
# the kick, while the ring speeds up by about 600 ppm. A fit window inside that read the ring some
# tens of ppm slow against the long transistor runs, so every fit and transistor run starts the
# plates at the level that the first fit run reads once they have settled.
PLATE_STOP = 16e-9
PLATE_FROM = 12e-9
# With the plates started there the ring still moves by about 90 ppm over its first 4 ns
FIT_START = 4e-9
FIT_STOP = 11e-9
FIT_ATTEMPTS = 5


def settled_plates(time, waves, band, start=PLATE_FROM):
    """Mean of each off bank plate from start to the end of the run."""
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"no data after {start:g} s to read the plates from")
    return {node: float(np.trapezoid(waves[node][window], time[window]) / np.ptp(time[window])) for node in plate_nodes(band)}


def osc_frequency(folder, name, stop, start=2e-9, with_fb=True):
    time, waves = spice.read_wrdata(folder / f"{name}.txt", OSC_COLUMNS, stop_time=stop)
    return osc_waves_frequency(time, waves, start, with_fb)


def osc_waves_frequency(time, waves, start=2e-9, with_fb=True):
    level = 0.5 * spice.corner_value("vdd")
    frequency = measure.frequency(time, waves["osc"], level, start=start)
    if not with_fb:
        return frequency, None, None
    osc_edges = measure.edges(time, waves["osc"], level, "rise", start)
    fb_edges = measure.crossings(time, waves["fb"], level, "rise")
    fb_edges = fb_edges[fb_edges > osc_edges[0]]
    delay = float(np.mean([edge - osc_edges[osc_edges < edge][-1] for edge in fb_edges])) if fb_edges.size else float("nan")
    return frequency, delay, fall_time(time, waves["tcb"], start)


def rise_time(time, value, start=0.0):
    """Median 20 to 80 % rise time of a rail-to-rail clock."""
    vdd = spice.corner_value("vdd")
    low = measure.crossings(time, value, 0.2 * vdd, "rise")
    high = measure.crossings(time, value, 0.8 * vdd, "rise")
    spans = [high[high > when][0] - when for when in low[low >= start] if np.any(high > when)]
    if not spans:
        raise measure.MeasureError("no whole rising edge")
    return float(np.median(spans))


def fall_time(time, value, start=0.0):
    """Median 80 to 20 % fall time of a rail-to-rail clock."""
    vdd = spice.corner_value("vdd")
    return rise_time(time, vdd - np.asarray(value, float), start)


@dataclass
class RingFit:
    band: int
    vint0: float
    vprop0: float
    f0: float
    kvi: float
    kvi2: float
    kvp: float
    delay: float
    tcb_fall: float = 10e-12
    bias_step: float = 0.0
    plates: dict = field(default_factory=dict)
    sweep: list = field(default_factory=list)
    runs: list = field(default_factory=list)

    def frequency(self, vint, vprop):
        dv = vint - self.vint0
        return self.f0 + self.kvi * dv + self.kvi2 * dv * dv + self.kvp * (vprop - self.vprop0)


def newton_step(vint, frequency, target, kvi, kvi2):
    """vint that brings the frequency to the target on the local quadratic, whose slope at vint is kvi."""
    return vint + (target - frequency) / kvi - kvi2 * ((target - frequency) / kvi) ** 2 / kvi


def sweep_curve(sweep):
    """c0, c1, c2 of f = c0 + c1 d + c2 d^2, d = vint - 0.325 V, through three (vint, f) points of a band."""
    vints, frequencies = np.array(sweep, float).T
    if vints.size != 3 or np.unique(vints).size != 3:
        raise measure.MeasureError(f"the band's curve needs three runs at different vint, not {sweep}")
    c2, c1, c0 = np.polyfit(vints - VMID, frequencies, 2)
    return float(c0), float(c1), float(c2)


def curve_vint(curve, target, low=0.15, high=0.5):
    """vint where the curve reaches the target, the root nearest 0.325 V inside low to high."""
    c0, c1, c2 = curve
    roots = [VMID + root.real for root in np.roots([c2, c1, c0 - target]) if abs(root.imag) < 1e-12]
    roots = [root for root in roots if low < root < high]
    if not roots:
        raise measure.MeasureError(f"the curve {curve} does not reach {target / 1e9:.4f} GHz between {low} and {high} V")
    return min(roots, key=lambda root: abs(root - VMID))


def curve_slope(curve, vint):
    return curve[1] + 2 * curve[2] * (vint - VMID)


def fit_ring(folder, vprop0, target, band, sweep):
    """vint for the target in band to FIT_TOLERANCE on the whole PLL's ring and dividers, at the
    transistor runs' own step.

    sweep is three (vint, frequency) runs of the band on the ring bench's deck. That deck runs about
    1 % off this one, so it gives the curve's shape (the gain and curvature at vint0, and the first
    estimate) and this deck's centre runs alone bring vint onto the target. The proportional gain
    is left unknown (nan) for the caller to measure at vint0. The first run starts the ring's bias at vddosc, reads the step the
    kick couples onto it and the settled off plates, and gives the first Newton point late in its
    window. Every later run starts bias and plates there."""
    curve = sweep_curve(sweep)
    vint = curve_vint(curve, target)
    name = "plates"
    nodes = plate_nodes(band)
    spice.run(osc_deck(band, vint, vprop0, PLATE_STOP, name, save_plates=True), folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", OSC_COLUMNS + nodes, stop_time=PLATE_STOP)
    bias_step = ring_bias_step(time, waves)
    plates = settled_plates(time, waves, band)
    frequency = osc_waves_frequency(time, waves, PLATE_FROM, with_fb=False)[0]
    runs = [(vint, frequency)]

    for attempt in range(1, FIT_ATTEMPTS + 1):
        vint = newton_step(vint, frequency, target, curve_slope(curve, vint), curve[2])
        name = f"fit{attempt}"
        spice.run(osc_deck(band, vint, vprop0, FIT_STOP, name, bias_step=bias_step, plates=plates), folder, name)
        frequency, delay, fall = osc_frequency(folder, name, FIT_STOP, start=FIT_START)
        runs.append((vint, frequency))
        if abs(frequency / target - 1) < FIT_TOLERANCE:
            return RingFit(band, vint, vprop0, frequency, curve_slope(curve, vint), curve[2], float("nan"), delay, fall, bias_step, plates,
                           list(sweep), runs)
    raise SimulationError(f"vint for {target / 1e9:.4f} GHz did not settle to {FIT_TOLERANCE:g} in band {band}: {runs}")


# ---------------------------------------------------------------- pumps and filter


PUMP_BENCH = """vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{codes}vint vint 0 {vint:.6f}
vprop vprop 0 {vprop:.6f}
vupb upb 0 {upb}
vdn dn 0 {dn}
vup up 0 {up}
vdnb dnb 0 {dnb}
xbias ibias_int ibias_prop en vdd 0 pump_bias
xint upb dn en vint ibias_int vdd 0 cp_int
xprop up upb dn dnb icp2 icp1 icp0 en vprop ibias_prop vdd 0 cp_prop
.op
.control
run
print i(vint) i(vprop)
.endc
.end
"""


def pump_currents(folder, vint, vprop, icp=None):
    """Integral and proportional pump currents, up and down, at the given outputs (A, into the node)."""
    vdd = spice.corner_value("vdd")
    states = {"up": dict(up=vdd, upb=0, dn=0, dnb=vdd), "down": dict(up=0, upb=vdd, dn=vdd, dnb=0)}
    jobs = []
    for name, levels in states.items():
        deck = deck_head(f"pump currents, {name}") + PUMP_BENCH.format(codes=code_sources(0, 0, ICP if icp is None else icp), vint=vint, vprop=vprop, **levels)
        jobs.append((deck, folder, f"pump_{name}"))
    logs = spice.run_many(jobs)
    currents = {}
    for name in states:
        values = dict(re.findall(r"(?m)^i\((vint|vprop)\)\s*=\s*(\S+)", logs[f"pump_{name}"]))
        if set(values) != {"vint", "vprop"}:
            raise SimulationError(f"pump currents missing in pump_{name}.log")
        # the holding source takes whatever the pump pushes into the node
        currents[name] = (float(values["vint"]), float(values["vprop"]))
    ii = 0.5 * (currents["up"][0] - currents["down"][0])
    ip = 0.5 * (currents["up"][1] - currents["down"][1])
    return ii, ip, currents


REST_BENCH = PUMP_BENCH.replace(".op\n.control\nrun\nprint i(vint) i(vprop)\n", ".op\n.control\nrun\nprint all\n")
# internal nodes of the bias and both pumps, and the bias lines between them, as txpll_front names them
REST_NODE = re.compile(r"(?m)^(x(?:bias|int|prop)\.[a-z0-9_]+|ibias_int|ibias_prop)\s*=\s*(\S+)$")


def pump_rest_state(folder, vint, vprop):
    """Every internal node of the pump bias and both pumps at rest (pulses off) with vint and vprop held.

    The whole PLL's supply ramps from zero, and from there the bias amplifier's compensation and the
    integral pump's sense loop take about 20 ns to come up, during which the pumps give a fraction of
    their charge. The transistor runs start these nodes here instead."""
    vdd = spice.corner_value("vdd")
    deck = deck_head("pumps at rest") + REST_BENCH.format(codes=code_sources(0, 0, ICP), vint=vint, vprop=vprop,
                                                          up=0, upb=vdd, dn=0, dnb=vdd)
    log = spice.run(deck, folder, "pump_rest")
    nodes = {name: float(value) for name, value in REST_NODE.findall(log)}
    if not any(name.startswith("xbias.") for name in nodes) or not any(name.startswith("xint.") for name in nodes):
        raise SimulationError("pump nodes missing in pump_rest.log")
    return nodes


def rest_lines(nodes, path="xpll.xfront"):
    """.ic lines that start the pumps' internal nodes at rest inside the whole PLL."""
    return "".join(f".ic v({path}.{name})={value:.6f}\n" for name, value in sorted(nodes.items()))


FILTER_BENCH = """vdd vdd 0 {{vdd}}
vpe preset_en 0 0
vps1 preset_sel1 0 0
vps0 preset_sel0 0 {{vdd}}
vint vint 0 dc {vint:.6f} ac {ac_int}
{prop_source}
xlpf vint vprop preset_en preset_sel1 preset_sel0 vdd 0 lpf
.control
op
print v(vprop)
ac lin 1 {frequency} {frequency}
print i(vint) {prop_print}
.endc
.end
"""


def filter_values(folder, vint):
    """Ci, Rp, Cp and vprop_ref seen at the filter's ports, from an operating point and AC runs."""
    prop_deck = deck_head("filter, vprop free") + FILTER_BENCH.format(vint=vint, ac_int=0, prop_source="", frequency="1meg", prop_print="")
    log = spice.run(prop_deck, folder, "filter_op")
    found = re.search(r"(?m)^v\(vprop\)\s*=\s*(\S+)", log)
    if not found:
        raise SimulationError("vprop_ref missing in filter_op.log")
    vprop_ref = float(found.group(1))
    values = {}
    for name, frequency in (("low", 1e6), ("high", 1e9)):
        deck = deck_head("filter admittance") + FILTER_BENCH.format(
            vint=vint, ac_int=1, prop_source=f"vprop vprop 0 dc {vprop_ref:.6f} ac 1", frequency=f"{frequency:g}", prop_print="i(vprop)")
        log = spice.run(deck, folder, f"filter_{name}")
        found = {key: complex(float(real), float(imaginary))
                 for key, real, imaginary in re.findall(r"(?m)^i\((vint|vprop)\)\s*=\s*(\S+),\s*(\S+)", log)}
        if set(found) != {"vint", "vprop"}:
            raise SimulationError(f"filter admittance missing in filter_{name}.log")
        values[name] = (frequency, found)
    frequency, low = values["low"]
    ci = -low["vint"].imag / (2 * np.pi * frequency)
    rp = -1.0 / low["vprop"].real
    frequency, high = values["high"]
    cp = -high["vprop"].imag / (2 * np.pi * frequency)
    return ci, rp, cp, vprop_ref

# ---------------------------------------------------------------- edges at the detector


def pair_errors(ref_edges, fb_edges):
    """fb minus ref for each reference edge, pairing each with the nearest fb edge."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise measure.MeasureError("no edges to pair")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for ref, index in zip(ref_edges, nearest):
        candidates = [fb_edges[i] for i in (index - 1, index) if 0 <= i < fb_edges.size]
        errors.append(min(candidates, key=lambda fb: abs(fb - ref)) - ref)
    errors = np.array(errors)
    if np.any(np.abs(errors) > 0.5 * PERIOD):
        raise measure.MeasureError("an fb edge is more than half a period from its reference edge")
    return errors


def settled_remainder(errors, tau, window=WINDOW):
    """Mean of the last window of errors, and the tail still to come from the last window's movement.

    For a tail that decays with time constant tau, a movement d between windows spaced window
    periods apart leaves d / (exp(window T / tau) - 1) still to go."""
    errors = np.asarray(errors, float)
    if errors.size < 2 * window:
        raise measure.MeasureError(f"{errors.size} cycles, {2 * window} needed")
    last, previous = errors[-window:].mean(), errors[-2 * window:-window].mean()
    remainder = abs(last - previous) / np.expm1(window * PERIOD / tau)
    return float(last), float(remainder)


# ---------------------------------------------------------------- settling run


SETTLE_BENCH = """* The detector's latches have two DC states, so the operating point holds the detector in reset,
* where it rests between edges, and the supply is on from the start.
vdd vdd 0 {{vdd}}
vdrive drive 0 {{vdd}}
{codes}vrefsource refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {high:.6e} {period:.6e})
xrefa 0 drive refsource refb INVx2_ASAP7_75t_L
xrefb 0 drive refb ref INVx2_ASAP7_75t_L
xfront ref fb en preset_en preset_sel1 preset_sel0 icp2 icp1 icp0 vint vprop vdd 0 txpll_front

* ring and dividers, behavioural, fitted at this corner
bphase 0 phase i='1n*({f0:.9e} + {kvi:.9e}*(v(vint)-{vint0:.6f}) + {kvi2:.9e}*(v(vint)-{vint0:.6f})**2 + {kvp:.9e}*(v(vprop)-{vprop0:.6f}) - {f_target:.9e})/{n}'
cphase phase 0 1n
rphase phase 0 1g
* The counter's terminal count, with the fall time of the fit's tcb, drives the counter's own fb
* driver, so the detector sees the fb edge of the whole PLL. Straight on the driver's gates the
* source stopped a held run at ss on a too small step, so it drives them through 1 kOhm (about
* 0.3 ps with their load).
btcb tcbsource 0 v='{{vdd}}*0.5*(1-tanh({steepness:.4g}*sin(2*pi*({f_ref:.6e}*time + v(phase)))))'
rtcb tcbsource tcb 1k
xfbdriver tcb fb vdd 0 {fb_driver}
{fb_driver_text}
.ic v(vint)={vint_start:.6f} v(vprop)={vprop_start:.6f} v(phase)={phase_start:.6f} v(xfront.xlpf.vprop_ref)={vprop0:.6f}
.ic {reset}
* A longer step limit stalls the kit driver at its first edge at -40 C.
{control}.end
"""


SETTLE_SAVES = "v(refsource) v(ref) v(fb) v(vint) v(vprop)"
SETTLE_COLUMNS = ["refsource", "ref", "fb", "vint", "vprop"]
SETTLE_CHUNK_CYCLES = 10
SETTLE_LEAST_CYCLES = 60
FIRST_REF = 1e-9
# Held-ring run: fb at the reference's own rate, so the pumps' net charge per cycle shows alone
HELD_CYCLES = 6
# the two held runs stay this far apart in error, so the charge's slope between them is read well
HELD_LEAST_SHIFT = 0.5e-12
# the first reference edge still to come
HELD_STEP_AT = 0.7e-9
# Steps of 10 ps and more move the phase error by up to 2 ps in the first cycles, and past 15 ps
# the kit drivers stop the run with a too small step, so the settling runs keep 5 ps.
SETTLE_LIMIT = "5p"


def settling_deck(fit, vint_start, vprop_start, n, early, cycles, rest=None, held=None):
    """The settling run's deck; a held run (named by held) keeps the ring at the target frequency whatever vint and vprop do."""
    first_ref = FIRST_REF
    phase_start = -F_REF * (first_ref + early)
    stop = first_ref + cycles * PERIOD + 0.5e-9
    if held:
        control = TRANSISTOR_CONTROL.format(stop=stop, name=held, saves=SETTLE_SAVES, step="2p", limit=SETTLE_LIMIT)
        gains = dict(f0=n * F_REF, kvi=0.0, kvi2=0.0, kvp=0.0)
    else:
        control = CHUNKED_CONTROL.format(stop=stop, name="settle", saves=SETTLE_SAVES, chunk=SETTLE_CHUNK_CYCLES * PERIOD,
                                         step="2p", limit=SETTLE_LIMIT)
        gains = dict(f0=fit.f0, kvi=fit.kvi, kvi2=fit.kvi2, kvp=fit.kvp)
    control = (rest_lines(rest, "xfront") if rest else "") + control
    deck = deck_head("settling run, behavioural ring and dividers") + SETTLE_BENCH.format(
        codes=front_controls(ICP), ref_delay=first_ref - 10e-12, high=PERIOD / 2 - 20e-12, period=PERIOD,
        vint0=fit.vint0, vprop0=fit.vprop0, f_target=n * F_REF, n=n,
        f_ref=F_REF, steepness=2 * np.arctanh(0.6) / (2 * np.pi * F_REF * fit.tcb_fall), vint_start=vint_start,
        fb_driver=div.FB_DRIVER, fb_driver_text=div.fb_driver(spice.netlist_text()),
        vprop_start=vprop_start, phase_start=phase_start, reset=frontend.reset_state("xfront"), control=control, **gains)
    return deck, stop


def front_offsets(time, waves, ci, rp, vprop_at, first=2):
    """Net charge per cycle onto vint and vprop, and the phase error, from a held-ring run.

    vint is read at each reference edge from the first-th on, before that edge's pulses, and its
    line is taken back to the first edge (vint_first), past the first cycle's extra charge. vprop is
    read as its mean over the last whole cycle, where it has settled through Rp and Cp, so its net
    charge per cycle is its distance from vprop_at (vprop with no charge) over Rp."""
    level = 0.5 * spice.corner_value("vdd")
    ref_edges = measure.crossings(time, waves["ref"], level, "rise")
    fb_edges = measure.crossings(time, waves["fb"], level, "rise")
    ref_edges = ref_edges[ref_edges < time[-1] - 0.25 * PERIOD]
    if ref_edges.size < first + 3:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {first + 3} needed")
    errors = pair_errors(ref_edges, fb_edges)[first:]
    vint = np.interp(ref_edges[first:], time, waves["vint"])
    slope, intercept = np.polyfit(np.arange(vint.size), vint, 1)
    charge_int = ci * slope
    last = (time >= ref_edges[-2]) & (time <= ref_edges[-1])
    vprop_mean = np.trapezoid(waves["vprop"][last], time[last]) / np.ptp(time[last])
    charge_prop = (vprop_mean - vprop_at) / (rp * F_REF)
    return dict(error=float(errors.mean()), charge_int=float(charge_int), charge_prop=float(charge_prop), vprop_mean=float(vprop_mean),
                vint_first=float(intercept - first * slope))


def lock_state(fit, offsets, n, ip, rp):
    """Static phase error, vint and vprop where the loop balances the held runs' net charges.

    The integral pump's net charge per cycle is a line in the error through the two held runs, and
    it is zero at the static phase error. The proportional node then sits Rp fref Ip (e_s - e) from
    where the second held run left it, and vint puts the ring on the target."""
    first, second = offsets
    slope = (second["charge_int"] - first["charge_int"]) / (second["error"] - first["error"])
    if not slope > 0:
        raise measure.MeasureError(f"the integral pump's charge does not rise with the phase error ({slope:g} C/s)")
    error = second["error"] - second["charge_int"] / slope
    vprop = second["vprop_mean"] + rp * F_REF * ip * (error - second["error"])
    dvint = (n * F_REF - fit.f0 - fit.kvp * (vprop - fit.vprop0)) / fit.kvi
    return dict(error=float(error), vint=float(fit.vint0 + dvint), vprop=float(vprop), slope=float(slope))


def held_run(folder, fit, vint, vprop, n, ci, rp, vprop_at, rest, early=0.0, name="held"):
    """A held-ring run from vint and vprop with fb later than the reference by early: the pumps' net
    charges, and the steps that the start puts on vint and vprop.

    The run starts with the supply on and the detector in reset, so the start moves vint by well
    under a microvolt; any first-cycle charge still shows in vint's line back at the first
    reference edge, which gives vint's step. vprop's is read before the first edge, since Rp Cp
    clears the rest."""
    deck, stop = settling_deck(fit, vint, vprop, n, early, HELD_CYCLES, rest, held=name)
    spice.run(deck, folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", SETTLE_COLUMNS, stop_time=stop)
    offsets = front_offsets(time, waves, ci, rp, vprop_at)
    offsets["steps"] = dict(vint=offsets["vint_first"] - vint,
                            vprop=supply_steps(time, waves, dict(vprop=vprop), HELD_STEP_AT)["vprop"])
    return offsets


def predicted_lock(folder, fit, n, ci, rp, vprop_at, ii, ip, rest):
    """The lock state from two held runs: one with the behavioural phase on the reference, one at the
    error that the first predicts from Ii alone. Also gives the first run's error, the skew of the fb
    driver against the reference drivers, which the settling run's start takes back out."""
    first = held_run(folder, fit, fit.vint0, vprop_at, n, ci, rp, vprop_at, rest, name="held")
    shift = -first["charge_int"] / ii
    if abs(shift) < HELD_LEAST_SHIFT:
        shift = HELD_LEAST_SHIFT if shift >= 0 else -HELD_LEAST_SHIFT
    second = held_run(folder, fit, fit.vint0, vprop_at, n, ci, rp, vprop_at, rest, early=shift, name="held_near")
    return lock_state(fit, (first, second), n, ip, rp), second, first["error"]


def analyse_settling(folder):
    time, waves = spice.read_wrdata(folder / "settle.txt", SETTLE_COLUMNS)
    level = 0.5 * spice.corner_value("vdd")
    ref_edges = measure.crossings(time, waves["ref"], level, "rise")
    fb_edges = measure.crossings(time, waves["fb"], level, "rise")
    # a reference edge near the end of the data may still wait for its fb edge
    ref_edges = ref_edges[ref_edges < time[-1] - 0.25 * PERIOD]
    source_edges = measure.crossings(time, waves["refsource"], level, "rise")
    errors = pair_errors(ref_edges, fb_edges)
    buffer_delay = float(np.mean(ref_edges[:20] - source_edges[:20]))
    vint_at = np.interp(ref_edges, time, waves["vint"])
    # vprop just before each reference edge, where the proportional pulse has decayed most
    vprop_at = np.interp(ref_edges - 50e-12, time, waves["vprop"])
    return dict(errors=errors, ref_edges=ref_edges, vint=vint_at, vprop=vprop_at, buffer_delay=buffer_delay, end=float(time[-1]))


def settle_rule_met(errors, tau, limit=1e-13, window=WINDOW, least=SETTLE_LEAST_CYCLES, lock_error=10e-12):
    """The tail still to come is under limit at this check and one window earlier, and the last four windows are in lock."""
    errors = np.asarray(errors, float)
    if errors.size < max(least, 4 * window + window):
        return False
    now = settled_remainder(errors, tau, window)[1]
    before = settled_remainder(errors[:-window], tau, window)[1]
    return bool(now < limit and before < limit and np.all(np.abs(errors[-4 * window:]) < lock_error))


def settling_run(folder, fit, vint_start, vprop_start, n, tau, early=STEP, cycles=SETTLE_CYCLES, least=SETTLE_LEAST_CYCLES,
                 rest=None):
    """pfd, pumps and filter on transistors around the fitted ring, from presets with the reference early.

    The run is written out every SETTLE_CHUNK_CYCLES and stopped once the settling rule holds after
    at least `least` cycles, or at cycles. With rest, the pump bias and both pumps start at their
    operating point with the pulses off."""
    deck, stop = settling_deck(fit, vint_start, vprop_start, n, early, cycles, rest)

    def settled_now():
        try:
            analysis = analyse_settling(folder)
        except measure.MeasureError:
            return False
        return settle_rule_met(analysis["errors"], tau, least=least)

    spice.run_chunked(deck, folder, "settle", settled_now)
    result = analyse_settling(folder)
    result.update(cpu_per_ns=spice.cpu_used(folder, "settle") / (result["end"] * 1e9), stop=result["end"])
    return result


def state_at(settle, cycle):
    """The settling run's phase error, vint and vprop at one reference edge, to start the transistor runs from."""
    if not 0 <= cycle < settle["errors"].size:
        raise measure.MeasureError(f"cycle {cycle} is outside the {settle['errors'].size} cycles of the settling run")
    return dict(cycle=cycle, error=float(settle["errors"][cycle]), vint=float(settle["vint"][cycle]), vprop=float(settle["vprop"][cycle]))


# ---------------------------------------------------------------- transistor run


TRANSISTOR_BENCH = """* vdd ramps because the detector's latches find no DC solution at a fixed supply. vddosc does not, since
* the ring's filtered bias would then start far from its value.
vdd vdd 0 pwl(0 0 100p {{vdd}})
vosc vddosc 0 {{vdd}}
vdrive drive 0 {{vdd}}
{codes}vrefsource refsource 0 pwl({reference})
xrefa 0 drive refsource refb INVx2_ASAP7_75t_L
xrefb 0 drive refb ref INVx2_ASAP7_75t_L
xpll ref clkp clkn ck4 fb en preset_en preset_sel1 preset_sel0 band5 band4 band3 band2 band1 band0 icp2 icp1 icp0 ndiv1 ndiv0 vint vprop vdd vddosc 0 txpll
xloadp 0 vdd clkp loadp INVx3_ASAP7_75t_L
xloadn 0 vdd clkn loadn INVx3_ASAP7_75t_L
cwirep clkp 0 20f
cwiren clkn 0 20f
cck4 ck4 0 1f

.ic v(vint)={vint_start:.6f} v(vprop)={vprop_start:.6f} v(xpll.xfront.xlpf.vprop_ref)={ref_start:.6f}
{kick}
{bias}
.option method=trap trtol=1
{control}.end
"""

TRANSISTOR_SAVES = "v(ref) v(fb) v(ck4) v(xpll.osc) v(vint) v(vprop) i(vdd) i(vosc) v(xpll.xfront.xlpf.vprop_ref) v(xpll.xosc.xring.vbias)"
TRANSISTOR_CONTROL = """.tran {step} {stop:.6e} 0 {limit}
.control
save {saves}
run
wrdata {name}.txt {saves}
.endc
"""
# Chunked form for the long runs: the data so far is written and a progress line put in NAME.progress every chunk.
CHUNKED_CONTROL = """.control
save {saves}
stop when time > {chunk:.6e}
tran {step} {stop:.6e} 0 {limit}
let done = {chunk:.6e}
while done < {stop:.6e}
  wrdata {name}.txt {saves}
  echo progress $&done > {name}.progress
  delete all
  let done = done + {chunk:.6e}
  stop when time > $&done
  resume
end
wrdata {name}.txt {saves}
echo progress finished > {name}.progress
.endc
"""

TRANSISTOR_COLUMNS = ["ref", "fb", "ck4", "osc", "vint", "vprop", "ivdd", "ivosc", "vprop_ref", "vbias"]
# with txpll_ctrl in the deck, its count of each reference cycle and its lock flag as well
LOGIC_SAVES = f"{TRANSISTOR_SAVES} {cosim.SAVES}"
LOGIC_COLUMNS = TRANSISTOR_COLUMNS + cosim.COLUMNS


def transistor_deck(fit, n, vint_start, vprop_start, reference_edges, enable, stop, name, chunk=None, ref_start=None, rest=None,
                    logic=None):
    """The whole PLL on transistors, its control lines from txpll_ctrl (logic) or from fixed levels."""
    reference = pwl_clock(reference_edges, PERIOD / 2) if len(reference_edges) else "0 0"
    if logic:
        if not enable:
            raise ValueError("txpll_ctrl enables the pumps from reset")
        if (logic.band, logic.ndiv) != (fit.band, n // 4 - 4):
            raise ValueError(f"the logic holds band {logic.band} and ndiv {logic.ndiv}, not band {fit.band} and N {n}")
        if len(reference_edges) and reference_edges[0] - 10e-12 <= cosim.RESET_RELEASE + cosim.RISE:
            raise ValueError(f"the first reference edge at {reference_edges[0]:g} s comes before the logic's reset release")
        codes, saves = logic_controls(logic), LOGIC_SAVES
    else:
        codes, saves = driven_controls(fit.band, n // 4 - 4, ICP, enable), TRANSISTOR_SAVES
    control = (CHUNKED_CONTROL if chunk else TRANSISTOR_CONTROL).format(stop=stop, name=name, saves=saves, chunk=chunk or 0,
                                                                          step=RING_STEP, limit=RING_STEP)
    return deck_head(f"whole loop on transistors, {name}") + TRANSISTOR_BENCH.format(
        codes=codes, reference=reference,
        vint_start=vint_start, vprop_start=vprop_start, ref_start=vprop_start if ref_start is None else ref_start,
        control=control, kick=ring_kick("xpll.xosc.xring"),
        bias=ring_bias_start("xpll.xosc.xring", fit.bias_step) + "\n" + ring_plate_start("xpll.xosc.xring", fit.plates)
        + ("\n" + rest_lines(rest) if rest else ""))


# the first two fb edges fall 1 to 2 ns from the start and a period later
PROBE_STOP = 7.5e-9
START_STOP = 1.0e-9
# the supply ramp and the drivers' first edges are over by then
SUPPLY_SETTLED = 0.3e-9
# vint is read later, once the ramp's charge inside the integral pump has reached it, but before
# the first pulses
VINT_SETTLED = 0.9e-9
START_NODES = ("vint", "vprop", "vprop_ref")


def probe_waves(folder, fit, n, starts, name="probe", stop=PROBE_STOP, reference_edges=(), rest=None, logic=None):
    """The whole PLL from the given vint, vprop and vprop_ref: with reference edges, the pumps at
    rest and the lines from the logic as in the runs that follow, or with the pumps off and no reference.

    The code lines come from the same drivers as in the runs that follow, because they settle over
    the first few hundred picoseconds and move the ring's first edges. With the pumps off they come
    from fixed levels, since the logic enables the pumps from reset. Its other lines sit at the
    same levels from the operating point on."""
    enable = int(len(reference_edges) > 0)
    deck = transistor_deck(fit, n, starts["vint"], starts["vprop"], reference_edges, enable, stop, name,
                           ref_start=starts["vprop_ref"], rest=rest, logic=logic)
    spice.run(deck, folder, name)
    return spice.read_wrdata(folder / f"{name}.txt", LOGIC_COLUMNS if logic else TRANSISTOR_COLUMNS, stop_time=stop)


# the ring's first nanoseconds after its kick are left out, as in the fit
OFFSET_FROM = 4e-9


def ring_frequency_offset(time, waves, fit, start=OFFSET_FROM):
    """The ring's mean frequency over whole cycles from start, less the fit's at the same vint and vprop."""
    edges = measure.edges(time, waves["osc"], 0.5 * spice.corner_value("vdd"), "rise", start=start, least=10)
    inside = (time >= edges[0]) & (time <= edges[-1])
    predicted = np.trapezoid(fit.frequency(waves["vint"][inside], waves["vprop"][inside]), time[inside]) / np.ptp(time[inside])
    return float((edges.size - 1) / (edges[-1] - edges[0]) - predicted)


def first_fb_edges(time, waves):
    edges = measure.edges(time, waves["fb"], 0.5 * spice.corner_value("vdd"), "rise", start=SUPPLY_SETTLED, least=2)
    return edges[0], edges[1]


def probe_fb_edges(folder, fit, n, vint_start, vprop_start):
    """The first two fb edges after the ring starts, with the pumps off and no reference."""
    starts = dict(vint=vint_start, vprop=vprop_start, vprop_ref=vprop_start)
    return first_fb_edges(*probe_waves(folder, fit, n, starts))


def supply_steps(time, waves, starts, at=SUPPLY_SETTLED):
    """How far each node has moved from its initial condition once the supply is up."""
    time = np.asarray(time, float)
    if time.size < 2 or not time[0] < at < time[-1]:
        raise measure.MeasureError(f"{at:g} s is not inside the run")
    missing = set(starts) - set(waves)
    if missing:
        raise measure.MeasureError(f"no data for {sorted(missing)}")
    return {node: float(np.interp(at, time, waves[node])) - start for node, start in starts.items()}


def start_steps(time, waves, starts, vint_at=VINT_SETTLED):
    """supply_steps of vprop and vprop_ref once the ramp is over, and of vint at vint_at."""
    steps = supply_steps(time, waves, {node: start for node, start in starts.items() if node != "vint"})
    steps.update(supply_steps(time, waves, dict(vint=starts["vint"]), vint_at))
    return steps


def compensated_starts(targets, steps):
    """Initial conditions that put each node on its target once the supply is up.

    The supply ramp couples a fixed charge onto the filter nodes (vint moves by about 0.35 mV at ss),
    so the initial conditions are offset by the step a probe run shows."""
    if set(targets) != set(steps):
        raise ValueError(f"targets for {sorted(targets)}, steps for {sorted(steps)}")
    return {node: targets[node] - steps[node] for node in targets}


def reference_schedule(first, second, cycles, offset, buffer_delay, step=0.0, step_cycle=STEP_CYCLE):
    """Reference source edges that meet fb edges (first, second, then every period) offset early.

    The first two edges follow the divider's own start, so the run begins in lock without a
    start-up pulse; from step_cycle on the reference moves step earlier."""
    fb_expected = np.concatenate([[first], second + PERIOD * np.arange(cycles)])
    edges = fb_expected - offset - buffer_delay
    edges[step_cycle:] -= step
    return edges, fb_expected[-1]


def analyse_transistor_run(folder, name, stop=None):
    """Detector errors, ring and ck4 counts between fb edges, the logic's ck4 count of each reference
    cycle, control voltages and supply power."""
    time, waves = spice.read_wrdata(folder / f"{name}.txt", LOGIC_COLUMNS, stop_time=stop)
    level = 0.5 * spice.corner_value("vdd")
    ref_edges = measure.crossings(time, waves["ref"], level, "rise")
    fb_edges = measure.crossings(time, waves["fb"], level, "rise")
    ref_edges = ref_edges[ref_edges < fb_edges[-1] + 0.25 * PERIOD]
    osc_edges = measure.crossings(time, waves["osc"], level, "rise")
    ck4_edges = measure.crossings(time, waves["ck4"], level, "rise")
    errors = pair_errors(ref_edges, fb_edges)
    ring_counts = np.diff(np.searchsorted(osc_edges, fb_edges))[1:]
    ck4_counts = np.diff(np.searchsorted(ck4_edges, fb_edges))[1:]
    vint_at = np.interp(ref_edges, time, waves["vint"])
    vprop_at = np.interp(ref_edges + 0.3e-9, time, waves["vprop"])
    window = (time >= ref_edges[max(0, ref_edges.size - 11)]) & (time <= ref_edges[-1])
    supply = -(waves["ivdd"] + waves["ivosc"])
    span = time[window][-1] - time[window][0]
    power = spice.corner_value("vdd") * np.trapezoid(supply[window], time[window]) / span
    # output period spread over the last reference cycles: deterministic, since the devices are silent
    jitter_start = ref_edges[max(0, ref_edges.size - 1 - JITTER_CYCLES)]
    jitter = measure.period_spread_pp(time, waves["osc"], level, start=jitter_start)
    logic_cycles, logic_counts = cosim.logic_counts(time, waves, ref_edges, 2 * level)
    return dict(errors=errors, ref_edges=ref_edges, ring_counts=ring_counts, ck4_counts=ck4_counts, vint=vint_at, vprop=vprop_at,
                power=power, deterministic_jitter=jitter, logic_cycles=logic_cycles, logic_counts=logic_counts,
                logic_lock=cosim.logic_lock(time, waves, 2 * level))


def transistor_run(folder, fit, n, vint_start, vprop_start, offset, buffer_delay, cycles=TRANSISTOR_CYCLES, logic=None):
    """Every block on transistors from the settled state, with and without a reference phase step,
    and txpll_ctrl driving the control lines from the fit's band (built here unless given).

    The two runs start from the same state, so their difference is the loop's response to the step
    alone, whatever small drift the transistor loop has away from the behavioural one."""
    targets = dict(vint=vint_start, vprop=vprop_start, vprop_ref=fit.vprop0)
    rest = pump_rest_state(folder, vint_start, vprop_start)
    logic = logic or cosim.build(folder, fit.band, ICP, n // 4 - 4)

    # The supply ramp's steps depend on whether the pumps run, so they are read from the loop as it
    # will run, on reference edges placed from a run with the pumps off.
    first, second = first_fb_edges(*probe_waves(folder, fit, n, targets, "probe_off"))
    vint_at = min(VINT_SETTLED, first - 0.2e-9)
    reference_edges, _ = reference_schedule(first, second, 1, offset, buffer_delay)
    time, waves = probe_waves(folder, fit, n, targets, "probe_start", START_STOP, reference_edges, rest, logic)
    starts = compensated_starts(targets, start_steps(time, waves, targets, vint_at))

    # fb's first edges from the corrected start, as the runs will see them, and the transistor
    # ring's frequency there against its fit
    time, waves = probe_waves(folder, fit, n, starts, "probe", PROBE_STOP, reference_edges, rest, logic)
    first, second = first_fb_edges(time, waves)
    missed = start_steps(time, waves, targets, vint_at)
    ring_offset = ring_frequency_offset(time, waves, fit)

    runs, stops, cpu, simulated = {}, {}, 0.0, 0.0
    for name, step, length in (("step", STEP, min(cycles, STEP_RUN_CYCLES)), ("base", 0.0, cycles)):
        reference_edges, last_fb = reference_schedule(first, second, length, offset, buffer_delay, step)
        stops[name] = last_fb + 0.5e-9
        spice.run(transistor_deck(fit, n, starts["vint"], starts["vprop"], reference_edges, 1, stops[name], name,
                                  ref_start=starts["vprop_ref"], rest=rest, logic=logic), folder, name)
        cpu += spice.cpu_used(folder, name)
        simulated += stops[name]
        runs[name] = analyse_transistor_run(folder, name, stops[name])
    step, base = runs["step"], runs["base"]
    size = min(step["errors"].size, base["errors"].size)
    return dict(step=step, base=base, response=step["errors"][:size] - base["errors"][:size],
                vint_response=step["vint"][:size] - base["vint"][:size], vprop_response=step["vprop"][:size] - base["vprop"][:size],
                power=base["power"], cpu_per_ns=cpu / (simulated * 1e9), stop=stops["base"], first_edges=(first, second),
                targets=targets, starts=starts, missed=missed, ring_offset=ring_offset,
                hold_drift=hold_drift(base["errors"]), deterministic_jitter=base["deterministic_jitter"], logic_build_cpu=logic.build_cpu)


def hold_drift(errors):
    """Largest distance of the phase error from its first value, s."""
    errors = np.asarray(errors, float)
    if errors.size < 2:
        raise measure.MeasureError("fewer than two cycles to judge the hold")
    return float(np.max(np.abs(errors - errors[0])))


def correction_right(response, vint_response, vprop_response, step=STEP, step_cycle=STEP_CYCLE):
    """The step shows as a positive error, the proportional and integral paths both move up, and the error falls."""
    jump = response[step_cycle]
    return bool(jump > 0.5 * step and vprop_response[step_cycle] > 0 and vint_response[step_cycle + 3] > 0
                and response[step_cycle + 5] < jump - 0.2 * step)
