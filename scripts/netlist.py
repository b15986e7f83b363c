#!/usr/bin/env python3
"""Netlist one xschem leaf for simulation: flattened, with kit passives, junction areas and wire loads.

xschem writes the leaf and one subcircuit for each drawn cell under it. This step expands every cell
instance into the leaf, so that each net of the flattened leaf gets its wire load exactly once: a net
shared by a stage cell and its bank-bit cells is one net here. A device or net inside an instance takes
the instance's path, joined by underscores: device Ntop of xpull_down in xstage1 becomes
Nstage1_pull_down_top, and its net middle becomes stage1_pull_down_middle.
"""
import argparse
import ast
import operator
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RCFILE = ROOT / "analog" / "xschemrc"

# Fin geometry for the drain and source junctions: fin width 6.5 nm, diffusion length 27 nm
JUNCTION_AREA = 1.76e-16
JUNCTION_PERIMETER = 6.7e-8
WIRE_LOAD = "0.15f"
SUPPLIES = {"vss", "0", "gnd"}
# xschem's name for a net that the drawing left without a label
UNNAMED_NET = re.compile(r"^net\d+$", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.I)


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    body: list = field(default_factory=list)


def run_xschem(schematic, folder):
    # xschem wants a .xschem folder in HOME, which an empty HOME lacks
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home))
    log = folder / "xschem.log"
    command = ["xschem", "-n", "-s", "-q", "-x", "-l", str(log), "--rcfile", str(RCFILE),
               "--tcl", "set undo_type memory", "-o", str(folder), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=folder)
    produced = folder / (schematic.stem + ".spice")
    if done.returncode != 0 or not produced.exists():
        told = log.read_text() if log.exists() else ""
        errors = "\n".join(line for line in told.splitlines() if not line.startswith(("Using", "Sourcing", "-----")))
        raise NetlistError(f"xschem failed (exit {done.returncode}) on {schematic}:\n{errors}{done.stdout}{done.stderr}")
    return produced.read_text()


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_params(words):
    """Positional words, then name=value pairs."""
    positional = [word for word in words if "=" not in word]
    params = dict(word.split("=", 1) for word in words if "=" in word)
    if any("=" not in word for word in words[len(positional):]):
        raise NetlistError(f"a positional word after a parameter: {' '.join(words)}")
    return positional, params


