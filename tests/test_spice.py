import re

import numpy as np
import pytest

from pllsim import spice


def test_corner_header_follows_the_limits(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "ss")
    text = spice.header()
    assert "7nm_SS.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text
    assert ".param rscale=1.2" in text and ".param cscale=1.1" in text
    monkeypatch.setenv("CORNER", "ff")
    assert spice.corner_value("temp") == -40
    assert spice.corner_value("cscale") == 0.9


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "nokit")
    with pytest.raises(KeyError):
        spice.header()


def test_wrdata_reads_columns_and_rejects_a_short_run(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-9, 11)
    np.savetxt(path, np.column_stack([time, 2 * time, time, -time]))
    read_time, vectors = spice.read_wrdata(path, ["a", "b"], stop_time=1e-9)
    assert vectors["a"] == pytest.approx(2 * read_time)
    assert vectors["b"] == pytest.approx(-read_time)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a", "b"], stop_time=2e-9)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a"])
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_measures_reject_a_failed_measure():
    assert spice.measures("tdelay = 1.5e-11\nother = -2\n") == {"tdelay": 1.5e-11, "other": -2.0}
    with pytest.raises(spice.SimulationError):
        spice.measures("tdelay = failed\n")


def test_figure_refuses_nan(capsys):
    spice.figure("fmin_ghz", 3.9)
    assert capsys.readouterr().out == "fmin_ghz = 3.9\n"
    with pytest.raises(spice.SimulationError):
        spice.figure("fmin_ghz", float("nan"))


def test_ngspice_error_is_raised(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nv1 a 0 1\nr1 a 0 nokit_model_value\n.op\n.end\n", tmp_path, "broken")


def test_ngspice_runs_a_small_deck(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n"
    text = spice.run(deck, tmp_path, "divider")
    value = float(re.search(r"v\(b\) = (\S+)", text).group(1))
    assert value == pytest.approx(0.75)
