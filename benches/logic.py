#!/usr/bin/env python3
"""Logic bench: txpll_ctrl around the real-number model in Verilator, and the reset test in Icarus."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402

# the sign-off's run folder when there is one, so that every run builds afresh
BUILD = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
BENCH_TOP = ROOT / "tests" / "logic" / "txpll_logic_tb.sv"
RESET_TOP = ROOT / "tests" / "logic" / "txpll_reset_tb.sv"
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
# one compile job, one core
JOBS = 1

CASE_LINE = re.compile(r"^case (\S+) (PASS|FAIL)$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")

# V6: the first loop's ring bias started with a time constant of 528 ns at ss with slow passives,
# five times the programmed start-up wait, so the sequencer's steady-count windows must catch it.
SLOW_START_S = 528e-9

# W6: a cubic term that flattens the ring below its 0.25 V tap, where the three taps see little of
# it. At ss the relative gain at 0.20 V falls from 0.24 to 0.10 per volt.
RING_CUBIC = -3.0


class BenchError(Exception):
    pass


def bench_cases():
    """Every case as (name, kind, corner, plusargs)."""
    cases = []
    for corner in ("tt", "ss", "ff"):
        for ndiv in range(4):
            cases.append((f"cold_n{16 + 4 * ndiv}_{corner}", "cold", corner, {"ndiv": ndiv}))

    # S1: starting phases across the reference period
    for step in range(8):
        phase = 500 * step + 137
        cases.append((f"phase_{phase}ps_tt", "cold", "tt", {"ndiv": 2, "phase_ps": phase}))

    cases += [
        ("cal_fail_fscale_0p5_tt", "cal_fail", "tt", {"ndiv": 3, "fscale": 0.5}),
        # at ff the half-speed ring still reaches 7.09 GHz, so 0.4 there
        ("cal_fail_fscale_0p4_ff", "cal_fail", "ff", {"ndiv": 3, "fscale": 0.4}),
        ("ndiv_change_tt", "ndiv_change", "tt", {}),
        ("ndiv_change_no_restart_on_loss_tt", "ndiv_change", "tt", {"no_restart_on_loss": 1}),
        ("ndiv_change_skip_cal", "ndiv_skip_cal", "tt", {}),
        ("loss_restart_tt", "loss_restart", "tt", {}),
        ("loss_hold_tt", "loss_hold", "tt", {}),
        ("registers", "registers", "tt", {}),
        ("skip_cal_tt", "skip_cal", "tt", {}),
        ("r7_lock_detect", "lock_detect", "tt", {}),
        ("w7_quarter_count_tt", "lock_edge", "tt", {}),
        ("cold_n24_kv_long_tt", "cold", "tt", {"ndiv": 2, "kv_long": 1}),
        ("v6_slow_start_ss", "cold", "ss_slow_start", {"ndiv": 2}),
        ("v7_fastest_band_ff", "fastest_band", "ff", {}),
        ("r5_trim_edges_tt", "trim_edges", "tt", {}),
        ("r8_fast_end_inside_ff", "window_end", "ff", {"ndiv": 3, "end": "fast", "margin": 0.01}),
        ("r8_fast_end_outside_ff", "window_end", "ff", {"ndiv": 3, "end": "fast", "margin": -0.01}),
        ("r8_slow_end_inside_ss", "window_end", "ss", {"ndiv": 0, "end": "slow", "margin": 0.01}),
        ("r8_slow_end_outside_ss", "window_end", "ss", {"ndiv": 0, "end": "slow", "margin": -0.01}),
        ("r8_slow_end_cubic_inside_ss", "window_end", "ss_cubic", {"ndiv": 0, "end": "slow", "margin": 0.01}),
        ("r8_slow_end_cubic_outside_ss", "window_end", "ss_cubic", {"ndiv": 0, "end": "slow", "margin": -0.01}),
    ]
    return cases


def slow_start(source, destination, seconds=SLOW_START_S):
    """Copy a parameter file with ring_startup_s set to seconds, which must be slower than its own."""
    values = params.read_params(source)
    if not 0 < values["ring_startup_s"] < seconds:
        raise BenchError(f"{source}: ring_startup_s is {values['ring_startup_s']:g} s, not between 0 and {seconds:g} s")
    values["ring_startup_s"] = seconds
    params.write_params(destination, values, [f"{source} with ring_startup_s set to {seconds:g} s (slow start)"])
    return seconds


def cubic_ring(source, destination, cubic=RING_CUBIC):
    """Copy a parameter file with ring_a3 set. The ring must still speed up with vint between its outer taps."""
    values = params.read_params(source)
    if "ring_a3" in values:
        raise BenchError(f"{source} already sets ring_a3")
    values["ring_a3"] = cubic
    vint = np.linspace(values["preset_low"], values["preset_high"], 65)
    if np.any(params.kvi_at(values, 0, vint) <= 0):
        raise BenchError(f"ring_a3 = {cubic:g} leaves the ring of {source} without gain between its outer taps")
    params.write_params(destination, values, [f"{source} with ring_a3 set to {cubic:g} (ring bent below the taps)"])
    return cubic


def parse_case(text, name):
    """PASS or FAIL of one case from its log; no verdict, a verdict for another case or two verdicts fail."""
    verdicts = [CASE_LINE.match(line.strip()) for line in text.splitlines()]
    verdicts = [match for match in verdicts if match]
    if len(verdicts) != 1:
        raise BenchError(f"case {name}: {len(verdicts)} verdict lines in its log")
    if verdicts[0].group(1) != name:
        raise BenchError(f"case {name}: log gives a verdict for {verdicts[0].group(1)}")
    return verdicts[0].group(2) == "PASS"


def parse_unknown(text):
    """The count of unknown outputs from one reset-test log, which must print it exactly once."""
    counts = [UNKNOWN_LINE.match(line.strip()) for line in text.splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if len(counts) != 1:
        raise BenchError(f"reset test printed {len(counts)} unknown_outputs lines")
    return counts[0]


def tally(results):
    """Number of cases and of failed cases from name: passed."""
    return len(results), sum(1 for passed in results.values() if not passed)


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    return result


def run_case(command, log):
    """Run one case and return its exit code. The testbench's watchdog ends a case after 30000
    reference cycles, so every case ends by count."""
    return run(command, log).returncode


def case_verdict(code, text, name):
    """PASS or FAIL of one case run, and why it failed when it did not finish.

    A run that aborted (a non-zero exit from $fatal, a model error or a Verilator convergence
    stop) is a failed case. A run that exited cleanly must print exactly one
    verdict for its own case, and anything else is a fault of the bench, raised as BenchError.
    """
    if code != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        cause = next((line for line in lines if "%Error" in line or "fatal" in line.lower()),
                     lines[-1] if lines else "no output")
        return False, f"aborted with exit code {code}: {cause}"
    return parse_case(text, name), None


def rtl_files():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no RTL under rtl/")
    return files


def model_files(folder):
    """The model's sources, its parameter package first."""
    files = sorted(Path(folder).glob("*.sv"))
    if not any(path.name == "txpll_analog.sv" for path in files):
        raise BenchError(f"no txpll_analog.sv in {folder}")
    return sorted(files, key=lambda path: (path.name != "txpll_params.sv", path.name))


