from pathlib import Path

import numpy as np
import pytest

from pllsim import loop, spice
from pllsim.measure import MeasureError


def test_errors_pair_each_reference_with_its_own_fb_edge():
    ref = np.arange(5) * loop.PERIOD
    late = ref + 3e-12
    assert loop.pair_errors(ref, late) == pytest.approx(np.full(5, 3e-12))
    early = ref - 7e-12
    assert loop.pair_errors(ref, early) == pytest.approx(np.full(5, -7e-12))


def test_a_lost_edge_fails():
    ref = np.arange(5) * loop.PERIOD
    with pytest.raises(MeasureError):
        loop.pair_errors(ref, ref[:1] + 0.6 * loop.PERIOD)
    with pytest.raises(MeasureError):
        loop.pair_errors(ref, [])


def test_remainder_of_an_exponential_tail():
    tau = 300e-9
    cycles = np.arange(400)
    errors = 1.5e-12 + 8e-12 * np.exp(-cycles * loop.PERIOD / tau)
    last, remainder = loop.settled_remainder(errors, tau)
    still = 8e-12 * np.exp(-(cycles[-1] - 4.5) * loop.PERIOD / tau)
    assert last == pytest.approx(errors[-10:].mean())
    assert remainder == pytest.approx(still, rel=0.08)
    # the same movement with twice the time constant leaves about twice the tail
    assert loop.settled_remainder(errors, 2 * tau)[1] == pytest.approx(2 * remainder, rel=0.08)


def test_remainder_needs_two_windows():
    with pytest.raises(MeasureError):
        loop.settled_remainder(np.zeros(15), 300e-9)


def test_pwl_clock_edges_sit_at_their_half_swing_point():
    text = loop.pwl_clock([1e-9], 2e-9, rise=20e-12)
    times = [float(word) for word in text.split()[0::2]]
    assert times == pytest.approx([0.0, 0.99e-9, 1.01e-9, 2.99e-9, 3.01e-9])


def test_bits_are_most_significant_first():
    assert loop.bits(0b100110, 6) == [1, 0, 0, 1, 1, 0]
    assert loop.bits(2, 2) == [1, 0]


def step_case(sign=1.0, falling=True):
    cycles = np.arange(31)
    response = np.where(cycles >= loop.STEP_CYCLE, sign * loop.STEP * (0.8 ** (cycles - loop.STEP_CYCLE) if falling else 1.0), 0.0)
    vint = np.where(cycles > loop.STEP_CYCLE, sign * 1e-4 * (cycles - loop.STEP_CYCLE), 0.0)
    vprop = np.where(cycles >= loop.STEP_CYCLE, sign * 5e-3, 0.0)
    return response, vint, vprop


def test_correction_of_the_right_sign_is_recognised():
    assert loop.correction_right(*step_case())


def test_a_swapped_sign_or_no_correction_fails():
    assert not loop.correction_right(*step_case(sign=-1.0))
    assert not loop.correction_right(*step_case(falling=False))
    response, vint, vprop = step_case()
    assert not loop.correction_right(response, -vint, vprop)
    assert not loop.correction_right(response, vint, -vprop)


def test_hold_drift_is_the_largest_distance_from_the_first_error():
    assert loop.hold_drift([1e-12, 2e-12, -0.5e-12, 1.5e-12]) == pytest.approx(1.5e-12)
    assert loop.hold_drift([-1e-12, 2.5e-12, 0.0]) == pytest.approx(3.5e-12)
    with pytest.raises(MeasureError):
        loop.hold_drift([1e-12])


def exponential(amplitude, tau, cycles):
    return 0.5e-12 + amplitude * np.exp(-np.arange(cycles) * loop.PERIOD / tau)


