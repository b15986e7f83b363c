#!/usr/bin/env python3
"""Netlist one xschem leaf for simulation: kit passives, junction areas and wire loads."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RCFILE = ROOT / "analog" / "xschemrc"

# Fin geometry for the drain and source junctions: fin width 6.5 nm, diffusion length 27 nm
JUNCTION_AREA = 1.76e-16
JUNCTION_PERIMETER = 6.7e-8
WIRE_LOAD = "0.15f"
SUPPLIES = {"vss", "0", "gnd"}


def run_xschem(schematic, folder):
    # xschem wants a .xschem folder in HOME, which an empty HOME lacks
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", "set undo_type memory",
               "-o", str(folder), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=folder)
    produced = folder / (schematic.stem + ".spice")
    if done.returncode != 0 or not produced.exists():
        sys.exit(f"netlist: xschem failed on {schematic}:\n{done.stdout}{done.stderr}")
    return produced.read_text()


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_line(line):
    """Kit passives follow the corner's spread; fins get their junctions."""
    words = line.split()
    letter = words[0][0].upper()
    if letter == "N":
        fins = re.search(r"\bnfin=(\S+)", line, re.I)
        if not fins:
            sys.exit(f"netlist: device without nfin: {line}")
        count = fins.group(1)
        extra = " ".join(f"{name}={{{count}*{value:g}}}" for name, value in
                         (("asej", JUNCTION_AREA), ("adej", JUNCTION_AREA), ("psej", JUNCTION_PERIMETER), ("pdej", JUNCTION_PERIMETER)))
        return f"{line} {extra}"
    if letter in "RC" and len(words) == 4:
        scale = "rscale" if letter == "R" else "cscale"
        return f"{words[0]} {words[1]} {words[2]} {{{words[3]}*{scale}}}"
    if letter in "RC":
        sys.exit(f"netlist: passive not in the form NAME P M VALUE: {line}")
    return line


def subckt_nets(body):
    nets = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        letter = words[0][0].upper()
        if letter == "N":
            pins = words[1:5]
        elif letter in "RC":
            pins = words[1:3]
        elif letter == "X":
            pins = [word for word in words[1:-1] if "=" not in word]
        else:
            sys.exit(f"netlist: unexpected element in a leaf: {line}")
        nets += pins
    return nets


def convert(text, block, wire_param):
    out, body, ports = [], [], None
    for line in join_continuations(text):
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
            body = []
            out.append(line)
        elif line.lower().startswith(".ends"):
            nets = list(dict.fromkeys(ports + subckt_nets(body)))
            out += body
            out.append("* wire loads")
            for index, net in enumerate(net for net in nets if net.lower() not in SUPPLIES):
                out.append(f"Cwire{index} {net} vss {{{wire_param}}}")
            out.append(line)
            ports = None
        elif ports is not None:
            if line.strip() and not line.startswith("*"):
                body.append(device_line(line))
        elif line.strip() == ".end" or line.startswith("**"):
            continue
        else:
            out.append(line)
    header = [f"* {block}: netlisted from analog/leaves/{block}.sch by scripts/netlist.py (generated, do not edit)",
              f".param {wire_param}={WIRE_LOAD}"]
    return "\n".join(header + out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args()
    block = options.schematic.stem
    options.output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        raw = run_xschem(options.schematic.resolve(), Path(folder))
    if f".subckt {block} " not in raw.lower() + " ":
        sys.exit(f"netlist: {options.schematic} gives no subcircuit named {block}")
    options.output.write_text(convert(raw, block, f"cwire_{block}"))


if __name__ == "__main__":
    main()