def build_bench(model):
    folder = BUILD / "obj"
    command = ["verilator", "--binary", "--timing", "-j", str(JOBS), "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "txpll_logic_tb", "-Mdir", str(folder), "-o", "logic_tb",
               str(BENCH_TOP), *map(str, model_files(model)), *map(str, rtl_files())]
    result = run(command, BUILD / "build.log")
    binary = folder / "logic_tb"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"Verilator build failed, see {BUILD / 'build.log'}")
    return binary


def run_cases(binary, cases_folder):
    parameters = {corner: Path(cases_folder) / f"model_{corner}.txt" for corner in ("tt", "ss", "ff")}
    for path in parameters.values():
        params.read_params(path)
    parameters["ss_slow_start"] = BUILD / "model_ss_slow_start.txt"
    slow_start(parameters["ss"], parameters["ss_slow_start"])
    parameters["ss_cubic"] = BUILD / "model_ss_cubic.txt"
    cubic_ring(parameters["ss"], parameters["ss_cubic"])

    results = {}
    logs = BUILD / "cases"
    logs.mkdir(parents=True, exist_ok=True)
    for name, kind, corner, settings in bench_cases():
        plusargs = [f"+case={name}", f"+kind={kind}", f"+params={parameters[corner]}"]
        plusargs += [f"+{key}={value}" for key, value in settings.items()]
        log = logs / f"{name}.log"
        code = run_case([str(binary), *plusargs], log)
        text = log.read_text()
        passed, cause = case_verdict(code, text, name)
        results[name] = passed
        print(f"{name} {'PASS' if passed else 'FAIL'}", flush=True)
        if cause:
            print(f"  {cause}, see {log}", flush=True)
        for line in text.splitlines():
            if "check failed" in line or (passed and line.strip().startswith("lock at N")):
                print(f"  {line.strip()}", flush=True)
    return results


def lint():
    """Verilator -Wall on the RTL: clean means no warning and no error."""
    log = BUILD / "lint.log"
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "txpll_ctrl", *map(str, rtl_files())], log)
    text = log.read_text()
    return result.returncode == 0 and "%Warning" not in text and "%Error" not in text


def reset_test():
    """Unknown outputs of the reset test, with calibration and with calibration skipped."""
    total = 0
    for skip in (0, 1):
        binary = BUILD / f"reset_tb_skip{skip}"
        command = ["iverilog", "-g2012", "-s", "txpll_reset_tb", f"-Ptxpll_reset_tb.SKIP_CAL={skip}", "-o",
                   str(binary), str(RESET_TOP), *map(str, rtl_files())]
        result = run(command, BUILD / f"reset_build_skip{skip}.log")
        if result.returncode != 0 or not binary.is_file():
            raise BenchError(f"Icarus build failed, see {BUILD / f'reset_build_skip{skip}.log'}")
        log = BUILD / f"reset_skip{skip}.log"
        result = run(["vvp", "-n", str(binary)], log)
        if result.returncode != 0:
            raise BenchError(f"reset test exited with {result.returncode}, see {log}")
        text = log.read_text()
        count = parse_unknown(text)
        for line in text.splitlines():
            if line.startswith("unknown output:"):
                print(f"  SKIP_CAL={skip} {line}", flush=True)
        total += count
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=str(MODEL), help="folder of the real-number model's sources")
    parser.add_argument("--cases", default=str(CASES), help="folder of model_tt.txt, model_ss.txt, model_ff.txt")
    arguments = parser.parse_args()

    start = time.monotonic()
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test()
        print(f"unknown_outputs = {unknown}", flush=True)
        clean = lint()
        print(f"lint_rtl {'PASS' if clean else 'FAIL'}", flush=True)
        binary = build_bench(arguments.model)
        results = run_cases(binary, arguments.cases)
        results = {"lint_rtl": clean, **results}
    except (BenchError, params.ParameterError) as error:
        print(f"logic bench: {error}", file=sys.stderr, flush=True)
        return 1
    cases, failures = tally(results)
    failed = [name for name, passed in results.items() if not passed]
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    if failed:
        print(f"failed cases: {' '.join(failed)}")
    print(f"wall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
