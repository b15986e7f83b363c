"""Device noise of the pumps, filter, ring and output buffer at one corner, for the phase-noise budget."""
import argparse
import os
import re
from pathlib import Path

import numpy as np

from model import budget, params
from model.budget import NoiseSources
from model.loop import LoopParameters
from pllsim import measure, spice
from pllsim.loop import F_REF, code_sources, deck_head
from pllsim.measure import MeasureError
from pllsim.spice import SimulationError

N_DEFAULT = 24
STAGES = 3
# ngspice has no noise analysis with KLU, so every noise deck names the sparse solver
NOISE_SOLVER = ".option sparse\n"
# .noise sweeps of the pumps, the filter and the ring's bias node
SWEEP = (1e4, 1e9, 10)

# Kicks into stage1 alternate in sign, in two runs with the signs swapped. Half their difference is
# the response to the charge alone, since the step pattern that the kicks' breakpoints leave and the
# response's second order are the same in both runs and cancel.
KICKS = 32
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
KICK_START = 1.5e-9
# Kicks 2 cycles plus 1/KICKS apart step through the cycle, and neighbours with opposite signs keep
# the two runs within one kick's shift of each other. An unkicked run of the first KICK_START gives
# the period, since a period off by 0.5 % would leave a third of the cycle without kicks.
KICK_SPACING = 2
# The ring's amplitude settles within a cycle of a kick, so its shift is read from here on, up to
# a tenth of a cycle before the next kick
KICK_SETTLE = 1.25
KICK_GUARD = 0.1
POINTS_PER_CYCLE = 100
STAGE_NODES = ("stage1", "stage2", "stage3")
BUFFER_CHAIN = ("y", "z", "w", "p1", "p2", "clkp")
BUFFER_HELD = ("y", "z", "w", "p1", "n1", "p2", "n2", "clkp", "clkn")
TRANSIENT_OPTIONS = ".option method=trap trtol=1 xmu=0.4"
SERIALIZER_CELL = "INVx3_ASAP7_75t_L"

# DC points of stage1's cycle
STAGE_POINTS = 32
CONTROL_STEP = 2e-3
# decades of the stage noise runs, and the offsets at which flicker is read
STAGE_DECADES = (1e5, 1e10)
FLICKER_LOW, FLICKER_HIGH = 1e5, 1e6
# Devices whose channel noise enters stage1 itself or its foot, bank plates and stack nodes. The
# rest of the leaf injects into other nodes, whose share the two other stages carry.
STAGE_DEVICE = re.compile(r"^n\.xring\.nstage1_(pull_up|pull_down_(upper|lower)|base_(upper|lower)|integral_(upper|lower)"
                          r"|proportional|bit\d_(switch|hold))$")
BIAS_RESISTOR = "r.xring.rfilter"

BUFFER_POINTS = 5


# ---------------------------------------------------------------- ngspice output


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of one real plot, by name (first of repeated names)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    text = path.read_text(errors="replace")
    head, marker, body = text.partition("\nValues:\n")
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not marker or not variables or not points or "Flags: real" not in head:
        raise SimulationError(f"{path} is not an ASCII raw file of real values")
    count, size = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t", head.partition("Variables:")[2])
    if len(names) != count or [int(index) for index, _ in names] != list(range(count)):
        raise SimulationError(f"{path} lists {len(names)} of its {count} variables")
    try:
        values = np.array(body.split(), float)
    except ValueError:
        raise SimulationError(f"{path} holds a value that is not a number") from None
    if values.size != size * (count + 1):
        raise SimulationError(f"{path} holds {values.size} numbers, not {size * (count + 1)}")
    table = values.reshape(size, count + 1)[:, 1:]
    vectors = {}
    for column, (_, name) in enumerate(names):
        vectors.setdefault(name, table[:, column])
    return vectors


# Printed values go to a file of their own, because ngspice's notes on stderr break lines of the log.
VALUES = "values.txt"


def values_text(folder):
    path = Path(folder) / VALUES
    if not path.exists():
        raise SimulationError(f"no {VALUES} in {folder}")
    return path.read_text(errors="replace")


def tagged_values(text, tag):
    """Values printed after `echo TAG LABEL` lines, as {LABEL: [values]}, in the order printed."""
    found = {}
    for label, block in re.findall(rf"(?m)^{tag} (\S+)\s*\n((?:\s*\S+\s*=\s*\S+\s*\n)+)", text):
        values = re.findall(r"(?m)^\s*\S+\s*=\s*(\S+)", block)
        try:
            found[label] = [float(value) for value in values]
        except ValueError:
            raise SimulationError(f"{tag} {label} printed a value that is not a number") from None
    return found


def cells_include():
    """The leaves' .include lines, plus the serializer's load cell where they lack it."""
    include = spice.netlist_include()
    text = "".join(Path(line.split(None, 1)[1]).read_text(errors="replace").lower() for line in include.splitlines())
    if f".subckt {SERIALIZER_CELL.lower()} " in text:
        return include
    if os.environ.get("SIGNOFF_NETLIST"):
        raise SimulationError(f"the netlist lacks {SERIALIZER_CELL}")
    from pllsim.pfd import kit_cells
    return include + kit_cells([SERIALIZER_CELL])


