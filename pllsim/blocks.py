"""Block runs at one corner for the real-number models' parameter file."""
import importlib.util
import re

import numpy as np

from model import params
from pllsim import loop, pfd, ring, spice
from pllsim.spice import SimulationError

BENCHES = spice.ROOT / "benches"
VMID = params.VMID

# Band table: one short run a band at the preset, two cycles shorter than the ring bench's. At 30
# points a cycle the slow bands stop on a too small step at tt. The model's period is a quadratic in
# the code, so every fourth band, the end bands and those of the search fit it.
TABLE_POINTS_PER_CYCLE = 50
TABLE_SETTLE_CYCLES = 2
TABLE_CYCLES = 4
TABLE_COUNTS = (TABLE_SETTLE_CYCLES, TABLE_CYCLES, TABLE_POINTS_PER_CYCLE)
END_BANDS = {0: (5e9, 16e9), ring.CODES - 1: (1.2e9, 5.5e9)}
TABLE_CODES = range(0, ring.CODES, 4)

# gain runs at the chosen band, as in the ring bench
GAIN_POINTS_PER_CYCLE = 50
GAIN_SETTLE_CYCLES = 3
GAIN_CYCLES = 8
GAIN_VINT = (0.25, VMID, 0.40)
GAIN_VPROP_STEP = 0.02
# ring edge to fb edge, on the whole oscillator with its dividers
DIVIDER_STOP = 3.5e-9
# the ring's bias filter in the leaf, Rfilter 10 kOhm and Cfilter 2 pF, scaled by the corner
RING_BIAS_TAU = 20e-9
# the pump currents' slope with vint, from these two points
SLOPE_VINT = (0.25, 0.40)
# The pfd bench's 0.5 ps step is for its skews; the on-time needs less, and one cycle after its two.
ON_TIME_CYCLES = 3
ON_TIME_STEP = 2e-12
PRESET_FREQUENCY = 1e5
PRESET_CODES = {"preset_low": (0, 0), "preset_mid": (0, 1), "preset_high": (1, 0)}


def bench_module(name):
    """A bench script of benches/ as a module, for its deck."""
    specification = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def fit_period(codes, frequencies):
    """p0, p1, p2 of the period 1/f = p0 + p1 b + p2 b^2 by least squares, and the worst relative miss."""
    codes, frequencies = np.asarray(codes, float), np.asarray(frequencies, float)
    if codes.size < 4 or codes.shape != frequencies.shape or np.any(frequencies <= 0):
        raise SimulationError("the period fit needs four or more bands with positive frequencies")
    p2, p1, p0 = np.polyfit(codes, 1 / frequencies, 2)
    fitted = 1 / (p0 + p1 * codes + p2 * codes ** 2)
    return dict(ring_p0=p0, ring_p1=p1, ring_p2=p2), float(np.max(np.abs(fitted / frequencies - 1)))


def control_curve(vints, frequencies):
    """a1, a2 of f(v) / f(0.325 V) = 1 + a1 d + a2 d^2 through the three gain runs."""
    vints, frequencies = np.asarray(vints, float), np.asarray(frequencies, float)
    if vints.size != 3 or not np.any(np.isclose(vints, VMID)):
        raise SimulationError("the control curve needs three runs, one of them at 0.325 V")
    centre = frequencies[np.argmin(np.abs(vints - VMID))]
    a2, a1, a0 = np.polyfit(vints - VMID, frequencies / centre, 2)
    if abs(a0 - 1) > 1e-9:
        raise SimulationError(f"the control curve misses its centre by {a0 - 1:g}")
    return dict(ring_a1=a1, ring_a2=a2)


def linear_pump(ip0, ip7):
    """iu and ip_offset of Ip = ip_offset + (7 + icp) iu from Ip at icp 0 and 7."""
    if not ip7 > ip0 > 0:
        raise SimulationError(f"Ip must grow with icp: {ip0:g} A at 0, {ip7:g} A at 7")
    iu = (ip7 - ip0) / 7
    return dict(iu=iu, ip_offset=ip0 - 7 * iu)


