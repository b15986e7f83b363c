"""Closed-loop runs: block measurements for the model, the settling run and the transistor run."""
import re
import resource
from dataclasses import dataclass, field

import numpy as np

from pllsim import measure, spice
from pllsim.spice import SimulationError

F_REF = 250e6
PERIOD = 1.0 / F_REF
M_DEFAULT = 6
ICP_DEFAULT = 3
STEP = 20e-12
STEP_CYCLE = 3
TRANSISTOR_CYCLES = 30
SETTLE_CYCLES = 500
WINDOW = 10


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
vint vint 0 {vint:.6f}
vprop vprop 0 {vprop:.6f}
{codes}xosc vint vprop band5 band4 band3 band2 band1 band0 ndiv1 ndiv0 osc ck4 fb clkp clkn vdd vddosc 0 txpll_osc
xloadp 0 vdd clkp loadp INVx3_ASAP7_75t_L
xloadn 0 vdd clkn loadn INVx3_ASAP7_75t_L
cwirep clkp 0 20f
cwiren clkn 0 20f
xpfd 0 fb up upb dn dnb vdd 0 pfd
{kick}
.option method=trap trtol=1
.tran 0.5p {stop:.4e} 0 {step}
.control
run
wrdata {name}.txt v(osc) v(fb)
.endc
.end
"""


def ring_kick(path):
    """One stage held mid-rail at the start, so the ring oscillates at once."""
    return f".ic v({path}.stage1)=0 v({path}.stage2)={{vdd}} v({path}.stage3)={{vdd/2}}"


def osc_deck(band, vint, vprop, stop, name, step="1p"):
    return deck_head("ring and dividers at one control point") + OSC_BENCH.format(
        vint=vint, vprop=vprop, codes=code_sources(band, M_DEFAULT - 4, ICP_DEFAULT), stop=stop, name=name, step=step,
        kick=ring_kick("xosc.xring"))


def osc_frequency(folder, name, stop, start=2e-9, with_fb=True):
    time, waves = spice.read_wrdata(folder / f"{name}.txt", ["osc", "fb"], stop_time=stop)
    level = 0.5 * spice.corner_value("vdd")
    frequency = measure.frequency(time, waves["osc"], level, start=start)
    if not with_fb:
        return frequency, None, None
    osc_edges = measure.edges(time, waves["osc"], level, "rise", start)
    fb_edges = measure.crossings(time, waves["fb"], level, "rise")
    fb_edges = fb_edges[fb_edges > osc_edges[0]]
    delay = float(np.mean([edge - osc_edges[osc_edges < edge][-1] for edge in fb_edges])) if fb_edges.size else float("nan")
    return frequency, delay, rise_time(time, waves["fb"], start)


def rise_time(time, value, start=0.0):
    """Median 20 to 80 % rise time of a rail-to-rail clock."""
    vdd = spice.corner_value("vdd")
    low = measure.crossings(time, value, 0.2 * vdd, "rise")
    high = measure.crossings(time, value, 0.8 * vdd, "rise")
    spans = [high[high > when][0] - when for when in low[low >= start] if np.any(high > when)]
    if not spans:
        raise measure.MeasureError("no whole rising edge")
    return float(np.median(spans))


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
    fb_rise: float = 7e-12
    points: list = field(default_factory=list)

    def frequency(self, vint, vprop):
        dv = vint - self.vint0
        return self.f0 + self.kvi * dv + self.kvi2 * dv * dv + self.kvp * (vprop - self.vprop0)


def fit_ring(folder, vprop0, target, width=4):
    """Band nearest the target at mid-window, then vint for the target, to 5e-5."""
    coarse_stop = 3.5e-9

    def coarse(band, vint=0.325):
        name = f"band{band}"
        spice.run(osc_deck(band, vint, vprop0, coarse_stop, name, "2p"), folder, name)
        return osc_frequency(folder, name, coarse_stop, start=1.5e-9, with_fb=False)[0]

    low, high = 0, 63
    while high - low > 1:
        middle = (low + high) // 2
        if coarse(middle) > target:
            low = middle
        else:
            high = middle
    f_low, f_high = coarse(low), coarse(high)
    band = low if abs(f_low - target) <= abs(f_high - target) else high

    stop = 9e-9
    probes = [0.26, 0.325, 0.39]
    jobs = [(osc_deck(band, vint, vprop0, stop, f"sweep{index}"), folder, f"sweep{index}") for index, vint in enumerate(probes)]
    spice.run_many(jobs, width)
    sweep = [osc_frequency(folder, f"sweep{index}", stop, with_fb=False)[0] for index in range(len(probes))]
    quadratic = np.polyfit(probes, sweep, 2)
    roots = [root.real for root in np.roots(quadratic - np.array([0, 0, target])) if abs(root.imag) < 1e-12 and 0.15 < root.real < 0.5]
    if not roots:
        raise SimulationError(f"band {band} does not reach {target / 1e9:.3f} GHz inside the control window: {sweep}")
    vint0 = min(roots, key=lambda root: abs(root - 0.325))

    for attempt in range(3):
        points = [(vint0, vprop0), (vint0 - 0.01, vprop0), (vint0 + 0.01, vprop0), (vint0, vprop0 + 0.02), (vint0, vprop0 - 0.02)]
        jobs = [(osc_deck(band, vint, vprop, stop, f"fit{attempt}_{index}"), folder, f"fit{attempt}_{index}") for index, (vint, vprop) in enumerate(points)]
        spice.run_many(jobs, width)
        results = [osc_frequency(folder, f"fit{attempt}_{index}", stop) for index in range(len(points))]
        f = [result[0] for result in results]
        kvi = (f[2] - f[1]) / 0.02
        kvi2 = (f[2] + f[1] - 2 * f[0]) / (2 * 0.01 ** 2)
        kvp = (f[3] - f[4]) / 0.04
        if abs(f[0] / target - 1) < 5e-5:
            return RingFit(band, vint0, vprop0, f[0], kvi, kvi2, kvp, results[0][1], results[0][2], list(zip(points, f)))
        vint0 += (target - f[0]) / kvi
    raise SimulationError(f"vint for {target / 1e9:.4f} GHz did not settle to 5e-5 in band {band}")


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
xint upb dn vint ibias_int vdd 0 cp_int
xprop up upb dn dnb icp2 icp1 icp0 vprop ibias_prop vdd 0 cp_prop
.op
.control
run
print i(vint) i(vprop)
.endc
.end
"""