def band_sources(band, vdd):
    return "".join(f"vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}\n" for bit in range(5, -1, -1))


# ---------------------------------------------------------------- pumps and filter


PUMP_NOISE_BENCH = """vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{codes}vint vint 0 dc {vint:.6f} ac 1
vprop vprop 0 dc {vprop:.6f} ac 1
vupb upb 0 {upb}
vdn dn 0 {dn}
vup up 0 {up}
vdnb dnb 0 {dnb}
xbias ibias_int ibias_prop en vdd 0 pump_bias
xint upb dn en vint ibias_int vdd 0 cp_int
xprop up upb dn dnb icp2 icp1 icp0 en vprop ibias_prop vdd 0 cp_prop
* each held output's current as a voltage, 1 V an ampere
hint current_int 0 vint 1
hprop current_prop 0 vprop 1
{solver}{nodesets}.control
{body}.endc
.end
"""
# Pulse states, both on as during the on-time in lock, then up alone and down alone
PUMP_STATES = {"both": dict(upb=0, dn=1, up=1, dnb=0), "up": dict(upb=0, dn=0, up=1, dnb=1),
               "down": dict(upb=1, dn=1, up=0, dnb=0)}
# node voltages of a printed operating point
PRINTED_NODE = re.compile(r"(?m)^([a-z][\w.]*)\s*=\s*(\S+)$")


def spectrum(path):
    """An ngspice noise density written by wrdata, squared into a one-sided PSD."""
    frequency, vectors = spice.read_wrdata(path, ["density"])
    if frequency.size < 2 or not np.all(np.isfinite(vectors["density"])):
        raise SimulationError(f"{path} holds no noise spectrum")
    return frequency, vectors["density"] ** 2


def pump_noise(folder, vint, vprop, icp):
    """Output current PSDs (A^2/Hz) of both pumps with their bias, outputs held at vint and vprop.

    Each state's operating point needs gmin stepping from nothing, so a first run finds the
    operating point with both sources on and the noise run starts every state from it."""
    vdd = spice.corner_value("vdd")
    start, stop, points = SWEEP
    first = {key: level * vdd for key, level in PUMP_STATES["both"].items()}
    head = deck_head("pump noise")
    log = spice.run(head + PUMP_NOISE_BENCH.format(codes=code_sources(0, 0, icp), vint=vint, vprop=vprop, nodesets="",
                                                   solver=NOISE_SOLVER, body="op\nprint all\n", **first), folder, "pump_op")
    nodes = [(name, value) for name, value in PRINTED_NODE.findall(log) if not name.startswith(("vint", "vprop", "current_"))]
    if not any(name.startswith("xint.") for name, _ in nodes):
        raise SimulationError("the pumps' operating point is missing in pump_op.log")
    nodesets = "".join(f".nodeset v({name})={value}\n" for name, value in nodes)
    body = ""
    for state, levels in PUMP_STATES.items():
        body += "".join(f"alter v{key} dc={level * vdd:g}\n" for key, level in levels.items())
        for output in ("int", "prop"):
            body += (f"noise v(current_{output}) v{output} dec {points} {start:g} {stop:g}\nsetplot previous\n"
                     f"wrdata pump_{state}_{output}.txt onoise_spectrum\n")
    spice.run(head + PUMP_NOISE_BENCH.format(codes=code_sources(0, 0, icp), vint=vint, vprop=vprop, nodesets=nodesets, body=body,
                                             solver=NOISE_SOLVER, **first), folder, "pump_noise")
    found, frequency = {}, None
    for state in PUMP_STATES:
        for output in ("int", "prop"):
            frequency, found[f"{output}_{state}"] = spectrum(folder / f"pump_{state}_{output}.txt")
    return frequency, found


FILTER_NOISE_BENCH = """vdd vdd 0 {{vdd}}
vpe preset_en 0 0
vps1 preset_sel1 0 0
vps0 preset_sel0 0 {{vdd}}
vint vint 0 dc {vint:.6f} ac 1
xlpf vint vprop preset_en preset_sel1 preset_sel0 vdd 0 lpf
{solver}.control
noise v(vprop) vint dec {points} {start:g} {stop:g}
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc
.end
"""


def filter_noise(folder, vint):
    """Voltage PSD on vprop (V^2/Hz) from Rp, its reference divider and the preset path, vint held."""
    start, stop, points = SWEEP
    deck = deck_head("filter noise") + FILTER_NOISE_BENCH.format(vint=vint, points=points, start=start, stop=stop,
                                                                           solver=NOISE_SOLVER)
    spice.run(deck, folder, "filter_noise")
    return spectrum(folder / "filter_noise.txt")


# ---------------------------------------------------------------- ring: impulse sensitivity


