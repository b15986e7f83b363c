import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from pllsim import ring, spice

ROOT = Path(__file__).resolve().parent.parent
FASTEST = 11e9
SLOWEST = 2.3e9
SETTLING = 20e-9
CURRENT = 1e-3
VDD = 0.7
# kick on vbias, the filter's time constant at tt and the ring's sensitivity to vbias (per volt)
KICK = 0.4e-3
KICK_TIME = 50e-12
BIAS_TAU = 20e-9
BIAS_GAIN = 1.0


def made_up_frequency(code, vint, vprop):
    period = 1 / FASTEST + (1 / SLOWEST - 1 / FASTEST) * code / (ring.CODES - 1)
    return (1 + 0.5 * (vint - 0.325) + 0.12 * (vprop - 0.35)) / period


class Ended:
    returncode = 0

    def __init__(self, log):
        self.log_handle = open(log, "w")

    def poll(self):
        return 0

    def wait(self):
        return 0

    def kill(self):
        pass


def fake_start(started, kick=KICK, steps=None):
    """Writes the made-up ring's waves in place of an ngspice run: a square wave with its edges exactly
    where the phase crosses each half cycle, slowed at first in the start-up run. Where a run saves vbias,
    the kick steps vbias by kick within a few cycles from its initial value (the .ic, else vdd), it settles back to vdd with
    the filter's time constant, and the frequency follows it."""
    steps = {} if steps is None else steps

    def start(deck, folder, name="run"):
        title = re.search(r"^\* ring bench: (\S+)", deck, re.M).group(1)
        started.append(title)
        levels = [float(value) for value in re.findall(r"^vband\d band\d 0 (\S+)", deck, re.M)]
        code = sum(1 << (ring.BITS - 1 - index) for index, level in enumerate(levels) if level > 0)
        vint = float(re.search(r"^vint vint 0 (\S+)", deck, re.M).group(1))
        vprop = float(re.search(r"^vprop vprop 0 (\S+)", deck, re.M).group(1))
        step, stop = (float(value) for value in re.search(r"^\.tran (\S+) (\S+)", deck, re.M).groups())
        steps[title] = step
        frequency = made_up_frequency(code, vint, vprop)
        grid = np.linspace(0, stop, 200001)
        rate = frequency * (1 - 0.5 * np.exp(-grid / SETTLING)) if title == "startup" else np.full(grid.size, frequency)
        with_bias = "v(xring.vbias)" in deck.split("\nsave ")[-1]
        if with_bias:
            initial = re.search(r"v\(xring\.vbias\)=(\S+)", deck)
            step = kick * (1 - np.exp(-grid / KICK_TIME))
            vbias = VDD + ((float(initial.group(1)) if initial else VDD) + step - VDD) * np.exp(-grid / BIAS_TAU)
            rate = rate * (1 + BIAS_GAIN * (vbias - VDD))
        phase = np.concatenate([[0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(grid))])
        edges = np.interp(np.arange(1, int(2 * phase[-1])) / 2, phase, grid)
        gap = 1e-15
        time = np.concatenate([[0], np.column_stack([edges - gap, edges + gap]).ravel(), [stop]])
        high = np.arange(edges.size) % 2 == 0
        value = np.concatenate([[0.7], np.column_stack([np.where(high, 0.7, 0), np.where(high, 0, 0.7)]).ravel(),
                                [0.7 if edges.size % 2 == 0 else 0]])
        supply = np.full(time.size, -CURRENT)
        columns = [time, value, time, supply]
        if with_bias:
            columns += [time, np.interp(time, grid, vbias)]
        np.savetxt(Path(folder) / "waves.txt", np.column_stack(columns))
        log = Path(folder) / f"{name}.log"
        return Ended(log), log
    return start


