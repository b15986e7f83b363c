#!/usr/bin/env python3
"""Lock transient of the loop bench's settling run: phase error and vint against time."""
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no cycles")
    return ([float(row["time_s"]) * 1e6 for row in rows], [float(row["error_s"]) * 1e12 for row in rows],
            [float(row["vint_v"]) * 1e3 for row in rows])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("errors", type=Path, help="settle_errors.csv of a loop bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="settling run, tt")
    options = parser.parse_args()
    time, error, vint = read(options.errors)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    upper.plot(time, error, lw=0.8)
    upper.axhspan(-2, 2, color="0.9", zorder=0)
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title(options.title, fontsize=10)
    lower.plot(time, vint, lw=0.8, color="tab:red")
    lower.set_ylabel("vint (mV)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
