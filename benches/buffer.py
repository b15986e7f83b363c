#!/usr/bin/env python3
"""Output buffer bench: duty cycle and skew into the serializer load, nominal and over the mismatch run."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import buffer, spice
from pllsim.mismatch import with_mismatch
from pllsim.pfd import with_kit_cells

FREQUENCIES = (4e9, 6e9, 7e9)
INPUT_DUTIES = (0.4, 0.6)
SEEDS = range(1, 51)
EDGE = 15e-12
SETTLE_CYCLES = 10
CYCLES = 20
POINTS_PER_CYCLE = 80
WIRE_LOAD = "20f"
DRIVER = "INVx2_ASAP7_75t_L"
LOAD = "INVx3_ASAP7_75t_L"
CELL = "outbuf"
POWER_FREQUENCY = 6e9


def cell_netlist():
    path = os.environ.get("SIGNOFF_NETLIST") or spice.NETLISTS / f"{CELL}.spice"
    return Path(path).read_text()


def samples():
    """Nominal first, then one renamed copy of the leaf for every seed."""
    nominal = buffer.subcircuit(cell_netlist(), CELL)
    copies = [("nominal", CELL, "")]
    for seed in SEEDS:
        name = f"{CELL}_seed{seed}"
        copies.append((f"seed {seed}", name, buffer.renamed(with_mismatch(nominal, seed, [CELL]), CELL, name)))
    return copies


def deck(frequency, input_duty, copy):
    _, name, definition = copy
    period = 1 / frequency
    stop = (SETTLE_CYCLES + CYCLES + 2) * period
    # Start the coupling capacitor at the input's mean so that the bias settles in a few cycles
    mean = input_duty * spice.corner_value("vdd")
    step = period / POINTS_PER_CYCLE
    text = f"""* outbuf bench, {frequency / 1e9:g} GHz, input duty {100 * input_duty:g} %
{spice.header()}{with_kit_cells([DRIVER, LOAD])}{definition}
vbuf vbuf 0 {{vdd}}
vdrive vdrive 0 {{vdd}}
vload vload 0 {{vdd}}

* the driver inverts, so the source is high for the complement of the input duty
vsource source 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {(1 - input_duty) * period - EDGE:.6g} {period:.6g})
xdrive 0 vdrive source in {DRIVER}

xbuf in clkp clkn vbuf 0 {name}
.ic v(xbuf.m)={mean:.4g}

* serializer clock inputs
xloadp 0 vload clkp outp {LOAD}
xloadn 0 vload clkn outn {LOAD}
cwirep clkp 0 {WIRE_LOAD}
cwiren clkn 0 {WIRE_LOAD}

* Every stage idles near mid-rail in the operating point, so Newton alone rarely finds it. The 1 fS
* shunts keep the devices' internal nodes from leaving the gmin-stepping matrix singular.
.option method=trap rshunt=1e15
.tran {step:.4g} {stop:.12g} 0 {step:.4g}
.control
run
wrdata waves.txt v(in) i(vbuf) v(clkp) v(clkn)
.endc
.end
"""
    return text, stop


def run_cases(conditions, copies):
    """One transient a sample and condition, one after another; gives the label, folder and stop time of each."""
    cases = []
    for frequency, input_duty in conditions:
        for index, copy in copies:
            folder = spice.run_folder(f"buffer_{frequency / 1e9:g}ghz_{100 * input_duty:g}pct_{index}")
            text, stop = deck(frequency, input_duty, copy)
            run_one(text, folder, "run")
            cases.append((frequency, input_duty, copy[0], folder, stop))
    return cases


def run_one(text, folder, name):
    """One transient; a mismatch sample that leaves the cross-coupled pair without an operating
    point starts from zero with uic instead and settles over the run's first cycles."""
    try:
        spice.run(text, folder, name)
    except spice.SimulationError:
        if "could not be simulated" not in (folder / f"{name}.log").read_text(errors="replace"):
            raise
        spice.run(text.replace("\n.control", " uic\n.control", 1), folder, name)


def main():
    vdd = spice.corner_value("vdd")
    level = vdd / 2
    copies = list(enumerate(samples()))

    # Nominal at every condition, then the mismatch run at the worst of them alone, because
    # mismatch moves the duty about its nominal value by nearly the same amount everywhere.
    conditions = [(frequency, input_duty) for frequency in FREQUENCIES for input_duty in INPUT_DUTIES]
    cases = run_cases(conditions, copies[:1])
    swept = {}
    for frequency, input_duty, _, folder, stop in cases:
        period = 1 / frequency
        time, waves = spice.read_wrdata(folder / "waves.txt", ["in", "supply", "clkp", "clkn"], stop)
        for phase in ("clkp", "clkn"):
            swept[(phase, frequency, input_duty)] = buffer.duty_pct(time, waves[phase], level, SETTLE_CYCLES * period,
                                                                   period, CYCLES)
    worst = buffer.worst_condition(swept)
    print(f"mismatch run at {worst[0] / 1e9:g} GHz, input duty {100 * worst[1]:g} %")
    cases += run_cases([worst], copies[1:])

    duty, nominal, skew, input_duty_measured, power = {}, {}, {}, {}, []
    spread = {"clkp": [], "clkn": []}
    for frequency, input_duty, label, folder, stop in cases:
        period = 1 / frequency
        start = SETTLE_CYCLES * period
        time, waves = spice.read_wrdata(folder / "waves.txt", ["in", "supply", "clkp", "clkn"], stop)
        case = f"{frequency / 1e9:g} GHz, input {100 * input_duty:g} %"
        for phase in ("clkp", "clkn"):
            duty[f"{phase}, {case}, {label}"] = buffer.duty_pct(time, waves[phase], level, start, period, CYCLES)
            if label != "nominal":
                spread[phase].append(duty[f"{phase}, {case}, {label}"])
        skew[f"{case}, {label}"] = buffer.skew_ps(time, waves["clkp"], waves["clkn"], level, start, period, CYCLES)
        if label == "nominal":
            for phase in ("clkp", "clkn"):
                nominal[f"{phase}, {case}"] = duty[f"{phase}, {case}, {label}"]
            input_duty_measured[case] = buffer.duty_pct(time, waves["in"], level, start, period, CYCLES)
            if frequency == POWER_FREQUENCY:
                power.append(buffer.power_mw(time, waves["supply"], vdd, start, start + CYCLES * period))

    (low_where, low), (high_where, high) = buffer.extremes(duty)
    (nominal_low_where, nominal_low), (nominal_high_where, nominal_high) = buffer.extremes(nominal)
    _, (skew_where, skew_max) = buffer.extremes(skew)
    (_, input_low), (_, input_high) = buffer.extremes(input_duty_measured)
    print(f"lowest duty at {low_where}, highest at {high_where}")
    print(f"lowest nominal duty at {nominal_low_where}, highest at {nominal_high_where}")
    print(f"largest skew at {skew_where}")
    print("duty sigma over the seeds: " + ", ".join(f"{phase} {np.std(values, ddof=1):.2f} %"
                                                    for phase, values in spread.items()))
    spice.figure("duty_min_pct", low)
    spice.figure("duty_max_pct", high)
    spice.figure("duty_nominal_min_pct", nominal_low)
    spice.figure("duty_nominal_max_pct", nominal_high)
    spice.figure("skew_max_ps", skew_max)
    spice.figure("buffer_power_mw", max(power))
    spice.figure("input_duty_min_pct", input_low)
    spice.figure("input_duty_max_pct", input_high)


if __name__ == "__main__":
    main()
