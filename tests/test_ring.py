import re
from pathlib import Path

import numpy as np
import pytest

from pllsim import ring
from pllsim.measure import MeasureError


def square(frequency, cycles, points=100, swing=0.7):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, np.where((time * frequency) % 1.0 < 0.5, swing, 0.0)


def linear_bands(first=10e9, last=2.5e9, span=1.1):
    centre = ring.estimated_frequencies(first, last)
    return {code: (centre[code] / np.sqrt(span), centre[code] * np.sqrt(span)) for code in range(ring.CODES)}


def test_ripple_is_read_with_its_units():
    assert ring.parse_ripple("5mVpp@100MHz") == pytest.approx((5e-3, 100e6))
    assert ring.parse_ripple("20mVpp@1GHz") == pytest.approx((20e-3, 1e9))


@pytest.mark.parametrize("text", ["", "5mV@100MHz", "5mVpp", "0mVpp@100MHz", "5 mVpp at 100 MHz", None])
def test_garbled_ripple_fails(text):
    with pytest.raises(MeasureError):
        ring.parse_ripple(text)


def test_band_levels_put_the_most_significant_bit_first():
    assert ring.band_levels(1, 0.7) == [0, 0, 0, 0, 0, 0.7]
    assert ring.band_levels(32, 0.7) == [0.7, 0, 0, 0, 0, 0]
    assert ring.band_levels(63, 0.665) == [0.665] * 6


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_band_code_outside_the_bank_fails(code):
    with pytest.raises(MeasureError):
        ring.band_levels(code, 0.7)


def test_estimate_is_linear_in_period():
    estimate = ring.estimated_frequencies(10e9, 2e9)
    assert estimate[0] == pytest.approx(10e9)
    assert estimate[63] == pytest.approx(2e9)
    assert 1 / estimate[21] == pytest.approx(1 / 10e9 + (1 / 2e9 - 1 / 10e9) / 3)
    with pytest.raises(MeasureError):
        ring.estimated_frequencies(0.0, 2e9)


def test_cycle_frequency_counts_whole_cycles_after_settling():
    time, value = square(6e9, 30)
    frequency, first, last = ring.cycle_frequency(time, value, 0.35, 4, 20)
    assert frequency == pytest.approx(6e9, rel=1e-6)
    assert last - first == pytest.approx(20 / 6e9, rel=1e-6)
    assert first > 3.5 / 6e9
    time, value = square(3e9, 30)
    assert ring.cycle_frequency(time, value, 0.35, 4, 20)[0] == pytest.approx(3e9, rel=1e-6)


def test_too_few_cycles_fail():
    time, value = square(6e9, 20)
    with pytest.raises(MeasureError):
        ring.cycle_frequency(time, value, 0.35, 4, 20)
    with pytest.raises(MeasureError):
        ring.cycle_frequency(time, np.zeros_like(time), 0.35, 0, 2)


def test_band_figures_of_a_known_table():
    # each band 2 % below the last and 10 % wide: neighbours overlap by (0.98 * 1.1 - 1) / 1.039
    bands = {code: (10e9 * 0.98 ** code / np.sqrt(1.1), 10e9 * 0.98 ** code * np.sqrt(1.1))
             for code in range(ring.CODES)}
    figures = ring.band_figures(bands)
    assert figures["fmax_ghz"] == pytest.approx(10 * np.sqrt(1.1))
    assert figures["fmin_ghz"] == pytest.approx(10 * 0.98 ** 63 / np.sqrt(1.1))
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.078 / 1.039, rel=1e-6)


def test_band_figures_do_not_depend_on_code_order():
    bands = linear_bands()
    bands[40] = (bands[40][0] * 0.9, bands[40][1])
    reversed_bands = {code: bands[code] for code in reversed(range(ring.CODES))}
    assert ring.band_figures(reversed_bands) == ring.band_figures(bands)
    assert ring.band_figures(bands)["fmin_ghz"] == pytest.approx(2.5 / np.sqrt(1.1))