RING_BENCH = """vosc vddosc 0 {{vdd}}
vdd vdd 0 {{vdd}}
vint vint 0 {vint:.6f}
vprop vprop 0 {vprop:.6f}
{bands}xring vint vprop band5 band4 band3 band2 band1 band0 osc vddosc 0 ring
xdiv osc ck4 vdd 0 div_tspc
cck4 ck4 0 1f
xbuf osc clkp clkn vdd 0 outbuf
xloadp 0 vdd clkp loadp {cell}
xloadn 0 vdd clkn loadn {cell}
cwirep clkp 0 20f
cwiren clkn 0 20f
* ngspice flattens subcircuits into dotted names, so this source kicks the leaf's own stage1
ikick 0 xring.stage1 pwl({kicks})
.ic v(xring.stage1)=0 v(xring.stage2)={{vdd}} v(xring.stage3)={{vdd/2}} v(xdiv.half)=0 v(xdiv.quarter)=0
{options}
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
save {saves}
run
wrdata {name}.txt {saves}
.endc
.end
"""
BUFFER_SAVES = ["osc", "xbuf.x"] + [f"xbuf.{node}" for node in BUFFER_HELD if node not in ("clkp", "clkn")] + ["clkp", "clkn"]


def kick_schedule(period, kicks=KICKS):
    """Start times of the kicks: KICK_SPACING cycles and 1/kicks of a cycle apart."""
    return KICK_START + np.arange(kicks) * (KICK_SPACING + 1 / kicks) * period


def kick_pwl(starts, charge, width=KICK_WIDTH):
    """Triangles of the given charge each, alternating in sign from the first."""
    points = ["0 0"]
    for index, start in enumerate(starts):
        peak = (-1) ** index * 2 * charge / width
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return " ".join(points)


def ring_deck(band, vint, vprop, starts, charge, stop, step, name, saves):
    vdd = spice.corner_value("vdd")
    text = RING_BENCH.format(vint=vint, vprop=vprop, bands=band_sources(band, vdd), cell=SERIALIZER_CELL,
                             kicks=kick_pwl(starts, charge), options=TRANSIENT_OPTIONS, step=step, stop=stop, name=name,
                             saves=" ".join(f"v({node})" for node in saves))
    return f"* ring kicked at stage1, {name}\n{spice.header()}{cells_include()}" + text


def cubic_crossings(time, value, level, edge):
    """Crossings of level, each from the cubic through the four samples around it."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    rough = measure.crossings(time, value, level, edge)
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if edge == "rise" else (above[:-1] & ~above[1:]))[0]
    found = []
    for first, guess in zip(index, rough):
        lo, hi = max(first - 1, 0), min(first + 3, time.size)
        span = time[first + 1] - time[first]
        local = (time[lo:hi] - time[first]) / span
        roots = np.roots(np.polyfit(local, value[lo:hi] - level, hi - lo - 1))
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= -1e-9) & (roots.real <= 1 + 1e-9)].real
        found.append(time[first] + roots[np.argmin(np.abs(roots - (guess - time[first]) / span))] * span if roots.size else guess)
    return np.array(found)


def stage_edges(time, waves, levels):
    return {f"{node}_{edge}": cubic_crossings(time, waves[node], levels[node], edge) for node in STAGE_NODES
            for edge in ("rise", "fall")}


def kick_responses(plus, minus, starts, charge, period, width=KICK_WIDTH, settle=KICK_SETTLE, guard=KICK_GUARD):
    """Edge shift per charge (s/C) of each kick, from two runs with the kicks' signs swapped.

    plus and minus hold crossing times by name. Each kick's shift is the mean of half the two runs'
    difference over the crossings from settle cycles after the kick to guard cycles before the next,
    less that before it. Also gives the largest spread of a window's crossings about their mean."""
    centres = np.asarray(starts, float) + width / 2
    if set(plus) != set(minus) or not plus:
        raise MeasureError("the two kicked runs must give the same crossings")
    times, shifts = [], []
    for name in plus:
        first, second = np.asarray(plus[name], float), np.asarray(minus[name], float)
        size = min(first.size, second.size)
        if size < 2 or abs(first.size - second.size) > 1:
            raise MeasureError(f"{name}: {first.size} and {second.size} crossings in the two kicked runs")
        half = 0.5 * (first[:size] - second[:size])
        if np.any(np.abs(half) > 0.1 * period):
            raise MeasureError(f"{name}: a crossing is missing in one of the kicked runs")
        times.append(0.5 * (first[:size] + second[:size]))
        shifts.append(half)
    times, shifts = np.concatenate(times), np.concatenate(shifts)
    limits = np.concatenate([centres, [np.inf]])
    windows = [(times < centres[0] - guard * period)] + [
        (times >= limits[index] + settle * period) & (times < limits[index + 1] - guard * period) for index in range(centres.size)]
    means, spread = [], 0.0
    for index, window in enumerate(windows):
        if np.count_nonzero(window) < 3:
            raise MeasureError(f"fewer than three crossings to read kick {index - 1}")
        means.append(shifts[window].mean())
        spread = max(spread, float(np.max(np.abs(shifts[window] - means[-1]))))
    signs = (-1.0) ** np.arange(centres.size)
    return np.diff(means) / (charge * signs), spread


def kick_phases(rising, starts, width=KICK_WIDTH):
    """Phase of each kick's centre in stage1's cycle, 0 at its rising crossing."""
    rising, centres = np.asarray(rising, float), np.asarray(starts, float) + width / 2
    index = np.searchsorted(rising, centres, side="right") - 1
    if np.any(index < 0) or np.any(index >= rising.size - 1):
        raise MeasureError("a kick lies outside stage1's rising crossings")
    return (centres - rising[index]) / (rising[index + 1] - rising[index])


