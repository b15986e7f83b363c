#!/usr/bin/env python3
"""Loop filter bench: preset settling, taps, off-switch leakage, port values for the loop model, ladder power."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from pllsim import pfd, spice
from pllsim.measure import MeasureError, crossings

DRIVER = "INVx2_ASAP7_75t_L"
TAPS = {"00": "tap_low", "01": "tap_mid", "10": "tap_high"}
STARTS = (0.20, 0.45)
LEAK_VOLTAGES = (0.20, 0.45)
CODES = ("00", "01", "10", "11")
TOLERANCE = 1e-3
ENABLE_AT = 1e-9
RELEASE_AT = 251e-9
EDGE = 20e-12
STOP = 301e-9
STEP = 50e-12
MODEL_FREQUENCY = 5.5e6


def settling_time(time, value, target, tolerance, start):
    """Time from start until value last leaves target +- tolerance. A value outside at the end fails."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time and value must be equal increasing arrays")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not a number")
    if time[0] > start or time[-1] <= start:
        raise MeasureError(f"waveform from {time[0]:g} s to {time[-1]:g} s does not cover {start:g} s")
    error = np.abs(value - target)
    if error[-1] > tolerance:
        raise MeasureError(f"value ends {error[-1]:g} from its target, outside {tolerance:g}")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0 or time[outside[-1]] < start:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def port_values(frequency, vint_impedance, vprop_impedance):
    """Ci from the vint port, and Rp with Cp in parallel from the vprop port, at one frequency."""
    omega = 2 * np.pi * frequency
    if omega <= 0 or vint_impedance == 0 or vprop_impedance == 0:
        raise MeasureError("port impedances need a frequency above zero and a finite admittance")
    vint_admittance, vprop_admittance = 1 / complex(vint_impedance), 1 / complex(vprop_impedance)
    ci, conductance, cp = vint_admittance.imag / omega, vprop_admittance.real, vprop_admittance.imag / omega
    if ci <= 0 or conductance <= 0 or cp <= 0:
        raise MeasureError(f"port values are not a capacitor and a resistor in parallel: {ci:g} F, {conductance:g} S, {cp:g} F")
    return ci, 1 / conductance, cp


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


def selects(code):
    return f"vsel1 sel1 0 {{{'vdd' if code[0] == '1' else 0}}}\nvsel0 sel0 0 {{{'vdd' if code[1] == '1' else 0}}}\n"


def guesses(code):
    """Logic levels of the tap decode with the preset open. Newton from zero meets a singular matrix in the
    large switches at the corners, and these guesses let the operating point converge directly."""
    vdd = spice.corner_value("vdd")
    high, low = code[0] == "1", code == "00"
    levels = {"sel1b": not high, "sel0b": code[1] == "0", "low_on": low, "low_b": not low,
              "mid_on": code == "01", "mid_b": code != "01", "high_on": high, "high_b": not high,
              "enable_b": True, "enable_on": False}
    return ".nodeset " + " ".join(f"v(xdut.{name})={vdd if level else 0:g}" for name, level in levels.items()) + "\n"


def settling_deck(code, start):
    tap = TAPS[code]
    return f"""* lpf preset settling, code {code}, vint from {start:g} V
{spice.header()}{pfd.with_kit_cells([DRIVER])}
vdd vdd 0 {{vdd}}
vdrive vdrive 0 {{vdd}}
{selects(code)}
* preset enable from the logic
venable enablesource 0 pulse({{vdd}} 0 {ENABLE_AT:g} {EDGE:g} {EDGE:g} {RELEASE_AT - ENABLE_AT - EDGE:g} 1)
xenable 0 vdrive enablesource enable {DRIVER}

xdut vint vprop enable sel1 sel0 vdd 0 lpf
.ic v(vint)={start:g}

.tran {STEP:g} {STOP:g} 0 {STEP:g}
.control
run
wrdata waves.txt v(vint) v(enable) v(xdut.{tap})
.endc
.end
"""