def test_a_gap_gives_a_negative_overlap_and_a_swapped_band_fails():
    bands = linear_bands(span=1.01)
    assert ring.band_figures(bands)["overlap_min_pct"] < 0
    bands = linear_bands()
    bands[10] = bands[10][::-1]
    with pytest.raises(MeasureError):
        ring.band_figures(bands)


def test_band_figures_need_every_code_or_a_bracketing_table():
    bands = linear_bands()
    del bands[17]
    with pytest.raises(MeasureError):
        ring.band_figures(bands)


def test_a_bracketing_table_gives_the_whole_table_figures():
    bands = linear_bands()
    lows = [bands[code][0] for code in range(ring.CODES)]
    highs = [bands[code][1] for code in range(ring.CODES)]
    first, last = ring.window_codes(lows, highs)
    assert 0 < first < last < ring.CODES - 1
    assert bands[first][0] > 7.7e9 and bands[first + 1][0] <= 7.7e9
    assert bands[last][1] < 3.6e9 and bands[last - 1][1] >= 3.6e9
    part = {code: bands[code] for code in [0, *range(first, last + 1), ring.CODES - 1]}
    assert ring.bracketed(part)
    assert ring.band_figures(part) == ring.band_figures(bands)
    # one band short at either side leaves a junction in the window unjudged
    for short in ([0, *range(first + 3, last + 1), 63], [0, *range(first, last - 8), 63]):
        shorter = {code: bands[code] for code in short}
        assert not ring.bracketed(shorter)
        with pytest.raises(MeasureError):
            ring.band_figures(shorter)
    # a gap inside the run, or a missing end band, fails too
    for missing in (first + 2, 0, ring.CODES - 1):
        holed = {code: span for code, span in part.items() if code != missing}
        with pytest.raises(MeasureError):
            ring.band_figures(holed)


def test_window_codes_fall_back_to_the_end_codes():
    lows = np.full(ring.CODES, 5e9)
    highs = np.full(ring.CODES, 6e9)
    assert ring.window_codes(lows, highs) == (0, ring.CODES - 1)
    with pytest.raises(MeasureError):
        ring.window_codes(lows[:10], highs)


def test_nearest_band_takes_the_middle_of_the_span():
    bands = {3: (5.5e9, 6.1e9), 4: (5.9e9, 6.5e9), 5: (6.3e9, 6.9e9)}
    assert ring.nearest_band(bands, 6.2e9) == 4
    assert ring.nearest_band(bands, 5.7e9) == 3
    assert ring.nearest_band(dict(reversed(list(bands.items()))), 6.7e9) == 5
    with pytest.raises(MeasureError):
        ring.nearest_band({}, 6e9)
    with pytest.raises(MeasureError):
        ring.nearest_band({1: (6e9, 5e9)}, 6e9)


def test_worst_jitter_in_either_order():
    assert ring.worst_jitter({40: 9e-12, 20: 14e-12, 12: 11e-12}) == (20, 14e-12)
    assert ring.worst_jitter({12: 11e-12, 20: 14e-12, 40: 9e-12}) == (20, 14e-12)
    assert ring.worst_jitter({12: 14e-12, 40: 9e-12}) == (12, 14e-12)
    with pytest.raises(MeasureError):
        ring.worst_jitter({})
    with pytest.raises(MeasureError):
        ring.worst_jitter({12: float("nan")})


def test_gain_keeps_its_sign():
    assert ring.gain(5.97e9, 6.03e9, 0.01) == pytest.approx(3e9)
    assert ring.gain(6.03e9, 5.97e9, 0.01) == pytest.approx(-3e9)
    with pytest.raises(MeasureError):
        ring.gain(5.97e9, 6.03e9, 0.0)
    with pytest.raises(MeasureError):
        ring.gain(float("nan"), 6.03e9, 0.01)


