"""Ring oscillator measurements: band codes, run lengths, gains, supply power and the band table."""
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


def cycle_frequency(time, value, level, settle, cycles):
    """Mean frequency over whole cycles after the first settle rising edges."""
    rise = edges(time, value, level, "rise", least=settle + cycles + 1)
    chosen = rise[settle:settle + cycles + 1]
    return cycles / (chosen[-1] - chosen[0]), chosen[0], chosen[-1]


def band_figures(bands, low_ghz=4.0, high_ghz=7.0):
    """Lowest and highest frequency of any band and the least overlap inside the window, in GHz and %.

    bands maps code to (frequency at the low window end, at the high end) in Hz."""
    if sorted(bands) != list(range(CODES)):
        raise MeasureError(f"the band table must hold codes 0 to {CODES - 1} exactly once")
    spans = [(bands[code][0] / 1e9, bands[code][1] / 1e9) for code in range(CODES)]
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
