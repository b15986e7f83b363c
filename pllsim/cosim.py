"""txpll_ctrl in ngspice through d_cosim and Verilator: the library and the deck lines around it."""
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pllsim import measure, spice
from pllsim.spice import SimulationError

WRAPPER = spice.ROOT / "rtl" / "cosim" / "txpll_cosim.v"
RTL = tuple(sorted((spice.ROOT / "rtl").glob("*.sv")))

# vector order, most significant bit first, as the instance lists its nodes
INPUTS = ("ref", "ck4", "rst_n")
LINES = ("band5", "band4", "band3", "band2", "band1", "band0", "ndiv1", "ndiv0", "icp2", "icp1", "icp0",
         "en", "preset_en", "preset_sel1", "preset_sel0")
COUNT = ("logic_count4", "logic_count3", "logic_count2", "logic_count1", "logic_count0")
LOCK = "logic_lock"
OUTPUTS = LINES + COUNT + (LOCK,)
SAVES = " ".join(f"v({name})" for name in COUNT + (LOCK,))
COLUMNS = list(COUNT + (LOCK,))

RISE = 20e-12
# XSPICE bridges and d_cosim default to 1 ns
BRIDGE_DELAY = 1e-12
RESET_RELEASE = 0.3e-9
# A reference edge registers the count of the cycle that ended two edges before it, and the first two
# edges after reset release go to the logic's reset synchroniser, so cycle 2 is the first it counts whole.
COUNT_LAG = 3
FIRST_COUNTED = 2
# read once the count has left the bridge
COUNT_SAMPLE = 0.2e-9


@dataclass(frozen=True)
class Logic:
    library: Path
    band: int
    icp: int
    ndiv: int
    build_cpu: float


def vlnggen():
    """ngspice's script that builds a d_cosim library with Verilator, from ngspice's own share folder."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on the PATH")
    script = Path(ngspice).resolve().parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"
    if not script.exists():
        raise SimulationError(f"no vlnggen at {script}")
    return script


def build_library(folder, sources, parameters=None):
    """A d_cosim library of the Verilog top (the last source, a .v file) in folder, built afresh.

    Gives the library's path without its extension, as d_cosim takes it, and the build's CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in sources]
    top = sources[-1]
    if top.suffix != ".v" or any(source.suffix == ".v" for source in sources[:-1]):
        raise ValueError(f"vlnggen names the library after the .v source, so only the top may be one: {sources}")
    library = folder / f"{top.stem}.so"
    shutil.rmtree(folder / f"{top.stem}_obj_dir", ignore_errors=True)
    library.unlink(missing_ok=True)

    # --x-initial-edge lets a reset held low from time 0 load the reset values at the first
    # evaluation, as in an event-driven simulator. Without it the flops start at 0.
    arguments = ["-j", "1", "--x-initial-edge", "--top-module", top.stem]
    arguments += [f"-G{name}={int(value)}" for name, value in (parameters or {}).items()]
    log = folder / f"{top.stem}_build.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", str(vlnggen()), "--", *arguments, *map(str, sources)], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if line.startswith("%Error") or ": error:" in line or "*** " in line]
    if os.waitstatus_to_exitcode(status) != 0 or problems or not library.exists():
        raise SimulationError(f"library build failed, see {log}: {problems[:2]}")
    if "-march=native" in text:
        raise SimulationError(f"the build compiled with -march=native, see {log}")
    return library.with_suffix(""), usage.ru_utime + usage.ru_stime


def reset_levels(band, icp, ndiv):
    """Every control line as the logic holds it from reset: the override codes, pumps on, preset off."""
    if not 0 <= band < 64 or not 0 <= icp < 8 or not 0 <= ndiv < 4:
        raise ValueError(f"band {band}, icp {icp} or ndiv {ndiv} out of range")
    levels = {f"band{index}": (band >> index) & 1 for index in range(5, -1, -1)}
    levels.update({f"ndiv{index}": (ndiv >> index) & 1 for index in (1, 0)})
    levels.update({f"icp{index}": (icp >> index) & 1 for index in (2, 1, 0)})
    levels.update(en=1, preset_en=0, preset_sel1=0, preset_sel0=1)
    return levels


