"""Ring oscillator measurements: band codes, run lengths, gains, supply power, bias start, drift, start-up
and the band table."""
import csv
import re
from pathlib import Path

import numpy as np

from pllsim.measure import MeasureError, edges, mean_power, overlap_min_pct

BITS = 6
CODES = 2 ** BITS
RIPPLE = re.compile(r"^\s*([\d.]+(?:[eE][-+]?\d+)?)\s*(m|u)?Vpp\s*@\s*([\d.]+(?:[eE][-+]?\d+)?)\s*(k|M|G)?Hz\s*$")
PREFIX = {None: 1.0, "m": 1e-3, "u": 1e-6, "k": 1e3, "M": 1e6, "G": 1e9}
BAND_COLUMNS = ("code", "low_ghz", "high_ghz")


def parse_ripple(text):
    """Amplitude (V peak-to-peak) and frequency (Hz) of a ripple written as 5mVpp@100MHz."""
    match = RIPPLE.match(text or "")
    if not match:
        raise MeasureError(f"ripple {text!r} is not of the form 5mVpp@100MHz")
    amplitude = float(match.group(1)) * PREFIX[match.group(2)]
    frequency = float(match.group(3)) * PREFIX[match.group(4)]
    if amplitude <= 0 or frequency <= 0:
        raise MeasureError(f"ripple {text!r} needs a positive amplitude and frequency")
    return amplitude, frequency


def band_levels(code, vdd):
    """Gate levels of band5 ... band0 for a band code, most significant first."""
    if int(code) != code or not 0 <= code < CODES:
        raise MeasureError(f"band code {code} is outside 0 to {CODES - 1}")
    return [vdd if (int(code) >> bit) & 1 else 0.0 for bit in range(BITS - 1, -1, -1)]


def estimated_frequencies(first, last):
    """Frequency of every code from the first and last codes' frequencies.

    The bank adds equal steps of capacitance, so the period is taken as linear in the code."""
    if not (first > 0 and last > 0):
        raise MeasureError("the end bands need positive frequencies")
    periods = 1 / first + (1 / last - 1 / first) * np.arange(CODES) / (CODES - 1)
    return 1 / periods


def nearby_codes(middles, target, reach):
    """Codes within reach of the one whose estimated span middle lies nearest target."""
    middles = np.asarray(middles, float)
    if middles.ndim != 1 or middles.size == 0 or int(reach) != reach or reach < 0:
        raise MeasureError("nearby codes need a list of middles and a whole reach of zero or more")
    centre = int(np.argmin(np.abs(middles - target)))
    return list(range(max(0, centre - reach), min(middles.size - 1, centre + reach) + 1))


def cycle_frequency(time, value, level, settle, cycles, start=0.0):
    """Mean frequency over whole cycles after the first settle rising edges that follow start."""
    rise = edges(time, value, level, "rise", start, least=settle + cycles + 1)
    chosen = rise[settle:settle + cycles + 1]
    return cycles / (chosen[-1] - chosen[0]), chosen[0], chosen[-1]


def window_frequencies(time, value, level, start, window, count, group=1):
    """Mean frequency over the whole cycles inside each of count windows of length window after start.

    Each window counts whole groups of cycles, so that a load repeating every group cycles (a divider)
    adds no error from where the window starts."""
    if not (window > 0 and count >= 1 and int(group) == group and group >= 1):
        raise MeasureError("windows need a positive length, a count of one or more and a whole group")
    rise = edges(time, value, level, "rise", start)
    stop = start + count * window
    if rise[-1] < stop - window / 4:
        raise MeasureError(f"the run's last rising edge at {rise[-1]:g} s is short of {stop:g} s")
    found = []
    for index in range(count):
        inside = rise[(rise >= start + index * window) & (rise < start + (index + 1) * window)]
        cycles = (inside.size - 1) // group * group
        if cycles < 2:
            raise MeasureError(f"window {index} holds {inside.size} rising edges, too few for groups of {group}")
        found.append(cycles / (inside[cycles] - inside[0]))
    return np.array(found)