def parse(text):
    """Every .subckt of xschem's netlist, by lower-case name."""
    cells, current = {}, None
    for line in join_continuations(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            positional, params = split_params(words[1:])
            current = Subckt(positional[0], positional[1:], params)
            cells[current.name.lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword == ".end":
            continue
        elif current is None:
            raise NetlistError(f"a line outside every subcircuit: {line}")
        else:
            current.body.append(words)
    return cells


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg}


def evaluate(expression, params):
    """An arithmetic expression of numbers (with SPICE suffixes) and parameters."""
    def visit(node):
        if isinstance(node, ast.Expression):
            return visit(node.body)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](visit(node.left), visit(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](visit(node.operand))
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise NetlistError(f"unknown parameter {node.id} in {expression}")
            return number(params[node.id.lower()])
        raise NetlistError(f"not an arithmetic expression: {expression}")
    # numbers with suffixes become plain numbers before Python reads them
    plain = re.sub(r"(?<![\w.])([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])\b",
                   lambda match: repr(number(match.group(0))), expression, flags=re.I)
    try:
        tree = ast.parse(plain, mode="eval")
    except SyntaxError as error:
        raise NetlistError(f"not an arithmetic expression: {expression}") from error
    return visit(tree)


def resolve(value, params):
    """A device value in a cell: a parameter's value, an expression of parameters, or itself."""
    if value.lower() in params:
        return params[value.lower()]
    quoted = re.fullmatch(r"'(.*)'|\{(.*)\}", value)
    if not quoted:
        return value
    expression = quoted.group(1) if quoted.group(1) is not None else quoted.group(2)
    result = evaluate(expression, params)
    whole = round(result)
    return str(whole) if whole != 0 and abs(result - whole) <= 1e-9 * abs(result) else f"{result:.9g}"


def flatten(cells, name, nets=None, params=None, path=()):
    """Device lines of cell name with every instance expanded, as word lists."""
    cell = cells[name.lower()]
    nets = nets or {port: port for port in cell.ports}
    params = {key.lower(): value for key, value in cell.params.items()} | (params or {})
    prefix = "_".join(path)

    def net(local):
        if UNNAMED_NET.match(local):
            raise NetlistError(f"an unnamed net ({local}) in cell {cell.name}: label it")
        if local in nets:
            return nets[local]
        return f"{prefix}_{local}" if prefix else local

    def local_name(element):
        return f"{element[0]}{prefix}_{element[1:]}" if prefix else element

    out = []
    for words in cell.body:
        letter = words[0][0].upper()
        if letter == "N":
            positional, values = split_params(words[1:])
            if len(positional) != 5:
                raise NetlistError(f"a device needs four pins and a model: {' '.join(words)}")
            resolved = " ".join(f"{key}={resolve(value, params)}" for key, value in values.items())
            out.append([local_name(words[0])] + [net(pin) for pin in positional[:4]] + [positional[4]] + resolved.split())
        elif letter in "RC":
            if len(words) != 4:
                raise NetlistError(f"passive not in the form NAME P M VALUE: {' '.join(words)}")
            value = words[3].split("=", 1)[1] if words[3].lower().startswith("value=") else words[3]
            out.append([local_name(words[0]), net(words[1]), net(words[2]), resolve(value, params)])
        elif letter == "X":
            positional, values = split_params(words[1:])
            child = positional[-1]
            if child.lower() not in cells:
                raise NetlistError(f"{words[0]}: no subcircuit {child} in the netlist")
            pins = positional[:-1]
            inner = cells[child.lower()]
            if len(pins) != len(inner.ports):
                raise NetlistError(f"{words[0]}: {len(pins)} pins for the {len(inner.ports)} ports of {child}")
            child_params = {key.lower(): resolve(value, params) for key, value in values.items()}
            unknown = set(child_params) - {key.lower() for key in inner.params}
            if unknown:
                raise NetlistError(f"{words[0]}: {child} has no parameter {sorted(unknown)}")
            out += flatten(cells, child, dict(zip(inner.ports, (net(pin) for pin in pins))), child_params,
                           path + (words[0][1:],))
        else:
            raise NetlistError(f"unexpected element in a leaf: {' '.join(words)}")
    return out


def device_line(words):
    """Kit passives follow the corner's spread; fins get their junctions."""
    line = " ".join(words)
    letter = words[0][0].upper()
    if letter == "N":
        fins = re.search(r"\bnfin=(\S+)", line, re.I)
        if not fins or not re.fullmatch(r"[0-9]+", fins.group(1)):
            raise NetlistError(f"device without a whole number of fins: {line}")
        count = fins.group(1)
        extra = " ".join(f"{name}={{{count}*{value:g}}}" for name, value in
                         (("asej", JUNCTION_AREA), ("adej", JUNCTION_AREA), ("psej", JUNCTION_PERIMETER), ("pdej", JUNCTION_PERIMETER)))
        return f"{line} {extra}"
    scale = "rscale" if letter == "R" else "cscale"
    return f"{words[0]} {words[1]} {words[2]} {{{words[3]}*{scale}}}"


def device_nets(words):
    return words[1:5] if words[0][0].upper() == "N" else words[1:3]


def convert(text, block, wire_param):
    """The flat subcircuit of block, with one wire load on each of its nets but the ground."""
    cells = parse(text)
    if block.lower() not in cells:
        raise NetlistError(f"no subcircuit named {block}")
    top = cells[block.lower()]
    devices = flatten(cells, block)
    names = [words[0].lower() for words in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError(f"two elements named {repeated[0]} after flattening")
    nets = list(dict.fromkeys(top.ports + [pin for words in devices for pin in device_nets(words)]))
    loaded = [net for net in nets if net.lower() not in SUPPLIES]
    out = [f"* {block}: netlisted from analog/leaves/{block}.sch by scripts/netlist.py (generated, do not edit)",
           f"* flattened: {len(devices)} elements, {len(loaded)} nets with a wire load",
           f".param {wire_param}={WIRE_LOAD}",
           f".subckt {top.name} {' '.join(top.ports)}"]
    out += [device_line(words) for words in devices]
    out.append("* wire loads")
    out += [f"Cwire{index} {net} vss {{{wire_param}}}" for index, net in enumerate(loaded)]
    out.append(".ends")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args()
    block = options.schematic.stem
    options.output.parent.mkdir(parents=True, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory() as folder:
            raw = run_xschem(options.schematic.resolve(), Path(folder))
        options.output.write_text(convert(raw, block, f"cwire_{block}"))
    except NetlistError as error:
        sys.exit(f"netlist: {options.schematic}: {error}")


if __name__ == "__main__":
    main()
