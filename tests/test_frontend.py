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
