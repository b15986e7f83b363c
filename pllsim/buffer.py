"""Output buffer measurements: duty cycle, clkp to clkn skew and supply power over whole cycles."""
import re

import numpy as np

from pllsim.measure import MeasureError, edges, mean_power

# A period more than this share away from the drive period means a lost or extra edge
PERIOD_TOLERANCE = 0.1


def _cycle_edges(time, value, level, start, period, cycles):
    rise = edges(time, value, level, "rise", start, least=cycles + 1)[:cycles + 1]
    periods = np.diff(rise)
    if np.any(np.abs(periods - period) > PERIOD_TOLERANCE * period):
        worst = periods[np.argmax(np.abs(periods - period))]
        raise MeasureError(f"a cycle of {worst * 1e12:.3g} ps against a drive period of {period * 1e12:.3g} ps")
    fall = edges(time, value, level, "fall", rise[0], least=cycles)
    fall = fall[fall < rise[-1]]
    if fall.size != cycles or np.any(fall <= rise[:-1]) or np.any(fall >= rise[1:]):
        raise MeasureError("falling edges do not alternate with the rising edges")
    return rise, fall


def duty_pct(time, value, level, start, period, cycles):
    """High time over the first whole cycles after start, as a share of their length."""
    rise, fall = _cycle_edges(time, value, level, start, period, cycles)
    return float(100.0 * np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]))


def skew_ps(time, true, complement, level, start, period, cycles):
    """Largest time from an edge of the true clock to the opposite edge of the complement."""
    rise, fall = _cycle_edges(time, true, level, start, period, cycles)
    complement_rise = edges(time, complement, level, "rise", start - period / 2, least=1)
    complement_fall = edges(time, complement, level, "fall", start - period / 2, least=1)
    worst = 0.0
    for own, other in ((rise[:-1], complement_fall), (fall, complement_rise)):
        nearest = other[np.abs(other[None, :] - own[:, None]).argmin(axis=1)]
        offset = nearest - own
        if np.any(np.abs(offset) > period / 4):
            raise MeasureError("the complement has no edge within a quarter period of the true clock")
        worst = max(worst, float(np.max(np.abs(offset))))
    return 1e12 * worst


def power_mw(time, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop, in mW."""
    return 1e3 * mean_power(time, current, vdd, start, stop)


def extremes(values):
    """The labels and values of the least and greatest entries of a mapping."""
    if not values:
        raise MeasureError("no values to compare")
    for label, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{label} is not a number")
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return (low, values[low]), (high, values[high])


def subcircuit(netlist, name):
    """The text of one .subckt block of a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist)
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return found.group(0) + "\n"


def renamed(block, old, new):
    """A .subckt block under another name, so that many samples fit in one deck."""
    head, rest = block.split("\n", 1)
    words = head.split()
    if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != old:
        raise MeasureError(f"the block does not start with .subckt {old}")
    return " ".join([words[0], new] + words[2:]) + "\n" + rest


def worst_condition(duty):
    """The (frequency, input duty) of the duty farthest from 50 %, from keys (phase, frequency, input duty)."""
    if not duty:
        raise MeasureError("no duty to choose from")
    for key, value in duty.items():
        if not np.isfinite(value):
            raise MeasureError(f"the duty at {key} is not a number")
    _, frequency, input_duty = max(duty, key=lambda key: abs(duty[key] - 50.0))
    return frequency, input_duty
