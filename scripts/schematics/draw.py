"""Flat xschem leaves drawn from device lists, with a net label on every pin."""
import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# pin offsets from the symbol origin, top to bottom
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30)},
    "cap": {"P": (0, -30), "M": (0, 30)},
}


@dataclass
class Device:
    symbol: str
    name: str
    pins: dict
    attributes: dict
    reason: str


def nfet(name, d, g, s, b, fins, reason, length="20n"):
    return Device("nfet", name, dict(d=d, g=g, s=s, b=b), dict(model="nmos_lvt", nfin=fins, l=length), reason)


def pfet(name, d, g, s, b, fins, reason, length="20n"):
    return Device("pfet", name, dict(d=d, g=g, s=s, b=b), dict(model="pmos_lvt", nfin=fins, l=length), reason)


def resistor(name, plus, minus, value, reason):
    return Device("res", name, dict(P=plus, M=minus), dict(value=value), reason)


def capacitor(name, plus, minus, value, reason):
    return Device("cap", name, dict(P=plus, M=minus), dict(value=value), reason)


@dataclass(frozen=True)
class Style:
    """How a leaf draws its ports, pin labels and reason texts.

    The leaves differ in these details; each keeps its own so that redrawing it leaves the file unchanged.
    """
    port_x: int = -200
    port_pitch: int = 40
    reason_drop: int = 45
    reason_indent: int = 40
    numbered_labels: bool = False
    sig_type: str = "std_logic"  # of numbered labels, empty for none
    flipped_pins: frozenset = frozenset({"d", "s", "b"})
    pin_order: dict = field(default_factory=dict)


class Sheet:
    def __init__(self, script, ports, style):
        self.style = style
        self.labels = 0
        self.names = set()
        self.lines = list(HEADER)
        source = Path(script).resolve().relative_to(ROOT).as_posix()
        self.text(f"Drawn by {source}; edit the script and rerun it", 0, -200, size=0.3)
        for index, (kind, name) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} {style.port_x} {index * style.port_pitch} 0 0 "
                              f"{{name=p{index + 1} lab={name}}}")

    def text(self, text, x, y, size=0.2):
        if "{" in text or "}" in text:
            raise ValueError(f"braces in a text: {text}")
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def place(self, device, x, y):
        if device.name in self.names:
            raise ValueError(f"two devices named {device.name}")
        self.names.add(device.name)
        attributes = " ".join(f"{key}={value}" for key, value in device.attributes.items())
        self.lines.append(f"C {{{device.symbol}.sym}} {x} {y} 0 0 {{name={device.name} {attributes}}}")
        offsets = PINS[device.symbol]
        for pin in self.style.pin_order.get(device.symbol, offsets):
            dx, dy = offsets[pin]
            flip = int(pin in self.style.flipped_pins)
            if self.style.numbered_labels:
                self.labels += 1
                sig_type = f" sig_type={self.style.sig_type}" if self.style.sig_type else ""
                label = f"name=l{self.labels}{sig_type} lab={device.pins[pin]}"
            else:
                label = f"name=l_{device.name}_{pin} lab={device.pins[pin]}"
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{{label}}}")
        self.text(device.reason, x - self.style.reason_indent, y + self.style.reason_drop)

    def grid(self, devices, columns, pitch, left=0, top=0):
        """Place devices row by row; returns the number of rows used."""
        for index, device in enumerate(devices):
            self.place(device, left + pitch[0] * (index % columns), top + pitch[1] * (index // columns))
        return math.ceil(len(devices) / columns)

    def groups(self, groups, columns, pitch=(260, 200), left=100):
        """Place (title, devices) groups, each from a new row under its title."""
        row = 0
        for title, devices in groups:
            self.text(title, left - 40, row * pitch[1] - 90, size=0.4)
            row += self.grid(devices, columns, pitch, left, row * pitch[1])

    def save(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


def output_path(block):
    parser = argparse.ArgumentParser(description=f"Draw analog/leaves/{block}.sch.")
    parser.add_argument("--output", type=Path, default=ROOT / "analog" / "leaves" / f"{block}.sch",
                        help="where to write the schematic (default: the committed leaf)")
    return parser.parse_args().output
