import numpy as np
import pytest

from model.loop import (LoopParameters, bandwidth_and_peaking, closed_loop_poles, phase_error_trajectory,
                        slow_time_constant)

NOMINAL = LoopParameters(n=24, f_ref=250e6, f0=6e9, kvi=3e9, kvp=0.75e9, ii=40e-6, ip=130e-6, ci=40e-12, rp=10e3, cp=0.4e-12)


def test_proportional_path_alone_settles_with_its_own_time_constant():
    # with no integral path and no ripple capacitor the loop is first order: e_k+1 = e_k (1 - Ip Rp Kvp / (N fref))
    parameters = LoopParameters(n=24, f_ref=250e6, f0=6e9, kvi=0.0, kvp=0.75e9, ii=0.0, ip=130e-6, ci=40e-12, rp=10e3, cp=1e-18)
    errors = phase_error_trajectory(parameters, 0.0, 20e-12, 2, 12)
    ratio = 1 - 130e-6 * 10e3 * 0.75e9 / (24 * 250e6)
    assert errors[2] == pytest.approx(20e-12)
    assert errors[3] / errors[2] == pytest.approx(ratio, rel=1e-3)
    assert errors[8] / errors[7] == pytest.approx(ratio, rel=1e-3)


def test_reference_early_gives_a_positive_error_that_the_loop_removes():
    errors = phase_error_trajectory(NOMINAL, 0.0, 20e-12, 2, 200)
    assert errors[:2] == pytest.approx([0, 0], abs=1e-16)
    assert errors[2] == pytest.approx(20e-12, rel=1e-6)
    assert errors[10] < 10e-12
    assert abs(errors[-1]) < 1e-12
    late = phase_error_trajectory(NOMINAL, 0.0, -20e-12, 2, 20)
    assert late[2] == pytest.approx(-20e-12, rel=1e-6)
    assert late[10] > -10e-12


def test_poles_and_bandwidth_of_the_nominal_loop():
    poles = closed_loop_poles(NOMINAL)
    assert np.all(np.real(poles) < 0)
    tau = slow_time_constant(NOMINAL)
    assert 200e-9 < tau < 400e-9
    bandwidth, peaking = bandwidth_and_peaking(NOMINAL)
    assert 7e6 < bandwidth < 12e6
    assert 0 <= peaking < 2.0


def test_a_ten_times_ripple_capacitor_raises_the_peaking():
    _, nominal = bandwidth_and_peaking(NOMINAL)
    _, large = bandwidth_and_peaking(NOMINAL.scaled(cp=10))
    assert large > nominal + 2.0


def test_doubling_the_pump_current_doubles_the_crossover():
    first = phase_error_trajectory(NOMINAL.scaled(ci=1e6, cp=1e-6), 0.0, 20e-12, 1, 2)
    second = phase_error_trajectory(NOMINAL.scaled(ci=1e6, cp=1e-6, ip=2), 0.0, 20e-12, 1, 2)
    assert (20e-12 - second[2]) == pytest.approx(2 * (20e-12 - first[2]), rel=0.01)