def test_settle_rule_needs_a_small_tail_twice_and_a_quiet_lock():
    tau = 300e-9
    assert loop.settle_rule_met(exponential(8e-12, tau, 400), tau)
    # still moving: the tail to come is far over 0.1 ps
    assert not loop.settle_rule_met(exponential(8e-12, tau, 120), tau)
    # too few cycles whatever the tail
    assert loop.settle_rule_met(np.full(loop.SETTLE_LEAST_CYCLES, 0.5e-12), tau)
    assert not loop.settle_rule_met(np.full(loop.SETTLE_LEAST_CYCLES - 1, 0.5e-12), tau)
    assert not loop.settle_rule_met(np.full(80, 0.5e-12), tau, least=90)
    # a flat tail but an error outside the lock window in the last forty cycles
    wild = np.full(200, 0.5e-12)
    wild[-15] = 12e-12
    assert not loop.settle_rule_met(wild, tau)


def test_codes_reach_the_ring_through_driver_cells():
    text = loop.driven_codes(0b000110, 2)
    lines = text.splitlines()
    assert "vband2_b band2_b 0 {0*vdd}" in lines
    assert "vband0_b band0_b 0 {1*vdd}" in lines
    assert "vndiv1_b ndiv1_b 0 {0*vdd}" in lines
    assert "xdrive_band5 0 drive band5_b band5 INVx2_ASAP7_75t_L" in lines
    assert sum(line.startswith("xdrive_") for line in lines) == 8
    assert not any(line.startswith("vband2 ") for line in lines)


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        loop.driven_codes(64, 2)
    with pytest.raises(ValueError):
        loop.driven_codes(6, -1)


def test_supply_steps_and_the_starts_that_cancel_them():
    time = np.linspace(0, 1e-9, 101)
    waves = {"vint": np.where(time < 0.1e-9, 0.3, 0.30035), "vprop": np.full(time.size, 0.334)}
    steps = loop.supply_steps(time, waves, {"vint": 0.3, "vprop": 0.332})
    assert steps["vint"] == pytest.approx(0.35e-3)
    assert steps["vprop"] == pytest.approx(2e-3)
    starts = loop.compensated_starts({"vint": 0.3, "vprop": 0.332}, steps)
    assert starts["vint"] == pytest.approx(0.29965)
    assert starts["vprop"] == pytest.approx(0.330)


def test_supply_steps_outside_the_run_or_without_a_node_fail():
    time = np.linspace(0, 0.2e-9, 21)
    waves = {"vint": np.full(time.size, 0.3)}
    with pytest.raises(MeasureError):
        loop.supply_steps(time, waves, {"vint": 0.3})
    with pytest.raises(MeasureError):
        loop.supply_steps(np.linspace(0, 1e-9, 11), {"vint": np.zeros(11)}, {"vprop": 0.3})
    with pytest.raises(ValueError):
        loop.compensated_starts({"vint": 0.3}, {"vprop": 1e-3})


def ring_waves(path, bias, stop=2e-9, frequency=6e9, vdd=0.7):
    time = np.arange(0, stop, 1e-12)
    osc = vdd * (np.sin(2 * np.pi * frequency * time) > 0)
    columns = [time, osc, time, np.zeros(time.size), time, bias(time), time, vdd - osc]
    np.savetxt(path / "ring.txt", np.column_stack(columns))


def test_bias_step_is_the_early_mean_less_the_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    ring_waves(tmp_path, lambda time: 0.7004 + 0.0003 * np.sin(2 * np.pi * 6e9 * time))
    time, waves = spice.read_wrdata(tmp_path / "ring.txt", loop.OSC_COLUMNS)
    assert loop.ring_bias_step(time, waves) == pytest.approx(0.4e-3, abs=5e-6)
    assert "v(xosc.xring.vbias)={vdd-(4.000000e-04)}" in loop.ring_bias_start("xosc.xring", 0.4e-3)


def test_bias_step_without_ring_cycles_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    ring_waves(tmp_path, lambda time: np.full(time.size, 0.7), frequency=0.2e9)
    time, waves = spice.read_wrdata(tmp_path / "ring.txt", loop.OSC_COLUMNS)
    with pytest.raises(MeasureError):
        loop.ring_bias_step(time, waves)


