import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim import frontend
from pllsim.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("frontend_bench", ROOT / "benches" / "frontend.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def pulses(up_lead, up_trail, dn_lead, dn_trail, vdd=0.7, edge=10e-12):
    time = np.arange(0, 3e-9, 0.5e-12)

    def ramp(t0):
        return np.clip((time - t0) / edge + 0.5, 0, 1)

    return time, vdd * (1 - ramp(up_lead) + ramp(up_trail)), vdd * (ramp(dn_lead) - ramp(dn_trail))


def test_edges_and_skews_of_known_pulses():
    time, up, dn = pulses(1.0e-9, 1.04e-9, 1.002e-9, 1.039e-9)
    found = frontend.pulse_edges(time, up, dn, 0.35, 0.5e-9)
    assert found == pytest.approx([1.0e-9, 1.04e-9, 1.002e-9, 1.039e-9], abs=0.05e-12)
    lead, trail, width = frontend.skews(*found)
    assert lead == pytest.approx(2e-12, abs=0.05e-12)
    assert trail == pytest.approx(-1e-12, abs=0.05e-12)
    assert width == pytest.approx(3e-12, abs=0.05e-12)


def test_skews_change_sign_when_up_and_dn_swap():
    time, up, dn = pulses(1.002e-9, 1.039e-9, 1.0e-9, 1.04e-9)
    lead, trail, width = frontend.skews(*frontend.pulse_edges(time, up, dn, 0.35, 0.5e-9))
    assert lead == pytest.approx(-2e-12, abs=0.05e-12)
    assert width == pytest.approx(-3e-12, abs=0.05e-12)


def test_missing_pulse_fails():
    time, up, dn = pulses(1.0e-9, 1.04e-9, 1.002e-9, 1.039e-9)
    with pytest.raises(MeasureError):
        frontend.pulse_edges(time, up, np.zeros_like(dn), 0.35, 0.5e-9)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.skews(1.04e-9, 1.0e-9, 1.0e-9, 1.04e-9)


def test_phase_offset_from_a_known_gain():
    # 40 uA for 20 ps more gives 0.8 fC; 0.04 fC aligned is then 1 ps
    assert frontend.phase_offset(0.04e-15, 0.84e-15, 20e-12) == pytest.approx(1e-12)
    assert frontend.phase_offset(-0.08e-15, 0.72e-15, 20e-12) == pytest.approx(-2e-12)


def test_phase_offset_with_a_gain_of_the_wrong_sign_fails():
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.phase_offset(0.84e-15, 0.04e-15, 20e-12)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.phase_offset(np.nan, 0.8e-15, 20e-12)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.phase_offset(0.0, 0.8e-15, 0.0)


def test_worst_signed_keeps_the_sign_in_both_orders():
    assert frontend.worst_signed([0.3, -1.2, 0.9]) == pytest.approx(-1.2)
    assert frontend.worst_signed([-1.2, 0.9, 0.3]) == pytest.approx(-1.2)
    assert frontend.worst_signed([0.9, 1.5, -1.2]) == pytest.approx(1.5)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.worst_signed([])


def test_deck_holds_vint_and_leads_the_reference():
    text = bench.deck(0.2, 20e-12, include="* cells\n")
    assert "vint vint 0 0.2" in text
    ref = float(text.split("vrefsource refsource 0 pulse(0 {vdd} ")[1].split()[0])
    fb = float(text.split("vfbsource fbsource 0 pulse(0 {vdd} ")[1].split()[0])
    assert fb - ref == pytest.approx(20e-12)


def test_deck_wires_the_blocks_as_the_upper_level_does():
    top = (ROOT / "analog" / "txpll.sp").read_text()
    block = top.split(".subckt txpll_front")[1].split(".ends")[0]
    wanted = [line.split()[1:] for line in block.splitlines() if line.startswith("x")]
    text = bench.deck(0.325, include="* cells\n")
    placed = {line.split()[-1]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}
    assert len(wanted) == 5
    for ports in wanted:
        ports = ["0" if port == "vss" else port for port in ports]
        assert placed[ports[-1]] == ports


def test_operating_point_holds_the_detector_in_reset():
    held = dict(item.split("=") for item in frontend.reset_state().split())
    assert held["v(xpfd.up_q)"] == held["v(xpfd.dn_q)"] == "{0*vdd}"
    assert held["v(xpfd.up_qb)"] == held["v(xpfd.rstb)"] == "{1*vdd}"
    assert held["v(xpfd.rst)"] == "{0*vdd}"
    assert (held["v(upb)"], held["v(dn)"], held["v(up)"], held["v(dnb)"]) == ("{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}")
    assert f".ic {frontend.reset_state()}" in bench.deck(0.325, include="* cells\n")


def test_every_held_node_is_in_the_detector():
    text = (ROOT / "build" / "netlist" / "pfd.spice").read_text().lower()
    nodes = {word for line in text.splitlines() if line.startswith("n") for word in line.split()[1:5]}
    held = [item.split("=")[0][2:-1] for item in frontend.reset_state().split()]
    inside = [node.split(".", 1)[1] for node in held if node.startswith("xpfd.")]
    assert len(inside) == 19
    assert set(inside) <= nodes


def cycle_waves(charge_pulse, idle=-2e-10, step=2e-12, stop=None, vdd=0.7):
    stop = stop or bench.EDGE_AT + bench.TAIL
    time = np.arange(0, stop + step / 2, step)
    ref = vdd * np.clip((time - bench.EDGE_AT) / 20e-12 + 0.5, 0, 1)
    start = bench.EDGE_AT + 30e-12
    current = idle + np.where((time >= start) & (time < start + 40e-12), charge_pulse / 40e-12, 0.0)
    return time, {"ref": ref, "current": current}


def test_one_cycle_charge_of_a_known_pulse(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    time, waves = cycle_waves(0.04e-15)
    edge, charge = bench.one_cycle(time, waves, 0.0)
    assert edge == pytest.approx(bench.EDGE_AT, abs=0.1e-12)
    assert charge == pytest.approx(0.04e-15 - 2e-10 * bench.PERIOD, abs=0.002e-15)
    time, waves = cycle_waves(-0.04e-15)
    assert bench.one_cycle(time, waves, 0.0)[1] == pytest.approx(-0.04e-15 - 2e-10 * bench.PERIOD, abs=0.002e-15)


def test_one_cycle_without_an_edge_fails(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    time, waves = cycle_waves(0.04e-15)
    waves["ref"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        bench.one_cycle(time, waves, 0.0)


def test_cycle_charges_of_known_pulses():
    # a 0.1 fC pulse after the first edge, then a 0.3 fC pulse after the second, on a 2 pA idle current
    period, step = 4e-9, 2e-12
    time = step * np.arange(6000)
    current = np.full_like(time, 2e-12)
    for first, charge in ((500, 0.1e-15), (2500, 0.3e-15)):
        current[first:first + 20] += charge / 40e-12
    found = frontend.cycle_charges(time, current, [1e-9, 5e-9, 9e-9], period)
    assert found == pytest.approx([0.1e-15 + 2e-12 * period, 0.3e-15 + 2e-12 * period], abs=0.001e-15)


def test_cycle_charges_need_whole_cycles():
    time = np.linspace(0, 7.5e-9, 3751)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.cycle_charges(time, np.zeros_like(time), [1e-9], 4e-9)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.cycle_charges(time, np.zeros_like(time), [5e-9, 1e-9], 4e-9)
    with pytest.raises(ValueError):
        frontend.cycle_charges(time, np.zeros_like(time), [5e-9, 9e-9], 4e-9)


def test_settled_charge_is_the_mean_of_agreeing_cycles():
    assert frontend.settled_charge([0.1e-15, 0.1005e-15], 1e-18) == pytest.approx(0.10025e-15)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.settled_charge([0.1e-15, 0.11e-15], 1e-18)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.settled_charge([0.1e-15], 1e-18)
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.settled_charge([0.1e-15, np.nan], 1e-18)


def test_zero_crossing_of_a_known_line_in_both_orders():
    # 0.035 fC a picosecond, zero at -0.6 ps
    errors = [-1.5e-12, 1.5e-12]
    charges = [0.035e-15 * (error / 1e-12 + 0.6) for error in errors]
    assert frontend.zero_crossing(errors, charges) == pytest.approx(-0.6e-12)
    assert frontend.zero_crossing(errors[::-1], charges[::-1]) == pytest.approx(-0.6e-12)
    assert frontend.zero_crossing([-4e-12, 0.0], [-0.06e-15, 0.07e-15]) == pytest.approx(-4e-12 + 0.06 / 0.13 * 4e-12)


def test_zero_crossing_of_a_falling_or_garbled_line_fails():
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.zero_crossing([-1.5e-12, 1.5e-12], [0.05e-15, -0.05e-15])
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.zero_crossing([1e-12, 1e-12], [0.05e-15, 0.06e-15])
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.zero_crossing([1e-12], [0.05e-15])
    with pytest.raises(frontend.FrontendMeasureError):
        frontend.zero_crossing([-1e-12, np.nan], [0.05e-15, 0.06e-15])


def test_divider_deck_drives_fb_from_the_counter():
    text = bench.divider_deck(0.297, 28, 4, 1.5e-9, 14e-9, include="* cells\n")
    placed = {line.split()[-1]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}
    assert placed["div_count"] == ["ck4", "ndiv1", "ndiv0", "fb", "vcount", "0", "div_count"]
    assert placed["pfd"][:2] == ["ref", "fb"]
    assert "vfbsource" not in text and "vint vint 0 0.297" in text
    # ndiv = 3 for N = 28, the clock at 7 x 250 MHz, icp 4 on the driver cells
    assert "vndiv1 ndiv1 0 pwl(0 0 1e-10 {1*vdd})" in text and "vndiv0 ndiv0 0 pwl(0 0 1e-10 {1*vdd})" in text
    ck4 = text.split("vck4source ck4source 0 pulse(")[1].split(")")[0].split()
    assert float(ck4[-1]) == pytest.approx(4e-9 / 7)
    assert "vicp2_b icp2_b 0 {0*vdd}" in text and "vicp0_b icp0_b 0 {1*vdd}" in text
    assert float(text.split("vrefsource refsource 0 pulse(0 {vdd} ")[1].split()[0]) == pytest.approx(1.5e-9)