def ring_kicks(folder, band, vint, vprop, charge=KICK_CHARGE, points=POINTS_PER_CYCLE, name="kick"):
    """Impulse sensitivity of stage1 (s/C against phase), with the unkicked run that sets the kicks."""
    stage_saves = [f"xring.{node}" for node in STAGE_NODES]
    saves = stage_saves + BUFFER_SAVES
    step = 1 / (N_DEFAULT * F_REF * points)
    unkicked = f"{name}_none"
    spice.run(ring_deck(band, vint, vprop, [], 0.0, KICK_START, step, unkicked, saves), folder, unkicked)
    time, waves = spice.read_wrdata(folder / f"{unkicked}.txt", [node.split(".")[-1] for node in saves], stop_time=KICK_START)
    running = time > 0.5 * KICK_START
    levels = {node: 0.5 * (waves[node][running].min() + waves[node][running].max()) for node in STAGE_NODES}
    rising = measure.edges(time, waves["stage1"], levels["stage1"], "rise", start=0.5 * KICK_START, least=3)
    period = float(np.ptp(rising) / (rising.size - 1))

    starts = kick_schedule(period)
    stop = starts[-1] + (KICK_SPACING + 1) * period
    runs = {}
    for sign in ("plus", "minus"):
        run = f"{name}_{sign}"
        spice.run(ring_deck(band, vint, vprop, starts, charge if sign == "plus" else -charge, stop, step, run, stage_saves), folder, run)
        runs[sign] = spice.read_wrdata(folder / f"{run}.txt", list(STAGE_NODES), stop_time=stop)
    plus, minus = stage_edges(*runs["plus"], levels), stage_edges(*runs["minus"], levels)
    isf, spread = kick_responses(plus, minus, starts, charge, period)
    size = min(plus["stage1_rise"].size, minus["stage1_rise"].size)
    phases = kick_phases(0.5 * (plus["stage1_rise"][:size] + minus["stage1_rise"][:size]), starts)
    return dict(phase=phases, isf=isf, spread=spread, time=time, waves=waves, rising=rising, frequency=1 / period,
                runs=[unkicked, f"{name}_plus", f"{name}_minus"])


# ---------------------------------------------------------------- ring: device noise through the cycle


STAGE_BENCH = """vosc vddosc 0 {{vdd}}
vint vint 0 dc {vint:.6f}
vprop vprop 0 dc {vprop:.6f}
{bands}xring vint vprop band5 band4 band3 band2 band1 band0 osc vddosc 0 ring
* ngspice flattens subcircuits into dotted names, so these sources hold the leaf's own nodes
vstage3 xring.stage3 0 dc 0 ac 1
vstage1 xring.stage1 0 dc 0
hstage1 stage1_current 0 vstage1 1
{solver}.control
set filetype=ascii
{points}noise v(xring.vbias) vstage3 dec {bias_points} {bias_start:g} {bias_stop:g}
setplot previous
wrdata bias_noise.txt onoise_spectrum
.endc
.end
"""


def stage_point_lines(index, v3, v1, vint, vprop):
    """One cycle point: a 2 x 2 DC sweep of vint and vprop for the current and its gains (the sweep
    goes on from each solution, where a lone operating point needs gmin stepping), then the noise."""
    lines = [f"alter vstage3 dc={v3:.6f}", f"alter vstage1 dc={v1:.6f}",
             f"dc vint {vint:.6f} {vint + CONTROL_STEP:.6f} {CONTROL_STEP:g} vprop {vprop:.6f} {vprop + CONTROL_STEP:.6f} {CONTROL_STEP:g}",
             "let current = i(vstage1)[0]", f"let gain_vint = (i(vstage1)[1] - i(vstage1)[0])/{CONTROL_STEP:g}",
             f"let gain_vprop = (i(vstage1)[2] - i(vstage1)[0])/{CONTROL_STEP:g}", "let points = length(i(vstage1))",
             f"echo point {index} >> {VALUES}", f"print current gain_vint gain_vprop points >> {VALUES}",
             f"noise v(stage1_current) vstage3 dec 1 {STAGE_DECADES[0]:g} {STAGE_DECADES[1]:g} 1",
             "setplot previous", f"write stage_point{index}.raw"]
    return "".join(line + "\n" for line in lines)


