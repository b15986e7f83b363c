from pathlib import Path

import numpy as np
import pytest

from pllsim import div


def square_edges(period, count, offset=0.0):
    return offset + period * np.arange(count)


# divides_by

def test_exact_division_passes():
    clock = square_edges(1.0, 100)
    divided = clock[3::4] + 0.3
    assert div.divides_by(clock, divided, 4, 20) == 1


def test_wrong_ratio_fails():
    clock = square_edges(1.0, 100)
    assert div.divides_by(clock, clock[3::4] + 0.3, 2, 20) == 0
    assert div.divides_by(clock, clock[3::2] + 0.3, 4, 20) == 0


@pytest.mark.parametrize("where", [0, -1])
def test_one_short_period_fails_at_either_end(where):
    clock = square_edges(1.0, 100)
    divided = list(clock[3:90:4] + 0.3)
    if where == 0:
        divided[0] = divided[1] - 3.0
    else:
        divided[-1] = divided[-2] + 5.0
    assert div.divides_by(clock, np.array(divided), 4, 20) == 0


def test_too_few_periods_fail():
    clock = square_edges(1.0, 100)
    divided = clock[3:80:4] + 0.3
    assert divided.size == 20
    assert div.divides_by(clock, divided, 4, 20) == 0
    assert div.divides_by(clock, divided, 4, 19) == 1


def test_divided_edges_past_the_clock_are_left_out():
    clock = square_edges(1.0, 100)
    divided = np.concatenate([clock[3::4] + 0.3, [150.3]])
    assert div.divides_by(clock, divided, 4, 20) == 1


def test_stopped_output_fails():
    clock = square_edges(1.0, 100)
    assert div.divides_by(clock, np.array([3.3, 7.3]), 4, 20) == 0


@pytest.mark.parametrize("clock, divided", [
    ([], [1.0, 2.0]),
    ([0.0, 1.0, 2.0], [2.5]),
    ([0.0, 2.0, 1.0], [1.5, 2.5]),
    ([0.0, np.nan, 2.0], [1.5, 2.5]),
    ([[0.0, 1.0], [2.0, 3.0]], [1.5, 2.5]),
    ([1.0, 2.0, 3.0], [0.5, 2.5]),
])
def test_garbled_edges_raise(clock, divided):
    with pytest.raises(div.DividerError):
        div.divides_by(clock, divided, 4, 1)


def test_bad_ratio_raises():
    clock = square_edges(1.0, 20)
    with pytest.raises(div.DividerError):
        div.divides_by(clock, clock[3::4] + 0.3, 2.5, 2)


# delay

def test_delay_from_latest_clock_edge():
    clock = square_edges(100e-12, 200)
    divided = clock[5::24] + 37e-12
    assert div.delay(clock, divided) == pytest.approx(37e-12, rel=1e-9)


def test_delay_ignores_divided_edges_before_the_clock():
    clock = square_edges(100e-12, 50, offset=1e-9)
    divided = np.concatenate([[0.5e-9], clock[3::4] + 20e-12])
    assert div.delay(clock, divided) == pytest.approx(20e-12, rel=1e-9)


def test_delay_is_not_symmetric():
    clock = square_edges(100e-12, 200)
    divided = clock[5::24] + 37e-12
    assert div.delay(divided, clock[clock > divided[0]]) != pytest.approx(37e-12, rel=0.1)


def test_delay_needs_a_launching_edge():
    with pytest.raises(div.DividerError):
        div.delay([1.0, 2.0], [0.1, 0.5])


# mean_power

def test_power_of_a_constant_draw():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    assert div.mean_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3, rel=1e-9)


def test_power_sign_follows_the_source_current():
    time = np.linspace(0, 10e-9, 101)
    assert div.mean_power(time, np.full_like(time, 1e-3), 0.7, 1e-9, 9e-9) < 0


def test_power_of_a_pulse_train_over_the_window():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time % 1e-9) < 0.25e-9, -4e-3, 0.0)
    assert div.mean_power(time, current, 0.5, 0.0, 4e-9) == pytest.approx(0.5e-3, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9)])
