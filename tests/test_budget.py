import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import budget
from model.loop import LoopParameters, open_loop

ROOT = Path(__file__).resolve().parent.parent
# loop of model_tt.txt at N = 24, icp 2
LOOP = LoopParameters(n=24, f_ref=250e6, f0=6e9, kvi=2.80e9, kvp=0.784e9, ii=38.8e-6, ip=112.7e-6, ci=40e-12, rp=10e3,
                      cp=0.4e-12, delay=106e-12)
T_ON = 34e-12
BAND = np.logspace(5, 8, 601)


def sources(**changes):
    frequency = np.logspace(4, 9, 51)
    values = dict(corner="tt", band=14, vint=0.31, vprop=0.35, icp=2, frequency=frequency, pump_int=np.full(51, 4e-23),
                  pump_prop=np.full(51, 3e-22), filter_vprop=np.full(51, 1.6e-16), ring_frequency=6e9, ring_white=3e-17,
                  ring_flicker=1e-17, ring_flicker_exponent=1.0, ring_bias_gain=-0.9, ring_bias=np.full(51, 1.6e-16),
                  buffer_edge=0.6e-12)
    values.update(changes)
    return budget.NoiseSources(**values)


def quiet(parameters=LOOP, factor=1e-6):
    """The same loop with almost no gain, so nothing is corrected inside the band."""
    return parameters.scaled(ii=factor, ip=factor)


def test_ring_passes_above_the_bandwidth_and_is_held_below():
    paths = budget.transfers(LOOP, [1e3, 1e8])
    assert paths["ring"][0] < 1e-6
    assert budget.transfers(quiet(), [1e8])["ring"][0] == pytest.approx(1, abs=1e-5)
    assert budget.transfers(LOOP, [1e8])["ring"][0] == pytest.approx(1, abs=0.2)


def test_reference_passes_below_the_bandwidth():
    assert budget.transfers(LOOP, [1e3])["reference"][0] == pytest.approx(1, abs=1e-6)
    assert budget.transfers(quiet(), [1e8])["reference"][0] < 1e-9


def test_integral_pump_noise_is_cancelled_by_the_pump_itself_at_low_frequency():
    # a noise current i at vint is balanced by the integral pump, so the error is i / (Ii fref)
    assert budget.transfers(LOOP, [1e3])["pump_int"][0] == pytest.approx(1 / (LOOP.ii * LOOP.f_ref) ** 2, rel=1e-3)


def test_forward_paths_are_the_loop_gain_of_model_loop():
    s = 2j * np.pi * np.logspace(4, 8, 9)
    paths = budget.forward_paths(LOOP)
    gain = LOOP.f_ref * (LOOP.ii * paths["pump_int"](s) + LOOP.ip * paths["pump_prop"](s))
    assert gain == pytest.approx(open_loop(LOOP, s) * np.exp(s * LOOP.delay), rel=1e-9)
    # a voltage on vprop acts as the proportional pump's current through Rp || Cp
    assert paths["filter"](s) * LOOP.rp / (1 + s * LOOP.rp * LOOP.cp) == pytest.approx(paths["pump_prop"](s), rel=1e-9)


def test_a_source_twice_as_large_gives_root_two():
    first = budget.jitter(sources(), LOOP, T_ON)
    second = budget.jitter(sources(pump_prop=np.full(51, 6e-22)), LOOP, T_ON)
    assert second["sources"]["pump_prop"] == pytest.approx(np.sqrt(2) * first["sources"]["pump_prop"], rel=1e-9)
    assert second["sources"]["pump_int"] == pytest.approx(first["sources"]["pump_int"], rel=1e-12)
    assert second["rms_s"] ** 2 == pytest.approx(first["rms_s"] ** 2 + first["sources"]["pump_prop"] ** 2, rel=1e-9)


def test_pumps_scale_with_their_duty():
    first = budget.jitter(sources(), LOOP, T_ON)
    second = budget.jitter(sources(), LOOP, 2 * T_ON)
    for name in ("pump_int", "pump_prop"):
        assert second["sources"][name] == pytest.approx(np.sqrt(2) * first["sources"][name], rel=1e-9)
    assert second["sources"]["ring_white"] == pytest.approx(first["sources"]["ring_white"], rel=1e-12)


def test_free_ring_white_noise_integrates_to_its_known_value():
    result = budget.jitter(sources(), quiet(), T_ON)
    known = 3e-17 / (4 * np.pi ** 2) * (1 / 1e5 - 1 / 1e8)
    assert result["sources"]["ring_white"] ** 2 == pytest.approx(known, rel=1e-3)


def test_ring_flicker_follows_its_exponent():
    grid = np.array([1e6, 4e6])
    rates = budget.ring_rate_psd(sources(ring_flicker_exponent=1.0), grid)["ring_flicker"]
    assert rates == pytest.approx([1e-17, 0.25e-17])
    rates = budget.ring_rate_psd(sources(ring_flicker_exponent=1.5), grid)["ring_flicker"]
    assert rates == pytest.approx([1e-17, 1e-17 / 8])


