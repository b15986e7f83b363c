#!/usr/bin/env python3
"""Ring oscillator bench: band coverage, supply ripple jitter, control gains, power, drift and start-up."""
import argparse
import functools
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import measure, ring, spice  # noqa: E402

VINT_LOW = 0.20
VINT_HIGH = 0.45
VINT_CENTRE = 0.325
ENDS = {"low": VINT_LOW, "high": VINT_HIGH}
CONTROL_STEP = 0.02
TARGETS = (4e9, 6e9, 7e9)
POWER_TARGET = 6e9
OVERLAP_WINDOW_GHZ = (4.0, 7.0)
# Every short run counts whole divider groups of cycles after the same settling cycles: one group in the
# band table, two in the gain runs, whose control steps move the frequency by 0.6 to 2 % only
SETTLE_CYCLES = 3
BAND_CYCLES = 4
GAIN_CYCLES = 8
POINTS_PER_CYCLE = 50
# Runs end this far past the estimated last edge, so a band a little slower than estimated still fits
LENGTH_MARGIN = 1.1
# The end bands run first, with lengths for the widest frequency each could have at any corner
END_BAND_LIMITS = {0: (5e9, 16e9), ring.CODES - 1: (1.2e9, 5.5e9)}
JITTER_POINTS_PER_CYCLE = 200
JITTER_SETTLE = 1.5e-9
RIPPLE_PERIODS = 2
# Tight truncation tolerance and damped trap; a run that still stops on a too small step (four band runs
# at vint 0.20 V and the start-up run at ss, -40 C) goes again with less, then more damping
OPTIONS = ".option method=trap trtol=1 xmu=0.4"
RETRY_OPTIONS = (".option method=trap trtol=1 xmu=0.3", ".option method=trap trtol=1 xmu=0.5")
CELLS = ("INVx3_ASAP7_75t_L",)
DIVIDER_LOAD = "1f"
VECTORS = ("v(osc)", "i(vosc)")
COLUMNS = ("osc", "supply")
SERIALIZER_WIRE = "20f"
# The ring's bias filter in the leaf (Rfilter 10 kOhm, Cfilter 2 pF), scaled by the corner's rscale and cscale
BIAS_TAU = 20e-9
BIAS = "v(xring.vbias)"
# The drift probe reads the step that the kick couples onto vbias over these cycles
PROBE_SETTLE = 2
PROBE_CYCLES = 4
# The bank's bottom plates settle within 5 to 10 ns of the kick, so the windows start after them
DRIFT_START = 12e-9
DRIFT_WINDOW = 20e-9
DRIFT_WINDOWS = 10
# At 40 points a cycle the step pattern of the ff drift run locked 55 ns in and moved it by 50 ppm
DRIFT_POINTS_PER_CYCLE = 45
# div_tspc loads osc differently on each of its four input cycles
DIVIDER_CYCLES = 4
STARTUP_RAMP = 1e-9
STARTUP_STOP = 170e-9
STARTUP_FINAL = 20e-9
STARTUP_TOLERANCE = 0.01
STARTUP_POINTS_PER_CYCLE = 25


@functools.lru_cache(maxsize=None)
def cells_include():
    """The leaves' .include lines, plus the kit cells that they do not already hold."""
    include = spice.netlist_include()
    text = ""
    for line in include.splitlines():
        text += Path(line.split(None, 1)[1]).read_text(errors="replace").lower()
    missing = [name for name in CELLS if f".subckt {name.lower()} " not in text]
    if not missing:
        return include
    if os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimulationError(f"the bench's cells lack {', '.join(missing)}")
    from pllsim.pfd import kit_cells
    return include + kit_cells(missing)