def test_supply_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 101)
    drawn = -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * time / 0.5e-9))
    assert ring.supply_power(time, drawn, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert ring.supply_power(time, -drawn, 0.7, 0.0, 1e-9) == pytest.approx(-0.7e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        ring.supply_power(time, drawn, 0.7, 0.0, 2e-9)
    with pytest.raises(MeasureError):
        ring.supply_power(time, drawn[:-1], 0.7, 0.0, 1e-9)


def test_band_table_round_trip(tmp_path):
    bands = linear_bands()
    path = tmp_path / "ring_bands.csv"
    ring.write_bands(path, bands)
    read = ring.read_bands(path)
    assert sorted(read) == list(range(ring.CODES))
    assert read[0] == pytest.approx((bands[0][0] / 1e9, bands[0][1] / 1e9), rel=1e-6)
    assert read[63][0] < read[0][0]


def test_missing_or_garbled_band_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        ring.read_bands(tmp_path / "none.csv")
    path = tmp_path / "ring_bands.csv"
    ring.write_bands(path, linear_bands())
    lines = path.read_text().splitlines()
    for broken in (lines[:-1], lines[:5] + ["5,abc,6.0"] + lines[6:], lines[:3] + [lines[2]] + lines[4:],
                   ["code,low,high"] + lines[1:]):
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(MeasureError):
            ring.read_bands(path)


def chirp(frequency, stop, points_per_cycle=60, swing=0.7):
    """Sine wave whose frequency follows frequency(time); its mid-level crossings interpolate cleanly."""
    fastest = max(frequency(np.linspace(0, stop, 1001)))
    time = np.linspace(0, stop, int(stop * fastest * points_per_cycle) + 1)
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency(time[1:]) + frequency(time[:-1])) * np.diff(time))])
    return time, 0.5 * swing * (1 - np.cos(2 * np.pi * phase))


def test_window_frequencies_follow_a_step():
    time, value = chirp(lambda t: np.where(t < 50e-9, 6e9, 6.0012e9), 100e-9)
    found = ring.window_frequencies(time, value, 0.35, 0.0, 20e-9, 5)
    assert found[0] == pytest.approx(6e9, rel=2e-5)
    assert found[-1] == pytest.approx(6.0012e9, rel=2e-5)
    assert ring.drift_ppm(found) == pytest.approx(200, abs=20)


def test_drift_is_a_magnitude_in_either_direction():
    assert ring.drift_ppm([6e9, 6e9 * (1 + 1e-4), 6e9 * (1 - 1.5e-4)]) == pytest.approx(150)
    assert ring.drift_ppm([6e9, 6e9 * (1 - 1.5e-4), 6e9 * (1 + 1e-4)]) == pytest.approx(150)
    assert ring.drift_ppm([3e9, 3e9]) == 0
    time, value = chirp(lambda t: np.where(t < 50e-9, 6e9, 6e9 * (1 - 3e-4)), 100e-9)
    assert ring.drift_ppm(ring.window_frequencies(time, value, 0.35, 0.0, 20e-9, 5)) == pytest.approx(300, abs=20)


def test_drift_of_a_steady_ring_is_nil():
    time, value = chirp(lambda t: np.full_like(t, 5e9), 100e-9, points_per_cycle=50)
    found = ring.window_frequencies(time, value, 0.35, 0.0, 20e-9, 4)
    assert found == pytest.approx(5e9, rel=1e-6)
    assert ring.drift_ppm(found) < 1


@pytest.mark.parametrize("frequencies", [[6e9], [6e9, float("nan")], [6e9, 0.0], [[6e9, 6e9]]])
def test_garbled_window_frequencies_fail(frequencies):
    with pytest.raises(MeasureError):
        ring.drift_ppm(frequencies)


def test_windows_past_the_run_or_without_edges_fail():
    time, value = square(6e9, 300)
    with pytest.raises(MeasureError):
        ring.window_frequencies(time, value, 0.35, 0.0, 20e-9, 5)
    with pytest.raises(MeasureError):
        ring.window_frequencies(time, np.zeros_like(time), 0.35, 0.0, 10e-9, 2)
    with pytest.raises(MeasureError):
        ring.window_frequencies(time, value, 0.35, 0.0, 0.0, 2)


