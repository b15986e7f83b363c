import numpy as np
import pytest

from model.loop import (LoopParameters, bandwidth_and_peaking, closed_loop_poles, phase_error_trajectory, quiet_start, response,
                        settled_cycle, slow_time_constant)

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


# ---------------------------------------------------------------- sampled loop


def first_order(gain):
    """Proportional path alone with a negligible ripple capacitor: e_k+1 = (1 - gain) e_k."""
    ip = gain * 24 * 250e6 / (0.75e9 * 10e3)
    return LoopParameters(n=24, f_ref=250e6, f0=6e9, kvi=0.0, kvp=0.75e9, ii=0.0, ip=ip, ci=40e-12, rp=10e3, cp=1e-20)


@pytest.mark.parametrize("gain", [0.05, 0.2])
def test_sampled_bandwidth_of_a_first_order_loop(gain):
    # closed loop g z^-1 / (1 - a z^-1) with a = 1 - g, at half power where cos(wT) = (1 + a^2 - 2 g^2) / (2 a)
    pole = 1 - gain
    expected = np.arccos((1 + pole ** 2 - 2 * gain ** 2) / (2 * pole)) * 250e6 / (2 * np.pi)
    bandwidth, peaking = bandwidth_and_peaking(first_order(gain))
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking < 0.01


def test_continuous_bandwidth_of_a_first_order_loop():
    bandwidth, _ = bandwidth_and_peaking(first_order(0.05), sampled=False)
    assert bandwidth == pytest.approx(0.05 * 250e6 / (2 * np.pi), rel=2e-3)


def test_sampled_loop_matches_the_trajectory():
    # the closed loop's step response, from the transfer, against the cycle-by-cycle model
    parameters = NOMINAL
    cycles = 64
    frequencies = np.fft.rfftfreq(4096, 1 / 250e6)[1:]
    closed = np.concatenate([[1.0], response(parameters, frequencies)])
    impulse = np.fft.irfft(closed, 4096)
    fb_step = np.cumsum(impulse)[:cycles]
    errors = phase_error_trajectory(parameters, 0.0, 1e-12, 0, cycles - 1) / 1e-12
    # a step of the reference by s moves fb by s times the closed loop, and the error is the rest
    assert np.max(np.abs((1 - fb_step) - errors)) < 0.01


def test_second_order_loop_against_its_textbook_form():
    # With Cp near zero the loop is (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2). At zeta = 1 its
    # half-power point is wn sqrt(3 + sqrt(10)), and its peaking is read off the same form on a fine grid.
    wn, zeta = 2 * np.pi * 2e6, 1.0
    kvp, rp, n = 0.75e9, 10e3, 24
    ip = 2 * zeta * wn * n / (kvp * rp)
    ii = wn ** 2 * n * 40e-12 / 3e9
    parameters = LoopParameters(n=n, f_ref=250e6, f0=6e9, kvi=3e9, kvp=kvp, ii=ii, ip=ip, ci=40e-12, rp=rp, cp=1e-20)
    bandwidth, peaking = bandwidth_and_peaking(parameters, sampled=False)
    assert bandwidth == pytest.approx(wn * np.sqrt(3 + np.sqrt(10)) / (2 * np.pi), rel=2e-3)
    s = 2j * np.pi * np.logspace(5, 8, 20000)
    textbook = np.abs((2 * zeta * wn * s + wn ** 2) / (s * s + 2 * zeta * wn * s + wn ** 2))
    assert peaking == pytest.approx(20 * np.log10(textbook.max()), abs=0.01)


# ---------------------------------------------------------------- parameter files


def test_quiet_start_leaves_no_slow_tail():
    # from 20 ps the nominal loop undershoots by about 1.2 ps and takes over 200 cycles to come within 0.1 ps
    plain = phase_error_trajectory(NOMINAL, 20e-12, 0.0, 0, 300)
    assert plain[30] < -0.8e-12
    assert settled_cycle(plain, 0.1e-12) > 150
    offset = quiet_start(NOMINAL, 20e-12)
    assert -1e-3 < offset < 0
    quiet = phase_error_trajectory(NOMINAL, 20e-12, 0.0, 0, 300, offset)
    assert settled_cycle(quiet, 0.1e-12) < 60
    assert np.max(np.abs(quiet[80:])) < 0.02e-12
    # a late start needs the opposite offset
    assert quiet_start(NOMINAL, -20e-12) == pytest.approx(-offset, rel=1e-3)


def test_settled_cycle_of_known_trajectories():
    assert settled_cycle([5.0, -3.0, 0.5, -0.2, 0.1, 0.05], 1.0) == 2
    assert settled_cycle([0.1, 0.2, 0.1], 1.0) == 0
    with pytest.raises(ValueError):
        settled_cycle([0.1, 0.2, 3.0], 1.0)