def stage_points(folder, band, vint, vprop, voltages):
    """At each (stage3, stage1) pair: stage1's current and its gains from vint and vprop (A/V), and
    the noise run's vectors by device. Also the noise PSD on vbias (V^2/Hz)."""
    vdd = spice.corner_value("vdd")
    start, stop, points = SWEEP
    body = "".join(stage_point_lines(index, v3, v1, vint, vprop) for index, (v3, v1) in enumerate(voltages))
    deck = (f"* ring stage1 through its cycle\n{spice.header()}{spice.netlist_include()}"
            + STAGE_BENCH.format(vint=vint, vprop=vprop, bands=band_sources(band, vdd), points=body, bias_points=points,
                                 bias_start=start, bias_stop=stop, solver=NOISE_SOLVER))
    (folder / VALUES).unlink(missing_ok=True)
    spice.run(deck, folder, "stage_points")
    printed = tagged_values(values_text(folder), "point")
    gains = {"current": [], "vint": [], "vprop": []}
    for index in range(len(voltages)):
        values = printed.get(str(index), [])
        if len(values) != 4 or values[3] != 4:
            raise SimulationError(f"stage point {index} lacks its currents in stage_points.log")
        for name, value in zip(gains, values):
            gains[name].append(value)
    bias_frequency, bias = spectrum(folder / "bias_noise.txt")
    spectra = [read_raw(folder / f"stage_point{index}.raw") for index in range(len(voltages))]
    return {name: np.array(value) for name, value in gains.items()}, spectra, (bias_frequency, bias)


def loglog(frequency, values, at):
    floor = np.finfo(float).tiny
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(values, floor)))))


def device_noise(vectors, ring_frequency):
    """White PSD at the ring frequency and flicker PSD at FLICKER_LOW and FLICKER_HIGH of each stage
    device, and the bias resistor's PSD at FLICKER_LOW, all as currents into stage1 (A^2/Hz)."""
    frequency = vectors.get("frequency")
    if frequency is None or not np.any(np.isclose(frequency, FLICKER_LOW)) or not np.any(np.isclose(frequency, FLICKER_HIGH)):
        raise SimulationError("a stage point's noise run lacks its frequencies")
    devices = sorted(name[len("onoise_"):] for name in vectors
                     if name.startswith("onoise_") and STAGE_DEVICE.match(name[len("onoise_"):]))
    if len(devices) < 8:
        raise SimulationError(f"a stage point's noise run holds {len(devices)} of stage1's devices")
    low, high = int(np.argmin(np.abs(frequency - FLICKER_LOW))), int(np.argmin(np.abs(frequency - FLICKER_HIGH)))
    white, flicker_low, flicker_high = {}, {}, {}
    for device in devices:
        total, flicker = vectors[f"onoise_{device}"] ** 2, vectors.get(f"onoise_{device}_1overf")
        if flicker is None:
            raise SimulationError(f"no flicker contribution of {device}")
        flicker = flicker ** 2
        white[device] = max(loglog(frequency, total, ring_frequency) - loglog(frequency, flicker, ring_frequency), 0.0)
        flicker_low[device], flicker_high[device] = flicker[low], flicker[high]
    if f"onoise_{BIAS_RESISTOR}" not in vectors:
        raise SimulationError(f"no contribution of {BIAS_RESISTOR}")
    return white, flicker_low, flicker_high, float(vectors[f"onoise_{BIAS_RESISTOR}"][low] ** 2)


def periodic(phase, values, grid):
    order = np.argsort(phase)
    return np.interp(grid, np.asarray(phase)[order], np.asarray(values)[order], period=1.0)


def ring_rates(isf_phase, isf, point_phase, white, flicker, gains, stages=STAGES, grid_points=1024):
    """Hajimiri and Lee's impulse sensitivity theory for one stage, times the number of stages.

    isf is stage1's edge shift per charge (s/C) at isf_phase, white (A^2/Hz) the total white PSD of
    stage1's devices at point_phase, flicker {device: PSD at the point phases} and gains {name: A/V}
    the change of stage1's current with a control. Gives the white and flicker PSDs of the edge-time
    rate (1/Hz): white noise weighs in by the mean square of isf times its PSD, each device's flicker
    by the square of the cycle mean of isf times its own modulation, given by device; and each
    control's gain as rate per volt (1/V), the cycle mean of isf times the current's change."""
    grid = np.arange(grid_points) / grid_points
    sensitivity = periodic(isf_phase, isf, grid)
    white_rate = stages * np.mean(sensitivity ** 2 * periodic(point_phase, white, grid))
    flicker_rates = {device: stages * float(np.mean(sensitivity * np.sqrt(periodic(point_phase, values, grid)))) ** 2
                     for device, values in flicker.items()}
    control = {name: stages * float(np.mean(sensitivity * periodic(point_phase, values, grid))) for name, values in gains.items()}
    return float(white_rate), flicker_rates, control


