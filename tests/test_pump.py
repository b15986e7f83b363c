import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllsim import pump, spice
from pllsim.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def load_mismatch_bench():
    spec = importlib.util.spec_from_file_location("pump_mc_bench", ROOT / "benches" / "pump_mc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mismatch_bench = load_mismatch_bench()
VINT = np.linspace(0.20, 0.45, 51)


def sloped(slope_per_volt, centre=0.325, current=40e-6):
    """A DN current that leaves UP by slope_per_volt (relative) away from centre."""
    return np.full_like(VINT, current), current * (1 + slope_per_volt * (VINT - centre))


# mismatch over the sweep

def test_mismatch_is_taken_against_the_mean():
    assert pump.signed_mismatch_pct([41e-6], [39e-6])[0] == pytest.approx(5.0)
    assert pump.signed_mismatch_pct([39e-6], [41e-6])[0] == pytest.approx(-5.0)
    assert pump.signed_mismatch_pct([-41e-6], [39e-6])[0] == pytest.approx(5.0)


def test_worst_mismatch_is_found_at_either_end():
    # with the zero off centre the two ends differ, once on each side
    iup, idn = sloped(0.16, centre=0.30)
    low_end = 100 * (1 - (1 + 0.16 * (0.20 - 0.30))) / (0.5 * (2 + 0.16 * (0.20 - 0.30)))
    high_end = 100 * (1 - (1 + 0.16 * (0.45 - 0.30))) / (0.5 * (2 + 0.16 * (0.45 - 0.30)))
    assert abs(high_end) > abs(low_end)
    assert pump.worst_mismatch_pct(VINT, iup, idn) == pytest.approx(abs(high_end), rel=1e-9)
    iup, idn = sloped(0.16, centre=0.35)
    low_end = 100 * (1 - (1 + 0.16 * (0.20 - 0.35))) / (0.5 * (2 + 0.16 * (0.20 - 0.35)))
    assert pump.worst_mismatch_pct(VINT, iup, idn) == pytest.approx(abs(low_end), rel=1e-9)


def test_worst_mismatch_is_the_same_with_up_and_dn_swapped():
    iup, idn = sloped(0.3, centre=0.28)
    assert pump.worst_mismatch_pct(VINT, iup, idn) == pytest.approx(pump.worst_mismatch_pct(VINT, idn, iup))


def test_worst_mismatch_looks_only_inside_the_range():
    voltage = np.linspace(0.15, 0.50, 71)
    iup = np.full_like(voltage, 40e-6)
    idn = np.where((voltage < 0.199) | (voltage > 0.451), 30e-6, 40.4e-6)
    assert pump.worst_mismatch_pct(voltage, iup, idn) == pytest.approx(100 * 0.4 / 40.2, rel=1e-6)


@pytest.mark.parametrize("voltage", [np.linspace(0.21, 0.45, 49), np.linspace(0.20, 0.44, 49)])
def test_sweep_short_of_the_range_fails(voltage):
    with pytest.raises(pump.PumpMeasureError):
        pump.worst_mismatch_pct(voltage, np.full_like(voltage, 4e-5), np.full_like(voltage, 4e-5))


def test_garbled_sweeps_fail():
    good = np.full_like(VINT, 4e-5)
    with pytest.raises(pump.PumpMeasureError):
        pump.worst_mismatch_pct(VINT[::-1], good, good)
    with pytest.raises(pump.PumpMeasureError):
        pump.worst_mismatch_pct(VINT, good[:-1], good)
    with pytest.raises(pump.PumpMeasureError):
        pump.worst_mismatch_pct(VINT, np.where(VINT > 0.3, np.nan, good), good)
    with pytest.raises(pump.PumpMeasureError):
        pump.worst_mismatch_pct(VINT, np.zeros_like(good), np.zeros_like(good))


def test_value_at_interpolates_inside_the_sweep_only():
    assert pump.value_at(VINT, 1e-4 * VINT, 0.3125) == pytest.approx(3.125e-5)
    with pytest.raises(pump.PumpMeasureError):
        pump.value_at(VINT, VINT, 0.46)


# charge per cycle

def pulse_current(amplitude, start, width, stop=4e-9, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    return time, np.where((time >= start) & (time < start + width), amplitude, 0.0)


def test_charge_of_a_known_pulse():
    time, current = pulse_current(40e-6, 1e-9, 40e-12)
    assert pump.net_charge(time, current, 0.5e-9, 3.5e-9) == pytest.approx(1.6e-15, rel=0.03)
    time, current = pulse_current(-20e-6, 1e-9, 40e-12)
    assert pump.net_charge(time, current, 0.5e-9, 3.5e-9) == pytest.approx(-0.8e-15, rel=0.03)


def test_charge_window_excludes_what_lies_outside():
    time, first = pulse_current(40e-6, 1e-9, 40e-12)
    _, second = pulse_current(-40e-6, 3e-9, 40e-12)
    assert pump.net_charge(time, first + second, 0.5e-9, 2.5e-9) == pytest.approx(1.6e-15, rel=0.03)
    assert pump.net_charge(time, first + second, 0.5e-9, 3.5e-9) == pytest.approx(0.0, abs=0.05e-15)


def test_charge_window_outside_the_run_fails():
    time, current = pulse_current(40e-6, 1e-9, 40e-12)
    with pytest.raises(pump.PumpMeasureError):
        pump.net_charge(time, current, 0.5e-9, 4.5e-9)
    with pytest.raises(pump.PumpMeasureError):
        pump.net_charge(time, current, 2e-9, 2e-9)


def test_worst_magnitude_in_both_orders():
    assert pump.worst_magnitude([0.01, -0.03, 0.02]) == pytest.approx(0.03)
    assert pump.worst_magnitude([-0.03, 0.01, 0.02]) == pytest.approx(0.03)
    assert pump.worst_magnitude([0.02, 0.01, -0.03]) == pytest.approx(0.03)
    with pytest.raises(pump.PumpMeasureError):
        pump.worst_magnitude([])
    with pytest.raises(pump.PumpMeasureError):
        pump.worst_magnitude([0.1, np.nan])


def test_spread_is_the_sample_standard_deviation():
    assert pump.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.sqrt(5 / 3))
    assert pump.spread([-2.0, 2.0]) == pytest.approx(np.sqrt(8))
    with pytest.raises(pump.PumpMeasureError):
        pump.spread([1.0])


# the bench's drive alignment and its sweep files

def pump_inputs(up_lead, up_trail, dn_lead, dn_trail, vdd=0.7, edge=10e-12):
    time = np.arange(0, 3e-9, 0.5e-12)

    def ramp(t0):
        return np.clip((time - t0) / edge + 0.5, 0, 1)

    upb = vdd * (1 - ramp(up_lead) + ramp(up_trail))
    dn = vdd * (ramp(dn_lead) - ramp(dn_trail))
    return time, upb, dn


def test_pump_edges_are_read_from_the_last_pulses():
    time, upb, dn = pump_inputs(2.0e-9, 2.04e-9, 2.001e-9, 2.043e-9)
    edges = bench.pump_edges(time, upb, dn, 0.35, 1.0e-9)
    assert edges == pytest.approx([2.0e-9, 2.04e-9, 2.001e-9, 2.043e-9], abs=0.05e-12)


def test_pump_edges_without_a_pulse_fail():
    time, upb, dn = pump_inputs(2.0e-9, 2.04e-9, 2.001e-9, 2.043e-9)
    with pytest.raises(MeasureError):
        bench.pump_edges(time, upb, np.zeros_like(dn), 0.35, 1.0e-9)


def test_pulse_source_puts_its_crossings_where_asked():
    words = bench.pulse(False, 1.0e-9, 1.04e-9).split("(")[1].rstrip(")").split()
    low, high, delay, rise, fall, flat = words[:6]
    assert (low, high) == ("0", "{vdd}")
    assert float(delay) + float(rise) / 2 == pytest.approx(1.0e-9)
    assert float(delay) + float(rise) + float(flat) + float(fall) / 2 == pytest.approx(1.04e-9)
    assert bench.pulse(True, 1.0e-9, 1.04e-9).split("(")[1].split()[:2] == ["{vdd}", "0"]


def write_sweep(path, voltage, current):
    np.savetxt(path, np.column_stack([voltage, current]))


def test_integral_currents_read_up_positive_and_dn_negative(tmp_path):
    write_sweep(tmp_path / "up.txt", VINT, np.full_like(VINT, 40e-6))
    write_sweep(tmp_path / "dn.txt", VINT, np.full_like(VINT, -39e-6))
    voltage, iup, idn = bench.integral_currents(tmp_path)
    assert iup[0] == pytest.approx(40e-6) and idn[0] == pytest.approx(39e-6)


def test_integral_currents_with_a_wrong_sign_fail(tmp_path):
    write_sweep(tmp_path / "up.txt", VINT, np.full_like(VINT, 40e-6))
    write_sweep(tmp_path / "dn.txt", VINT, np.full_like(VINT, 39e-6))
    with pytest.raises(spice.SimulationError):
        bench.integral_currents(tmp_path)


def test_integral_currents_from_garbled_files_fail(tmp_path):
    write_sweep(tmp_path / "up.txt", VINT, np.full_like(VINT, 40e-6))
    write_sweep(tmp_path / "dn.txt", VINT[:-3], np.full_like(VINT[:-3], -39e-6))
    with pytest.raises(spice.SimulationError):
        bench.integral_currents(tmp_path)
    (tmp_path / "dn.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        bench.integral_currents(tmp_path)
    (tmp_path / "dn.txt").write_text("0.2 1e-5 0.3\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        bench.integral_currents(tmp_path)


# the mismatch run's netlist copy

def subckt(name, devices):
    lines = [f".param cwire_{name}=0.15f", f".subckt {name} a vdd vss"]
    lines += [f"N{index} a a vss vss nmos_lvt nfin={fins} l=20n" for index, fins in enumerate(devices)]
    return "\n".join(lines + [".ends", ""])


def test_pump_cells_are_split_out_in_a_fixed_order():
    parts = {name: subckt(name, [2 + index, 4]) for index, name in enumerate(mismatch_bench.CELLS)}
    other = subckt("pfd", [3])
    forward = other + "".join(parts[name] for name in mismatch_bench.CELLS)
    backward = "".join(parts[name] for name in reversed(mismatch_bench.CELLS)) + other
    rest_forward, cells_forward = mismatch_bench.split_pump_cells(forward)
    rest_backward, cells_backward = mismatch_bench.split_pump_cells(backward)
    assert cells_forward == cells_backward
    assert cells_forward.index(".subckt pump_bias") < cells_forward.index(".subckt cp_int")
    assert ".subckt pfd" in rest_forward and ".subckt cp_int" not in rest_backward


def test_netlist_without_a_pump_cell_fails():
    text = subckt("pump_bias", [2]) + subckt("cp_int", [2])
    with pytest.raises(spice.SimulationError):
        mismatch_bench.split_pump_cells(text)
    text += subckt("cp_prop", [2]) + subckt("cp_prop", [2])
    with pytest.raises(spice.SimulationError):
        mismatch_bench.split_pump_cells(text)


# the built pump netlists and the bench's transient reading

def test_every_pump_device_has_the_one_gate_length():
    for leaf in ("pump_bias", "cp_int", "cp_prop"):
        text = (spice.NETLISTS / f"{leaf}.spice").read_text()
        devices = [line for line in text.splitlines() if line.startswith("N")]
        assert devices, f"no devices in {leaf}"
        lengths = {word for line in devices for word in line.split() if word.lower().startswith("l=")}
        assert lengths == {"l=20n"}, f"{leaf}: {lengths}"


@pytest.mark.parametrize("stack, source, drain, gate, fins", [
    ("Nsource_up", "vdd", "xup", "ibias_int", 288),
    ("Nsource_dn", "vss", "xdn", "nbias", 288),
    ("Ntail_p", "vdd", "tail_p", "ibias_int", 24),
])
def test_stacks_are_series_devices_with_tied_gates(stack, source, drain, gate, fins):
    # device lines: name d g s b model nfin= l=
    lines = [line.split() for line in (spice.NETLISTS / "cp_int.spice").read_text().splitlines()]
    devices = [words for words in lines if words and words[0].startswith(f"{stack}_")]
    assert len(devices) in (2, 6)
    # follow the chain from the source: each device's drain is the next one's source
    chain, net = [], source
    while len(chain) < len(devices):
        following = [words for words in devices if words[3] == net and words not in chain]
        assert len(following) == 1, f"{stack}: {len(following)} devices with their source on {net}"
        chain.append(following[0])
        net = following[0][1]
    assert net == drain
    assert {words[2] for words in chain} == {gate}
    assert {words[6] for words in chain} == {f"nfin={fins}"}
    assert {words[7] for words in chain} == {"l=20n"}


def write_transient(path, up_lead, up_trail, dn_lead, dn_trail, up_current, dn_current, idle=0.0, vdd=0.7,
                    edge=10e-12):
    """One UP and one DN pulse from the given edges, with UP and DN currents while they are on."""
    time = np.arange(0, bench.LEAD + bench.WIDTH + bench.TAIL + 0.05e-12, 0.1e-12)

    def ramp(t0):
        return np.clip((time - t0) / edge + 0.5, 0, 1)

    upb = vdd * (1 - ramp(up_lead) + ramp(up_trail))
    dn = vdd * (ramp(dn_lead) - ramp(dn_trail))
    current = np.full_like(time, idle)
    current += np.where((time >= up_lead) & (time < up_trail), up_current, 0.0)
    current -= np.where((time >= dn_lead) & (time < dn_trail), dn_current, 0.0)
    np.savetxt(path / "waves.txt", np.column_stack([time, current, time, upb, time, dn]))


def test_charge_and_drive_errors_of_a_known_transient(tmp_path, monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    lead = bench.LEAD
    write_transient(tmp_path, lead, lead + 40e-12, lead, lead + 40e-12, 40e-6, 39e-6)
    charge, errors = bench.read_charge(tmp_path, 0.0)
    assert charge == pytest.approx(0.04e-15, abs=0.003e-15)
    assert max(abs(error) for error in errors) < 0.05e-12
    write_transient(tmp_path, lead, lead + 42e-12, lead + 1e-12, lead + 40e-12, 40e-6, 40e-6)
    charge, errors = bench.read_charge(tmp_path, 0.0)
    assert charge == pytest.approx(40e-6 * 3e-12, abs=0.006e-15)
    assert errors[1] - errors[0] == pytest.approx(2e-12, abs=0.05e-12)
    assert errors[2] - errors[0] == pytest.approx(1e-12, abs=0.05e-12)


def test_idle_current_counts_over_the_whole_period(tmp_path, monkeypatch):
    # 1 nA for 4 ns is 0.004 fC on top of the pulses' 0.04 fC
    monkeypatch.setenv("CORNER", "tt")
    lead = bench.LEAD
    write_transient(tmp_path, lead, lead + 40e-12, lead, lead + 40e-12, 40e-6, 39e-6, idle=-1e-9)
    charge, _ = bench.read_charge(tmp_path, 0.0)
    assert charge == pytest.approx(0.036e-15, abs=0.0005e-15)


def test_transient_without_pulses_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    time = np.arange(0, bench.LEAD + bench.WIDTH + bench.TAIL + 1e-12, 1e-12)
    flat = np.zeros_like(time)
    np.savetxt(tmp_path / "waves.txt", np.column_stack([time, flat, time, flat + 0.7, time, flat]))
    with pytest.raises(MeasureError):
        bench.read_charge(tmp_path, 0.0)


# one pulse and the rest of its period

def idle_and_pulse(idle=-1e-10, amplitude=40e-6, start=0.3e-9, width=40e-12, stop=1.5e-9, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    return time, idle + np.where((time >= start) & (time < start + width), amplitude, 0.0)


def test_period_charge_adds_the_idle_rest():
    time, current = idle_and_pulse()
    charge = pump.charge_per_period(time, current, 0.2e-9, 1.5e-9, 4e-9, 0.1e-9, 1e-19)
    assert charge == pytest.approx(1.6e-15 - 1e-10 * 4e-9, rel=0.01)
    time, current = idle_and_pulse(idle=2e-10, amplitude=-20e-6)
    charge = pump.charge_per_period(time, current, 0.2e-9, 1.5e-9, 4e-9, 0.1e-9, 1e-19)
    assert charge == pytest.approx(-0.8e-15 + 2e-10 * 4e-9, rel=0.01)


def test_period_charge_with_an_unsettled_tail_fails():
    time, current = idle_and_pulse()
    current = current + np.where(time > 1.0e-9, -1e-9, 0.0)
    with pytest.raises(pump.PumpMeasureError):
        pump.charge_per_period(time, current, 0.2e-9, 1.5e-9, 4e-9, 0.1e-9, 1e-19)
    with pytest.raises(pump.PumpMeasureError):
        pump.charge_per_period(time, current, 0.2e-9, 5e-9, 4e-9, 0.1e-9, 1e-19)


def test_charge_ignores_ringing_of_alternate_sign():
    # 1 uA of ringing, one sign a step, which trap leaves on a held node's current
    time, current = idle_and_pulse()
    ringing = 1e-6 * (-1.0) ** np.arange(time.size)
    clean = pump.net_charge(time, current, 0.2004e-9, 1.4996e-9)
    assert pump.net_charge(time, current + ringing, 0.2004e-9, 1.4996e-9) == pytest.approx(clean, abs=1e-21)