def pump_currents(folder, vint, vprop):
    """Integral and proportional pump currents, up and down, at the given outputs (A, into the node)."""
    vdd = spice.corner_value("vdd")
    states = {"up": dict(up=vdd, upb=0, dn=0, dnb=vdd), "down": dict(up=0, upb=vdd, dn=vdd, dnb=0)}
    jobs = []
    for name, levels in states.items():
        deck = deck_head(f"pump currents, {name}") + PUMP_BENCH.format(codes=code_sources(0, 0, ICP_DEFAULT), vint=vint, vprop=vprop, **levels)
        jobs.append((deck, folder, f"pump_{name}"))
    logs = spice.run_many(jobs, 2)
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


SETTLE_BENCH = """* vdd ramps because the detector's latches find no DC solution at a fixed supply.
vdd vdd 0 pwl(0 0 100p {{vdd}})
vdrive drive 0 {{vdd}}
ven en 0 {{vdd}}
vpe preset_en 0 0
vps1 preset_sel1 0 0
vps0 preset_sel0 0 {{vdd}}
{codes}vrefsource refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {high:.6e} {period:.6e})
xrefa 0 drive refsource refb INVx2_ASAP7_75t_L
xrefb 0 drive refb ref INVx2_ASAP7_75t_L
xfront ref fb en preset_en preset_sel1 preset_sel0 icp2 icp1 icp0 vint vprop vdd 0 txpll_front

* ring and dividers, behavioural, fitted at this corner
bphase 0 phase i='1n*({f0:.9e} + {kvi:.9e}*(v(vint)-{vint0:.6f}) + {kvi2:.9e}*(v(vint)-{vint0:.6f})**2 + {kvp:.9e}*(v(vprop)-{vprop0:.6f}) - {f_target:.9e})/{n}'
cphase phase 0 1n
rphase phase 0 1g
* fb edge as steep as the counter's own (20 to 80 % in fb_rise)
bfb fbsource 0 v='{{vdd}}*0.5*(1+tanh({steepness:.4g}*sin(2*pi*({f_ref:.6e}*time + v(phase)))))'
rfb fbsource fb 100

.ic v(vint)={vint_start:.6f} v(vprop)={vprop_start:.6f} v(phase)={phase_start:.6f} v(xfront.xlpf.vprop_ref)={vprop_start:.6f}
* A longer step limit stalls the kit driver at its first edge at -40 C.
.tran 2p {stop:.6e} 0 5p
.control
save v(refsource) v(ref) v(fb) v(vint) v(vprop)
run
wrdata settle.txt v(refsource) v(ref) v(fb) v(vint) v(vprop)
.endc
.end
"""