def ring_noise(folder, band, vint, vprop, kicked):
    """Stage1's device noise and control gains through the unkicked cycle, combined with its isf."""
    time, waves = kicked["time"], kicked["waves"]
    start, end = kicked["rising"][-2:]
    point_phase = np.arange(STAGE_POINTS) / STAGE_POINTS
    when = start + point_phase * (end - start)
    voltages = list(zip(np.interp(when, time, waves["stage3"]), np.interp(when, time, waves["stage1"])))
    gains, spectra, (bias_frequency, bias) = stage_points(folder, band, vint, vprop, voltages)

    noise = [device_noise(vectors, kicked["frequency"]) for vectors in spectra]
    devices = sorted(noise[0][0])
    if any(sorted(point[0]) != devices for point in noise):
        raise SimulationError("the stage points name different devices")
    white = np.array([sum(point[0].values()) for point in noise])
    flicker_low = {device: np.array([point[1][device] for point in noise]) for device in devices}
    flicker_high = {device: np.array([point[2][device] for point in noise]) for device in devices}
    low_total, high_total = sum(map(np.sum, flicker_low.values())), sum(map(np.sum, flicker_high.values()))
    if not (low_total > 0 and high_total > 0):
        raise SimulationError("the kit's devices show no flicker noise in .noise")
    exponent = float(np.log10(low_total / high_total) / np.log10(FLICKER_HIGH / FLICKER_LOW))

    # The bias resistor reaches stage1 through vbias and the base footers, whose gain has the sign
    # of the integral footer's, so its size comes from the resistor's share of the stage noise.
    bias_at_low = loglog(bias_frequency, bias, FLICKER_LOW)
    gains["vbias"] = np.sign(gains["vint"]) * np.sqrt(np.array([point[3] for point in noise]) / bias_at_low)

    white_rate, flicker_rates, control = ring_rates(kicked["phase"], kicked["isf"], point_phase, white, flicker_high,
                                                    {name: gains[name] for name in ("vint", "vprop", "vbias")})
    f0 = kicked["frequency"]
    detail = dict(isf_phase=kicked["phase"], isf=kicked["isf"], isf_spread=kicked["spread"], point_phase=point_phase,
                  point_voltages=voltages, point_current=gains["current"], point_white=white,
                  point_gain_vint=gains["vint"], point_gain_vprop=gains["vprop"], point_gain_vbias=gains["vbias"],
                  kvi_isf=-f0 * control["vint"], kvp_isf=-f0 * control["vprop"], kvb_isf=-f0 * control["vbias"],
                  flicker_by_device=flicker_rates)
    return dict(white=white_rate, flicker=sum(flicker_rates.values()), exponent=exponent, bias_gain=control["vbias"],
                bias_frequency=bias_frequency, bias=bias, detail=detail)


# ---------------------------------------------------------------- output buffer


BUFFER_BENCH = """vdd vdd 0 {{vdd}}
vin in 0 dc {{vdd/2}}
xbuf in clkp clkn vdd 0 outbuf
* x is set through its own Rfeedback from the held y by a noiseless current, so Rfeedback, Rinput and Ccoupling stay in place
iinj 0 xbuf.x dc 1u ac 1
{holds}{solver}.control
op
let resistance = (v(xbuf.x) - v(xbuf.y))/1u
{points}.endc
.end
"""


def buffer_node(node):
    return node if node.startswith("clk") else f"xbuf.{node}"


def transition(time, value, start, rising, period):
    """10, 30, 50, 70 and 90 % crossing times of the first transition of value after start."""
    window = (time >= start - 0.5 * period) & (time <= start + period)
    low, high = value[window].min(), value[window].max()
    edge = "rise" if rising else "fall"
    found = {}
    for share in (0.1, 0.3, 0.5, 0.7, 0.9):
        level = low + (share if rising else 1 - share) * (high - low)
        crossings = measure.crossings(time, value, level, edge)
        crossings = crossings[crossings >= start - 0.2 * period]
        if crossings.size == 0:
            raise MeasureError(f"no {edge} crossing of {level:.3f} V after {start:g} s")
        found[share] = float(crossings[0])
    if not found[0.1] < found[0.5] < found[0.9]:
        raise MeasureError("a transition's crossings are out of order")
    return found, 0.4 * (high - low) / (found[0.7] - found[0.3])


def buffer_windows(time, waves, period):
    """Each chain node's transition after osc's last rising edge that leaves room for the chain:
    times of its DC points, every node's voltage there, and its slope at mid-swing."""
    vdd = spice.corner_value("vdd")
    edges = measure.crossings(time, waves["osc"], 0.5 * vdd, "rise")
    edges = edges[(edges > 0.5 * time[-1]) & (edges < time[-1] - 0.6 * period)]
    if edges.size == 0:
        raise MeasureError("no osc rising edge in the second half of the unkicked run")
    start, windows = edges[-1], {}
    # x rises with osc, and each inverter of the chain turns the edge over
    rising = True
    for node in BUFFER_CHAIN:
        rising = not rising
        crossings, slope = transition(time, waves[node], start, rising, period)
        times = np.linspace(crossings[0.1], crossings[0.9], BUFFER_POINTS)
        held = {name: np.interp(times, time, waves[name]) for name in ("x",) + BUFFER_HELD}
        windows[node] = dict(times=times, held=held, slope=slope, swing=float(np.interp(crossings[0.9], time, waves[node])
                                                                           - np.interp(crossings[0.1], time, waves[node])))
        start = crossings[0.1]
    return windows


def buffer_point_lines(node, index, held, frequency):
    lines = [f"alter v{name} dc={held[name]:.6f}" for name in BUFFER_HELD]
    lines += ["setplot op1", f"let injected = ({held['x']:.6f} - {held['y']:.6f})/resistance", "alter iinj dc = $&injected", "op",
              f"echo point {node}_{index} >> {VALUES}", f"print i(v{node}) >> {VALUES}",
              f"noise v(read_{node}) iinj lin 2 {frequency:g} {2 * frequency:g}", "setplot previous",
              "let density = onoise_spectrum[0]", f"echo density {node}_{index} >> {VALUES}", f"print density >> {VALUES}"]
    return "".join(line + "\n" for line in lines)