def ring_bias_tau():
    return RING_BIAS_TAU * spice.corner_value("rscale") * spice.corner_value("cscale")


class Ring:
    """The ring bench's own deck (ring, TSPC divider, output buffer into the serializer's loads)."""

    def __init__(self, vprop):
        self.bench = bench_module("ring")
        self.vdd = spice.corner_value("vdd")
        self.vprop = vprop

    def frequency(self, title, code, vint, vprop, slowest, fastest, settle, cycles, points):
        stop = self.bench.LENGTH_MARGIN * (settle + cycles + 1) / slowest
        step = 1 / (points * fastest)
        time, waves = self.bench.simulate(title, self.bench.deck(title, code, vint, vprop, stop, step), stop)
        return ring.cycle_frequency(time, waves["osc"], self.vdd / 2, settle, cycles)[0]

    def ends(self, vint=VMID, title="table"):
        """The end bands' table runs, and every band's estimate for sizing the others."""
        found = {code: self.frequency(f"{title}{code:02d}", code, vint, self.vprop, *limits, *TABLE_COUNTS)
                 for code, limits in END_BANDS.items()}
        return found, ring.estimated_frequencies(found[0], found[ring.CODES - 1])

    def entry(self, code, found, estimate, vint=VMID, title="table"):
        if code not in found:
            found[code] = self.frequency(f"{title}{code:02d}", code, vint, self.vprop, estimate[code], estimate[code], *TABLE_COUNTS)
        return found[code]

    def table(self, codes=range(ring.CODES), found=None):
        """Bands at vint 0.325 V by code, the end bands first to size the others' runs; found holds
        runs already made at 0.325 V."""
        found = dict(found or {})
        if not {0, ring.CODES - 1} <= found.keys():
            found.update(self.ends()[0])
        estimate = ring.estimated_frequencies(found[0], found[ring.CODES - 1])
        return {code: self.entry(code, found, estimate) for code in sorted(set(codes) | set(found))}

    def nearest(self, target, vint):
        """The band nearest target at the given vint, by the logic's binary search on table runs."""
        found, estimate = self.ends(vint, "search")
        low, high = 0, ring.CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.entry(middle, found, estimate, vint, "search") > target:
                low = middle
            else:
                high = middle
        band = low if abs(found[low] - target) <= abs(found[high] - target) else high
        return band, found

    def taps(self, code, estimate):
        """Frequency at the three preset taps, 3 settling and 8 counted cycles each."""
        counts = (GAIN_SETTLE_CYCLES, GAIN_CYCLES, GAIN_POINTS_PER_CYCLE)
        return np.array([self.frequency(f"gain{code:02d}_vint{index}", code, value, self.vprop, 0.9 * estimate, 1.1 * estimate, *counts)
                         for index, value in enumerate(GAIN_VINT)])

    def kvp(self, code, estimate, vint=VMID):
        """Proportional gain at vint, vprop stepped either side of its reference."""
        counts = (GAIN_SETTLE_CYCLES, GAIN_CYCLES, GAIN_POINTS_PER_CYCLE)
        vprop = [self.frequency(f"gain{code:02d}_vprop{index}", code, vint, self.vprop + sign * GAIN_VPROP_STEP,
                                0.95 * estimate, 1.05 * estimate, *counts)
                 for index, sign in enumerate((-1, 1))]
        return ring.gain(vprop[0], vprop[1], GAIN_VPROP_STEP)

    def gains(self, code, estimate):
        """Frequency at the three preset taps, and the proportional gain at 0.325 V."""
        return self.taps(code, estimate), self.kvp(code, estimate)


