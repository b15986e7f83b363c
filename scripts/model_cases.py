#!/usr/bin/env python3
"""Write tests/cases/model_<corner>.txt, the real-number models' parameters for the logic bench.

Every value comes from the figures that the landed block benches printed at the corner:

| Values | From |
|---|---|
| ring_p0 .. ring_a2 | ring bench band table (every code at vint 0.20 and 0.45 V) and its f at 0.325 V in three bands, least squares |
| kvp_ratio | ring bench, Kvp / Kvi in the band nearest 6 GHz |
| ring_startup_s | ring bench startup_ns / ln(100): an exponential start that is within 1 % at startup_ns |
| ii_up, ii_dn | loop bench, integral pump currents at its lock point |
| iu, ip_offset | pump bench, Ip at icp 0 and 7 |
| ip_mismatch | pump bench, charge of one UP and one DN pulse against Ip x width |
| ci, rp, cp, vprop_ref, presets | lpf bench (benches/lpf.py) |
| preset_tau | lpf bench preset_settle_ns / ln(0.2 V / 1 mV), its longest move to 1 mV |
| div_delay | loop bench, ring edge to fb |
| t_on | pfd bench (benches/pfd.py), typed below |

The bench figures are read from RUNS/<bench>/<corner>/command.log (the layout of `signoff run`'s spec
folder, with the lpf bench's output put there by hand), and the band table from
RUNS/ring/<corner>/ring_bands.csv.

Usage: scripts/model_cases.py RUNS CORNER OUT --source "text naming the runs"
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import ParameterError, fit_band_table, write_params  # noqa: E402

# specification's corners
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
# benches/pfd.py at this revision, doc/pfd.md results table
T_ON_PS = {"tt": 34.34, "ss": 45.40, "ff": 26.61}
F_REF = 250e6
BAND_VINT = {"low_ghz": 0.20, "high_ghz": 0.45}
VMID = 0.325
# lpf bench: from 0.20 or 0.45 V to the far tap, 0.2 V, settled to 1 mV
PRESET_DISTANCE = 0.2
PRESET_TOLERANCE = 1e-3
STARTUP_TOLERANCE = 0.01

FIGURE = re.compile(r"^(\w+) = (\S+)$")
BANDS_LINE = re.compile(r"^bands nearest ([\d., ]+) GHz: ([\d, ]+)$")
LOCK_PUMPS = re.compile(r"pumps at the lock point: Ii [\d.]+ uA \(up ([\d.]+), down ([\d.]+)\)")
DIVIDER = re.compile(r"divider delay ([\d.]+) ps")


def figures(path):
    """name: value of every `name = value` line of a bench log; the file must exist."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no bench log {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"{path} has no {', '.join(missing)}")
    return [values[name] for name in names]


def band_rows(bands_csv, ring_log):
    rows = []
    with open(bands_csv) as handle:
        for record in csv.DictReader(handle):
            for column, vint in BAND_VINT.items():
                rows.append((int(record["code"]), vint, 1e9 * float(record[column])))
    lines = Path(ring_log).read_text().splitlines()
    match = next(filter(None, (BANDS_LINE.match(line.strip()) for line in lines)), None)
    if not match:
        raise ParameterError(f"{ring_log} does not name its bands nearest 4, 6 and 7 GHz")
    codes = [int(word) for word in match.group(2).split(",")]
    values = figures(ring_log)
    for code, suffix in zip(codes, ("4g", "6g", "7g")):
        rows.append((code, VMID, 1e9 * need(values, [f"f_{suffix}_ghz"], ring_log)[0]))
    return rows


def corner_values(runs, corner):
    runs = Path(runs)
    ring_log = runs / "ring" / corner / "command.log"
    pump_log = runs / "pump" / corner / "command.log"
    loop_log = runs / "loop" / corner / "command.log"
    lpf_log = runs / "lpf" / corner / "command.log"

    ring_fit, miss = fit_band_table(band_rows(runs / "ring" / corner / "ring_bands.csv", ring_log))
    ring = figures(ring_log)
    kvi, kvp, startup_ns = need(ring, ["kvi_6g", "kvp_6g", "startup_ns"], ring_log)

    pump = figures(pump_log)
    ip0, ip7, gain_up, gain_dn = need(pump, ["ip_ua_icp0", "ip_ua_icp7", "prop_gain_ratio_up", "prop_gain_ratio_dn"],
                                      pump_log)
    iu = 1e-6 * (ip7 - ip0) / 7

    loop_text = loop_log.read_text() if loop_log.is_file() else ""
    pumps, divider = LOCK_PUMPS.search(loop_text), DIVIDER.search(loop_text)
    if not pumps or not divider:
        raise ParameterError(f"{loop_log} does not give the pumps at the lock point and the divider delay")

    lpf = figures(lpf_log)
    ci, rp, cp, vprop_ref, low, mid, high, settle_ns = need(
        lpf, ["ci_pf", "rp_kohm", "cp_pf", "vprop_ref_v", "tap_low_v", "tap_mid_v", "tap_high_v", "preset_settle_ns"],
        lpf_log)

    values = {
        "f_ref": F_REF,
        "vdd": VDD[corner],
        **ring_fit,
        "kvp_ratio": kvp / kvi,
        "ring_startup_s": 1e-9 * startup_ns / math.log(1 / STARTUP_TOLERANCE),
        "ii_up": 1e-6 * float(pumps.group(1)),
        "ii_dn": 1e-6 * float(pumps.group(2)),
        # the pump bench prints only the worst mismatch over the window, not its slope
        "ii_slope": 0.0,
        "iu": iu,
        "ip_offset": 1e-6 * ip0 - 7 * iu,
        "ip_mismatch": (gain_up - gain_dn) / (0.5 * (gain_up + gain_dn)),
        "ci": 1e-12 * ci,
        "rp": 1e3 * rp,
        "cp": 1e-12 * cp,
        "vprop_ref": vprop_ref,
        "t_on": 1e-12 * T_ON_PS[corner],
        "div_delay": 1e-12 * float(divider.group(1)),
        "preset_tau": 1e-9 * settle_ns / math.log(PRESET_DISTANCE / PRESET_TOLERANCE),
        "preset_low": low,
        "preset_mid": mid,
        "preset_high": high,
    }
    return values, miss


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs")
    parser.add_argument("corner", choices=sorted(VDD))
    parser.add_argument("out")
    parser.add_argument("--source", required=True, help="the runs that made the logs, for the file's header")
    arguments = parser.parse_args()
    values, miss = corner_values(arguments.runs, arguments.corner)
    write_params(arguments.out, values, [
        f"written by scripts/model_cases.py for corner {arguments.corner} (schematic netlists)",
        f"from {arguments.source}",
        f"ring fit: worst {100 * miss:.2f} % off the band table; ii_slope 0 (not printed by the pump bench)",
    ])
    print(f"{arguments.out}: ring fit worst {100 * miss:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
