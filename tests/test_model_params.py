"""Parameter files of the real-number models, the ring's band-table fit and scripts/model_cases.py."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import params  # noqa: E402
import model_cases  # noqa: E402


def nominal_values(**changes):
    values = dict(f_ref=250e6, vdd=0.7, ring_p0=1.053e-10, ring_p1=3.89e-12, ring_p2=0.0, ring_a1=0.5, ring_a2=0.2,
                  kvp_ratio=0.25, ring_startup_s=20e-9, ii_up=40e-6, ii_dn=40e-6, ii_slope=0.0, iu=13e-6,
                  ip_offset=0.0, ip_mismatch=0.0, ci=40e-12, rp=10e3, cp=0.4e-12, vprop_ref=0.35, t_on=35e-12,
                  div_delay=60e-12, preset_tau=35e-9, preset_low=0.25, preset_mid=0.325, preset_high=0.40)
    values.update(changes)
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    params.write_params(path, nominal_values(), ["a test case"])
    assert path.read_text().startswith("# a test case\n")
    assert params.read_params(path) == pytest.approx(nominal_values(), rel=1e-8)


@pytest.mark.parametrize("text, message", [
    ("f_ref 250e6x\n", "not a number"),
    ("f_ref abc\n", "not a number"),
    ("f_ref 1 2\n", "one value"),
    ("f_ref\n", "one value"),
    ("f_ref nan\n", "not finite"),
    ("f_ref 1\nf_ref 2\n", "twice"),
])
def test_parameter_file_reader_refuses_garbled_lines(tmp_path, text, message):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(params.ParameterError, match=message):
        params.read_params(path, required=[])


def test_parameter_file_reader_refuses_missing_file_and_names(tmp_path):
    with pytest.raises(params.ParameterError, match="no parameter file"):
        params.read_params(tmp_path / "none.txt")
    path = tmp_path / "p.txt"
    values = nominal_values()
    del values["cp"]
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    with pytest.raises(params.ParameterError, match="missing cp"):
        params.read_params(path)


def test_band_table_fit_recovers_known_constants():
    known = dict(ring_p0=1.1e-10, ring_p1=3.7e-12, ring_p2=1.5e-14, ring_a1=0.48, ring_a2=-0.3)
    table = [(band, vint, float(params.ring_frequency(known, band, vint)))
             for band in (0, 21, 42, 63) for vint in (0.2, 0.325, 0.45)]
    fitted, miss = params.fit_band_table(table)
    assert fitted == pytest.approx(known, rel=1e-6)
    assert miss < 1e-9
    # a doubled curvature is not recovered as the known one
    table[0] = (0, 0.2, 1.02 * table[0][2])
    assert params.fit_band_table(table)[1] > 1e-3


def test_band_table_fit_refuses_a_short_or_flat_table():
    with pytest.raises(params.ParameterError):
        params.fit_band_table([(0, 0.2, 5e9), (1, 0.3, 5e9), (2, 0.4, 5e9), (3, 0.2, 4e9)])
    with pytest.raises(params.ParameterError):
        params.fit_band_table([(0, 0.325, 5e9), (21, 0.325, 4e9), (42, 0.325, 3e9), (63, 0.325, 2e9),
                               (63, 0.2, 1.9e9)])


# ---------------------------------------------------------------- the generator of tests/cases/model_*.txt

RING = dict(ring_p0=1.0e-10, ring_p1=4.9e-12, ring_p2=3.0e-15, ring_a1=0.5, ring_a2=1.8)


def write_runs(folder, corner="tt", drop=None):
    """A spec folder whose logs carry known figures."""
    for bench in ("ring", "pump", "loop", "lpf"):
        (folder / bench / corner).mkdir(parents=True)
    rows = ["code,low_ghz,high_ghz"]
    for code in range(64):
        low, high = (float(params.ring_frequency(RING, code, vint)) / 1e9 for vint in (0.20, 0.45))
        rows.append(f"{code},{low:.9f},{high:.9f}")
    (folder / "ring" / corner / "ring_bands.csv").write_text("\n".join(rows) + "\n")
    ring = ["bands nearest 4, 6, 7 GHz: 32, 15, 10"]
    for code, suffix in ((32, "4g"), (15, "6g"), (10, "7g")):
        ring.append(f"f_{suffix}_ghz = {float(params.ring_frequency(RING, code, 0.325)) / 1e9:.9f}")
    ring += ["kvi_6g = 3.2", "kvp_6g = 0.8", "startup_ns = 92.1034"]
    pump = ["ip_ua_icp0 = 88.0", "ip_ua_icp7 = 172.0", "prop_gain_ratio_up = 0.95", "prop_gain_ratio_dn = 1.05"]
    loop = ["* ring: band 14, vint 0.33 V for 6.0 GHz, Kvi 3.4 GHz/V, Kvp 0.8 GHz/V, divider delay 106.4 ps",
            "* pumps at the lock point: Ii 38.78 uA (up 38.700, down 38.900), Ip 125.32 uA"]
    lpf = ["preset_settle_ns = 91.3046", "tap_low_v = 0.25", "tap_mid_v = 0.325", "tap_high_v = 0.4",
           "vprop_ref_v = 0.35", "ci_pf = 40.0", "rp_kohm = 10.0", "cp_pf = 0.4"]
    for bench, lines in (("ring", ring), ("pump", pump), ("loop", loop), ("lpf", lpf)):
        lines = [line for line in lines if not (drop and line.startswith(drop))]
        (folder / bench / corner / "command.log").write_text("\n".join(lines) + "\n")


def test_generator_on_known_figures(tmp_path):
    write_runs(tmp_path)
    values, miss = model_cases.corner_values(tmp_path, "tt")
    assert miss < 1e-6
    for name, value in RING.items():
        assert values[name] == pytest.approx(value, rel=1e-4)
    assert values["kvp_ratio"] == pytest.approx(0.25)
    assert values["ring_startup_s"] == pytest.approx(92.1034e-9 / math.log(100))
    assert values["iu"] == pytest.approx(12e-6)
    assert values["ip_offset"] == pytest.approx(4e-6)
    # up gives less charge than down: a negative mismatch, not a positive one
    assert values["ip_mismatch"] == pytest.approx(-0.1)
    assert (values["ii_up"], values["ii_dn"]) == pytest.approx((38.7e-6, 38.9e-6))
    assert values["div_delay"] == pytest.approx(106.4e-12)
    assert values["preset_tau"] == pytest.approx(91.3046e-9 / math.log(200))
    assert values["t_on"] == pytest.approx(34.34e-12)
    assert values["vdd"] == 0.7 and values["ci"] == pytest.approx(40e-12) and values["rp"] == pytest.approx(10e3)


@pytest.mark.parametrize("drop", ["kvi_6g", "ip_ua_icp7", "* pumps", "preset_settle_ns", "bands nearest"])
def test_generator_refuses_a_missing_figure(tmp_path, drop):
    write_runs(tmp_path, drop=drop)
    with pytest.raises(params.ParameterError):
        model_cases.corner_values(tmp_path, "tt")


def test_generator_refuses_a_missing_log(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "lpf" / "tt" / "command.log").unlink()
    with pytest.raises(params.ParameterError):
        model_cases.corner_values(tmp_path, "tt")


def test_committed_cases_name_their_generator():
    for corner in ("tt", "ss", "ff"):
        path = ROOT / "tests" / "cases" / f"model_{corner}.txt"
        assert path.read_text().startswith(f"# written by scripts/model_cases.py for corner {corner}")
        values = params.read_params(path)
        assert values["vdd"] == model_cases.VDD[corner]


def test_cubic_term_moves_frequency_and_gain_by_its_own_shape():
    values = nominal_values()
    bent = nominal_values(ring_a3=-4.0)
    # at 0.325 V the term is zero with its slope, 0.125 V either side it moves by -4 x (+-0.125)^3
    assert params.ring_frequency(bent, 10, 0.325) == pytest.approx(params.ring_frequency(values, 10, 0.325))
    assert params.kvi_at(bent, 10, 0.325) == pytest.approx(params.kvi_at(values, 10, 0.325))
    term = params.period_term(values, 10)
    for vint, sign in ((0.45, -1), (0.20, 1)):
        shift = params.ring_frequency(bent, 10, vint) - params.ring_frequency(values, 10, vint)
        assert shift * term == pytest.approx(sign * 4.0 * 0.125 ** 3)
        assert (params.kvi_at(bent, 10, vint) - params.kvi_at(values, 10, vint)) * term == pytest.approx(-12.0 * 0.125 ** 2)


def test_vint_for_refuses_a_cubic_ring():
    with pytest.raises(params.ParameterError, match="ring_a3"):
        params.vint_for(nominal_values(ring_a3=1.0), 10, 5e9)