def test_power_window_outside_the_data_raises(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(div.DividerError):
        div.mean_power(time, np.zeros_like(time), 0.7, start, stop)


def test_power_of_garbled_current_raises():
    time = np.linspace(0, 10e-9, 101)
    current = np.zeros_like(time)
    current[5] = np.nan
    with pytest.raises(div.DividerError):
        div.mean_power(time, current, 0.7, 1e-9, 9e-9)
    with pytest.raises(div.DividerError):
        div.mean_power(time, current[:50], 0.7, 1e-9, 9e-9)


# rising_edges

def test_rising_edges_of_a_sine():
    time = np.linspace(0, 10e-9, 10001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * time)
    edges = div.rising_edges(time, value, 0.35, start=0.5e-9)
    assert edges.size == 9
    assert np.diff(edges) == pytest.approx(1e-9, rel=1e-4)
    assert edges[0] == pytest.approx(1e-9, rel=1e-4)


# start_up

def counter_table(modulus, stuck=None):
    """The next-state table of the counter's own equations, with an optional wrong entry."""
    ndiv = modulus - 4
    table = {}
    for tc in (0, 1):
        for state in range(8):
            q2, q1, q0 = state >> 2 & 1, state >> 1 & 1, state & 1
            d0 = (1 - q0) | (tc & ndiv & 1)
            d1 = int(q1 == q0) | (tc & ndiv >> 1)
            d2 = (q2 & (q1 | q0)) | tc
            table[(state, tc)] = (4 * d2 + 2 * d1 + d0, int(state == 2))
    if stuck:
        table.update(stuck)
    return table


@pytest.mark.parametrize("modulus, cycles", [(4, 4), (5, 3), (6, 2), (7, 2)])
def test_counter_equations_start_from_every_state(modulus, cycles):
    assert div.start_up(counter_table(modulus), modulus) == (1, cycles)


def test_wrong_modulus_fails():
    assert div.start_up(counter_table(6), 5)[0] == 0
    assert div.start_up(counter_table(5), 6)[0] == 0


def test_second_cycle_fails():
    # 000 held with tc low is a lock-up state that never reaches the count
    assert div.start_up(counter_table(4, {(0, 0): (0, 0)}), 4)[0] == 0


def test_cycle_with_two_terminal_counts_fails():
    table = counter_table(4, {(3, 0): (2, 1)})
    assert div.start_up(table, 4)[0] == 0


def test_slowest_start_is_reported():
    table = counter_table(4)
    ok, cycles = div.start_up(table, 4)
    slower = dict(table)
    slower[(7, 1)] = (7, 0)
    assert div.start_up(slower, 4) == (ok, cycles)
    slower[(6, 1)] = (7, 1)
    slower[(5, 1)] = (6, 1)
    assert div.start_up(slower, 4)[1] > cycles


@pytest.mark.parametrize("change", [
    lambda table: table.pop((3, 1)),
    lambda table: table.update({(8, 0): (0, 0)}),
    lambda table: table.update({(3, 0): (9, 0)}),
])
def test_incomplete_table_raises(change):
    table = counter_table(5)
    change(table)
    with pytest.raises(div.DividerError):
        div.start_up(table, 5)


FB_CASE = (Path(__file__).resolve().parent / "cases" / "fb_driver_netlist.spice").read_text()


def test_fb_driver_is_the_chain_from_tcb_with_its_wire_loads():
    text = div.fb_driver(FB_CASE)
    lines = text.splitlines()
    assert lines[0] == ".subckt div_count_fb_driver tcb fb vdd vss"
    assert lines[-1] == ".ends div_count_fb_driver"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["Nfb_input_pull_up", "Nfb_input_pull_down", "Nfb_middle_pull_up", "Nfb_middle_pull_down", "Nfb_pull_up",
                     "Nfb_pull_down", "Cwire1", "Cwire3", "Cwire4"]
    assert "nfin=8" in lines[5] and "Nfb_stray" not in text and "Nterminal" not in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt div_count ", ".subckt div_counter "),
    lambda text: text + text[text.index(".subckt div_count "):text.index(".ends div_count") + 15],
    lambda text: text.replace("Nfb_", "Nbuffer_"),
    lambda text: text.replace("Nfb_pull_up fb ", "Nfb_pull_up fbx ").replace("Nfb_pull_down fb ", "Nfb_pull_down fbx "),
    lambda text: text.replace("Cwire4 fb_buffer2 vss", "Cwire4 fb_buffer2 ck4"),
    lambda text: text.replace("fb_buffer1 tcb vss vss", "fb_buffer1 tcb vdd vdd").replace("fb_buffer1 tcb vdd vdd", "fb_buffer1 tcb vx vx", 1),
    lambda text: text.replace("Nfb_middle_pull_down fb_buffer2 fb_buffer1", "Nfb_middle_pull_down fb_buffer2 ck4"),
])
def test_fb_driver_that_is_not_one_loaded_chain_fails(change):
    with pytest.raises(div.DividerError):
        div.fb_driver(change(FB_CASE))