def build(folder, band, icp, ndiv):
    """txpll_ctrl with these override codes, in folder/logic."""
    reset_levels(band, icp, ndiv)
    library, cpu = build_library(Path(folder) / "logic", [*RTL, WRAPPER],
                                 dict(OVERRIDE_BAND=band, OVERRIDE_ICP=icp, OVERRIDE_NDIV=ndiv))
    return Logic(library, band, icp, ndiv, cpu)


def deck_lines(logic, release=RESET_RELEASE):
    """The logic's instance, its bridges and its reset source.

    Each control line reaches the analog as its inverted level on <name>_b, for the kit driver
    that follows. The wrapper sends a line as its difference from the reset level, so a line that
    resets low is inverted here and every node sits at its reset level from the operating point on."""
    levels = reset_levels(logic.band, logic.icp, logic.ndiv)
    vdd = "{vdd}"
    lines = [f"vrst_n rst_n 0 pwl(0 0 {release - RISE / 2:.6e} 0 {release + RISE / 2:.6e} {vdd})",
             f"acosim_in [{' '.join(INPUTS)}] [{' '.join(f'{name}_d' for name in INPUTS)}] cosim_in",
             f"acosim [{' '.join(f'{name}_d' for name in INPUTS)}] [{' '.join(f'{name}_d' for name in OUTPUTS)}] cosim_logic"]
    bridged = []
    for name in LINES:
        if levels[name]:
            bridged.append(f"{name}_d")
        else:
            lines.append(f"acosim_{name} {name}_d {name}_bd cosim_not")
            bridged.append(f"{name}_bd")
    bridged += [f"{name}_d" for name in COUNT + (LOCK,)]
    analog = [f"{name}_b" for name in LINES] + list(COUNT + (LOCK,))
    lines.append(f"acosim_out [{' '.join(bridged)}] [{' '.join(analog)}] cosim_out")
    lines += [f".model cosim_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
              f'.model cosim_logic d_cosim simulation="{logic.library}" delay={BRIDGE_DELAY:g}',
              f".model cosim_not d_inverter rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
              f".model cosim_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={RISE:g} t_fall={RISE:g}"]
    return "\n".join(lines) + "\n"


def counted_cycles(ref_edges, end):
    """The reference cycles whose count the logic has registered by end, and the edge after which each is read."""
    ref_edges = np.asarray(ref_edges, float)
    reads = np.arange(FIRST_COUNTED + COUNT_LAG, ref_edges.size)
    reads = reads[ref_edges[reads] + COUNT_SAMPLE <= end]
    return reads - COUNT_LAG, ref_edges[reads] + COUNT_SAMPLE


def read_word(time, waves, names, when, vdd):
    """The bits on the named nodes at each time, first name most significant; a bit between the rails fails."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise measure.MeasureError(f"no data for {missing}")
    words = np.zeros(np.size(when), int)
    for name in names:
        level = np.interp(when, time, waves[name]) / vdd
        if np.any((level > 0.2) & (level < 0.8)) or np.any(np.isnan(level)):
            raise measure.MeasureError(f"{name} is between the rails at a read: {np.round(level, 2).tolist()}")
        words = 2 * words + (level >= 0.8)
    return words


def logic_counts(time, waves, ref_edges, vdd):
    """The logic's ck4 count of each reference cycle that it counted whole, read between reference edges.

    Gives the cycle numbers (from the first reference edge) and their counts."""
    cycles, when = counted_cycles(ref_edges, time[-1])
    if not cycles.size:
        raise measure.MeasureError("the logic has counted no whole reference cycle")
    return cycles, read_word(time, waves, COUNT, when, vdd)


def logic_lock(time, waves, vdd):
    """The logic's lock flag at the end of the data."""
    return int(read_word(time, waves, [LOCK], [time[-1]], vdd)[0])