def test_newton_step_on_a_line_lands_on_the_target():
    assert loop.newton_step(0.33, 6e9 - 3.4e6, 6e9, 3.4e9, 0.0) == pytest.approx(0.331, abs=1e-12)
    assert loop.newton_step(0.33, 6e9 + 3.4e6, 6e9, 3.4e9, 0.0) == pytest.approx(0.329, abs=1e-12)


def test_newton_step_on_a_quadratic_leaves_a_third_order_error():
    def frequency(vint):
        return 6e9 + 3.4e9 * (vint - 0.33) + 8e9 * (vint - 0.33) ** 2

    for target in (6.01e9, 5.99e9):
        vint = loop.newton_step(0.33, frequency(0.33), target, 3.4e9, 8e9)
        linear = loop.newton_step(0.33, frequency(0.33), target, 3.4e9, 0.0)
        assert abs(frequency(vint) - target) < 0.05 * abs(frequency(linear) - target)


def test_state_at_one_reference_edge():
    settle = dict(errors=np.array([3e-12, 2e-12, 1e-12]), vint=np.array([0.31, 0.32, 0.33]), vprop=np.array([0.34, 0.35, 0.36]))
    assert loop.state_at(settle, 1) == dict(cycle=1, error=2e-12, vint=0.32, vprop=0.35)
    with pytest.raises(MeasureError):
        loop.state_at(settle, 3)


def test_rest_state_takes_the_pump_nodes_only():
    log = ("vint = 3.000000e-01\nxbias.amp_out = 2.770560e-01\nxint.ndump#dint = 1.0e-01\nibias_prop = 3.919966e-01\n"
           "vdd#branch = -1.0e-05\nxprop.dump = 3.5e-01\nxlpf.vprop_ref = 3.5e-01\n")
    found = dict(loop.REST_NODE.findall(log))
    assert found == {"xbias.amp_out": "2.770560e-01", "ibias_prop": "3.919966e-01", "xprop.dump": "3.5e-01"}


def test_rest_lines_put_each_node_inside_the_front_end():
    text = loop.rest_lines({"xbias.amp_out": 0.277056, "ibias_int": 0.45})
    assert text.splitlines() == [".ic v(xpll.xfront.ibias_int)=0.450000", ".ic v(xpll.xfront.xbias.amp_out)=0.277056"]
    assert loop.rest_lines({}) == ""


def held_waves(lag=1e-12, drift=2e-6, vprop_shift=1.5e-3, cycles=6, vdd=0.7):
    """ref and fb clocks with fb lag behind ref, vint stepping by drift a cycle, vprop held shifted."""
    time = np.arange(0, 1e-9 + (cycles + 0.6) * loop.PERIOD, 0.5e-12)
    def clock(delay, rise=10e-12):
        points = [(0.0, 0.0)]
        for edge in 1e-9 + delay + loop.PERIOD * np.arange(cycles + 1):
            points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (edge + loop.PERIOD / 2 - rise / 2, vdd),
                       (edge + loop.PERIOD / 2 + rise / 2, 0.0)]
        return np.interp(time, *zip(*points))
    cycle = np.floor(np.maximum(time - 1e-9 + 0.1e-9, 0) / loop.PERIOD)
    waves = {"ref": clock(0.0), "fb": clock(lag), "vint": 0.3 + drift * cycle, "vprop": np.full(time.size, 0.3325 + vprop_shift)}
    return time, waves


