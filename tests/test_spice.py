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


def test_ngspice_runs_a_divider(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n"
    text = spice.run(deck, tmp_path, "divider")
    value = float(re.search(r"v\(b\) = (\S+)", text).group(1))
    assert value == pytest.approx(0.75)


CHUNKED_RC = """chunked rc
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
save v(b)
stop when time > 20n
tran 10p 100n 0 50p
let done = 20n
while done < 100n
  wrdata b.txt v(b)
  echo progress $&done > rc.progress
  delete all
  let done = done + 20n
  stop when time > $&done
  resume
end
wrdata b.txt v(b)
echo progress finished > rc.progress
.endc
.end
"""


def test_chunked_run_stops_when_told_and_runs_out_otherwise(tmp_path):
    calls = []

    def after_two():
        calls.append(np.loadtxt(tmp_path / "b.txt")[-1, 0])
        return len(calls) == 2

    # a fine step, so the run lasts seconds and the stop lands well before its end
    slow = CHUNKED_RC.replace("tran 10p 100n 0 50p", "tran 0.01p 100n 0 0.05p")
    assert spice.run_chunked(slow, tmp_path, "rc", after_two)
    assert calls[0] >= 20e-9 * 0.99 and calls[1] >= 40e-9 * 0.99
    assert np.loadtxt(tmp_path / "b.txt")[-1, 0] < 100e-9
    assert (tmp_path / "rc.progress").read_text().strip() != "progress finished"

    calls.clear()
    assert not spice.run_chunked(slow, tmp_path, "rc", lambda: calls.append(1) and False)
    assert len(calls) >= 1
    assert np.loadtxt(tmp_path / "b.txt")[-1, 0] == pytest.approx(100e-9, rel=1e-3)


def test_chunked_run_that_fails_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_chunked(CHUNKED_RC.replace("c1 b 0 1p", "c1 b 0 1p\n.include missing.sp"), tmp_path, "rc", lambda: False)


def test_chunked_run_without_its_progress_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="before its end"):
        spice.run_chunked(CHUNKED_RC.replace(" > rc.progress", ""), tmp_path, "rc", lambda: False)


def test_each_run_keeps_its_own_cpu_time(tmp_path):
    slow = CHUNKED_RC.replace("tran 10p 100n 0 50p", "tran 0.01p 100n 0 0.05p")
    quick = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.end\n"
    jobs = [(slow, tmp_path, "slow"), (quick, tmp_path, "quick")]
    spice.run_many(jobs)
    assert spice.cpu_used(tmp_path, "slow") > 5 * spice.cpu_used(tmp_path, "quick")
    assert spice.cpu_used(tmp_path, "quick") >= 0
    with pytest.raises(spice.SimulationError):
        spice.cpu_used(tmp_path, "never")


def test_a_chunked_run_keeps_its_cpu_time(tmp_path):
    assert not spice.run_chunked(CHUNKED_RC, tmp_path, "rc", lambda: False)
    assert spice.cpu_used(tmp_path, "rc") > 0


def divider(value):
    return f"divider\nv1 a 0 {value}\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nprint v(b)\n.endc\n.end\n"


def test_runs_go_one_after_another_in_their_order(tmp_path):
    jobs = [(divider(value), tmp_path, f"divider{value}") for value in (3, 1, 2)]
    logs = spice.run_many(jobs)
    assert list(logs) == ["divider3", "divider1", "divider2"]
    for value in (1, 2, 3):
        assert float(re.search(r"v\(b\) = (\S+)", logs[f"divider{value}"]).group(1)) == pytest.approx(0.75 * value)
    ended = [(tmp_path / f"divider{value}.log").stat().st_mtime_ns for value in (3, 1, 2)]
    assert ended == sorted(ended)


def test_a_failed_run_stops_the_runs_after_it(tmp_path):
    jobs = [("broken\nv1 a 0 1\nr1 a 0 nokit_model_value\n.op\n.end\n", tmp_path, "broken"), (divider(1), tmp_path, "after")]
    with pytest.raises(spice.SimulationError):
        spice.run_many(jobs)
    assert not (tmp_path / "after.log").exists()
