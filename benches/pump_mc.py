#!/usr/bin/env python3
"""Pump mismatch run: the integral pump's UP and DN currents over the control range for 32 fixed seeds."""
import importlib.util
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from pllsim import mismatch, pump, spice  # noqa: E402

SEEDS = range(1, 33)
CELLS = ("pump_bias", "cp_int", "cp_prop")

# The DC deck is the pump bench's own, so both benches measure the same circuit the same way
_spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def netlist_text():
    """The text of the leaves under test: $SIGNOFF_NETLIST under signoff, else every built netlist."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    files = sorted(spice.NETLISTS.glob("*.spice"))
    if not files:
        raise spice.SimulationError(f"no built netlists in {spice.NETLISTS}; run make netlist")
    return "".join(path.read_text(errors="replace") for path in files)


def split_pump_cells(text):
    """The netlist without the pump subcircuits, and those subcircuits alone in CELLS order.

    with_mismatch draws in text order, so a fixed order makes a seed give the same offsets whether
    the netlist comes from signoff or from the build folder."""
    blocks = {}
    for name in CELLS:
        found = re.findall(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", text)
        if len(found) != 1:
            raise spice.SimulationError(f"the netlist holds {len(found)} subcircuits {name}, not one")
        blocks[name] = found[0]
        text = text.replace(found[0], "")
    return text, "".join(blocks[name] for name in CELLS)


def main():
    rest, cells = split_pump_cells(netlist_text())

    centre, worst = [], []
    for seed in SEEDS:
        folder = spice.run_folder(f"pump_mc/seed{seed}")
        copy = folder / "netlist.spice"
        copy.write_text(rest + mismatch.with_mismatch(cells, seed, CELLS))
        spice.run(bench.dc_deck(folder, f".include {copy}\n", integral_only=True), folder, "dc")
        voltage, iup, idn = bench.integral_currents(folder)
        signed = pump.signed_mismatch_pct(iup, idn)
        centre.append(pump.value_at(voltage, signed, bench.VINT_CENTRE))
        worst.append(pump.worst_mismatch_pct(voltage, iup, idn, bench.VINT_LOW, bench.VINT_HIGH))

    spice.figure("mismatch_sigma_pct", pump.spread(centre))
    spice.figure("mismatch_worst_pct", pump.worst_magnitude(worst))
    spice.figure("mismatch_mean_pct", float(np.mean(centre)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pump.PumpMeasureError, ValueError) as error:
        sys.exit(f"pump_mc: {error}")