def test_front_offsets_read_known_charges(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    time, waves = held_waves()
    found = loop.front_offsets(time, waves, 40e-12, 10e3, 0.3325)
    assert found["error"] == pytest.approx(1e-12, abs=0.01e-12)
    assert found["charge_int"] == pytest.approx(40e-12 * 2e-6, rel=1e-3)
    assert found["charge_prop"] == pytest.approx(1.5e-3 / (10e3 * loop.F_REF), rel=1e-3)
    assert found["vint_first"] == pytest.approx(0.3, abs=1e-9)
    # an extra charge in the first cycle shows in vint_first, not in the charge per cycle
    time, waves = held_waves()
    waves["vint"] = waves["vint"] - 0.1e-3 * (waves["vint"] > 0.3 + 1e-6)
    kicked = loop.front_offsets(time, waves, 40e-12, 10e3, 0.3325)
    assert kicked["vint_first"] == pytest.approx(0.3 - 0.1e-3, abs=1e-9)
    assert kicked["charge_int"] == pytest.approx(40e-12 * 2e-6, rel=1e-3)
    early = loop.front_offsets(*held_waves(lag=-1e-12, drift=-2e-6, vprop_shift=-1.5e-3), 40e-12, 10e3, 0.3325)
    assert early["error"] == pytest.approx(-1e-12, abs=0.01e-12)
    assert early["charge_int"] < 0 and early["charge_prop"] < 0


def test_front_offsets_need_whole_cycles(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    time, waves = held_waves(cycles=2)
    with pytest.raises(MeasureError):
        loop.front_offsets(time, waves, 40e-12, 10e3, 0.3325)


def test_lock_state_balances_the_net_charges():
    fit = loop.RingFit(band=10, vint0=0.30, vprop0=0.3325, f0=6e9, kvi=3e9, kvi2=0.0, kvp=0.75e9, delay=0.15e-9)
    # 40 uA of charge a second of error: +80 aC at +1 ps and +40 aC at 0 ps balance at -1 ps
    first = dict(error=1e-12, charge_int=80e-18, charge_prop=0.0, vprop_mean=0.3350)
    second = dict(error=0.0, charge_int=40e-18, charge_prop=0.0, vprop_mean=0.3345)
    for pair in ((first, second), (second, first)):
        lock = loop.lock_state(fit, pair, 24, 130e-6, 10e3)
        assert lock["error"] == pytest.approx(-1e-12)
        assert lock["slope"] == pytest.approx(40e-6)
    lock = loop.lock_state(fit, (first, second), 24, 130e-6, 10e3)
    vprop = 0.3345 + 10e3 * loop.F_REF * 130e-6 * (-1e-12)
    assert lock["vprop"] == pytest.approx(vprop)
    assert lock["vint"] == pytest.approx(0.30 - 0.75e9 * (vprop - 0.3325) / 3e9)
    # the opposite net charges give the opposite error
    flipped = (dict(first, error=0.0, charge_int=-40e-18), dict(second, error=-1e-12, charge_int=-80e-18))
    assert loop.lock_state(fit, flipped, 24, 130e-6, 10e3)["error"] == pytest.approx(1e-12)


def test_lock_state_refuses_a_charge_that_falls_with_the_error():
    fit = loop.RingFit(band=10, vint0=0.30, vprop0=0.3325, f0=6e9, kvi=3e9, kvi2=0.0, kvp=0.75e9, delay=0.15e-9)
    first = dict(error=1e-12, charge_int=-80e-18, charge_prop=0.0, vprop_mean=0.3350)
    second = dict(error=0.0, charge_int=40e-18, charge_prop=0.0, vprop_mean=0.3345)
    with pytest.raises(MeasureError):
        loop.lock_state(fit, (first, second), 24, 130e-6, 10e3)


def test_start_steps_read_vint_later_than_the_others():
    time = np.linspace(0, 1e-9, 1001)
    # vint overshoots right after the ramp and settles by 0.6 ns
    waves = {"vint": 0.3 + np.where(time < 0.6e-9, 0.4e-3, 0.25e-3), "vprop": np.full(time.size, 0.336),
             "vprop_ref": np.full(time.size, 0.34)}
    steps = loop.start_steps(time, waves, {"vint": 0.3, "vprop": 0.334, "vprop_ref": 0.35}, vint_at=0.9e-9)
    assert steps == pytest.approx({"vint": 0.25e-3, "vprop": 2e-3, "vprop_ref": -10e-3})
    early = loop.start_steps(time, waves, {"vint": 0.3, "vprop": 0.334, "vprop_ref": 0.35}, vint_at=0.3e-9)
    assert early["vint"] == pytest.approx(0.4e-3)


def test_ring_frequency_offset_against_the_fit(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    fit = loop.RingFit(band=10, vint0=0.30, vprop0=0.35, f0=6e9, kvi=3e9, kvi2=0.0, kvp=0.75e9, delay=0.15e-9)
    time = np.arange(0, 8e-9, 0.2e-12)
    vint = np.full(time.size, 0.301)
    for vprop, shift in ((0.35, 360e3), (0.352, -240e3)):
        frequency = fit.frequency(0.301, vprop) + shift
        waves = {"osc": 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time), "vint": vint, "vprop": np.full(time.size, vprop)}
        assert loop.ring_frequency_offset(time, waves, fit) == pytest.approx(shift, abs=2e3)


def test_ring_frequency_offset_needs_ring_cycles(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    fit = loop.RingFit(band=10, vint0=0.30, vprop0=0.35, f0=6e9, kvi=3e9, kvi2=0.0, kvp=0.75e9, delay=0.15e-9)
    time = np.arange(0, 3e-9, 1e-12)
    waves = {"osc": np.zeros(time.size), "vint": np.full(time.size, 0.3), "vprop": np.full(time.size, 0.35)}
    with pytest.raises(MeasureError):
        loop.ring_frequency_offset(time, waves, fit)


def test_off_plates_are_the_zero_bits_of_every_stage():
    assert loop.plate_nodes(0b111111) == []
    assert loop.plate_nodes(0b111110) == ["stage1_bit0_plate", "stage2_bit0_plate", "stage3_bit0_plate"]
    assert loop.plate_nodes(0b011111) == ["stage1_bit5_plate", "stage2_bit5_plate", "stage3_bit5_plate"]
    assert len(loop.plate_nodes(0)) == 18
    line = loop.ring_plate_start("xosc.xring", {"stage2_bit5_plate": 0.31, "stage1_bit0_plate": 0.3})
    assert line == ".ic v(xosc.xring.stage1_bit0_plate)=0.300000 v(xosc.xring.stage2_bit5_plate)=0.310000"
    assert loop.ring_plate_start("xosc.xring", {}) == ""


def test_sweep_curve_through_three_points_and_its_root():
    def curve(vint):
        return 6e9 + 3.2e9 * (vint - 0.325) + 12e9 * (vint - 0.325) ** 2
    sweep = [(vint, curve(vint)) for vint in (0.40, 0.25, 0.325)]
    c0, c1, c2 = loop.sweep_curve(sweep)
    assert (c0, c1, c2) == pytest.approx((6e9, 3.2e9, 12e9), rel=1e-9)
    vint = loop.curve_vint((c0, c1, c2), 5.9e9)
    assert curve(vint) == pytest.approx(5.9e9, rel=1e-12)
    assert 0.25 < vint < 0.325
    assert loop.curve_slope((c0, c1, c2), 0.375) == pytest.approx(3.2e9 + 2 * 12e9 * 0.05)
    # a falling curve's root lies below the centre for a higher target
    assert loop.curve_vint((6e9, -3e9, 0.0), 6.3e9) == pytest.approx(0.225)


def test_sweep_curve_needs_three_different_points():
    with pytest.raises(MeasureError):
        loop.sweep_curve([(0.25, 5.9e9), (0.325, 6e9)])
    with pytest.raises(MeasureError):
        loop.sweep_curve([(0.25, 5.9e9), (0.25, 5.9e9), (0.40, 6.3e9)])


def test_curve_out_of_reach_fails():
    with pytest.raises(MeasureError):
        loop.curve_vint((6e9, 3e9, 0.0), 7e9)


def test_settled_plates_average_the_end_of_the_run():
    time = np.linspace(0, 16e-9, 1601)
    waves = {node: np.where(time < 12e-9, 0.2, 0.45 + 0.01 * index) for index, node in enumerate(loop.plate_nodes(0b111110))}
    plates = loop.settled_plates(time, waves, 0b111110)
    nodes = ["stage1_bit0_plate", "stage2_bit0_plate", "stage3_bit0_plate"]
    assert sorted(plates) == nodes
    assert [plates[node] for node in nodes] == pytest.approx([0.45, 0.46, 0.47], abs=2e-4)
    with pytest.raises(MeasureError):
        loop.settled_plates(time, waves, 0b111110, start=17e-9)


def test_settling_deck_starts_with_the_supply_on_and_the_detector_in_reset():
    fit = loop.RingFit(band=10, vint0=0.30, vprop0=0.3325, f0=6e9, kvi=3e9, kvi2=0.0, kvp=0.75e9, delay=0.15e-9)
    for held in (None, "held"):
        deck, _ = loop.settling_deck(fit, 0.30, 0.3325, 24, 20e-12, 12, held=held)
        assert "vdd vdd 0 {vdd}\n" in deck
        assert "pwl(0 0" not in deck.split("vrefsource")[0]
        ic = [line for line in deck.splitlines() if line.startswith(".ic v(xfront.xpfd.")]
        assert len(ic) == 1
        held_nodes = dict(item.split("=") for item in ic[0][4:].split())
        assert held_nodes["v(xfront.xpfd.up_q)"] == held_nodes["v(xfront.xpfd.rst)"] == "{0*vdd}"
        assert held_nodes["v(xfront.xpfd.rstb)"] == held_nodes["v(xfront.upb)"] == "{1*vdd}"
        assert len(held_nodes) == 23


def test_fall_time_of_a_known_ramp_and_not_its_rise(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    time = np.arange(0, 2e-9, 0.1e-12)
    # falls over 30 ps from 0.5 ns, rises over 10 ps from 1.5 ns
    value = 0.7 * (1 - np.clip((time - 0.5e-9) / 30e-12, 0, 1) + np.clip((time - 1.5e-9) / 10e-12, 0, 1))
    assert loop.fall_time(time, value) == pytest.approx(18e-12, abs=0.2e-12)
    assert loop.rise_time(time, value) == pytest.approx(6e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        loop.fall_time(time, np.full(time.size, 0.7))


def test_settling_deck_gives_the_detector_the_counters_own_fb_driver(monkeypatch):
    case = Path(__file__).resolve().parent / "cases" / "fb_driver_netlist.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(case))
    fit = loop.RingFit(band=10, vint0=0.30, vprop0=0.3325, f0=6e9, kvi=3e9, kvi2=0.0, kvp=0.75e9, delay=0.15e-9, tcb_fall=12e-12)
    deck, _ = loop.settling_deck(fit, 0.30, 0.3325, 24, 20e-12, 12)
    assert "xfbdriver tcb fb vdd 0 div_count_fb_driver" in deck
    assert ".subckt div_count_fb_driver tcb fb vdd vss" in deck and "Nfb_pull_down fb fb_buffer2 vss vss" in deck
    assert "xfba" not in deck and "fbsource" not in deck
    # tcb falls, so fb rises, where the phase crosses a whole cycle, 20 to 80 % in the fit's tcb fall time
    assert "rtcb tcbsource tcb 1k" in deck
    source = deck.split("btcb tcbsource 0 v='")[1].split("'")[0]
    assert source.startswith("{vdd}*0.5*(1-tanh(")
    steepness = float(source.split("tanh(")[1].split("*")[0])
    assert 2 * np.arctanh(0.6) / (steepness * 2 * np.pi * 250e6) == pytest.approx(12e-12, rel=1e-3)