def drift_ppm(frequencies):
    """Largest deviation of any window's frequency from the first window's, in ppm, as a magnitude."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise MeasureError("drift needs two or more positive window frequencies")
    return float(1e6 * np.max(np.abs(frequencies[1:] / frequencies[0] - 1)))


def startup_time(time, value, level, ramp, final_window, tolerance=0.01):
    """Time from the supply ramp's start until every later cycle is within tolerance of the final frequency.

    The final frequency is the mean over the last final_window of the run, and the run must go on for
    at least twice final_window after the answer, or the start-up has not been seen."""
    rise = edges(time, value, level, "rise", ramp, least=4)
    end = time[-1]
    tail = rise[rise >= end - final_window]
    if tail.size < 3:
        raise MeasureError(f"the last {final_window:g} s hold {tail.size} rising edges, 3 needed")
    final = (tail.size - 1) / (tail[-1] - tail[0])
    cycle = 1 / np.diff(rise)
    outside = np.nonzero(np.abs(cycle / final - 1) > tolerance)[0]
    settled = rise[outside[-1] + 1] if outside.size else rise[0]
    if settled > end - 2 * final_window:
        raise MeasureError(f"the ring settles at {settled:g} s, too near the run's end at {end:g} s")
    return float(settled - ramp)


def window_mean(time, value, start, stop):
    """Mean of a waveform between start and stop, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform must be finite, one value a time point, two or more points")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    held = np.interp(window, time, value)
    return float(np.sum(0.5 * (held[1:] + held[:-1]) * np.diff(window)) / (stop - start))


def bias_start(time, bias, osc, level, settle, cycles, tau):
    """Initial vbias that cancels the step which a kicked ring couples onto its filtered bias.

    bias[0] is the operating point. The mean of bias over cycles whole cycles of osc after settle rising
    edges, taken back to the start with the filter's time constant tau, gives the step; the answer is the
    operating point less that step, so that after the kick vbias sits where it will settle."""
    if not (tau > 0 and int(settle) == settle and settle >= 0 and int(cycles) == cycles and cycles >= 1):
        raise MeasureError("the bias start needs a positive time constant and whole settle and count cycles")
    rise = edges(time, osc, level, "rise", least=settle + cycles + 1)
    first, last = rise[settle], rise[settle + cycles]
    operating = float(np.asarray(bias, float)[0])
    step = (window_mean(time, bias, first, last) - operating) * np.exp(0.5 * (first + last) / tau)
    return operating - float(step)


def window_codes(low_ends, high_ends, low_ghz=4.0, high_ghz=7.0, margin=0.1):
    """First and last code to run for the overlap window, from each code's estimated span in Hz.

    The first is the fastest band whose slow end lies above the window by the margin, the last the
    slowest whose fast end lies below it, so a table from the one to the other brackets every junction
    inside the window."""
    low_ends, high_ends = np.asarray(low_ends, float), np.asarray(high_ends, float)
    if low_ends.shape != (CODES,) or high_ends.shape != (CODES,):
        raise MeasureError(f"estimates are needed for all {CODES} codes")
    above = np.nonzero(low_ends > high_ghz * 1e9 * (1 + margin))[0]
    below = np.nonzero(high_ends < low_ghz * 1e9 * (1 - margin))[0]
    return int(above[-1]) if above.size else 0, int(below[0]) if below.size else CODES - 1


def bracketed(bands, low_ghz=4.0, high_ghz=7.0):
    """Whether a table holds every band whose junction may lie in the window: the end bands and one
    contiguous run of codes from a band wholly faster than the window to one wholly slower, or to the
    end codes. The bank adds equal steps of capacitance, so frequency falls with the code."""
    codes = sorted(bands)
    inner = [code for code in codes if code not in (0, CODES - 1)]
    if codes[:1] != [0] or codes[-1:] != [CODES - 1]:
        return False
    if not inner:
        return False
    first, last = inner[0], inner[-1]
    if inner != list(range(first, last + 1)):
        return False
    fast = first == 1 or bands[first][0] > high_ghz * 1e9
    slow = last == CODES - 2 or bands[last][1] < low_ghz * 1e9
    return bool(fast and slow)


