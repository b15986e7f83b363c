#!/usr/bin/env python3
"""Plot the ring's band table: frequency against band code at both ends of the integral window."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import ring  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="ring_bands.csv from a ring bench run")
    parser.add_argument("output", type=Path, nargs="?", help="default doc/plots/ring_tuning_CORNER.png")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    options = parser.parse_args()
    output = options.output or ROOT / "doc" / "plots" / f"ring_tuning_{options.corner}.png"
    bands = ring.read_bands(options.table)

    codes = sorted(bands)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(codes, [bands[code][1] for code in codes], ".-", color="tab:red", markersize=3, label="vint 0.45 V")
    axes.plot(codes, [bands[code][0] for code in codes], ".-", color="tab:blue", markersize=3, label="vint 0.20 V")
    axes.axhspan(4.0, 7.0, color="0.9", zorder=0, label="4.0 to 7.0 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, ring.CODES - 1)
    axes.set_title(f"Ring bands at {options.corner} (schematic, ring bench)", fontsize=10)
    axes.grid(True, color="0.8", linewidth=0.5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
