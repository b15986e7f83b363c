import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim import buffer
from pllsim.measure import MeasureError
from pllsim.mismatch import with_mismatch

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "buffer_netlist.spice"
PERIOD = 200e-12
EDGE = 10e-12


def clock(duty, cycles=30, delay=0.0, period=PERIOD, swing=0.7, points=200):
    """Trapezoid clock crossing mid-swing upwards at delay plus whole periods, with EDGE edges."""
    corners_time, corners_value = [0.0], [0.0]
    for cycle in range(-1, cycles + 1):
        rise = delay + cycle * period
        fall = rise + duty * period
        corners_time += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_value += [0.0, swing, swing, 0.0]
    time = np.linspace(0, cycles * period, cycles * points + 1)
    order = np.argsort(corners_time, kind="stable")
    return time, np.interp(time, np.array(corners_time)[order], np.array(corners_value)[order])


def test_duty_known_answer_both_ways():
    time, value = clock(0.3)
    assert buffer.duty_pct(time, value, 0.35, 2 * PERIOD, PERIOD, 20) == pytest.approx(30.0, abs=0.05)
    time, value = clock(0.6)
    assert buffer.duty_pct(time, value, 0.35, 2 * PERIOD, PERIOD, 20) == pytest.approx(60.0, abs=0.05)
    assert buffer.duty_pct(time, 0.7 - value, 0.35, 2 * PERIOD, PERIOD, 20) == pytest.approx(40.0, abs=0.05)


def test_duty_counts_only_the_asked_cycles():
    time, value = clock(0.5)
    _, wide = clock(0.7)
    value = np.where(time > 12.5 * PERIOD, wide, value)
    assert buffer.duty_pct(time, value, 0.35, 0.5 * PERIOD, PERIOD, 10) == pytest.approx(50.0, abs=0.05)
    assert buffer.duty_pct(time, value, 0.35, 0.5 * PERIOD, PERIOD, 20) == pytest.approx(59.0, abs=0.1)


def test_duty_rejects_a_lost_cycle():
    time, value = clock(0.5)
    value[(time > 10 * PERIOD) & (time < 11 * PERIOD)] = 0.0
    with pytest.raises(MeasureError):
        buffer.duty_pct(time, value, 0.35, 2 * PERIOD, PERIOD, 20)


def test_duty_rejects_the_wrong_frequency_and_too_short_a_run():
    time, value = clock(0.5, period=PERIOD / 2, cycles=60)
    with pytest.raises(MeasureError):
        buffer.duty_pct(time, value, 0.35, 2 * PERIOD, PERIOD, 20)
    time, value = clock(0.5, cycles=15)
    with pytest.raises(MeasureError):
        buffer.duty_pct(time, value, 0.35, 2 * PERIOD, PERIOD, 20)


def test_duty_rejects_a_flat_or_broken_waveform():
    time, value = clock(0.5)
    with pytest.raises(MeasureError):
        buffer.duty_pct(time, np.zeros_like(time), 0.35, 2 * PERIOD, PERIOD, 20)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        buffer.duty_pct(time, broken, 0.35, 2 * PERIOD, PERIOD, 20)


def test_skew_known_answer_and_sign_free():
    time, true = clock(0.5)
    _, complement = clock(0.5, delay=PERIOD / 2 + 2e-12)
    assert buffer.skew_ps(time, true, complement, 0.35, 2 * PERIOD, PERIOD, 20) == pytest.approx(2.0, abs=0.01)
    _, complement = clock(0.5, delay=PERIOD / 2 - 3e-12)
    assert buffer.skew_ps(time, true, complement, 0.35, 2 * PERIOD, PERIOD, 20) == pytest.approx(3.0, abs=0.01)


def test_skew_takes_the_worse_edge_in_either_order():
    time, true = clock(0.5)
    # complement falls 1 ps after the true rise and rises 4 ps after the true fall
    _, complement = clock(0.5 - 0.015, delay=PERIOD / 2 + 4e-12)
    assert buffer.skew_ps(time, true, complement, 0.35, 2 * PERIOD, PERIOD, 20) == pytest.approx(4.0, abs=0.01)
    _, complement = clock(0.5 + 0.015, delay=PERIOD / 2 + 1e-12)
    assert buffer.skew_ps(time, true, complement, 0.35, 2 * PERIOD, PERIOD, 20) == pytest.approx(4.0, abs=0.01)


