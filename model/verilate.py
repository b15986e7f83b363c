"""Verilator builds and runs of the real-number models around the real logic."""
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / "model" / name for name in ("txpll_params.sv", "txpll_pfd.sv", "txpll_pumps.sv", "txpll_lpf.sv", "txpll_ring.sv",
                                             "txpll_div.sv", "txpll_analog.sv")]
FLAGS = ["--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "--assert",
         "--timescale", "1ps/1fs"]
PROBLEMS = re.compile(r"(?m)^(%Error.*|%Warning.*|.*Assertion failed.*|\[\d+\] %Error.*)$")


class ModelRunError(RuntimeError):
    pass


def rtl_sources():
    return sorted((ROOT / "rtl").glob("*.sv"))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(folder, top, bench, parameters=None):
    """The models, the logic and one testbench as a binary in folder/top; parameters go to the top as -G."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = [f"-G{name}={value}" for name, value in (parameters or {}).items()]
    command = ["verilator", *FLAGS, *settings, "--top", top, "--Mdir", str(folder / f"{top}_obj"), "-o", top,
               *map(str, MODELS), *map(str, rtl_sources()), str(bench)]
    log = folder / f"{top}_build.log"
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ModelRunError(f"Verilator build of {top} failed, see {log}")
    return folder / f"{top}_obj" / top


def run(binary, plusargs, log):
    """One run with +name=value arguments; its output, which must hold no error or failed assertion."""
    command = [str(binary)] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    problems = PROBLEMS.findall(result.stdout)
    if result.returncode != 0 or problems:
        raise ModelRunError(f"model run {log} failed: {problems[:2] or result.returncode}")
    return result.stdout


def printed(text, names):
    """Values of `name value` lines; a missing or unreadable one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} (\S+)$", text)
        if len(found) != 1:
            raise ModelRunError(f"{name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelRunError(f"{name} is not a number: {found[0]!r}") from None
    return values