def search_and_fit(folder, vprop, target, preset, log=print):
    """The band that the logic's search finds at the preset tap, then the whole PLL's ring and
    dividers fitted to the target in it.

    The band's shape comes from the ring bench's deck: its three preset taps, and its proportional
    gain at the fitted vint."""
    oscillator = Ring(vprop)
    band, found = oscillator.nearest(target, preset)
    taps = oscillator.taps(band, found[band])
    log(f"band {band} nearest {target / 1e9:g} GHz at the preset tap {preset:.4f} V, table runs "
        + ", ".join(f"{code} {found[code] / 1e9:.4f}" for code in sorted(found)) + " GHz, taps "
        + ", ".join(f"{frequency / 1e9:.4f}" for frequency in taps) + " GHz")
    fit = loop.fit_ring(folder, vprop, target, band, list(zip(GAIN_VINT, taps)))
    fit.kvp = oscillator.kvp(band, found[band], fit.vint0)
    return fit


def divider_delay(folder, band, vprop):
    """Ring edge to fb edge on the whole oscillator with its dividers and driven band lines."""
    spice.run(loop.osc_deck(band, VMID, vprop, DIVIDER_STOP, "divider"), folder, "divider")
    delay = loop.osc_frequency(folder, "divider", DIVIDER_STOP, start=1.0e-9)[1]
    if not np.isfinite(delay) or delay <= 0:
        raise SimulationError("no fb edge to read the divider delay from")
    return delay


def on_time(folder):
    """The detector's up and dn on-time with aligned edges, from the pfd bench's own deck."""
    bench = bench_module("pfd")
    bench.CYCLES, bench.STEP = ON_TIME_CYCLES, ON_TIME_STEP
    spice.run(bench.deck(0.0), folder, "pfd_aligned")
    vdd = spice.corner_value("vdd")
    stop = bench.CYCLES * bench.PERIOD
    time, waves = spice.read_wrdata(folder / "waves.txt", ["ref", "fb", *bench.OUTPUTS, "supply"], stop)
    trains = {name: pfd.pulses(time, waves[name], vdd / 2, bench.SETTLE_CYCLES * bench.PERIOD) for name in ("up", "dn")}
    return pfd.on_time(trains["up"], trains["dn"])


PRESET_BENCH = """vdd vdd 0 {{vdd}}
vpe preset_en 0 {{vdd}}
vps1 preset_sel1 0 {sel1}
vps0 preset_sel0 0 {sel0}
vprop vprop 0 {vprop:.6f}
{vint_source}
xlpf vint vprop preset_en preset_sel1 preset_sel0 vdd 0 lpf
.control
{analysis}
.endc
.end
"""


def preset_values(folder, ci, vprop):
    """The ladder taps that the preset holds vint at, and the preset's time constant on Ci."""
    vdd = spice.corner_value("vdd")
    values = {}
    for name, (sel1, sel0) in PRESET_CODES.items():
        deck = loop.deck_head(f"filter preset, {name}") + PRESET_BENCH.format(
            sel1=sel1 * vdd, sel0=sel0 * vdd, vprop=vprop, vint_source="", analysis="op\nprint v(vint)")
        log = spice.run(deck, folder, name)
        found = re.search(r"(?m)^v\(vint\)\s*=\s*(\S+)", log)
        if not found:
            raise SimulationError(f"vint missing in {name}.log")
        values[name] = float(found.group(1))
    deck = loop.deck_head("filter preset resistance") + PRESET_BENCH.format(
        sel1=0, sel0=vdd, vprop=vprop, vint_source=f"vint vint 0 dc {values['preset_mid']:.6f} ac 1",
        analysis=f"ac lin 1 {PRESET_FREQUENCY:g} {PRESET_FREQUENCY:g}\nprint i(vint)")
    log = spice.run(deck, folder, "preset_ac")
    found = re.search(r"(?m)^i\(vint\)\s*=\s*(\S+),\s*(\S+)", log)
    if not found:
        raise SimulationError("i(vint) missing in preset_ac.log")
    conductance = -float(found.group(1))
    if not conductance > 0:
        raise SimulationError(f"the preset switch conducts {conductance:g} S")
    values["preset_tau"] = ci / conductance
    return values


