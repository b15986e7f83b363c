#!/usr/bin/env python3
"""Pump mismatch run: the integral pump's currents and charge per cycle for 32 fixed seeds."""
import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from pllsim import mismatch, pump, spice  # noqa: E402

SEEDS = range(1, 33)
CELLS = ("pump_bias", "cp_int", "cp_prop")
# the pump inputs of a seed may move a little from the nominal alignment
DRIFT_TOLERANCE = 0.2e-12
# The spread is picoseconds, so the seeds' sweeps take 12.5 mV steps, which still hold 0.325 V, and the
# unsettled rest of their tail is bounded at 0.001 fC. A 0.7 ns tail left a seed unsettled at ss.
SWEEP_STEP = 0.0125
TAIL = 1e-9
SETTLE_TOLERANCE = 1e-18

# The DC deck is the pump bench's own, so both benches measure the same circuit the same way
_spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def split_pump_cells(text):
    """The netlist without the pump subcircuits, and those subcircuits alone in CELLS order."""
    blocks = {}
    for name in CELLS:
        found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", text)
        if len(found) != 1:
            raise spice.SimulationError(f"the netlist holds {len(found)} subcircuits {name}, not one")
        blocks[name] = found[0]
        text = text.replace(found[0], "")
    return text, "".join(blocks[name] for name in CELLS)


def main():
    rest, cells = split_pump_cells(spice.netlist_text())

    # Offsets leave the kit drivers alone, so the nominal alignment serves every seed.
    nominal = spice.run_folder("pump_charge_mc_nominal") / "start.raw"
    _, timing = bench.charge_per_cycle(bench.VINT_CENTRE, "mc_nominal", start_file=nominal)
    start = mismatch.nominal_start(nominal.read_text(errors="replace"))

    centre, worst, offsets = [], [], []
    for seed in SEEDS:
        folder = spice.run_folder(f"pump_mc/seed{seed}")
        charge_folder = spice.run_folder(f"pump_mc/seed{seed}/charge")
        copy = folder / "netlist.spice"
        copy.write_text(rest + mismatch.with_mismatch(cells, seed, CELLS))
        include = f".include {copy}\n"
        spice.run_many([(bench.dc_deck(folder, include, integral_only=True, step=SWEEP_STEP), folder, "dc"),
                        (bench.transient_deck(bench.VINT_CENTRE, timing, include, TAIL, start), charge_folder, "run")])

        voltage, iup, idn = bench.integral_currents(folder)
        signed = pump.signed_mismatch_pct(iup, idn)
        centre.append(pump.value_at(voltage, signed, bench.VINT_CENTRE))
        worst.append(pump.worst_mismatch_pct(voltage, iup, idn, bench.VINT_LOW, bench.VINT_HIGH))
        charge, errors = bench.read_charge(charge_folder, bench.VINT_CENTRE, TAIL, SETTLE_TOLERANCE)
        if max(abs(error) for error in errors) > DRIFT_TOLERANCE:
            raise spice.SimulationError(f"drive in {charge_folder} off by {max(map(abs, errors)):.3g} s")
        ii = 0.5 * (pump.value_at(voltage, iup, bench.VINT_CENTRE) + pump.value_at(voltage, idn, bench.VINT_CENTRE))
        offsets.append(1e12 * charge / ii)

    spice.figure("mismatch_sigma_pct", pump.spread(centre))
    spice.figure("mismatch_worst_pct", pump.worst_magnitude(worst))
    spice.figure("mismatch_mean_pct", float(np.mean(centre)))
    spice.figure("charge_offset_sigma_ps", pump.spread(offsets))
    spice.figure("charge_offset_worst_ps", pump.worst_magnitude(offsets))
    spice.figure("charge_offset_mean_ps", float(np.mean(offsets)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pump.PumpMeasureError, ValueError) as error:
        sys.exit(f"pump_mc: {error}")