def leak_deck(code, volts):
    return f"""* lpf off-switch leakage, code {code}, vint at {volts:g} V
{spice.header()}{spice.netlist_include()}
vdd vdd 0 {{vdd}}
{selects(code)}
vforce force 0 {volts:g}
vmeter force vint 0
xdut vint vprop 0 sel1 sel0 vdd 0 lpf
{guesses(code)}.control
op
print i(vmeter) > leak.txt
.endc
.end
"""


def port_deck(node):
    """One AC injection at a port with the preset open. The supply's current gives the ladder's power."""
    return f"""* lpf port impedance at {node}
{spice.header()}{spice.netlist_include()}
vdd vdd 0 {{vdd}}
{selects("01")}
xdut vint vprop 0 sel1 sel0 vdd 0 lpf
iinject 0 {node} dc 0 ac 1
{guesses("01")}.control
op
print i(vdd) v(vprop) > op.txt
ac lin 1 {MODEL_FREQUENCY:g} {MODEL_FREQUENCY:g}
print real(v({node})) imag(v({node})) > ac.txt
.endc
.end
"""


def printed(path, names):
    """Values of ngspice print output for the named vectors, in order. A missing one fails."""
    text = Path(path).read_text(errors="replace") if Path(path).exists() else ""
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2:
            try:
                values[words[0].lower()] = float(words[1])
            except ValueError:
                continue
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise spice.SimulationError(f"{path} has no value for {', '.join(missing)}")
    return [values[name.lower()] for name in names]


def main():
    vdd = spice.corner_value("vdd")

    times, steps, taps = [], [], {}
    for code, tap in TAPS.items():
        for start in STARTS:
            folder = spice.run_folder(f"lpf_settle_{code}_{int(round(start * 1000))}mv")
            spice.run(settling_deck(code, start), folder)
            time, waves = spice.read_wrdata(folder / "waves.txt", ["vint", "enable", "tap"], STOP)
            enabled = crossings(time, waves["enable"], vdd / 2, "rise")
            released = crossings(time, waves["enable"], vdd / 2, "fall")
            if enabled.size != 1 or released.size != 1:
                raise spice.SimulationError(f"preset enable rose {enabled.size} and fell {released.size} times in {folder}")
            target = float(np.interp(enabled[0] - EDGE, time, waves["tap"]))
            if abs(float(np.interp(enabled[0] - EDGE, time, waves["vint"])) - start) > TOLERANCE:
                raise spice.SimulationError(f"vint did not start at {start:g} V in {folder}")
            closed = time < released[0] - EDGE
            times.append(settling_time(time[closed], waves["vint"][closed], target, TOLERANCE, enabled[0]))
            steps.append(waves["vint"][-1] - float(np.interp(released[0] - EDGE, time, waves["vint"])))
            taps[code] = target
    spice.figure("preset_settle_ns", 1e9 * max(times))
    spice.figure("release_step_uv", 1e6 * worst(steps))
    for code, tap in TAPS.items():
        spice.figure(f"{tap}_v", taps[code])

    leaks = []
    for code in CODES:
        for volts in LEAK_VOLTAGES:
            folder = spice.run_folder(f"lpf_leak_{code}_{int(round(volts * 1000))}mv")
            spice.run(leak_deck(code, volts), folder)
            leaks += printed(folder / "leak.txt", ["i(vmeter)"])
    # The meter's current flows from the forcing source into vint, so it is what leaks out of vint.
    spice.figure("leak_na", 1e9 * worst(leaks))

    impedances = {}
    for node in ("vint", "vprop"):
        folder = spice.run_folder(f"lpf_port_{node}")
        spice.run(port_deck(node), folder)
        supply, vprop = printed(folder / "op.txt", ["i(vdd)", "v(vprop)"])
        real, imaginary = printed(folder / "ac.txt", [f"real(v({node}))", f"imag(v({node}))"])
        impedances[node] = complex(real, imaginary)
    spice.figure("lpf_power_uw", -1e6 * supply * vdd)
    spice.figure("vprop_ref_v", vprop)
    ci, rp, cp = port_values(MODEL_FREQUENCY, impedances["vint"], impedances["vprop"])
    spice.figure("ci_pf", 1e12 * ci)
    spice.figure("rp_kohm", 1e-3 * rp)
    spice.figure("cp_pf", 1e12 * cp)


if __name__ == "__main__":
    main()