@pytest.fixture
def bench(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt invx3_asap7_75t_l a y vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    specification = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    started = []
    module.steps = {}
    monkeypatch.setattr(spice, "start", fake_start(started, steps=module.steps))
    monkeypatch.setattr("sys.argv", ["ring.py"])
    return module, started


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def expected_bands():
    middles = {code: 0.5 * (made_up_frequency(code, 0.20, 0.35) + made_up_frequency(code, 0.45, 0.35))
               for code in range(ring.CODES)}
    return {target: min(middles, key=lambda code: abs(middles[code] - target)) for target in (4e9, 6e9, 7e9)}


def check_figures(found):
    chosen = expected_bands()
    assert found["fmin_ghz"] == pytest.approx(made_up_frequency(63, 0.20, 0.35) / 1e9, rel=1e-5)
    assert found["fmax_ghz"] == pytest.approx(made_up_frequency(0, 0.45, 0.35) / 1e9, rel=1e-5)
    for target, suffix in ((4e9, "4g"), (6e9, "6g"), (7e9, "7g")):
        centre = made_up_frequency(chosen[target], 0.325, 0.35)
        assert found[f"f_{suffix}_ghz"] == pytest.approx(centre / 1e9, rel=1e-5)
        assert found[f"kvi_{suffix}"] == pytest.approx(0.5 * centre / 1e9, rel=1e-3)
        assert found[f"kvp_{suffix}"] == pytest.approx(0.12 * centre / 1e9, rel=1e-3)
        assert found[f"supply_jitter_{suffix}_ps"] < 1e-3
    assert found["drift_ppm"] < 0.1
    # the final frequency is read over the run's last 20 ns, still 0.02 % short of the end value
    assert found["startup_ns"] == pytest.approx(1e9 * SETTLING * np.log(50), abs=0.5)
    assert found["power_mw"] == pytest.approx(0.7 * CURRENT * 1e3, rel=1e-6)


def test_bench_figures_and_run_order(bench, capsys):
    module, started = bench
    module.main()
    output = capsys.readouterr().out
    check_figures(figures(output))
    gains = ("centre", "vint_down", "vint_up", "vprop_down", "vprop_up")
    lows = [made_up_frequency(code, 0.20, 0.35) for code in range(ring.CODES)]
    highs = [made_up_frequency(code, 0.45, 0.35) for code in range(ring.CODES)]
    first, last = ring.window_codes(lows, highs)
    assert 0 < first < last < ring.CODES - 1
    order = [f"band{code:02d}_{end}" for code in range(first, last + 1) for end in ("low", "high")]
    for code in dict.fromkeys(expected_bands().values()):
        order += [f"gain{code:02d}_{name}" for name in gains] + [f"ripple{code:02d}"]
    order += ["drift_probe", "drift", "startup"]
    assert started[:4] == ["band00_low", "band00_high", "band63_low", "band63_high"]
    assert started[4:] == order
    assert len(started) == 4 + 2 * (last - first + 1) + 6 * 3 + 3
    # each end of a band runs at 50 points a cycle of its own estimate
    for code in (first, last):
        for end, frequency in (("low", lows[code]), ("high", highs[code])):
            assert module.steps[f"band{code:02d}_{end}"] == pytest.approx(1 / (module.POINTS_PER_CYCLE * frequency), rel=1e-3, abs=0)
    whole = ring.band_figures({code: (lows[code], highs[code]) for code in range(ring.CODES)})
    assert figures(output)["overlap_min_pct"] == pytest.approx(whole["overlap_min_pct"], rel=1e-5)


def test_every_band_on_request(bench, capsys, monkeypatch):
    module, started = bench
    monkeypatch.setattr("sys.argv", ["ring.py", "--every-band"])
    module.main()
    bands = [title for title in started if title.startswith("band")]
    assert len(bands) == 2 * ring.CODES
    check_figures(figures(capsys.readouterr().out))


def test_drift_run_starts_vbias_against_the_kick(bench, capsys, monkeypatch):
    module, started = bench
    making, decks = spice.start, {}

    def start(deck, folder, name="run"):
        decks[re.search(r"^\* ring bench: (\S+)", deck, re.M).group(1)] = deck
        return making(deck, folder, name)

    monkeypatch.setattr(spice, "start", start)
    module.main()
    output = capsys.readouterr().out
    shift = float(re.search(r"starts vbias at \S+ V, (\S+) mV", output).group(1))
    assert shift == pytest.approx(-1e3 * KICK, rel=1e-3)
    initial = float(re.search(r"v\(xring\.vbias\)=(\S+)", decks["drift"]).group(1))
    assert initial == pytest.approx(VDD - KICK, abs=1e-7)
    assert "xring.vbias)=" not in decks["drift_probe"]
    assert "xring.vbias)=" not in decks[f"gain{expected_bands()[6e9]:02d}_centre"]


def test_drift_without_the_bias_start_reads_the_kick(bench, capsys, monkeypatch):
    module, started = bench
    monkeypatch.setattr(ring, "bias_start", lambda time, bias, *rest: float(bias[0]))
    module.main()
    drift = figures(capsys.readouterr().out)["drift_ppm"]
    first = KICK * np.exp(-module.DRIFT_START / BIAS_TAU)
    assert 0.5 * 1e6 * BIAS_GAIN * first < drift < 1e6 * BIAS_GAIN * first


def test_a_run_without_data_stops_the_bench(bench, monkeypatch):
    module, started = bench
    making = spice.start

    def start(deck, folder, name="run"):
        process, log = making(deck, folder, name)
        if "band20_high" in deck:
            (Path(folder) / "waves.txt").write_text("")
        return process, log

    monkeypatch.setattr(spice, "start", start)
    with pytest.raises(spice.SimulationError, match="no data"):
        module.main()
    assert started[-1] == "band20_high"


def test_a_run_stopped_on_a_too_small_step_goes_once_more(bench, capsys, monkeypatch):
    module, started = bench
    making, options = spice.start, []

    def start(deck, folder, name="run"):
        process, log = making(deck, folder, name)
        if "band20_high" in deck:
            options.append(re.search(r"^\.option .*$", deck, re.M).group(0))
            if "xmu=0.4" in deck:
                Path(log).write_text('doAnalyses: TRAN:  Timestep too small; time = 1e-09: trouble with node "x"\n')
        return process, log

    monkeypatch.setattr(spice, "start", start)
    module.main()
    output = capsys.readouterr().out
    assert options == [module.OPTIONS, module.RETRY_OPTIONS[0]]
    assert "band20_high stopped on a too small step" in output
    check_figures(figures(output))


def test_a_run_that_stops_at_every_damping_stops_the_bench(bench, monkeypatch):
    module, started = bench
    making = spice.start

    def start(deck, folder, name="run"):
        process, log = making(deck, folder, name)
        if "band20_high" in deck:
            Path(log).write_text('doAnalyses: TRAN:  Timestep too small; time = 1e-09: trouble with node "x"\n')
        return process, log

    monkeypatch.setattr(spice, "start", start)
    with pytest.raises(spice.SimulationError, match="too small"):
        module.main()
    assert started[-4:] == ["band20_low", "band20_high", "band20_high", "band20_high"]
    assert started.count("band20_high") == 1 + len(module.RETRY_OPTIONS)
