#!/usr/bin/env python3
"""Ring oscillator bench: band coverage over the integral window, supply ripple jitter, control gains and power."""
import argparse
import functools
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import measure, ring, spice  # noqa: E402

VINT_LOW = 0.20
VINT_HIGH = 0.45
VINT_CENTRE = 0.325
CONTROL_STEP = 0.02
TARGETS = (4e9, 6e9, 7e9)
POWER_TARGET = 6e9
OVERLAP_WINDOW_GHZ = (4.0, 7.0)
SETTLE_CYCLES = 4
BAND_CYCLES = 12
GAIN_CYCLES = 60
POINTS_PER_CYCLE = 50
JITTER_POINTS_PER_CYCLE = 200
JITTER_SETTLE = 1.5e-9
RIPPLE_PERIODS = 3
# Runs end this far past the estimated last edge, so a band a little slower than estimated still fits
LENGTH_MARGIN = 1.1
# The end bands run first, with lengths for the widest frequency each could have at any corner
END_BAND_LIMITS = {0: (5e9, 16e9), ring.CODES - 1: (1.2e9, 5.5e9)}
CELLS = ("INVx3_ASAP7_75t_L",)
DIVIDER_LOAD = "1f"
VECTORS = ("v(osc)", "i(vosc)")
SERIALIZER_WIRE = "20f"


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