def test_skew_rejects_an_in_phase_complement():
    time, true = clock(0.5)
    with pytest.raises(MeasureError):
        buffer.skew_ps(time, true, true.copy(), 0.35, 2 * PERIOD, PERIOD, 20)


def test_power_known_answer_and_sign():
    time = np.linspace(0, 1e-9, 101)
    drawn = np.full_like(time, -2e-3)
    assert buffer.power_mw(time, drawn, 0.7, 0.2e-9, 0.8e-9) == pytest.approx(1.4)
    assert buffer.power_mw(time, -drawn, 0.7, 0.2e-9, 0.8e-9) == pytest.approx(-1.4)
    # a triangle of current between two points
    assert buffer.power_mw([0, 1e-9, 2e-9], [0, -2e-3, 0], 1.0, 0, 2e-9) == pytest.approx(1.0)


def test_power_rejects_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        buffer.power_mw(time, np.zeros_like(time), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        buffer.power_mw(time, np.full_like(time, np.nan), 0.7, 0.2e-9, 0.8e-9)


def test_extremes_in_either_order():
    assert buffer.extremes({"a": 46.0, "b": 53.0}) == (("a", 46.0), ("b", 53.0))
    assert buffer.extremes({"b": 53.0, "a": 46.0}) == (("a", 46.0), ("b", 53.0))


def test_extremes_reject_empty_and_not_a_number():
    with pytest.raises(MeasureError):
        buffer.extremes({})
    with pytest.raises(MeasureError):
        buffer.extremes({"a": 50.0, "b": float("nan")})


def test_subcircuit_is_taken_whole_and_renamed():
    text = CASE.read_text()
    block = buffer.subcircuit(text, "outbuf")
    assert block.startswith(".subckt outbuf in clkp clkn vdd vss")
    assert block.count("\nN") == 4 and "other" not in block
    copy = buffer.renamed(with_mismatch(block, 3, ["outbuf"]), "outbuf", "outbuf_seed3")
    assert copy.startswith(".subckt outbuf_seed3 in clkp clkn vdd vss")
    assert copy.count("delvtrand=") == 4


def test_subcircuit_missing_or_misnamed_fails():
    text = CASE.read_text()
    with pytest.raises(MeasureError):
        buffer.subcircuit(text, "nokit")
    with pytest.raises(MeasureError):
        buffer.renamed(buffer.subcircuit(text, "other"), "outbuf", "outbuf_seed1")


def test_bench_deck_drives_and_loads_the_sample():
    spec = importlib.util.spec_from_file_location("buffer_bench", ROOT / "benches" / "buffer.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    definition = ".subckt outbuf_seed1 in clkp clkn vdd vss\n.ends\n"
    text, stop = bench.deck(6e9, 0.4, ("seed 1", "outbuf_seed1", definition))
    assert text.startswith("* outbuf bench")
    assert stop == pytest.approx((bench.SETTLE_CYCLES + bench.CYCLES + 2) / 6e9)
    assert definition in text and "xbuf in clkp clkn vbuf 0 outbuf_seed1" in text
    assert text.count(f" {bench.DRIVER}\n") == 1 and text.count(f" {bench.LOAD}\n") == 2
    assert text.count(f" {bench.WIRE_LOAD}\n") == 2
    # the driver inverts: the source is high for 60 % of the cycle to give a 40 % input
    assert f"{0.6 / 6e9 - bench.EDGE:.6g}" in text


def test_worst_condition_is_farthest_from_half_in_either_direction():
    low_worst = {("clkn", 7e9, 0.4): 46.0, ("clkp", 4e9, 0.6): 53.0, ("clkp", 6e9, 0.4): 49.5}
    high_worst = {("clkp", 7e9, 0.4): 47.0, ("clkn", 4e9, 0.6): 54.0, ("clkn", 6e9, 0.4): 50.5}
    for duty, worst in ((low_worst, (7e9, 0.4)), (high_worst, (4e9, 0.6))):
        assert buffer.worst_condition(duty) == worst
        assert buffer.worst_condition(dict(reversed(list(duty.items())))) == worst


def test_worst_condition_of_nothing_or_not_a_number_fails():
    with pytest.raises(MeasureError):
        buffer.worst_condition({})
    with pytest.raises(MeasureError):
        buffer.worst_condition({("clkp", 4e9, 0.4): 48.0, ("clkn", 4e9, 0.4): float("nan")})