def pump_values(folder, vprop):
    """Integral pump currents and their slope with vint, proportional unit current and mismatch."""
    _, _, centre = loop.pump_currents(folder, VMID, vprop, icp=0)
    _, _, top = loop.pump_currents(folder, VMID, vprop, icp=7)
    ip0 = 0.5 * (centre["up"][1] - centre["down"][1])
    ip7 = 0.5 * (top["up"][1] - top["down"][1])
    values = dict(ii_up=0.5 * (centre["up"][0] + top["up"][0]), ii_dn=-0.5 * (centre["down"][0] + top["down"][0]))
    values.update(linear_pump(ip0, ip7))
    values["ip_mismatch"] = (top["up"][1] + top["down"][1]) / ip7
    differences = []
    for vint in SLOPE_VINT:
        _, _, currents = loop.pump_currents(folder, vint, vprop)
        differences.append(currents["up"][0] + currents["down"][0])
    values["ii_slope"] = (differences[1] - differences[0]) / (SLOPE_VINT[1] - SLOPE_VINT[0])
    return values


def measure(folder, target=6e9, log=print):
    """Every block at the corner, as the parameter file's values, and what the runs saw on the way."""
    values = dict(f_ref=loop.F_REF, vdd=spice.corner_value("vdd"))
    ci, rp, cp, vprop_ref = loop.filter_values(folder, VMID)
    values.update(ci=ci, rp=rp, cp=cp, vprop_ref=vprop_ref)
    values.update(preset_values(folder, ci, vprop_ref))
    log(f"filter: Ci {ci * 1e12:.3f} pF, Rp {rp / 1e3:.3f} kOhm, Cp {cp * 1e15:.1f} fF, vprop_ref {vprop_ref:.4f} V, taps "
        f"{values['preset_low']:.4f}, {values['preset_mid']:.4f} and {values['preset_high']:.4f} V, "
        f"preset time constant {values['preset_tau'] * 1e9:.2f} ns")

    oscillator = Ring(vprop_ref)
    band, found = oscillator.nearest(target, VMID)
    table = oscillator.table(TABLE_CODES, found)
    codes = np.array(sorted(table))
    taps, kvp = oscillator.gains(band, table[band])
    scale = taps[1] / table[band]
    frequencies = np.array([table[code] for code in codes]) * scale
    period, miss = fit_period(codes, frequencies)
    values.update(period)
    values.update(control_curve(GAIN_VINT, taps))
    kvi_mid = values["ring_a1"] * taps[1]
    values["kvp_ratio"] = kvp / kvi_mid
    values["ring_startup_s"] = ring_bias_tau()
    values["div_delay"] = divider_delay(folder, band, vprop_ref)
    log(f"ring: bands {table[0] / 1e9:.3f} to {table[ring.CODES - 1] / 1e9:.3f} GHz at 0.325 V, band {band} nearest "
        f"{target / 1e9:g} GHz at {taps[1] / 1e9:.4f} GHz (table {100 * (1 / scale - 1):+.2f} % off), "
        f"period fit within {100 * miss:.2f} % at {codes.size} bands, Kvi {kvi_mid / 1e9:.3f} GHz/V and Kvp {kvp / 1e9:.3f} GHz/V at 0.325 V, "
        f"divider delay {values['div_delay'] * 1e12:.1f} ps")

    values.update(pump_values(folder, vprop_ref))
    values["t_on"] = on_time(folder)
    log(f"pumps: Ii up {values['ii_up'] * 1e6:.2f} uA, down {values['ii_dn'] * 1e6:.2f} uA, slope "
        f"{values['ii_slope'] * 1e9:.1f} nA/V, Iu {values['iu'] * 1e6:.3f} uA, offset {values['ip_offset'] * 1e6:.3f} uA, "
        f"Ip mismatch {100 * values['ip_mismatch']:+.2f} %, t_on {values['t_on'] * 1e12:.2f} ps")
    ordered = {name: values[name] for name in params.NAMES}
    return ordered, dict(table=dict(zip(codes.tolist(), frequencies)), band=band, taps=taps, kvp=kvp, miss=miss)
