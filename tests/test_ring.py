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


def test_band_figures_need_every_code():
    bands = linear_bands()
    del bands[17]
    with pytest.raises(MeasureError):
        ring.band_figures(bands)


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
