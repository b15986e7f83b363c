"""Step responses of the real-number loop, its transfer, the block fits of the model bench and the Verilator runs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import closed_loop, params, response, verilate  # noqa: E402
from model.loop import LoopParameters, bandwidth_and_peaking, phase_error_trajectory  # noqa: E402
from pllsim import blocks  # noqa: E402

PERIOD = 4e-9


def first_order_response(pole, cycles=2000):
    """Step response of y_k = y_{k-1} + (1 - pole) (1 - y_{k-1}), whose transfer is (1 - p) / (1 - p z^-1)."""
    return 1 - pole ** (np.arange(cycles) + 1)


# ---------------------------------------------------------------- transfer from a step response


def test_first_order_loop_has_its_known_bandwidth_and_no_peaking():
    pole = 0.99
    bandwidth, peaking = response.bandwidth_and_peaking(first_order_response(pole), PERIOD)
    # |H|^2 = 1/2 where cos(wT) = 1 - (1 - p)^2 / (2 p)
    expected = np.arccos(1 - (1 - pole) ** 2 / (2 * pole)) / (2 * np.pi * PERIOD)
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking == 0.0


def test_slower_loop_has_the_lower_bandwidth():
    fast = response.bandwidth_and_peaking(first_order_response(0.98), PERIOD)[0]
    slow = response.bandwidth_and_peaking(first_order_response(0.99), PERIOD)[0]
    assert slow < fast < 2.2 * slow


def test_transfer_matches_the_linear_model_of_the_dual_path_loop():
    parameters = LoopParameters(n=24, f_ref=250e6, f0=6e9, kvi=3.2e9, kvp=0.8e9, ii=40e-6, ip=130e-6, ci=40e-12, rp=10e3,
                                cp=0.4e-12, delay=100e-12)
    step = 5e-12
    with_step = phase_error_trajectory(parameters, 0.0, step, 4, 1500)
    without = phase_error_trajectory(parameters, 0.0, 0.0, 4, 1500)
    found = response.bandwidth_and_peaking(response.step_response(with_step, without, step, before=4), PERIOD)
    expected = bandwidth_and_peaking(parameters)
    assert found[0] == pytest.approx(expected[0], rel=0.01)
    assert found[1] == pytest.approx(expected[1], abs=0.05)
    assert found[1] > 0.2


def test_larger_ripple_capacitor_peaks_more():
    base = dict(n=24, f_ref=250e6, f0=6e9, kvi=3.2e9, kvp=0.8e9, ii=40e-6, ip=130e-6, ci=40e-12, rp=10e3, delay=100e-12)
    peaks = []
    for cp in (0.4e-12, 4e-12):
        parameters = LoopParameters(cp=cp, **base)
        step = phase_error_trajectory(parameters, 0.0, 5e-12, 4, 1500)
        flat = phase_error_trajectory(parameters, 0.0, 0.0, 4, 1500)
        peaks.append(response.bandwidth_and_peaking(response.step_response(step, flat, 5e-12, before=4), PERIOD)[1])
    assert peaks[1] > 2.0 > peaks[0]


def test_step_response_sign_and_refusals():
    base = np.full(20, 1e-12)
    step = base.copy()
    step[4:] += 5e-12 * np.exp(-0.3 * np.arange(16))
    found = response.step_response(step, base, 5e-12)
    assert found[0] == pytest.approx(0.0) and found[-1] > 0.98
    with pytest.raises(response.ResponseError, match="before the step"):
        response.step_response(np.concatenate([[1e-12], step[1:]]) + np.r_[1e-12, np.zeros(19)], base, 5e-12)
    with pytest.raises(response.ResponseError, match="step edge"):
        response.step_response(step, base, -5e-12)
    with pytest.raises(response.ResponseError, match="not a step response"):
        response.step_response(step[:8], base[:8], 5e-12)
    with pytest.raises(response.ResponseError, match="not settled"):
        response.transfer(np.linspace(0, 0.5, 50), PERIOD, [1e6])


def test_edges_pair_each_reference_with_its_fb_edge():
    text = "fb 0.5\nref 1.0\nfb 4001.5\nref 4001.0\nref 8001.0\nfb 8000.0\n" + "".join(
        f"ref {k * 4000 + 1.0}\nfb {k * 4000 + 2.0}\n" for k in range(3, 10)) + "ref 40001.0\n"
    ref, fb = response.edges(text)
    found = response.errors(ref, fb, PERIOD)
    assert found[:3] == pytest.approx([-0.5e-12, 0.5e-12, -1e-12])
    assert found.size == 10


def test_edges_refuse_garbled_or_missing_lines():
    with pytest.raises(response.ResponseError, match="not an edge time"):
        response.edges("ref 1.0x\n" * 10)
    with pytest.raises(response.ResponseError, match="8 of each"):
        response.edges("ref 1.0\nfb 2.0\n")
    with pytest.raises(response.ResponseError, match="half a period"):
        response.errors([0.0, 4e-9, 8e-9], [0.0, 8e-9], PERIOD)


# ---------------------------------------------------------------- block fits


def test_period_fit_finds_its_constants():
    codes = np.arange(64)
    period = 1e-10 + 5e-12 * codes + 2e-15 * codes ** 2
    found, miss = blocks.fit_period(codes, 1 / period)
    assert found["ring_p0"] == pytest.approx(1e-10, rel=1e-6)
    assert found["ring_p1"] == pytest.approx(5e-12, rel=1e-5)
    assert miss < 1e-9
    with pytest.raises(Exception, match="four or more"):
        blocks.fit_period([0, 1, 2], [1e9, 2e9, 3e9])


def test_control_curve_is_relative_to_the_centre_tap():
    vints = np.array([0.25, 0.325, 0.40])
    offset = vints - 0.325
    frequencies = 6e9 * (1 + 0.5 * offset + 2.0 * offset ** 2)
    found = blocks.control_curve(vints, frequencies)
    assert found["ring_a1"] == pytest.approx(0.5, rel=1e-6)
    assert found["ring_a2"] == pytest.approx(2.0, rel=1e-6)
    reversed_order = blocks.control_curve(vints[::-1], frequencies[::-1])
    assert reversed_order["ring_a1"] == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(Exception, match="0.325"):
        blocks.control_curve([0.25, 0.30, 0.40], frequencies)


def test_linear_pump_and_its_refusal():
    found = blocks.linear_pump(7 * 13e-6 + 4e-6, 14 * 13e-6 + 4e-6)
    assert found["iu"] == pytest.approx(13e-6) and found["ip_offset"] == pytest.approx(4e-6)
    with pytest.raises(Exception, match="grow"):
        blocks.linear_pump(14 * 13e-6, 7 * 13e-6)


def test_local_ring_reproduces_the_fit_about_its_point():
    values = dict(vprop_ref=0.35)
    values.update(closed_loop.local_ring(6e9, 0.30, 3.2e9, 1.5e9, 0.8e9))
    for vint in (0.28, 0.30, 0.33):
        for band in (0, 40):
            expected = 6e9 + 3.2e9 * (vint - 0.30) + 1.5e9 * (vint - 0.30) ** 2
            assert float(params.ring_frequency(values, band, vint)) == pytest.approx(expected, rel=1e-12)
    assert float(params.kvp_at(values, 5)) == pytest.approx(0.8e9, rel=1e-12)


def test_ring_phase_places_the_first_fb_edge():
    values = dict(vprop_ref=0.35, div_delay=100e-12)
    values.update(closed_loop.local_ring(6e9, 0.325, 3.2e9, 0.0, 0.8e9))
    phase = closed_loop.ring_phase(values, 0.325, 0.35, 4e-9)
    assert 2 - phase == pytest.approx(6e9 * 3.9e-9)
    with pytest.raises(closed_loop.LoopRunError):
        closed_loop.ring_phase(values, 0.325, 0.35, 0.05e-9)


def test_printed_values_and_their_refusals():
    assert verilate.printed("lock_s 7.1e-06\nband 14\n", ["lock_s", "band"]) == {"lock_s": 7.1e-6, "band": 14.0}
    with pytest.raises(verilate.ModelRunError, match="0 times"):
        verilate.printed("band 14\n", ["lock_s"])
    with pytest.raises(verilate.ModelRunError, match="2 times"):
        verilate.printed("band 14\nband 15\n", ["band"])
    with pytest.raises(verilate.ModelRunError, match="not a number"):
        verilate.printed("band x14\n", ["band"])


# ---------------------------------------------------------------- real-number runs


def test_real_number_step_from_lock_follows_the_linear_model(tmp_path):
    values = params.read_params(ROOT / "tests" / "cases" / "model_tt.txt")
    values.update(closed_loop.local_ring(6e9, 0.31, 3.2e9, 2e9, 0.8e9))
    values.update(ii_dn=values["ii_up"], ip_mismatch=0.0, ii_slope=0.0, iu=13e-6, ip_offset=0.0)
    step = 20e-12
    found, base = closed_loop.step_from_lock(tmp_path, values, dict(band=14, icp=3, ndiv=2), 0.31, values["vprop_ref"], 1e-12,
                                             step, 3, 20)
    assert base[0] == pytest.approx(1e-12, abs=2e-15)
    parameters = LoopParameters(n=24, f_ref=250e6, f0=6e9, kvi=3.2e9, kvp=0.8e9, ii=values["ii_up"], ip=130e-6, ci=values["ci"],
                                rp=values["rp"], cp=values["cp"], delay=values["div_delay"])
    expected = phase_error_trajectory(parameters, 0.0, step, 3, 20)
    assert found[3] == pytest.approx(step, rel=1e-3)
    assert np.max(np.abs(found - expected[:found.size])) < 0.01 * step


class TableRing(blocks.Ring):
    """A ring whose runs give a known table, f = 1 / (p0 + p1 code) scaled by (1 + 0.5 (vint - 0.325))."""

    def __init__(self, p0=1 / 10e9, p1=(1 / 2.4e9 - 1 / 10e9) / 63):
        self.vprop = 0.35
        self.p0, self.p1 = p0, p1
        self.runs = []

    def frequency(self, title, code, vint, vprop, slowest, fastest, settle, cycles, points):
        self.runs.append((title, code, vint))
        return (1 + 0.5 * (vint - 0.325)) / (self.p0 + self.p1 * code)


def test_nearest_band_picks_the_nearer_neighbour_either_way():
    oscillator = TableRing()
    f14, f15 = (1 / (oscillator.p0 + oscillator.p1 * code) for code in (14, 15))
    assert oscillator.nearest(0.7 * f14 + 0.3 * f15, 0.325)[0] == 14
    assert TableRing().nearest(0.3 * f14 + 0.7 * f15, 0.325)[0] == 15


def test_nearest_band_runs_at_the_given_tap_and_few_bands():
    oscillator = TableRing()
    band, found = oscillator.nearest(6e9, 0.30)
    assert {vint for _, _, vint in oscillator.runs} == {0.30}
    assert len(oscillator.runs) <= 9 and set(found) >= {0, 63, band}
    table = {code: (1 + 0.5 * (0.30 - 0.325)) / (oscillator.p0 + oscillator.p1 * code) for code in range(64)}
    assert band == min(table, key=lambda code: abs(table[code] - 6e9))


def test_sampled_table_reuses_the_search_runs():
    oscillator = TableRing()
    band, found = oscillator.nearest(6e9, 0.325)
    searched = len(oscillator.runs)
    table = oscillator.table(blocks.TABLE_CODES, found)
    assert set(table) == set(blocks.TABLE_CODES) | set(found) | {63}
    assert len(oscillator.runs) == searched + len(set(table) - set(found))
    for code, frequency in table.items():
        assert frequency == pytest.approx(1 / (oscillator.p0 + oscillator.p1 * code))
    period, miss = blocks.fit_period(sorted(table), [table[code] for code in sorted(table)])
    assert period["ring_p0"] == pytest.approx(oscillator.p0) and miss < 1e-9
    whole = TableRing().table()
    assert sorted(whole) == list(range(64))


def test_nearest_band_needs_running_end_bands():
    with pytest.raises(Exception, match="positive"):
        TableRing(p0=-1.0, p1=0.0).nearest(6e9, 0.325)