def test_buffer_adds_its_edge_noise_flat():
    result = budget.jitter(sources(), LOOP, T_ON)
    assert result["sources"]["buffer"] ** 2 == pytest.approx(2 * 0.6e-12 ** 2 / 6e9 * (1e8 - 1e5), rel=1e-9)


def test_reference_floor():
    assert budget.reference_psd(250e6, -150) == pytest.approx(2e-15 / (2 * np.pi * 250e6) ** 2)
    low = budget.jitter(sources(), LOOP, T_ON, reference_dbc=-150)["sources"]["reference"]
    high = budget.jitter(sources(), LOOP, T_ON, reference_dbc=-140)["sources"]["reference"]
    assert high == pytest.approx(np.sqrt(10) * low, rel=1e-9)


def test_total_is_the_sum_of_the_sources_in_power():
    result = budget.jitter(sources(), LOOP, T_ON)
    assert set(result["psd"]) == set(budget.SOURCES)
    assert result["rms_s"] ** 2 == pytest.approx(sum(value ** 2 for value in result["sources"].values()), rel=1e-9)


def test_worst_divide_ratio_in_both_orders():
    assert budget.worst_n({16: {"rms_s": 1e-12}, 28: {"rms_s": 2e-12}}) == 28
    assert budget.worst_n({28: {"rms_s": 1e-12}, 16: {"rms_s": 2e-12}}) == 16
    with pytest.raises(budget.BudgetError):
        budget.worst_n({})


def test_bad_inputs_fail():
    with pytest.raises(budget.BudgetError):
        sources(pump_int=np.full(51, -1e-23))
    with pytest.raises(budget.BudgetError):
        sources(filter_vprop=np.full(50, 1e-16))
    with pytest.raises(budget.BudgetError):
        sources(ring_white=float("nan"))
    with pytest.raises(budget.BudgetError):
        sources(ring_flicker_exponent=2.0)
    with pytest.raises(budget.BudgetError):
        budget.jitter(sources(), LOOP, 0.0)
    with pytest.raises(budget.BudgetError):
        budget.jitter(sources(), LOOP, 5e-9)
    with pytest.raises(budget.BudgetError):
        budget.jitter(sources(frequency=np.logspace(5.5, 9, 51)), LOOP, T_ON)
    with pytest.raises(budget.BudgetError):
        budget.transfers(LOOP, [1e6, 200e6])
    with pytest.raises(budget.BudgetError):
        budget.jitter(sources(), {"n": 24}, T_ON)


def test_sources_go_through_json():
    original = sources(detail={"kvi_isf": np.float64(2.9e9), "isf": np.arange(3.0)})
    data = json.loads(json.dumps(original.to_dict()))
    back = budget.NoiseSources.from_dict(data)
    assert back.ring_white == original.ring_white and back.detail["isf"] == [0.0, 1.0, 2.0]
    assert budget.jitter(back, LOOP, T_ON)["rms_s"] == pytest.approx(budget.jitter(original, LOOP, T_ON)["rms_s"])
    for broken in ({key: value for key, value in data.items() if key != "ring_white"}, dict(data, ring_white="fast"),
                   dict(data, extra=1), dict(data, pump_int=["low"] * 51), [1, 2]):
        with pytest.raises(budget.BudgetError):
            budget.NoiseSources.from_dict(broken)


def test_record_is_written_read_and_drawn(tmp_path):
    path = tmp_path / "budget.json"
    runs = {24: (LOOP, T_ON), 16: (replace(LOOP, n=16, f0=4e9, kvi=1.9e9, kvp=0.52e9), T_ON)}
    record = budget.write_record(path, sources(), runs, notes=["synthetic"])
    read = budget.read_record(path)
    assert read["corner"] == "tt" and set(read["results"]) == {"16", "24"}
    assert read["worst"]["n"] == record["worst"]["n"]
    assert read["results"]["24"]["rms_s"] == pytest.approx(budget.jitter(sources(), LOOP, T_ON)["rms_s"])
    picture = tmp_path / "phase_noise.png"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "budget_plot.py"), str(path), str(picture)], check=True)
    assert picture.stat().st_size > 5000
    failed = subprocess.run([sys.executable, str(ROOT / "scripts" / "budget_plot.py"), str(path), str(picture), "--n", "20"])
    assert failed.returncode != 0


def test_broken_records_fail(tmp_path):
    path = tmp_path / "budget.json"
    with pytest.raises(budget.BudgetError):
        budget.read_record(path)
    path.write_text("{not json")
    with pytest.raises(budget.BudgetError):
        budget.read_record(path)
    budget.write_record(path, sources(), {24: (LOOP, T_ON)})
    record = json.loads(path.read_text())
    del record["results"]["24"]["psd"]["ring_bias"]
    path.write_text(json.dumps(record))
    with pytest.raises(budget.BudgetError):
        budget.read_record(path)