def deck(title, code, vint, vprop, stop, step, vectors, ripple=None):
    vdd = spice.corner_value("vdd")
    bands = ring.band_levels(code, vdd)
    if ripple:
        amplitude, frequency = ripple
        supply = f"sin({vdd} {amplitude / 2:g} {frequency:g})"
    else:
        supply = f"{vdd}"
    lines = [f"* ring bench: {title}",
             spice.header() + cells_include(),
             f"vosc vddosc 0 {supply}",
             f"vdd vdd 0 {vdd}",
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
              "",
              "* one stage starts mid-rail, so the ring oscillates at once",
              f".ic v(xring.stage1)=0 v(xring.stage2)={vdd} v(xring.stage3)={vdd / 2}",
              "* tight truncation tolerance, because at the default some bands stop on a too small time step",
              ".option method=trap trtol=1",
              f".tran {step:.4g} {stop:.9g} 0 {step:.4g}",
              ".control", "run", f"wrdata waves.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def length(frequency, cycles, points):
    """Stop time and step for a run that should show cycles whole cycles after the settling ones."""
    return LENGTH_MARGIN * (SETTLE_CYCLES + cycles + 1) / frequency, 1 / (points * frequency)


def job(title, text):
    """One run in a folder of its own, since runs side by side must not share an ngspice start-up file."""
    return text, spice.run_folder(f"ring/{title}"), "run"


def waves_of(title, stop):
    return spice.read_wrdata(spice.run_folder(f"ring/{title}") / "waves.txt", ["osc", "supply"], stop)


def frequency_of(title, stop, cycles):
    vdd = spice.corner_value("vdd")
    time, waves = waves_of(title, stop)
    frequency, first, last = ring.cycle_frequency(time, waves["osc"], vdd / 2, SETTLE_CYCLES, cycles)
    return frequency, (time, waves, first, last)


def sweep_bands():
    """Every band at both ends of the integral window, with vprop at rest."""
    vprop = spice.corner_value("vdd") / 2
    ends = {"low": VINT_LOW, "high": VINT_HIGH}

    def band_job(code, end, slowest, fastest):
        title = f"band{code:02d}_{end}"
        stop, _ = length(slowest, BAND_CYCLES, POINTS_PER_CYCLE)
        step = 1 / (POINTS_PER_CYCLE * fastest)
        return job(title, deck(title, code, ends[end], vprop, stop, step, VECTORS)), stop

    found = {}
    first = [band_job(code, end, *END_BAND_LIMITS[code]) + (code, end) for code in END_BAND_LIMITS for end in ends]
    spice.run_many([item[0] for item in first], 2)
    for _, stop, code, end in first:
        found[(code, end)] = frequency_of(f"band{code:02d}_{end}", stop, BAND_CYCLES)[0]

    rest = []
    for end in ends:
        estimate = ring.estimated_frequencies(found[(0, end)], found[(ring.CODES - 1, end)])
        for code in range(1, ring.CODES - 1):
            rest.append(band_job(code, end, estimate[code], estimate[code]) + (code, end))
    spice.run_many([item[0] for item in rest], 2)
    for _, stop, code, end in rest:
        found[(code, end)] = frequency_of(f"band{code:02d}_{end}", stop, BAND_CYCLES)[0]
    return {code: (found[(code, "low")], found[(code, "high")]) for code in range(ring.CODES)}


def measure_targets(bands, ripple):
    """Gains, power and supply jitter at the bands nearest the target frequencies, controls held."""
    vdd = spice.corner_value("vdd")
    vprop = vdd / 2
    chosen = {target: ring.nearest_band(bands, target) for target in TARGETS}
    settings = {"centre": (VINT_CENTRE, vprop),
                "vint_down": (VINT_CENTRE - CONTROL_STEP, vprop), "vint_up": (VINT_CENTRE + CONTROL_STEP, vprop),
                "vprop_down": (VINT_CENTRE, vprop - CONTROL_STEP), "vprop_up": (VINT_CENTRE, vprop + CONTROL_STEP)}
    jobs, runs = [], {}
    for code in sorted(set(chosen.values())):
        estimate = 0.5 * sum(bands[code])
        stop, step = length(estimate, GAIN_CYCLES, POINTS_PER_CYCLE)
        for name, (vint, proportional) in settings.items():
            title = f"gain{code:02d}_{name}"
            jobs.append(job(title, deck(title, code, vint, proportional, stop, step, VECTORS)))
            runs[(code, name)] = (title, stop)
        stop = JITTER_SETTLE + RIPPLE_PERIODS / ripple[1]
        step = 1 / (JITTER_POINTS_PER_CYCLE * estimate)
        title = f"ripple{code:02d}"
        jobs.append(job(title, deck(title, code, VINT_CENTRE, vprop, stop, step, VECTORS, ripple)))
        runs[(code, "ripple")] = (title, stop)
    spice.run_many(jobs, 2)

    results = {}
    for code in sorted(set(chosen.values())):
        frequency = {}
        for name in settings:
            title, stop = runs[(code, name)]
            frequency[name], detail = frequency_of(title, stop, GAIN_CYCLES)
            if name == "centre":
                time, waves, first, last = detail
                power = ring.supply_power(time, waves["supply"], vdd, first, last)
        title, stop = runs[(code, "ripple")]
        time, waves = waves_of(title, stop)
        jitter = measure.period_jitter_pp(time, waves["osc"], vdd / 2, start=JITTER_SETTLE)
        results[code] = {
            "frequency": frequency["centre"],
            "kvi": ring.gain(frequency["vint_down"], frequency["vint_up"], CONTROL_STEP),
            "kvp": ring.gain(frequency["vprop_down"], frequency["vprop_up"], CONTROL_STEP),
            "power": power,
            "jitter": jitter,
        }
    return chosen, results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ripple", default="5mVpp@100MHz", help="oscillator supply ripple, as 5mVpp@100MHz")
    options = parser.parse_args()
    ripple = ring.parse_ripple(options.ripple)

    bands = sweep_bands()
    table = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else spice.run_folder("ring")
    ring.write_bands(table / "ring_bands.csv", bands)

    for name, value in ring.band_figures(bands, *OVERLAP_WINDOW_GHZ).items():
        spice.figure(name, value)

    chosen, results = measure_targets(bands, ripple)
    print(f"bands nearest {', '.join(f'{target / 1e9:g}' for target in TARGETS)} GHz: "
          f"{', '.join(str(chosen[target]) for target in TARGETS)}", flush=True)
    worst, jitter = ring.worst_jitter({code: results[code]["jitter"] for code in chosen.values()})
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


if __name__ == "__main__":
    main()
