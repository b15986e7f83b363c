import sys
from pathlib import Path

import numpy as np
import pytest

from pllsim.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lpf as bench  # noqa: E402


def exponential(start_volts, target, tau, enable=1e-9, stop=300e-9, step=50e-12):
    time = np.arange(0, stop, step)
    value = np.where(time < enable, start_volts, target + (start_volts - target) * np.exp(-(time - enable) / tau))
    return time, value


def test_settling_time_of_an_exponential():
    # From 0.20 V to 0.40 V with 25 ns: 25 ns x ln(200 mV / 1 mV)
    time, value = exponential(0.20, 0.40, 25e-9)
    assert bench.settling_time(time, value, 0.40, 1e-3, 1e-9) == pytest.approx(25e-9 * np.log(200), rel=2e-3)
    time, value = exponential(0.45, 0.25, 12.5e-9)
    assert bench.settling_time(time, value, 0.25, 1e-3, 1e-9) == pytest.approx(12.5e-9 * np.log(200), rel=2e-3)


def test_settling_time_counts_the_last_excursion():
    time, value = exponential(0.20, 0.40, 10e-9)
    value = value + np.where((time > 120e-9) & (time < 121e-9), 3e-3, 0)
    assert bench.settling_time(time, value, 0.40, 1e-3, 1e-9) == pytest.approx(120e-9, abs=0.1e-9)


def test_settling_time_fails_when_the_end_is_outside():
    time, value = exponential(0.20, 0.40, 100e-9)
    with pytest.raises(MeasureError):
        bench.settling_time(time, value, 0.40, 1e-3, 1e-9)
    time, value = exponential(0.20, 0.40, 10e-9)
    value[500] = np.nan
    with pytest.raises(MeasureError):
        bench.settling_time(time, value, 0.40, 1e-3, 1e-9)
    with pytest.raises(MeasureError):
        bench.settling_time(time, value[:-1], 0.40, 1e-3, 1e-9)


def test_port_values_from_known_impedances():
    frequency, ci, rp, cp = 5.5e6, 40e-12, 10e3, 0.4e-12
    omega = 2 * np.pi * frequency
    vint = 1 / (1j * omega * ci)
    vprop = 1 / (1 / rp + 1j * omega * cp)
    found = bench.port_values(frequency, vint, vprop)
    assert found == pytest.approx((ci, rp, cp), rel=1e-9)
    found = bench.port_values(frequency, vint / 2, 1 / (1 / (2 * rp) + 1j * omega * 4 * cp))
    assert found == pytest.approx((2 * ci, 2 * rp, 4 * cp), rel=1e-9)


def test_port_values_reject_what_is_no_rc():
    with pytest.raises(MeasureError):
        bench.port_values(5.5e6, 1j * 100.0, 10e3)
    with pytest.raises(MeasureError):
        bench.port_values(5.5e6, -1j * 700.0, -1j * 7e4)
    with pytest.raises(MeasureError):
        bench.port_values(0.0, -1j * 700.0, 10e3)


def test_worst_keeps_the_sign_in_either_order():
    assert bench.worst([0.1e-9, -0.5e-9]) == -0.5e-9
    assert bench.worst([-0.5e-9, 0.1e-9]) == -0.5e-9
    assert bench.worst([0.5e-9, -0.1e-9]) == 0.5e-9
    assert bench.worst([-0.1e-9, 0.5e-9]) == 0.5e-9
    with pytest.raises(MeasureError):
        bench.worst([])


def test_printed_values_and_a_missing_or_garbled_one(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text("i(vmeter) = -1.250555215e-12\nv(vprop) = 3.5e-01\n")
    assert bench.printed(path, ["i(vmeter)", "v(vprop)"]) == [-1.250555215e-12, 0.35]
    with pytest.raises(bench.spice.SimulationError):
        bench.printed(path, ["i(vdd)"])
    path.write_text("i(vmeter) = nokit\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.printed(path, ["i(vmeter)"])
    with pytest.raises(bench.spice.SimulationError):
        bench.printed(tmp_path / "missing.txt", ["i(vmeter)"])


def test_codes_select_their_taps(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.TAPS == {"00": "tap_low", "01": "tap_mid", "10": "tap_high"}
    assert bench.selects("10") == "vsel1 sel1 0 {vdd}\nvsel0 sel0 0 {0}\n"
    assert bench.selects("01") == "vsel1 sel1 0 {0}\nvsel0 sel0 0 {vdd}\n"
    guess = bench.guesses("01")
    assert "v(xdut.mid_on)=0.7" in guess and "v(xdut.low_on)=0 " in guess and "v(xdut.high_on)=0 " in guess
    assert "v(xdut.enable_on)=0" in guess
    assert "v(xdut.high_on)=0.7" in bench.guesses("11")
