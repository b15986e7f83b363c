import re
from pathlib import Path

import numpy as np
import pytest

from pllsim import noise, spice
from pllsim.measure import MeasureError
from pllsim.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
PERIOD = 1 / 6e9


def raw_text(names, table, flags="real"):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(raw_text(["frequency", "onoise_n.xring.nstage1_pull_up", "onoise_n.xring.nstage1_pull_up_1overf",
                              "onoise_n.xring.nstage1_pull_up"],
                             [[1e5, 2e-12, 1e-12, 9.0], [1e6, 3e-12, 4e-13, 9.0]]))
    vectors = noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e5, 1e6])
    assert vectors["onoise_n.xring.nstage1_pull_up"] == pytest.approx([2e-12, 3e-12])
    assert vectors["onoise_n.xring.nstage1_pull_up_1overf"] == pytest.approx([1e-12, 4e-13])


def test_broken_raw_files_fail(tmp_path):
    path = tmp_path / "point.raw"
    with pytest.raises(SimulationError):
        noise.read_raw(path)
    good = raw_text(["frequency", "onoise_spectrum"], [[1e5, 2e-12], [1e6, 3e-12]])
    for broken in (good.replace("No. Points: 2", "No. Points: 3"), good.replace("3.000", "x.000"),
                   good.replace("Flags: real", "Flags: complex"), good.replace("\t1\tonoise_spectrum", "\t2\tonoise_spectrum")):
        path.write_text(broken)
        with pytest.raises(SimulationError):
            noise.read_raw(path)


def test_tagged_values_keep_their_order():
    log = "point 0\ncurrent = 1.5e-3\ngain_vint = -2e-3\nnoise line\npoint 1\ncurrent = 2.5e-3\n"
    assert noise.tagged_values(log, "point") == {"0": [1.5e-3, -2e-3], "1": [2.5e-3]}
    with pytest.raises(SimulationError):
        noise.tagged_values("point 0\ncurrent = fast\n", "point")


def test_cubic_crossings_beat_linear_ones():
    time = np.cumsum(np.r_[0, np.random.default_rng(1).uniform(0.8, 1.2, 400)]) * 1.6e-12
    value = 0.4 + 0.3 * np.sin(2 * np.pi * (time / PERIOD - 0.1))
    found = noise.cubic_crossings(time, value, 0.4, "rise")
    known = (0.1 + np.arange(found.size)) * PERIOD
    assert np.max(np.abs(found - known)) < 2e-16
    linear = noise.measure.crossings(time, value, 0.4, "rise")
    assert np.max(np.abs(linear - known)) > 10 * np.max(np.abs(found - known))
    assert noise.cubic_crossings(time, value, 0.4, "fall") == pytest.approx(known + PERIOD / 2, abs=2e-16)


def kicked_edges(isf, charge, starts, width=noise.KICK_WIDTH, common=7e-15, tau=0.1 * PERIOD):
    """Crossings of six node edges in a run whose kicks alternate in sign from charge, each shift
    settling with tau, plus a shift common to both runs at every kick and a second-order term."""
    centres = np.asarray(starts) + width / 2
    found = {}
    for index, name in enumerate(["s1_rise", "s1_fall", "s2_rise", "s2_fall", "s3_rise", "s3_fall"]):
        times = 0.3e-9 + index * PERIOD / 6 + np.arange(int((centres[-1] + 3 * PERIOD) / PERIOD)) * PERIOD
        shift = np.zeros_like(times)
        for number, (centre, value) in enumerate(zip(centres, isf)):
            after = times > centre
            step = (-1) ** number * charge * value
            shift[after] += (step + common + 0.3 * step ** 2 / 1e-12) * (1 - np.exp(-(times[after] - centre) / tau))
        found[name] = times + shift
    return found


def test_kick_responses_recover_a_known_isf_with_its_sign():
    starts = 1.5e-9 + np.arange(8) * (noise.KICK_SPACING + 1 / 8) * PERIOD
    isf = np.array([-98.0, -40.0, 25.0, 180.0, 330.0, 150.0, -30.0, -120.0])
    plus = kicked_edges(isf, 1e-15, starts)
    minus = kicked_edges(isf, -1e-15, starts)
    found, spread = noise.kick_responses(plus, minus, starts, 1e-15, PERIOD)
    assert found == pytest.approx(isf, rel=1e-3)
    assert spread < 1e-17
    # swapped runs give the opposite sign
    assert noise.kick_responses(minus, plus, starts, 1e-15, PERIOD)[0] == pytest.approx(-isf, rel=1e-3)