def deck(title, code, vint, vprop, stop, step, vectors=VECTORS, ripple=None, cold=False, bias=None):
    """One transient. A cold run ramps both supplies from zero, every other run kicks a running ring
    from its operating point with both supplies at DC (bias, if given, is the initial vbias)."""
    vdd = spice.corner_value("vdd")
    bands = ring.band_levels(code, vdd)
    if ripple:
        amplitude, frequency = ripple
        supply = f"sin({vdd} {amplitude / 2:g} {frequency:g})"
    elif cold:
        supply = f"pwl(0 0 {STARTUP_RAMP:g} {vdd})"
    else:
        supply = f"{vdd}"
    if cold:
        start = ["* both supplies ramp from zero"]
    else:
        start = ["* one stage starts mid-rail, so the ring oscillates at once. TSPC's dynamic nodes half and",
                 "* quarter are set too: with them left to leakage there is no operating point at ss, -40 C.",
                 f".ic v(xring.stage1)=0 v(xring.stage2)={vdd} v(xring.stage3)={vdd / 2} "
                 "v(xdiv.half)=0 v(xdiv.quarter)=0" + (f" {BIAS}={bias:.9g}" if bias is not None else "")]
    lines = [f"* ring bench: {title}",
             spice.header() + cells_include(),
             f"vosc vddosc 0 {supply}",
             f"vdd vdd 0 {f'pwl(0 0 {STARTUP_RAMP:g} {vdd})' if cold else vdd}",
             f"vint vint 0 {vint:.6g}",
             f"vprop vprop 0 {vprop:.6g}"]
    lines += [f"vband{bit} band{bit} 0 {level:g}" for bit, level in zip(range(ring.BITS - 1, -1, -1), bands)]
    lines += ["xring vint vprop band5 band4 band3 band2 band1 band0 osc vddosc 0 ring",
              "",
              "* next stages, the divider and the output buffer into the serializer's clock inputs",
              "xdiv osc ck4 vdd 0 div_tspc",
              f"cck4 ck4 0 {DIVIDER_LOAD}",
              "xbuf osc clkp clkn vdd 0 outbuf",
              f"xloadp 0 vdd clkp loadp {CELLS[0]}",
              f"xloadn 0 vdd clkn loadn {CELLS[0]}",
              f"cwirep clkp 0 {SERIALIZER_WIRE}",
              f"cwiren clkn 0 {SERIALIZER_WIRE}",
              ""] + start + [
              "* tight truncation tolerance and damped trap, because at the defaults some bands stop on a too small step",
              OPTIONS,
              f".tran {step:.4g} {stop:.9g} 0 {step:.4g}",
              ".control", f"save {' '.join(vectors)}", "run", f"wrdata waves.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs, time points and CPU seconds of each group of runs (band, gain, ripple, drift, startup)
COST = {}


def simulate(title, text, stop, columns=COLUMNS):
    """Run one deck in its own folder and read its waves. A run that stops on a too small step goes again
    with another damping, up to twice, since such a stop depends on the step pattern alone."""
    folder = spice.run_folder(f"ring/{title}")
    group = COST.setdefault(re.match(r"[a-z]+", title).group(0), [0, 0, 0.0])
    for options in (OPTIONS,) + RETRY_OPTIONS:
        try:
            spice.run(text.replace(OPTIONS, options), folder)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or options == RETRY_OPTIONS[-1] or OPTIONS not in text:
                raise
            group[2] += spice.CPU_USED.get(str(folder / "run.log"), 0.0)
            print(f"{title} stopped on a too small step with {options}, so it runs again", flush=True)
    time, waves = spice.read_wrdata(folder / "waves.txt", list(columns), stop)
    group[0] += 1
    group[1] += time.size
    group[2] += spice.CPU_USED.get(str(folder / "run.log"), 0.0)
    return time, waves


def print_cost():
    for group, (runs, points, cpu) in COST.items():
        print(f"{group} runs: {runs}, {points} time points, {cpu:.1f} CPU s", flush=True)


class Bench:
    """The band table, then gains, ripple, drift and start-up at the bands nearest the targets."""

    def __init__(self, ripple):
        self.vdd = spice.corner_value("vdd")
        self.vprop = self.vdd / 2
        self.ripple = ripple

    def short_run(self, title, code, vint, vprop, slowest, fastest, cycles=BAND_CYCLES):
        """Frequency over cycles after SETTLE_CYCLES, and the mean power drawn from vddosc over them."""
        stop = LENGTH_MARGIN * (SETTLE_CYCLES + cycles + 1) / slowest
        step = 1 / (POINTS_PER_CYCLE * fastest)
        time, waves = simulate(title, deck(title, code, vint, vprop, stop, step), stop)
        frequency, first, last = ring.cycle_frequency(time, waves["osc"], self.vdd / 2, SETTLE_CYCLES, cycles)
        return frequency, ring.supply_power(time, waves["supply"], self.vdd, first, last)

    def band_table(self, every=False):
        """The band table at both ends of the integral window with vprop at rest, the end bands first.

        Beside the end bands, only the bands from one wholly faster than the overlap window to one
        wholly slower are run (ring.window_codes), and the run is widened until the table brackets
        the window; every band with every=True."""
        found = {}
        estimate = {}

        def run(code):
            for end, vint in ENDS.items():
                if (code, end) not in found:
                    limits = END_BAND_LIMITS.get(code) or (estimate[end][code],) * 2
                    found[(code, end)] = self.short_run(f"band{code:02d}_{end}", code, vint, self.vprop, *limits)[0]

        for code in END_BAND_LIMITS:
            run(code)
        # the bank adds equal steps of capacitance, so the period is nearly linear in the code
        estimate.update({end: ring.estimated_frequencies(found[(0, end)], found[(ring.CODES - 1, end)]) for end in ENDS})
        first, last = (0, ring.CODES - 1) if every else ring.window_codes(estimate["low"], estimate["high"], *OVERLAP_WINDOW_GHZ)
        for code in range(first, last + 1):
            run(code)

        def table():
            return {code: (found[(code, "low")], found[(code, "high")]) for code in sorted({code for code, _ in found})}

        while not ring.bracketed(table(), *OVERLAP_WINDOW_GHZ):
            bands = table()
            if first > 1 and bands[first][0] <= OVERLAP_WINDOW_GHZ[1] * 1e9:
                first -= 1
                run(first)
            elif last < ring.CODES - 2 and bands[last][1] >= OVERLAP_WINDOW_GHZ[0] * 1e9:
                last += 1
                run(last)
            else:
                raise spice.SimulationError("the band table does not bracket the overlap window")
        return table()

    def gains(self, code, band):
        """Frequency, Kvi, Kvp and power at one band, each control stepped either side of the centre."""
        estimate = 0.5 * sum(band)
        settings = {"centre": (VINT_CENTRE, self.vprop),
                    "vint_down": (VINT_CENTRE - CONTROL_STEP, self.vprop),
                    "vint_up": (VINT_CENTRE + CONTROL_STEP, self.vprop),
                    "vprop_down": (VINT_CENTRE, self.vprop - CONTROL_STEP),
                    "vprop_up": (VINT_CENTRE, self.vprop + CONTROL_STEP)}
        found = {name: self.short_run(f"gain{code:02d}_{name}", code, vint, vprop, estimate, estimate, GAIN_CYCLES)
                 for name, (vint, vprop) in settings.items()}
        return {"frequency": found["centre"][0], "power": found["centre"][1],
                "kvi": ring.gain(found["vint_down"][0], found["vint_up"][0], CONTROL_STEP),
                "kvp": ring.gain(found["vprop_down"][0], found["vprop_up"][0], CONTROL_STEP)}

    def supply_jitter(self, code, band):
        """Peak-to-peak jitter of osc over RIPPLE_PERIODS of the supply ripple, controls held."""
        estimate = 0.5 * sum(band)
        stop = JITTER_SETTLE + RIPPLE_PERIODS / self.ripple[1]
        title = f"ripple{code:02d}"
        text = deck(title, code, VINT_CENTRE, self.vprop, stop, 1 / (JITTER_POINTS_PER_CYCLE * estimate),
                    ripple=self.ripple)
        time, waves = simulate(title, text, stop)
        return measure.period_jitter_pp(time, waves["osc"], self.vdd / 2, start=JITTER_SETTLE)

    def drift(self, code, band, vint):
        """Window frequencies over DRIFT_WINDOWS x 20 ns, with vbias started where the kick leaves it settled.

        A short probe of the same deck reads the step that the kick couples onto vbias, and the drift run
        starts vbias that far the other way from its operating point, so the filter has nothing to settle."""
        vectors, columns = VECTORS + (BIAS,), COLUMNS + ("vbias",)
        step = 1 / (DRIFT_POINTS_PER_CYCLE * max(band))
        stop = LENGTH_MARGIN * (PROBE_SETTLE + PROBE_CYCLES + 1) / min(band)
        time, waves = simulate("drift_probe", deck("drift_probe", code, vint, self.vprop, stop, step, vectors),
                               stop, columns)
        tau = BIAS_TAU * spice.corner_value("rscale") * spice.corner_value("cscale")
        bias = ring.bias_start(time, waves["vbias"], waves["osc"], self.vdd / 2, PROBE_SETTLE, PROBE_CYCLES, tau)
        print(f"drift run starts vbias at {bias:.6f} V, {1e3 * (bias - waves['vbias'][0]):+.4f} mV from its "
              "operating point", flush=True)

        stop = DRIFT_START + DRIFT_WINDOWS * DRIFT_WINDOW + DIVIDER_CYCLES / min(band)
        text = deck("drift", code, vint, self.vprop, stop, step, vectors, bias=bias)
        time, waves = simulate("drift", text, stop, columns)
        windows = ring.window_frequencies(time, waves["osc"], self.vdd / 2, DRIFT_START, DRIFT_WINDOW,
                                          DRIFT_WINDOWS, DIVIDER_CYCLES)
        end = DRIFT_START + DRIFT_WINDOWS * DRIFT_WINDOW
        first = ring.window_mean(time, waves["vbias"], DRIFT_START, DRIFT_START + DRIFT_WINDOW)
        last = ring.window_mean(time, waves["vbias"], end - DRIFT_WINDOW, end)
        print(f"vbias moves {1e6 * (last - first):+.2f} uV from the first drift window to the last", flush=True)
        return windows

    def startup(self, code, band, vint):
        """Time from the supplies' ramp until every cycle is within 1 % of the final frequency."""
        text = deck("startup", code, vint, self.vprop, STARTUP_STOP, 1 / (STARTUP_POINTS_PER_CYCLE * max(band)),
                    cold=True)
        time, waves = simulate("startup", text, STARTUP_STOP)
        return ring.startup_time(time, waves["osc"], self.vdd / 2, 0.0, STARTUP_FINAL, STARTUP_TOLERANCE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ripple", default="5mVpp@100MHz", help="oscillator supply ripple, as 5mVpp@100MHz")
    parser.add_argument("--every-band", action="store_true", help="run every band, for the tuning-curve plots")
    options = parser.parse_args()
    bench = Bench(ring.parse_ripple(options.ripple))

    bands = bench.band_table(options.every_band)
    print(f"band table: {len(bands)} bands, codes {', '.join(str(code) for code in sorted(bands))}", flush=True)
    table = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else spice.run_folder("ring")
    ring.write_bands(table / "ring_bands.csv", bands)
    for name, value in ring.band_figures(bands, *OVERLAP_WINDOW_GHZ).items():
        spice.figure(name, value)

    chosen = {target: ring.nearest_band(bands, target) for target in TARGETS}
    print(f"bands nearest {', '.join(f'{target / 1e9:g}' for target in TARGETS)} GHz: "
          f"{', '.join(str(chosen[target]) for target in TARGETS)}", flush=True)
    results = {}
    for code in dict.fromkeys(chosen.values()):
        results[code] = bench.gains(code, bands[code])
        results[code]["jitter"] = bench.supply_jitter(code, bands[code])
    worst, jitter = ring.worst_jitter({code: results[code]["jitter"] for code in results})
    print(f"largest supply jitter in band {worst}", flush=True)
    spice.figure("supply_jitter_pp_ps", 1e12 * jitter)
    for target in TARGETS:
        result = results[chosen[target]]
        suffix = f"{target / 1e9:g}g"
        spice.figure(f"f_{suffix}_ghz", result["frequency"] / 1e9)
        spice.figure(f"kvi_{suffix}", result["kvi"] / 1e9)
        spice.figure(f"kvp_{suffix}", result["kvp"] / 1e9)
        spice.figure(f"kv_ratio_{suffix}", result["kvi"] / result["kvp"])
        spice.figure(f"supply_jitter_{suffix}_ps", 1e12 * result["jitter"])
    spice.figure("power_mw", 1e3 * results[chosen[POWER_TARGET]]["power"])

    # drift and start-up at the band nearest 6 GHz, with vint for 6 GHz across that band's span
    code = chosen[POWER_TARGET]
    vint = ring.control_for(bands[code], POWER_TARGET, VINT_LOW, VINT_HIGH)
    windows = bench.drift(code, bands[code], vint)
    print(f"drift and start-up in band {code} at vint {vint:.4f} V, "
          f"{1e-9 * windows[0]:.4f} GHz in the first window", flush=True)
    spice.figure("drift_ppm", ring.drift_ppm(windows))
    spice.figure("startup_ns", 1e9 * bench.startup(code, bands[code], vint))
    print_cost()


if __name__ == "__main__":
    main()