def settling(start, tau, final=6e9):
    return lambda t: final * (1 + start * np.exp(-t / tau))


@pytest.mark.parametrize("start", [-0.5, 0.5])
def test_startup_time_of_a_known_settling(start):
    # 1 % is reached at tau ln 50
    time, value = chirp(settling(start, 20e-9), 300e-9)
    found = ring.startup_time(time, value, 0.35, 0.0, 40e-9)
    assert found == pytest.approx(20e-9 * np.log(50), abs=0.5e-9)
    assert ring.startup_time(time, value, 0.35, 0.0, 40e-9, tolerance=0.02) == pytest.approx(
        20e-9 * np.log(25), abs=0.5e-9)


def test_startup_time_counts_from_the_ramp():
    time, value = chirp(settling(-0.5, 20e-9), 300e-9)
    assert ring.startup_time(time, value, 0.35, 10e-9, 40e-9) == pytest.approx(20e-9 * np.log(50) - 10e-9,
                                                                               abs=0.5e-9)


def test_startup_not_seen_in_the_run_fails():
    time, value = chirp(settling(-0.5, 80e-9), 300e-9)
    with pytest.raises(MeasureError):
        ring.startup_time(time, value, 0.35, 0.0, 40e-9)
    with pytest.raises(MeasureError):
        ring.startup_time(time, np.zeros_like(time), 0.35, 0.0, 40e-9)


def test_control_for_interpolates_across_the_span():
    assert ring.control_for((5.7e9, 6.5e9), 6e9, 0.20, 0.45) == pytest.approx(0.20 + 0.25 * 0.3 / 0.8)
    assert ring.control_for((5.7e9, 6.5e9), 6.1e9, 0.20, 0.45) == pytest.approx(0.325)
    assert ring.control_for((6.2e9, 6.9e9), 6e9, 0.20, 0.45) == 0.20
    assert ring.control_for((5.0e9, 5.8e9), 6e9, 0.20, 0.45) == 0.45
    with pytest.raises(MeasureError):
        ring.control_for((6.5e9, 5.7e9), 6e9, 0.20, 0.45)
    with pytest.raises(MeasureError):
        ring.control_for((float("nan"), 6.5e9), 6e9, 0.20, 0.45)


def test_every_ring_device_is_drawable():
    analog = Path(__file__).resolve().parent.parent / "analog"
    sheets = [analog / "leaves" / "ring.sch", analog / "cells" / "ring_stage.sch", analog / "cells" / "ring_bank_bit.sch"]
    instances = [line for sheet in sheets for line in sheet.read_text().splitlines() if line.startswith("C {")]
    devices = [line for line in instances if line.startswith(("C {nfet.sym}", "C {pfet.sym}"))]
    # stage pull-up, proportional footer and tap, bank switch and hold
    assert len(devices) == 6
    for line in devices:
        assert re.search(r"\bl=20n\b", line), line
    for line in instances:
        assert not re.search(r"\bm=", line), line


def test_cycle_frequency_skips_edges_before_its_start():
    time, value = chirp(lambda t: np.where(t < 2e-9, 3e9, 6e9), 6e-9)
    assert ring.cycle_frequency(time, value, 0.35, 2, 12, start=2e-9)[0] == pytest.approx(6e9, rel=1e-4)
    assert ring.cycle_frequency(time, value, 0.35, 0, 6)[0] < 4e9


def test_windows_count_whole_divider_groups():
    # one long and three short periods repeat, as under a divide-by-4 load
    period = 1 / 6.13e9
    pattern = period * (1 + 1e-3 * np.array([3, -1, -1, -1]))
    rise = np.concatenate([[0], np.cumsum(np.tile(pattern, 800))])
    time = np.linspace(0, rise[-1], 60 * rise.size)
    phase = np.interp(time, rise, np.arange(rise.size))
    value = 0.35 * (1 - np.cos(2 * np.pi * phase))
    grouped = ring.window_frequencies(time, value, 0.35, 0.0, 20e-9, 20, group=4)
    assert ring.drift_ppm(grouped) < 1
    assert ring.drift_ppm(ring.window_frequencies(time, value, 0.35, 0.0, 20e-9, 20)) > 5
    with pytest.raises(MeasureError):
        ring.window_frequencies(time, value, 0.35, 0.0, 20e-9, 20, group=0)