def buffer_noise(folder, windows, frequency):
    """rms edge jitter that outbuf adds to each clkp edge (s), and each node's share.

    At DC points through each node's transition, with every chain node held at its value there,
    the node's held current gives the charge that moves it and its noise current the charge noise.
    The noise charge over the transition, over the node's capacitance, is its output noise, and
    that over its slope at mid-swing is its jitter."""
    first = {name: values[0] for name, values in windows[BUFFER_CHAIN[0]]["held"].items()}
    holds = "".join(f"v{name} {buffer_node(name)} 0 dc {first[name]:.6f}\n" for name in BUFFER_HELD)
    holds += "".join(f"hread_{node} read_{node} 0 v{node} 1\n" for node in BUFFER_CHAIN)
    body = ""
    for node in BUFFER_CHAIN:
        held = windows[node]["held"]
        for index in range(BUFFER_POINTS):
            body += buffer_point_lines(node, index, {name: values[index] for name, values in held.items()}, frequency)
    deck = (f"* outbuf through its transitions\n{spice.header()}{spice.netlist_include()}"
            + BUFFER_BENCH.format(holds=holds, points=body, solver=NOISE_SOLVER))
    (folder / VALUES).unlink(missing_ok=True)
    spice.run(deck, folder, "buffer_points")
    text = values_text(folder)
    currents, densities = tagged_values(text, "point"), tagged_values(text, "density")
    shares = {}
    for node in BUFFER_CHAIN:
        labels = [f"{node}_{index}" for index in range(BUFFER_POINTS)]
        if any(len(currents.get(label, [])) != 1 or len(densities.get(label, [])) != 1 for label in labels):
            raise SimulationError(f"buffer node {node} lacks a current or a noise density in buffer_points.log")
        current = np.array([currents[label][0] for label in labels])
        psd = np.array([densities[label][0] for label in labels]) ** 2
        shares[node] = transition_jitter(windows[node]["times"], current, psd, windows[node]["swing"], windows[node]["slope"])
    return float(np.sqrt(sum(share ** 2 for share in shares.values()))), shares


def transition_jitter(times, current, psd, swing, slope):
    """rms time error of one transition (s): the white noise charge over it, 1/2 of the PSD's integral
    over time, divided by the charge that moves the node across its swing per unit of time at mid-swing."""
    charge = np.trapezoid(current, times)
    if not (charge * swing > 0 and slope > 0):
        raise MeasureError(f"the held current moves the node against its transition ({charge:g} C over {swing:g} V)")
    capacitance = charge / swing
    return float(np.sqrt(0.5 * np.trapezoid(psd, times)) / (capacitance * slope))


# ---------------------------------------------------------------- all sources


def measure_sources(folder, band, vint, vprop, icp, corner=None):
    """Noise of every block at one corner, the ring at band with vint and vprop held, for model.budget."""
    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}

    def spent(group, names):
        cpu[group] = sum(spice.cpu_used(folder, name) for name in names)
        print(f"noise CPU, {group}: {cpu[group]:.1f} s", flush=True)

    noise_frequency, pumps = pump_noise(folder, vint, vprop, icp)
    spent("pumps", ["pump_op", "pump_noise"])
    filter_frequency, filter_psd = filter_noise(folder, vint)
    spent("filter", ["filter_noise"])
    if not np.allclose(filter_frequency, noise_frequency):
        raise SimulationError("the filter and pump noise runs have different frequencies")

    kicked = ring_kicks(folder, band, vint, vprop)
    spent("ring transients", kicked["runs"])
    ring = ring_noise(folder, band, vint, vprop, kicked)
    spent("ring stage points", ["stage_points"])
    if not np.allclose(ring["bias_frequency"], noise_frequency):
        raise SimulationError("the bias node's noise run has other frequencies than the pumps'")

    windows = buffer_windows(kicked["time"], kicked["waves"], 1 / kicked["frequency"])
    buffer_edge, shares = buffer_noise(folder, windows, kicked["frequency"])
    spent("buffer", ["buffer_points"])

    detail = dict(ring["detail"], pump_int_up=pumps["int_up"], pump_int_down=pumps["int_down"], pump_prop_up=pumps["prop_up"],
                  pump_prop_down=pumps["prop_down"], buffer_nodes=shares, cpu_s=cpu,
                  kick=dict(count=KICKS, charge=KICK_CHARGE, width=KICK_WIDTH, points_per_cycle=POINTS_PER_CYCLE))
    return NoiseSources(corner=corner or spice.corner_name(), band=int(band), vint=float(vint), vprop=float(vprop), icp=int(icp),
                        frequency=noise_frequency, pump_int=pumps["int_both"], pump_prop=pumps["prop_both"],
                        filter_vprop=filter_psd, ring_frequency=kicked["frequency"], ring_white=ring["white"],
                        ring_flicker=ring["flicker"], ring_flicker_exponent=ring["exponent"], ring_bias_gain=ring["bias_gain"],
                        ring_bias=ring["bias"], buffer_edge=buffer_edge, detail=detail)


