"""Charge-pump measurements: current mismatch over the control range, charge per cycle, spread."""
import numpy as np


class PumpMeasureError(ValueError):
    pass


def _curve(voltage, *currents):
    voltage = np.asarray(voltage, float)
    arrays = [np.asarray(current, float) for current in currents]
    if voltage.ndim != 1 or voltage.size < 2 or any(array.shape != voltage.shape for array in arrays):
        raise PumpMeasureError("voltage and currents must be equal one-dimensional arrays of two or more points")
    if not all(np.all(np.isfinite(array)) for array in [voltage, *arrays]):
        raise PumpMeasureError("a sweep holds a value that is not a number")
    if np.any(np.diff(voltage) <= 0):
        raise PumpMeasureError("sweep voltage does not increase")
    return voltage, arrays


def _covers(voltage, low, high, tolerance=1e-6):
    if voltage[0] > low + tolerance or voltage[-1] < high - tolerance:
        raise PumpMeasureError(f"sweep {voltage[0]:g} to {voltage[-1]:g} V does not cover {low:g} to {high:g} V")


def signed_mismatch_pct(iup, idn):
    """(Iup - Idn) / mean, in %, from current magnitudes."""
    iup, idn = np.abs(np.asarray(iup, float)), np.abs(np.asarray(idn, float))
    mean = 0.5 * (iup + idn)
    if np.any(mean <= 0):
        raise PumpMeasureError("pump current is zero")
    return 100.0 * (iup - idn) / mean


def worst_mismatch_pct(voltage, iup, idn, low=0.20, high=0.45):
    """Largest |Iup - Idn| / mean over low to high, from a DC sweep (the ends are interpolated)."""
    voltage, (iup, idn) = _curve(voltage, iup, idn)
    _covers(voltage, low, high)
    inside = (voltage > low) & (voltage < high)
    points = np.concatenate([[low], voltage[inside], [high]])
    mismatch = signed_mismatch_pct(np.interp(points, voltage, np.abs(iup)), np.interp(points, voltage, np.abs(idn)))
    return float(np.max(np.abs(mismatch)))


def value_at(voltage, current, at):
    """A swept current at one voltage, interpolated; the voltage must lie inside the sweep."""
    voltage, (current,) = _curve(voltage, current)
    _covers(voltage, at, at)
    return float(np.interp(at, voltage, current))


def _nearest(time, at):
    return int(np.argmin(np.abs(time - at)))


def net_charge(time, current, start, stop):
    """Integral of current from start to stop, by trapezoids between the simulator's points nearest them.

    Trap leaves a ringing of alternate sign on the current of a held node. It cancels over whole steps
    but not over part of one, so the window ends on the simulator's own points."""
    time, (current,) = _curve(time, current)
    if not stop > start:
        raise PumpMeasureError("charge window is empty")
    if time[0] > start or time[-1] < stop:
        raise PumpMeasureError(f"waveform {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    first, last = _nearest(time, start), _nearest(time, stop)
    if last <= first:
        raise PumpMeasureError("charge window holds no simulator step")
    return float(np.trapezoid(current[first:last + 1], time[first:last + 1]))


def mean_current(time, current, start, stop):
    """Mean of current from start to stop, on the simulator's points nearest them."""
    time, (current,) = _curve(time, current)
    first, last = _nearest(time, start), _nearest(time, stop)
    return net_charge(time, current, start, stop) / (time[last] - time[first])


def charge_per_period(time, current, start, stop, period, idle_span, tolerance):
    """Net charge over one period that holds one pulse, from a run that covers only the pulse.

    The run's charge from start to stop is taken as it is, and the rest of the period at the idle
    current, the mean over idle_span before start. The mean over idle_span before stop must come back
    to it, within tolerance charge over the rest of the period, or the pump has not settled."""
    if not 0 < stop - start < period or idle_span <= 0:
        raise PumpMeasureError("the window must be shorter than the period and the idle span positive")
    idle = mean_current(time, current, start - idle_span, start)
    settled = mean_current(time, current, stop - idle_span, stop)
    rest = period - (stop - start)
    if abs(settled - idle) * rest > tolerance:
        raise PumpMeasureError(f"current {settled:.3g} A at the end of the run against {idle:.3g} A idle: not settled")
    return net_charge(time, current, start, stop) + idle * rest


def worst_magnitude(values):
    """Largest magnitude of a set of signed figures."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise PumpMeasureError("no figures to judge")
    return float(np.max(np.abs(values)))


def spread(values):
    """One sigma (sample standard deviation) of a set of mismatch samples."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise PumpMeasureError("a spread needs two or more finite samples")
    return float(np.std(values, ddof=1))
