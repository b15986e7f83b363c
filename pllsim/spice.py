"""ngspice runs for the benches: corner header, built netlists, batch runs and their data."""
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "txpll.limits.toml"
NETLISTS = ROOT / "build" / "netlist"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")


def corner_value(name):
    """A corner's vdd, temp, rscale or cscale, as signoff set it or from the limits file."""
    told = os.environ.get(f"SIGNOFF_{name.upper()}")
    if told:
        return float(told)
    corner = corners()[corner_name()]
    return float(corner[name] if name in corner else corner["params"][name])


def header():
    """Models, temperature and corner parameters, from signoff where it runs the bench."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = corners()[corner_name()]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
    lines = [f"* {corner['name']}", f".include {kit / MODELS[corner['process']]}", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def netlist_include():
    """The .include line of the leaves under test."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    files = sorted(NETLISTS.glob("*.spice"))
    if not files:
        raise SimulationError(f"no built netlists in {NETLISTS}; run make netlist")
    return "".join(f".include {path}\n" for path in files)


def netlist_text():
    """The text of the leaves under test: $SIGNOFF_NETLIST under signoff, else every built netlist."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    files = sorted(NETLISTS.glob("*.spice"))
    if not files:
        raise SimulationError(f"no built netlists in {NETLISTS}; run make netlist")
    return "".join(path.read_text(errors="replace") for path in files)


def run_folder(name):
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "runs" / corner_name()
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _environment(folder):
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        start_up = folder / ".spiceinit"
        text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {kit}\n"
        if not start_up.exists() or start_up.read_text() != text:
            start_up.write_text(text)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


ERRORS = re.compile(r"(?im)^(?:error|.*\bfatal\b|.*timestep too small|.*aborted|.*no such vector).*$")


def start(deck, folder, name="run"):
    """Start one ngspice batch run; returns the process and its log path."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                               env=_environment(folder))
    process.log_handle = handle
    return process, log


# CPU seconds of each finished run, by its log's path
CPU_USED = {}


def ended(process, log, wait=True):
    """Whether the run has ended, reaping it with its own CPU time."""
    if process.returncode is None:
        pid, status, usage = os.wait4(process.pid, 0 if wait else os.WNOHANG)
        if not pid:
            return False
        process.returncode = os.waitstatus_to_exitcode(status)
        CPU_USED[str(log)] = usage.ru_utime + usage.ru_stime
    return True


def reap(process, log):
    ended(process, log)
    process.log_handle.close()


def cpu_used(folder, name):
    """CPU seconds of a finished run; a run not seen to its end has none."""
    key = str(Path(folder) / f"{name}.log")
    if key not in CPU_USED:
        raise SimulationError(f"no CPU time for {key}")
    return CPU_USED[key]


def log_problems(text):
    """Error lines of an ngspice log, failed measures left to the bench."""
    return [line for line in ERRORS.findall(text) if "measure" not in line.lower()]


def finish(process, log):
    reap(process, log)
    text = Path(log).read_text(errors="replace")
    problems = log_problems(text)
    if process.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed in {log}: {problems[:2] or process.returncode}")
    return text


def run(deck, folder, name="run"):
    process, log = start(deck, folder, name)
    return finish(process, log)


# seconds between looks at a chunked run's progress file
PROGRESS_POLL = 0.5


def run_chunked(deck, folder, name, should_stop):
    """Run a deck that writes its data and then `progress TIME` into NAME.progress every chunk, and
    `progress finished` at its end; end it early once should_stop() is true after a chunk.
    Gives True when it was ended early, False when it ran to its end.

    ngspice's standard output is block-buffered on a pipe, so its echo lines reach us only every few
    hundred chunks. The progress therefore goes through a file of its own."""
    marker = Path(folder) / f"{name}.progress"
    marker.unlink(missing_ok=True)
    stopped, seen = False, ""
    process, log = start(deck, folder, name)
    while not ended(process, log, wait=False):
        time.sleep(PROGRESS_POLL)
        progress = marker.read_text(errors="replace").strip() if marker.exists() else ""
        if not progress.startswith("progress") or progress == seen:
            continue
        seen = progress
        if "finished" not in progress and should_stop():
            stopped = True
            process.terminate()
            break
    reap(process, log)
    problems = log_problems(log.read_text(errors="replace"))
    if problems or (process.returncode != 0 and not stopped):
        raise SimulationError(f"ngspice failed in {log}: {problems[:2] or process.returncode}")
    finished = marker.exists() and marker.read_text(errors="replace").strip() == "progress finished"
    if not stopped and not finished:
        raise SimulationError(f"ngspice stopped before its end in {log}")
    return stopped


def run_many(jobs):
    """Run (deck, folder, name) jobs one after another; gives each log's text by name.

    signoff already runs the benches side by side, one core each, so a bench never starts a
    second ngspice run beside its first."""
    results = {}
    for deck, folder, name in jobs:
        results[name] = run(deck, folder, name)
    return results


def measures(text):
    """Values of .meas results printed in a log; a failed measure raises."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+|failed)", text):
        if value == "failed":
            raise SimulationError(f"measure {name} failed")
        values[name.lower()] = float(value)
    return values


def read_wrdata(path, columns, stop_time=None):
    """ngspice wrdata output with the named vectors; gives time and each vector.

    An aborted ASAP7 run can exit with code 0, so the last time point is held to stop_time."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no data in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} holds {data.shape[1]} columns, not {2 * len(columns)}")
    time = data[:, 0]
    if stop_time is not None and time[-1] < stop_time * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {time[-1]:g} s, before {stop_time:g} s")
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], {name: data[keep, 2 * index + 1] for index, name in enumerate(columns)}


def figure(name, value):
    if not np.isfinite(value):
        raise SimulationError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)
