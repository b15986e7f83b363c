import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic as bench  # noqa: E402
from model import params  # noqa: E402

LOG = """case cold_n24_tt starts: ndiv 2, reference phase 0 ps, f_scale 1.000
  lock at N = 24 after 5.75 us
  check failed at 9.0 ns: something
case cold_n24_tt {verdict}
- Verilator: $finish at 10us
"""


def test_case_verdicts():
    assert bench.parse_case(LOG.format(verdict="PASS"), "cold_n24_tt") is True
    assert bench.parse_case(LOG.format(verdict="FAIL"), "cold_n24_tt") is False


@pytest.mark.parametrize("text", [
    "",
    "case cold_n24_tt starts: ndiv 2\n",
    LOG.format(verdict="PAS"),
    LOG.format(verdict="PASS") + "case cold_n24_tt PASS\n",
    LOG.format(verdict="PASS").replace("cold_n24_tt PASS", "cold_n24 PASS"),
])
def test_missing_or_garbled_verdict_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_case(text, "cold_n24_tt")


def test_unknown_outputs():
    assert bench.parse_unknown("unknown output: band\nunknown_outputs = 3\n") == 3
    assert bench.parse_unknown("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = x\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_unknown_outputs_missing_or_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.parse_unknown(text)


def test_tally_counts_failures():
    assert bench.tally({"a": True, "b": False, "c": False}) == (3, 2)
    assert bench.tally({"a": False, "b": True}) == (2, 1)
    assert bench.tally({"a": True}) == (1, 0)


def test_slow_start_sets_the_start_up(tmp_path):
    source = ROOT / "tests" / "cases" / "model_ss.txt"
    destination = tmp_path / "slow.txt"
    assert bench.slow_start(source, destination) == pytest.approx(528e-9)
    original, written = params.read_params(source), params.read_params(destination)
    assert written["ring_startup_s"] == pytest.approx(528e-9)
    assert {name: value for name, value in written.items() if name != "ring_startup_s"} == pytest.approx(
        {name: value for name, value in original.items() if name != "ring_startup_s"}, rel=1e-8)


def test_slow_start_needs_a_faster_start_in_a_whole_file(tmp_path):
    source = tmp_path / "model_ss.txt"
    # a start already slower than the case's is no slow-start case
    source.write_text((ROOT / "tests" / "cases" / "model_ss.txt").read_text().replace("ring_startup_s", "#"))
    source.write_text(source.read_text() + "ring_startup_s 1e-6\n")
    with pytest.raises(bench.BenchError):
        bench.slow_start(source, tmp_path / "slow.txt")
    source.write_text("ring_startup_s 2e-8\n")
    with pytest.raises(params.ParameterError):
        bench.slow_start(source, tmp_path / "slow.txt")
    with pytest.raises(params.ParameterError):
        bench.slow_start(tmp_path / "none.txt", tmp_path / "slow.txt")


def test_case_verdict_of_a_run():
    text = LOG.format(verdict="PASS")
    assert bench.case_verdict(0, text, "cold_n24_tt") == (True, None)
    assert bench.case_verdict(0, LOG.format(verdict="FAIL"), "cold_n24_tt") == (False, None)
    passed, cause = bench.case_verdict(1, "%Error: tests/logic/x.sv:3: parameter ci missing\n", "cold_n24_tt")
    assert passed is False and "exit code 1" in cause and "parameter ci missing" in cause
    passed, cause = bench.case_verdict(134, "", "cold_n24_tt")
    assert passed is False and "no output" in cause
    with pytest.raises(bench.BenchError):
        bench.case_verdict(0, "", "cold_n24_tt")


def test_cubic_ring_sets_only_the_cubic_term(tmp_path):
    source = ROOT / "tests" / "cases" / "model_ss.txt"
    destination = tmp_path / "cubic.txt"
    assert bench.cubic_ring(source, destination, -3.0) == -3.0
    original, written = params.read_params(source), params.read_params(destination)
    assert written.pop("ring_a3") == pytest.approx(-3.0)
    assert written == pytest.approx(original, rel=1e-8)
    # the term bends the curve below the taps: at 0.20 V the ring runs faster than without it
    offset = 0.20 - params.VMID
    assert params.ring_frequency({**original, "ring_a3": -3.0}, 63, 0.20) / params.ring_frequency(original, 63, 0.20) \
        == pytest.approx(1 + (-3.0 * offset ** 3) / (1 + original["ring_a1"] * offset + original["ring_a2"] * offset ** 2))


def test_cubic_ring_refuses_a_ring_without_gain_or_a_second_term(tmp_path):
    source = ROOT / "tests" / "cases" / "model_ss.txt"
    # -30 per cubic volt turns the gain negative near the 0.2375 V tap at ss
    with pytest.raises(bench.BenchError, match="without gain"):
        bench.cubic_ring(source, tmp_path / "cubic.txt", -30.0)
    twice = tmp_path / "twice.txt"
    twice.write_text(source.read_text() + "ring_a3 -1\n")
    with pytest.raises(bench.BenchError, match="already"):
        bench.cubic_ring(twice, tmp_path / "cubic.txt")
    with pytest.raises(params.ParameterError):
        bench.cubic_ring(tmp_path / "none.txt", tmp_path / "cubic.txt")
