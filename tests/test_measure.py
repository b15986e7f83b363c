import numpy as np
import pytest

from pllsim import measure
from pllsim.measure import MeasureError


def square(frequency, duty, cycles=20, points=400, delay=0.0, swing=0.7):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, swing, 0.0)


def test_crossings_interpolate_and_keep_edge_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_frequency_known_answer():
    time, value = square(6e9, 0.5)
    assert measure.frequency(time, value, 0.35) == pytest.approx(6e9, rel=1e-6)
    time, value = square(3e9, 0.5)
    assert measure.frequency(time, value, 0.35) == pytest.approx(3e9, rel=1e-6)


def test_duty_cycle_tells_high_from_low():
    time, value = square(5e9, 0.4)
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(0.4, abs=2e-3)
    time, value = square(5e9, 0.6)
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(0.6, abs=2e-3)


def test_jitter_of_a_clean_clock_is_zero_and_of_a_moved_edge_is_its_shift():
    time = np.arange(0, 40) * 100e-12
    assert measure.period_jitter_pp(time, np.sin(2 * np.pi * time / 400e-12 + 0.1), 0.0) == pytest.approx(0, abs=1e-15)
    rise = np.arange(12) * 1e-9
    rise[6] += 4e-12
    time = np.sort(np.concatenate([rise - 1e-13, rise + 1e-13]))
    value = np.tile([0.0, 1.0], rise.size)
    jitter = measure.period_jitter_pp(time, value, 0.5)
    assert 3.0e-12 < jitter < 4.5e-12


def test_overlap_known_answer_in_either_order():
    bands = [(3.0, 4.5), (4.2, 6.0), (5.4, 7.5)]
    # junctions: 4.5 against 4.2 (6.9 %), 6.0 against 5.4 (10.5 %)
    expected = 100 * 0.3 / 4.35
    assert measure.overlap_min_pct(bands) == pytest.approx(expected)
    assert measure.overlap_min_pct(bands[::-1]) == pytest.approx(expected)
    swapped = [(3.0, 4.5), (3.9, 6.0), (5.7, 7.5)]
    assert measure.overlap_min_pct(swapped) == pytest.approx(100 * 0.3 / 5.85)


def test_overlap_gap_is_negative():
    assert measure.overlap_min_pct([(3.0, 4.5), (4.8, 7.5)]) < 0


def test_overlap_skips_junctions_outside_the_window():
    bands = [(2.0, 2.1), (2.05, 4.6), (4.4, 7.2)]
    assert measure.overlap_min_pct(bands) == pytest.approx(100 * 0.2 / 4.5)


@pytest.mark.parametrize("bands", [[], [(4.0, 5.0)], [(5.0, 4.0), (4.5, 7.0)]])
def test_overlap_rejects_bad_tables(bands):
    with pytest.raises(MeasureError):
        measure.overlap_min_pct(bands)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        measure.frequency([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.frequency([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(MeasureError):
        measure.frequency(np.arange(10.0), np.zeros(10), 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_period_spread_of_a_clean_clock_is_zero_and_of_one_long_cycle_is_its_excess():
    time = np.linspace(0, 4e-9, 40001)
    assert measure.period_spread_pp(time, np.sin(2 * np.pi * time / 200e-12), 0.0) == pytest.approx(0, abs=1e-15)
    # one period stretched by 3 ps, the next one back to normal
    edges = np.concatenate([np.arange(10) * 200e-12, 9 * 200e-12 + 203e-12 + np.arange(8) * 200e-12])
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + 100e-12)] = 1.0
    assert measure.period_spread_pp(time, value, 0.5) == pytest.approx(3e-12, abs=0.2e-12)


def test_period_spread_needs_three_edges():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        measure.period_spread_pp(time, np.where(time > 0.5e-9, 1.0, 0.0), 0.5)