def band_figures(bands, low_ghz=4.0, high_ghz=7.0):
    """Lowest and highest frequency of any band and the least overlap inside the window, in GHz and %.

    bands maps code to (frequency at the low window end, at the high end) in Hz. It holds every code,
    or a table that brackets the window (bracketed), which gives the same figures."""
    if not set(bands) <= set(range(CODES)) or not bracketed(bands, low_ghz, high_ghz):
        raise MeasureError(f"the band table must hold codes 0 and {CODES - 1} and every band from one faster than "
                           f"{high_ghz} GHz to one slower than {low_ghz} GHz")
    spans = [(bands[code][0] / 1e9, bands[code][1] / 1e9) for code in sorted(bands)]
    return {"fmin_ghz": min(low for low, _ in spans), "fmax_ghz": max(high for _, high in spans),
            "overlap_min_pct": overlap_min_pct(spans, low_ghz, high_ghz)}


def nearest_band(bands, target):
    """Code whose span middle lies nearest target; bands maps code to (low, high) frequency."""
    if not bands:
        raise MeasureError("no bands to choose from")
    for code, (low, high) in bands.items():
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise MeasureError(f"band {code} has no rising span: {low} to {high}")
    return min(bands, key=lambda code: (abs(0.5 * sum(bands[code]) - target), code))


def control_for(span, target, low, high):
    """Control voltage for target by straight interpolation across a band's span, held inside low to high.

    span is the band's (frequency at low, frequency at high)."""
    start, end = span
    if not (np.isfinite(start) and np.isfinite(end) and 0 < start < end and low < high):
        raise MeasureError(f"span {start} to {end} does not rise over {low} to {high}")
    return float(np.clip(low + (high - low) * (target - start) / (end - start), low, high))


def worst_jitter(jitter):
    """Band and value of the largest jitter; jitter maps band code to peak-to-peak jitter."""
    if not jitter or not all(np.isfinite(value) and value >= 0 for value in jitter.values()):
        raise MeasureError("every band needs a jitter of zero or more")
    code = max(jitter, key=lambda code: (jitter[code], -code))
    return code, jitter[code]


def gain(low, high, step):
    """Slope of frequency over a control step taken either side of a centre, in frequency per volt."""
    if not step > 0:
        raise MeasureError("the control step must be positive")
    if not (np.isfinite(low) and np.isfinite(high)):
        raise MeasureError("the frequencies either side of the centre must be numbers")
    return (high - low) / (2 * step)


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop (W)."""
    return mean_power(time, current, vdd, start, stop)


def write_bands(path, bands):
    """The band table as CSV: code, frequency at the low and high window ends, in GHz."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(BAND_COLUMNS)
        for code in sorted(bands):
            low, high = bands[code]
            writer.writerow([code, f"{low / 1e9:.6f}", f"{high / 1e9:.6f}"])


def read_bands(path):
    """Band table written by write_bands, in GHz; every code must be present exactly once."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no band table at {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != BAND_COLUMNS:
        raise MeasureError(f"{path} does not start with the header {','.join(BAND_COLUMNS)}")
    bands = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            code, low, high = int(row[0]), float(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path} line {number} is not code,low,high: {row}") from None
        if code in bands or not 0 <= code < CODES or len(row) != 3:
            raise MeasureError(f"{path} line {number} repeats or misplaces code {row[0]}")
        bands[code] = (low, high)
    if len(bands) != CODES:
        raise MeasureError(f"{path} holds {len(bands)} bands, not {CODES}")
    return bands