# ---------------------------------------------------------------- kick check


# kick charge and points a cycle of the isf runs that the kick check compares with the budget's own
KICK_VARIANTS = ((KICK_CHARGE, POINTS_PER_CYCLE), (3 * KICK_CHARGE, POINTS_PER_CYCLE), (KICK_CHARGE, 2 * POINTS_PER_CYCLE))


def isf_figures(phase, isf, grid_points=1024):
    """rms and mean of an isf over the cycle (s/C), which set its white and its flicker and control parts."""
    sensitivity = periodic(phase, isf, np.arange(grid_points) / grid_points)
    return float(np.sqrt(np.mean(sensitivity ** 2))), float(np.mean(sensitivity))


def kick_check(folder, band, vint, vprop):
    """The isf's rms and mean at each of KICK_VARIANTS, and the largest difference from the first on a
    common phase grid, as a share of the largest sensitivity."""
    grid = np.arange(1024) / 1024
    found = []
    for charge, points in KICK_VARIANTS:
        kicked = ring_kicks(folder, band, vint, vprop, charge, points, name=f"check_{charge * 1e15:g}fc_{points}")
        found.append(dict(charge=charge, points=points, shape=periodic(kicked["phase"], kicked["isf"], grid),
                          figures=isf_figures(kicked["phase"], kicked["isf"]),
                          cpu=sum(spice.cpu_used(folder, name) for name in kicked["runs"])))
    reference = found[0]["shape"]
    for variant in found:
        variant["difference"] = float(np.max(np.abs(variant["shape"] - reference)) / np.max(np.abs(reference)))
    return found


# ---------------------------------------------------------------- a run from a parameter file


def loop_parameters(values, icp, n=N_DEFAULT):
    """Band, vint, LoopParameters and t_on at N from a real-number model's parameter file: the band
    that the logic's search finds at the preset vint and the vint that puts it on N fref."""
    target = n * values["f_ref"]
    band = int(np.argmin([abs(params.ring_frequency(values, code, params.VMID) - target) for code in range(64)]))
    vint = params.vint_for(values, band, target)
    parameters = LoopParameters(n=n, f_ref=values["f_ref"], f0=target, kvi=float(params.kvi_at(values, band, vint)),
                                kvp=float(params.kvp_at(values, band)), ii=0.5 * (values["ii_up"] + values["ii_dn"]),
                                ip=values["ip_offset"] + (7 + icp) * values["iu"], ci=values["ci"], rp=values["rp"],
                                cp=values["cp"], delay=values["div_delay"])
    return band, vint, parameters, values["t_on"]


def main():
    parser = argparse.ArgumentParser(description="Noise sources at one corner and the budget from a model parameter file.")
    parser.add_argument("--params", required=True, help="real-number model parameters, as tests/cases/model_tt.txt")
    parser.add_argument("--icp", type=int, required=True, help="proportional pump code at N = 24")
    parser.add_argument("--record", help="JSON record to write")
    parser.add_argument("--check-kicks", action="store_true", help="compare the isf at other kick charges and steps instead")
    options = parser.parse_args()
    values = params.read_params(options.params)
    band, vint, parameters, t_on = loop_parameters(values, options.icp)
    print(f"band {band}, vint {vint:.5f} V, Kvi {parameters.kvi / 1e9:.3f} GHz/V, Kvp {parameters.kvp / 1e9:.3f} GHz/V, "
          f"Ii {parameters.ii * 1e6:.2f} uA, Ip {parameters.ip * 1e6:.2f} uA", flush=True)
    if options.check_kicks:
        for variant in kick_check(spice.run_folder("kick_check"), band, vint, values["vprop_ref"]):
            rms, mean = variant["figures"]
            print(f"kicks of {variant['charge'] * 1e15:g} fC at {variant['points']} points a cycle: isf rms {rms:.2f} s/C, "
                  f"mean {mean:.2f} s/C, largest difference {100 * variant['difference']:.2f} % of the peak, "
                  f"{variant['cpu']:.1f} CPU s", flush=True)
        return
    if not options.record:
        parser.error("--record is needed unless --check-kicks is given")
    sources = measure_sources(spice.run_folder("budget"), band=band, vint=vint, vprop=values["vprop_ref"], icp=options.icp)
    detail = sources.detail
    print(f"ring {sources.ring_frequency / 1e9:.4f} GHz, Kvi from its isf {detail['kvi_isf'] / 1e9:.3f} GHz/V against "
          f"{parameters.kvi / 1e9:.3f}, Kvp {detail['kvp_isf'] / 1e9:.3f} against {parameters.kvp / 1e9:.3f}", flush=True)
    result = budget.jitter(sources, parameters, t_on)
    for name, value in result["sources"].items():
        print(f"{name}: {value * 1e15:.1f} fs rms", flush=True)
    spice.figure("rj_rms_ps", result["rms_s"] * 1e12)
    budget.write_record(options.record, sources, {parameters.n: (parameters, t_on)},
                        notes=[f"pllsim.noise with {options.params}, icp {options.icp}, band {band}, vint {vint:.5f} V"])


if __name__ == "__main__":
    main()
