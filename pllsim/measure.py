"""Waveform measurements shared by the benches: edges, frequency, duty cycle, jitter."""
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated; edge is rise or fall."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def edges(time, value, level, edge="rise", start=0.0, least=2):
    found = crossings(time, value, level, edge)
    found = found[found >= start]
    if found.size < least:
        raise MeasureError(f"{found.size} {edge} edges after {start:g} s, {least} needed")
    return found


def frequency(time, value, level, start=0.0, cycles=None):
    """Mean frequency over whole cycles of rising edges after start."""
    rise = edges(time, value, level, "rise", start)
    if cycles is not None:
        if rise.size < cycles + 1:
            raise MeasureError(f"{rise.size - 1} cycles after {start:g} s, {cycles} needed")
        rise = rise[:cycles + 1]
    return (rise.size - 1) / (rise[-1] - rise[0])


def duty_cycle(time, value, level, start=0.0):
    """Mean high time over whole periods, as a share of the period."""
    rise = edges(time, value, level, "rise", start)
    fall = edges(time, value, level, "fall", rise[0], least=1)
    fall = fall[fall < rise[-1]]
    if fall.size < rise.size - 1:
        raise MeasureError("a falling edge is missing between rising edges")
    high = fall[:rise.size - 1] - rise[:-1]
    return float(np.sum(high) / (rise[-1] - rise[0]))


def period_jitter_pp(time, value, level, start=0.0):
    """Peak-to-peak deviation of the rising edges from a straight line through them (absolute jitter)."""
    rise = edges(time, value, level, "rise", start, least=3)
    count = np.arange(rise.size)
    slope, offset = np.polyfit(count, rise, 1)
    error = rise - (slope * count + offset)
    return float(error.max() - error.min())


def period_spread_pp(time, value, level, start=0.0):
    """Peak-to-peak spread of the periods between successive rising edges."""
    periods = np.diff(edges(time, value, level, "rise", start, least=3))
    return float(periods.max() - periods.min())


def overlap_min_pct(bands, low_ghz=4.0, high_ghz=7.0):
    """Least overlap of adjacent bands inside low to high, as a share of the frequency where they meet.

    bands is a list of (fmin, fmax) in GHz in code order. Bands are sorted by their centre, and
    each pair of neighbours whose junction lies in the window is judged. A gap gives a negative overlap."""
    spans = sorted((float(low), float(high)) for low, high in bands)
    if len(spans) < 2 or any(high <= low for low, high in spans):
        raise MeasureError("bands need two or more spans with fmax above fmin")
    worst, current = None, spans[0]
    for span in spans[1:]:
        if span[1] <= current[1]:
            continue
        (low_a, high_a), (low_b, high_b) = current, span
        current = span
        if high_a < low_ghz or low_b > high_ghz:
            continue
        share = 100.0 * (high_a - low_b) / (0.5 * (high_a + low_b))
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise MeasureError(f"no junction of bands lies between {low_ghz} and {high_ghz} GHz")
    return worst


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop; current is ngspice's, into the source."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or time.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("supply current must be a finite waveform of two or more points")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    drawn = np.interp(window, time, -current)
    return float(vdd * np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(window)) / (stop - start))