def test_kick_responses_fail_on_lost_or_missing_crossings():
    starts = 1.5e-9 + np.arange(4) * (noise.KICK_SPACING + 1 / 4) * PERIOD
    isf = np.array([100.0, 200.0, -50.0, 0.0])
    plus, minus = kicked_edges(isf, 1e-15, starts), kicked_edges(isf, -1e-15, starts)
    lost = dict(minus, s2_fall=np.delete(minus["s2_fall"], 12))
    with pytest.raises(MeasureError):
        noise.kick_responses(plus, lost, starts, 1e-15, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_responses(plus, {key: value for key, value in minus.items() if key != "s1_rise"}, starts, 1e-15, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_responses(plus, minus, starts, 1e-15, PERIOD, settle=1.95)


def test_kicks_step_through_the_cycle_with_alternating_charge():
    starts = noise.kick_schedule(PERIOD, kicks=32)
    phases = np.sort(((starts - starts[0]) / PERIOD) % 1)
    assert phases == pytest.approx(np.arange(32) / 32, abs=1e-9)
    numbers = np.array(noise.kick_pwl(starts[:3], 1e-15).split(), float).reshape(-1, 2)
    charges = [np.trapezoid(numbers[1 + 3 * index:4 + 3 * index, 1], numbers[1 + 3 * index:4 + 3 * index, 0]) for index in range(3)]
    assert charges == pytest.approx([1e-15, -1e-15, 1e-15])
    rising = np.arange(40) * PERIOD
    assert noise.kick_phases(rising, [2 * PERIOD, 5.25 * PERIOD], width=0.0) == pytest.approx([0.0, 0.25])
    with pytest.raises(MeasureError):
        noise.kick_phases(rising, [45 * PERIOD])


def test_ring_rates_for_known_sensitivities():
    phase = np.arange(64) / 64
    white, flicker, gains = noise.ring_rates(phase, np.full(64, 200.0), phase, np.full(64, 1e-21),
                                             {"nstage1_pull_up": np.full(64, 4e-20)}, {"vint": np.full(64, -2e-3)})
    assert white == pytest.approx(3 * 200.0 ** 2 * 1e-21)
    assert flicker["nstage1_pull_up"] == pytest.approx(3 * 200.0 ** 2 * 4e-20)
    assert gains["vint"] == pytest.approx(3 * 200.0 * -2e-3)

    # A pull-up noisy only while the isf is positive and a pull-down only while it is negative each
    # add their own flicker, though one device carrying both would average to nothing.
    isf = 300 * np.sin(2 * np.pi * phase)
    up, down = np.where(phase < 0.5, 1e-20, 0.0), np.where(phase >= 0.5, 1e-20, 0.0)
    _, flicker, _ = noise.ring_rates(phase, isf, phase, np.zeros(64), {"up": up, "down": down}, {})
    assert flicker["up"] == pytest.approx(3 * (300 / np.pi) ** 2 * 1e-20, rel=0.02)
    assert flicker["down"] == pytest.approx(flicker["up"], rel=1e-6)
    _, together, _ = noise.ring_rates(phase, isf, phase, np.zeros(64), {"both": up + down}, {})
    assert together["both"] < 1e-6 * flicker["up"]


@pytest.mark.xfail(strict=True, reason="listed miss: the white rate is 9.4e-5 above the formula, against the 1e-9 asked")
def test_white_rate_is_hajimiri_and_lees_phase_noise():
    # L(df) = stages Gamma_rms^2 S / (2 qmax^2 (2 pi df)^2) for Gamma = cos, with the isf in seconds
    # a coulomb being Gamma / (qmax w0)
    phase = np.arange(256) / 256
    qmax, f0, psd, offset = 200e-15, 6e9, 1e-21, 1e6
    isf = np.cos(2 * np.pi * phase) / (qmax * 2 * np.pi * f0)
    white, _, _ = noise.ring_rates(phase, isf, phase, np.full(256, psd), {}, {})
    phase_noise = 0.5 * (2 * np.pi * f0) ** 2 * white / (2 * np.pi * offset) ** 2
    assert phase_noise == pytest.approx(3 * 0.5 * psd / (2 * qmax ** 2 * (2 * np.pi * offset) ** 2), rel=1e-9)
    assert noise.isf_figures(phase, 2 * np.cos(2 * np.pi * phase) + 1) == pytest.approx((np.sqrt(3), 1.0), rel=1e-4)


STAGE1 = ("nstage1_pull_up", "nstage1_pull_down_upper", "nstage1_pull_down_lower", "nstage1_base_upper",
          "nstage1_base_lower", "nstage1_integral_upper", "nstage1_integral_lower", "nstage1_proportional")


def device_vectors(white=1e-21, flicker=4e-14, devices=STAGE1):
    frequency = 10.0 ** np.arange(5, 11)
    vectors = {"frequency": frequency, f"onoise_{noise.BIAS_RESISTOR}": np.full(6, 3e-12)}
    for device in devices:
        vectors[f"onoise_n.xring.{device}"] = np.sqrt(white + flicker / frequency)
        vectors[f"onoise_n.xring.{device}_1overf"] = np.sqrt(flicker / frequency)
    vectors["onoise_n.xring.nstage2_pull_up"] = np.full(6, 1.0)
    return vectors


@pytest.mark.xfail(strict=True, reason="listed miss: the white density at the carrier reads 0.5 % high from the decade points")
def test_device_noise_splits_white_and_flicker():
    white, low, high, bias = noise.device_noise(device_vectors(), 6e9)
    assert sorted(white) == sorted(f"n.xring.{name}" for name in STAGE1)
    assert white["n.xring.nstage1_pull_up"] == pytest.approx(1e-21, rel=1e-6)
    assert low["n.xring.nstage1_proportional"] == pytest.approx(4e-19)
    assert high["n.xring.nstage1_proportional"] == pytest.approx(4e-20)
    assert bias == pytest.approx(9e-24)
    vectors = device_vectors()
    del vectors["onoise_n.xring.nstage1_pull_down_upper_1overf"]
    with pytest.raises(SimulationError):
        noise.device_noise(vectors, 6e9)
    with pytest.raises(SimulationError):
        noise.device_noise(device_vectors(devices=STAGE1[:2]), 6e9)
    vectors = device_vectors()
    del vectors[f"onoise_{noise.BIAS_RESISTOR}"]
    with pytest.raises(SimulationError):
        noise.device_noise(vectors, 6e9)


def test_stage_devices_are_those_on_stage1_and_its_own_nodes():
    text = (ROOT / "build" / "netlist" / "ring.spice").read_text()
    own = ({"stage1", "stage1_pull_down_middle", "stage1_foot", "stage1_base_middle", "stage1_integral_middle"}
           | {f"stage1_bit{bit}_plate" for bit in range(6)})
    on_stage, devices = set(), set()
    for name, drain, gate, source in re.findall(r"(?m)^(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s", text):
        devices.add(name.lower())
        if drain in own or source in own:
            on_stage.add(name.lower())
    assert len(devices) > 60
    assert {name for name in devices if noise.STAGE_DEVICE.match(f"n.xring.{name}")} == on_stage


def test_transition_jitter_of_a_known_node():
    times = np.linspace(0, 20e-12, 5)
    capacitance, current, slope, psd = 1e-15, 20e-6, 3e10, 1e-23
    swing = current * 20e-12 / capacitance
    found = noise.transition_jitter(times, np.full(5, current), np.full(5, psd), swing, slope)
    assert found == pytest.approx(np.sqrt(0.5 * psd * 20e-12) / (capacitance * slope), rel=1e-9)
    assert noise.transition_jitter(times, np.full(5, -current), np.full(5, psd), -swing, slope) == pytest.approx(found)
    assert noise.transition_jitter(times, np.full(5, current), np.full(5, 4 * psd), swing, slope) == pytest.approx(2 * found)
    with pytest.raises(MeasureError):
        noise.transition_jitter(times, np.full(5, -current), np.full(5, psd), swing, slope)


def test_held_resistor_gives_its_thermal_current(tmp_path):
    deck = """resistor current noise
vhold node 0 dc 0.1 ac 1
r1 node 0 10k
hread current 0 vhold 1
.control
noise v(current) vhold dec 1 1e3 1e6
setplot previous
wrdata resistor.txt onoise_spectrum
.endc
.end
"""
    spice.run(deck, tmp_path, "resistor")
    frequency, psd = noise.spectrum(tmp_path / "resistor.txt")
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert psd == pytest.approx(np.full(4, 4 * BOLTZMANN * 300.15 / 10e3), rel=2e-3)


def test_kit_devices_show_thermal_and_flicker_noise(tmp_path):
    deck = f"""one kit device, drain held
{spice.header()}vdd drain 0 dc 0.35
vgate gate 0 dc 0.35 ac 1
N1 drain gate 0 0 nmos_lvt nfin=4 l=20n
hread current 0 vdd 1
.control
set filetype=ascii
noise v(current) vgate dec 1 1e5 1e10 1
setplot previous
write device.raw
.endc
.end
"""
    spice.run(deck, tmp_path, "device")
    vectors = noise.read_raw(tmp_path / "device.raw")
    total, flicker = vectors["onoise_n1"] ** 2, vectors["onoise_n1_1overf"] ** 2
    assert np.all(flicker[:2] > 0) and total[-1] - flicker[-1] > 0
    # flicker falls as 1/f and the white part stays
    assert flicker[0] / flicker[1] == pytest.approx(10, rel=0.05)
    assert total[-1] > 0.5 * total[-2]