def settling_run(folder, fit, vint_start, vprop_start, n, early=STEP, cycles=SETTLE_CYCLES):
    """pfd, pumps and filter on transistors around the fitted ring, from presets with the reference early."""
    first_ref = 1e-9
    buffer_guess = 12e-12
    phase_start = -F_REF * (first_ref + buffer_guess + early)
    stop = first_ref + cycles * PERIOD + 0.5e-9
    deck = deck_head("settling run, behavioural ring and dividers") + SETTLE_BENCH.format(
        codes=code_sources(fit.band, n // 4 - 4, ICP_DEFAULT), ref_delay=first_ref - 10e-12, high=PERIOD / 2 - 20e-12, period=PERIOD,
        f0=fit.f0, kvi=fit.kvi, kvi2=fit.kvi2, kvp=fit.kvp, vint0=fit.vint0, vprop0=fit.vprop0, f_target=n * F_REF, n=n,
        f_ref=F_REF, steepness=2 * np.arctanh(0.6) / (2 * np.pi * F_REF * fit.fb_rise), vint_start=vint_start, vprop_start=vprop_start, phase_start=phase_start, stop=stop)
    before = cpu_seconds()
    spice.run(deck, folder, "settle")
    cpu = cpu_seconds() - before
    time, waves = spice.read_wrdata(folder / "settle.txt", ["refsource", "ref", "fb", "vint", "vprop"], stop_time=stop)
    level = 0.5 * spice.corner_value("vdd")
    ref_edges = measure.crossings(time, waves["ref"], level, "rise")
    fb_edges = measure.crossings(time, waves["fb"], level, "rise")
    source_edges = measure.crossings(time, waves["refsource"], level, "rise")
    errors = pair_errors(ref_edges, fb_edges)
    buffer_delay = float(np.mean(ref_edges[:20] - source_edges[:20]))
    vint_at = np.interp(ref_edges, time, waves["vint"])
    # vprop just before each reference edge, where the proportional pulse has decayed most
    vprop_at = np.interp(ref_edges - 50e-12, time, waves["vprop"])
    return dict(errors=errors, ref_edges=ref_edges, vint=vint_at, vprop=vprop_at, buffer_delay=buffer_delay,
                cpu_per_ns=cpu / (stop * 1e9), stop=stop)


# ---------------------------------------------------------------- transistor run


TRANSISTOR_BENCH = """* vdd ramps because the detector's latches find no DC solution at a fixed supply. vddosc does not, since
* the ring's filtered bias would then start far from its value.
vdd vdd 0 pwl(0 0 100p {{vdd}})
vosc vddosc 0 {{vdd}}
vdrive drive 0 {{vdd}}
ven en 0 {{{enable}*vdd}}
vpe preset_en 0 0
vps1 preset_sel1 0 0
vps0 preset_sel0 0 {{vdd}}
{codes}vrefsource refsource 0 pwl({reference})
xrefa 0 drive refsource refb INVx2_ASAP7_75t_L
xrefb 0 drive refb ref INVx2_ASAP7_75t_L
xpll ref clkp clkn ck4 fb en preset_en preset_sel1 preset_sel0 band5 band4 band3 band2 band1 band0 icp2 icp1 icp0 ndiv1 ndiv0 vint vprop vdd vddosc 0 txpll
xloadp 0 vdd clkp loadp INVx3_ASAP7_75t_L
xloadn 0 vdd clkn loadn INVx3_ASAP7_75t_L
cwirep clkp 0 20f
cwiren clkn 0 20f
cck4 ck4 0 1f

.ic v(vint)={vint_start:.6f} v(vprop)={vprop_start:.6f} v(xpll.xfront.xlpf.vprop_ref)={vprop_start:.6f}
{kick}
.option method=trap trtol=1
{control}.end
"""

TRANSISTOR_SAVES = "v(ref) v(fb) v(ck4) v(xpll.osc) v(vint) v(vprop) i(vdd) i(vosc)"
TRANSISTOR_CONTROL = """.tran 1p {stop:.6e} 0 1p
.control
save {saves}
run
wrdata {name}.txt {saves}
.endc
"""
# Chunked form for the long runs: the data so far is written and a progress line printed every chunk.
CHUNKED_CONTROL = """.control
save {saves}
stop when time > {chunk:.6e}
tran 1p {stop:.6e} 0 1p
let done = {chunk:.6e}
while done < {stop:.6e}
  wrdata {name}.txt {saves}
  echo progress $&done
  delete all
  let done = done + {chunk:.6e}
  stop when time > $&done
  resume
end
wrdata {name}.txt {saves}
echo progress finished
.endc
"""

TRANSISTOR_COLUMNS = ["ref", "fb", "ck4", "osc", "vint", "vprop", "ivdd", "ivosc"]


def transistor_deck(fit, n, vint_start, vprop_start, reference_edges, enable, stop, name, chunk=None):
    reference = pwl_clock(reference_edges, PERIOD / 2) if len(reference_edges) else "0 0"
    control = (CHUNKED_CONTROL if chunk else TRANSISTOR_CONTROL).format(stop=stop, name=name, saves=TRANSISTOR_SAVES, chunk=chunk or 0)
    return deck_head(f"whole loop on transistors, {name}") + TRANSISTOR_BENCH.format(
        enable=enable, codes=code_sources(fit.band, n // 4 - 4, ICP_DEFAULT), reference=reference,
        vint_start=vint_start, vprop_start=vprop_start, control=control, kick=ring_kick("xpll.xosc.xring"))


def probe_fb_edges(folder, fit, n, vint_start, vprop_start):
    """The first two fb edges after the ring starts, with the pumps off and no reference."""
    stop = 14e-9
    spice.run(transistor_deck(fit, n, vint_start, vprop_start, [], 0, stop, "probe"), folder, "probe")
    time, waves = spice.read_wrdata(folder / "probe.txt", TRANSISTOR_COLUMNS, stop_time=stop)
    edges = measure.edges(time, waves["fb"], 0.5 * spice.corner_value("vdd"), "rise", start=0.3e-9, least=2)
    return edges[0], edges[1]


def reference_schedule(first, second, cycles, offset, buffer_delay, step=0.0, step_cycle=STEP_CYCLE):
    """Reference source edges that meet fb edges (first, second, then every period) offset early.

    The first two edges follow the divider's own start, so the run begins in lock without a
    start-up pulse; from step_cycle on the reference moves step earlier."""
    fb_expected = np.concatenate([[first], second + PERIOD * np.arange(cycles)])
    edges = fb_expected - offset - buffer_delay
    edges[step_cycle:] -= step
    return edges, fb_expected[-1]


def analyse_transistor_run(folder, name, stop=None):
    """Detector errors, ring and ck4 counts between fb edges, control voltages and supply power."""
    time, waves = spice.read_wrdata(folder / f"{name}.txt", TRANSISTOR_COLUMNS, stop_time=stop)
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
    return dict(errors=errors, ref_edges=ref_edges, ring_counts=ring_counts, ck4_counts=ck4_counts, vint=vint_at, vprop=vprop_at,
                power=power)


def transistor_run(folder, fit, n, vint_start, vprop_start, offset, buffer_delay, cycles=TRANSISTOR_CYCLES):
    """Every block on transistors from the settled state, with and without a reference phase step.

    The two runs start from the same state, so their difference is the loop's response to the step
    alone, whatever small drift the transistor loop has away from the behavioural one."""
    first, second = probe_fb_edges(folder, fit, n, vint_start, vprop_start)
    runs = {}
    jobs = []
    for name, step in (("step", STEP), ("base", 0.0)):
        reference_edges, last_fb = reference_schedule(first, second, cycles, offset, buffer_delay, step)
        stop = last_fb + 0.5e-9
        jobs.append((transistor_deck(fit, n, vint_start, vprop_start, reference_edges, 1, stop, name), folder, name))
    before = cpu_seconds()
    spice.run_many(jobs, 2)
    cpu = cpu_seconds() - before
    for name in ("step", "base"):
        runs[name] = analyse_transistor_run(folder, name, stop)
    step, base = runs["step"], runs["base"]
    size = min(step["errors"].size, base["errors"].size)
    return dict(step=step, base=base, response=step["errors"][:size] - base["errors"][:size],
                vint_response=step["vint"][:size] - base["vint"][:size], vprop_response=step["vprop"][:size] - base["vprop"][:size],
                power=base["power"], cpu_per_ns=cpu / (2 * stop * 1e9), stop=stop, first_edges=(first, second))


def correction_right(response, vint_response, vprop_response, step=STEP, step_cycle=STEP_CYCLE):
    """The step shows as a positive error, the proportional and integral paths both move up, and the error falls."""
    jump = response[step_cycle]
    return bool(jump > 0.5 * step and vprop_response[step_cycle] > 0 and vint_response[step_cycle + 3] > 0
                and response[step_cycle + 5] < jump - 0.2 * step)
