#!/usr/bin/env python3
"""Phase-noise plot of a budget record: each source and the total at the output, one divide ratio."""
import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.budget import SOURCES, read_record  # noqa: E402

LABELS = {"reference": "reference (assumed)", "pump_int": "integral pump", "pump_prop": "proportional pump",
          "filter": "Rp and its reference", "ring_white": "ring, white", "ring_flicker": "ring, flicker",
          "ring_bias": "ring bias filter", "buffer": "output buffer"}


def phase_noise_dbc(psd, f0):
    """Single-sideband phase noise (dBc/Hz) at the carrier f0 from an edge-time PSD (s^2/Hz)."""
    floor = np.finfo(float).tiny
    return 10 * np.log10(np.maximum(0.5 * (2 * np.pi * f0) ** 2 * np.asarray(psd, float), floor))


def plot(record, n, output):
    results = record["results"]
    if str(n) not in results:
        raise SystemExit(f"the record holds N = {', '.join(results)}, not {n}")
    result = results[str(n)]
    f0 = result["parameters"]["n"] * result["parameters"]["f_ref"]
    frequencies = np.asarray(result["frequencies"], float)
    # every fourth point of the record's grid draws the same curves in a smaller file
    shown = slice(None, None, 4)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for index, name in enumerate(SOURCES):
        axes.semilogx(frequencies[shown], phase_noise_dbc(result["psd"][name], f0)[shown], linewidth=1.2, color=f"C{index}",
                      label=f"{LABELS[name]}, {result['sources'][name] * 1e15:.0f} fs")
    axes.semilogx(frequencies[shown], phase_noise_dbc(result["total_psd"], f0)[shown], color="black", linewidth=2,
                  label=f"total, {result['rms_s'] * 1e12:.3f} ps rms")
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.set_ylim(bottom=max(axes.get_ylim()[0], phase_noise_dbc(result["total_psd"], f0).max() - 60))
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel(f"phase noise at {f0 / 1e9:g} GHz (dBc/Hz)")
    axes.set_title(f"{record['corner']}, N = {n}: estimate from simulated sensitivities and device noise", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    source = "; ".join(record.get("notes", [])) or "no notes"
    figure.text(0.01, 0.005, f"scripts/budget_plot.py from the budget record: {source}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    # a 128-colour palette keeps the committed PNG small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="budget record written by model.budget.write_record")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--n", type=int, default=24, help="divide ratio to draw")
    options = parser.parse_args()
    plot(read_record(options.record), options.n, options.output)


if __name__ == "__main__":
    main()
