import sys
from pathlib import Path

import numpy as np
import pytest

from pllsim import pfd
from pllsim.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pfd as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 4e-9
VDD = 0.7


def train(starts, widths, stop=4 * PERIOD, step=0.1e-12, edge=10e-12):
    """A pulse train with straight edges of 10 ps, crossing half supply at each start and start + width."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        value += VDD * (rise - fall)
    return time, value


def pulses_of(starts, widths):
    time, value = train(starts, widths)
    return pfd.pulses(time, value, VDD / 2)


STARTS = [1e-9, 5e-9, 9e-9]


def test_pulses_find_rise_and_fall():
    found = pulses_of(STARTS, [30e-12] * 3)
    assert found[:, 0] == pytest.approx(STARTS, abs=0.05e-12)
    assert found[:, 1] - found[:, 0] == pytest.approx([30e-12] * 3, abs=0.05e-12)


def test_pulses_after_start_and_a_pulse_cut_by_the_end():
    time, value = train(STARTS + [15.99e-9], [30e-12] * 4)
    found = pfd.pulses(time, value, VDD / 2, start=4e-9)
    assert found[:, 0] == pytest.approx(STARTS[1:], abs=0.05e-12)


def test_on_time_is_the_mean_of_up_and_dn():
    up, dn = pulses_of(STARTS, [30e-12] * 3), pulses_of(STARTS, [40e-12] * 3)
    assert pfd.on_time(up, dn) == pytest.approx(35e-12, abs=0.05e-12)
    assert pfd.on_time(dn, up) == pytest.approx(35e-12, abs=0.05e-12)


def test_up_minus_dn_keeps_its_sign():
    early = [start - 20e-12 for start in STARTS]
    up, dn = pulses_of(early, [55e-12] * 3), pulses_of(STARTS, [35e-12] * 3)
    assert pfd.up_minus_dn(up, dn) == pytest.approx(20e-12, abs=0.05e-12)
    assert pfd.up_minus_dn(dn, up) == pytest.approx(-20e-12, abs=0.05e-12)


def test_edge_skew_takes_the_worst_edge_in_either_order():
    up = pulses_of(STARTS, [30e-12] * 3)
    dn = pulses_of([STARTS[0], STARTS[1] + 0.3e-12, STARTS[2]], [30e-12, 29.7e-12, 31.2e-12])
    assert pfd.edge_skew(up, dn) == pytest.approx(1.2e-12, abs=0.02e-12)
    assert pfd.edge_skew(dn, up) == pytest.approx(1.2e-12, abs=0.02e-12)
    assert pfd.edge_skew(up, up) == pytest.approx(0, abs=1e-16)


def test_a_missing_pulse_fails_instead_of_shifting_the_pairs():
    up = pulses_of(STARTS, [30e-12] * 3)
    dn = pulses_of(STARTS[:1] + STARTS[2:], [30e-12] * 2)
    with pytest.raises(MeasureError):
        pfd.on_time(up, dn)
    with pytest.raises(MeasureError):
        pfd.edge_skew(up, pulses_of([], []))


def test_garbled_waveforms_fail():
    time, value = train(STARTS, [30e-12] * 3)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        pfd.pulses(time, value, VDD / 2)
    with pytest.raises(MeasureError):
        pfd.pulses(time[::-1], value, VDD / 2)


def test_kit_cells_are_rewritten_for_the_osdi_models():
    text = pfd.kit_cells(["INVx1_CASE"], CASES / "pfd_kit_cell.sp")
    assert ".subckt INVx1_CASE VSS VDD A Y" in text
    assert ".subckt PM_INVx1_CASE%A vss 5 1" in text
    assert "NM0 Y N_A_1 VSS VSS nmos_lvt L=2e-08 nfin=2" in text
    assert "W=" not in text and "$" not in text
    assert "r1 5 1 3.5\n" in text
    assert "SPAREx1_CASE" not in text
    assert text.count(".subckt") == text.count(".ends") == 2


def test_a_cell_that_is_not_in_the_kit_fails():
    with pytest.raises(MeasureError):
        pfd.kit_cells(["nokit_INVx1"], CASES / "pfd_kit_cell.sp")


def test_kit_cells_are_added_only_where_the_netlists_lack_them(monkeypatch, tmp_path):
    leaf, kit = tmp_path / "leaf.spice", tmp_path / "kit.spice"
    leaf.write_text(".subckt leaf a b\nR1 a b 1\n.ends\n")
    kit.write_text(".subckt INVx1_CASE VSS VDD A Y\n.ends\n")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(pfd, "KIT_NETLIST", CASES / "pfd_kit_cell.sp")
    monkeypatch.setattr(pfd.spice, "netlist_include", lambda: f".include {leaf}\n.include {kit}\n")
    assert pfd.with_kit_cells(["INVx1_CASE"]) == f".include {leaf}\n.include {kit}\n"
    monkeypatch.setattr(pfd.spice, "netlist_include", lambda: f".include {leaf}\n")
    assert ".subckt INVx1_CASE VSS VDD A Y" in pfd.with_kit_cells(["INVx1_CASE"])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(leaf))
    with pytest.raises(pfd.spice.SimulationError):
        pfd.with_kit_cells(["INVx1_CASE"])
    monkeypatch.setattr(pfd.spice, "netlist_include", lambda: f".include {tmp_path / 'missing.spice'}\n")
    with pytest.raises(pfd.spice.SimulationError):
        pfd.with_kit_cells(["INVx1_CASE"])


def test_the_kit_driver_is_found_on_this_machine():
    text = pfd.kit_cells([bench.DRIVER])
    assert f".subckt {bench.DRIVER} VSS VDD A Y" in text
    assert text.count("pmos_lvt") == 2 and text.count("nmos_lvt") == 2


def test_an_early_reference_leads_fb_in_the_deck(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(bench.pfd, "with_kit_cells", lambda names: "")

    def delay(deck, source):
        line = next(line for line in deck.splitlines() if line.startswith(source + " "))
        return float(line.split("pulse(")[1].split()[2])

    early = bench.deck(bench.CASES["early"])
    assert delay(early, "vref") == pytest.approx(delay(early, "vfb") - 20e-12, abs=1e-15)
    late = bench.deck(bench.CASES["late"])
    assert delay(late, "vref") == pytest.approx(delay(late, "vfb") + 20e-12, abs=1e-15)