def test_nearby_codes_surround_the_nearest_middle():
    middles = 1 / (1 / 10e9 + (1 / 2.5e9 - 1 / 10e9) * np.arange(ring.CODES) / (ring.CODES - 1))
    centre = int(np.argmin(np.abs(middles - 6e9)))
    assert ring.nearby_codes(middles, 6e9, 2) == list(range(centre - 2, centre + 3))
    assert ring.nearby_codes(middles, 20e9, 2) == [0, 1, 2]
    assert ring.nearby_codes(middles, 1e9, 1) == [62, 63]
    assert ring.nearby_codes(middles, 6e9, 0) == [centre]
    with pytest.raises(MeasureError):
        ring.nearby_codes([], 6e9, 2)
    with pytest.raises(MeasureError):
        ring.nearby_codes(middles, 6e9, 1.5)


def test_window_mean_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 101)
    value = 0.7 + 1e-3 * time / 10e-9
    assert ring.window_mean(time, value, 2.5e-9, 7.5e-9) == pytest.approx(0.7005, abs=1e-12)
    assert ring.window_mean(time, np.full_like(time, 0.3), 0.0, 10e-9) == pytest.approx(0.3)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_window_mean_outside_the_run_fails(window):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        ring.window_mean(time, np.zeros_like(time), *window)
    with pytest.raises(MeasureError):
        ring.window_mean(time, np.full_like(time, np.nan), 1e-9, 2e-9)


def kicked_bias(time, initial, step, tau, final=0.7, rise=30e-12, ripple=50e-6, frequency=6e9):
    """vbias that starts at initial, takes a step within a few cycles, settles to final with tau, and
    carries a ripple at the ring frequency, which a whole-cycle mean removes."""
    kick = step * (1 - np.exp(-time / rise))
    return (final + (initial + kick - final) * np.exp(-time / tau)
            + ripple * np.sin(2 * np.pi * frequency * time))


@pytest.mark.parametrize("step", [0.45e-3, -0.3e-3])
def test_bias_start_cancels_a_known_kick(step):
    time, osc = chirp(lambda t: np.full_like(t, 6e9), 3e-9, points_per_cycle=200)
    bias = kicked_bias(time, 0.7, step, 20e-9)
    start = ring.bias_start(time, bias, osc, 0.35, 2, 4, 20e-9)
    assert start == pytest.approx(0.7 - step, abs=0.5e-6)
    # started there, the bias sits where it settles
    later = kicked_bias(time, start, step, 20e-9)
    assert ring.window_mean(time, later, 1e-9, 3e-9) == pytest.approx(0.7, abs=0.5e-6)


def test_bias_start_of_a_quiet_bias_is_its_operating_point():
    time, osc = chirp(lambda t: np.full_like(t, 6e9), 3e-9)
    assert ring.bias_start(time, np.full_like(time, 0.699994), osc, 0.35, 2, 4, 20e-9) == pytest.approx(0.699994)


def test_garbled_bias_start_fails():
    time, osc = chirp(lambda t: np.full_like(t, 6e9), 1e-9)
    bias = np.full_like(time, 0.7)
    with pytest.raises(MeasureError):
        ring.bias_start(time, bias, osc, 0.35, 2, 4, 0.0)
    with pytest.raises(MeasureError):
        ring.bias_start(time, bias, osc, 0.35, 2, 40, 20e-9)
    with pytest.raises(MeasureError):
        ring.bias_start(time, bias, np.zeros_like(time), 0.35, 2, 4, 20e-9)
    with pytest.raises(MeasureError):
        ring.bias_start(time, bias, osc, 0.35, 1.5, 4, 20e-9)
    with pytest.raises(MeasureError):
        ring.bias_start(time, np.full_like(time, np.nan), osc, 0.35, 2, 4, 20e-9)
