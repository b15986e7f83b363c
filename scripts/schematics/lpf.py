#!/usr/bin/env python3
"""Draw analog/leaves/lpf.sch, the loop filter with its preset ladder and tap select."""
from draw import Sheet, Style, capacitor, nfet, output_path, pfet, resistor

INTEGRAL_CAPACITOR = "40p"
PROPORTIONAL_RESISTOR = "9.671k"
RIPPLE_CAPACITOR = "0.4p"
REFERENCE_DECOUPLING = "2p"

LADDER_UNIT = 47  # ohms
LOGIC_FINS = 1
DRIVER_FINS = 4
PRESET_SWITCH_FINS = 100
TAP_SELECT_FINS = 600

STYLE = Style()
PORTS = [("iopin", "vint"), ("iopin", "vprop"), ("ipin", "preset_en"), ("ipin", "preset_sel1"),
         ("ipin", "preset_sel0"), ("iopin", "vdd"), ("iopin", "vss")]


def inverter(name, out, data, fins, reason):
    return [pfet(f"{name}p", out, data, "vdd", "vdd", fins, reason),
            nfet(f"{name}n", out, data, "vss", "vss", fins, reason)]


def nor(name, out, a, b, fins, reason):
    return [pfet(f"{name}a", f"{out}_p1", a, "vdd", "vdd", fins, reason),
            pfet(f"{name}b", out, b, f"{out}_p1", "vdd", fins, reason),
            nfet(f"{name}c", out, a, "vss", "vss", fins, reason),
            nfet(f"{name}d", out, b, "vss", "vss", fins, reason)]


def filter_devices():
    return [
        capacitor("C1", "vint", "vss", INTEGRAL_CAPACITOR, "Ci, 40 pF integral capacitor"),
        resistor("R1", "vprop", "vprop_ref", PROPORTIONAL_RESISTOR,
                 "Rp, with the 329 Ohm of the vprop_ref tap the port sees 10k"),
        capacitor("C2", "vprop", "vss", RIPPLE_CAPACITOR, "Cp, ripple pole at 7 times the crossover"),
        capacitor("C3", "vprop_ref", "vss", REFERENCE_DECOUPLING,
                  "decouples vprop_ref, pole near 240 MHz, above the loop band"),
    ]


def ladder():
    unit = LADDER_UNIT
    return [
        resistor("R2", "tap_low", "vss", f"{10 * unit}",
                 "ladder, 10 units to the 0.25 V tap, the unit sets preset settling"),
        resistor("R3", "tap_mid", "tap_low", f"{3 * unit}", "ladder, 3 units to the 0.325 V tap"),
        resistor("R4", "vprop_ref", "tap_mid", f"{unit}", "ladder, 1 unit to vdd/2 (vprop_ref)"),
        resistor("R5", "tap_high", "vprop_ref", f"{2 * unit}", "ladder, 2 units to the 0.40 V tap"),
        resistor("R6", "vdd", "tap_high", f"{12 * unit}", "ladder, 12 units to vdd"),
    ]


def decode():
    select = "4 fins drive the 600-fin select"
    return (inverter("N1", "sel1b", "preset_sel1", LOGIC_FINS, "select inverter, 1 fin, static level")
            + inverter("N2", "sel0b", "preset_sel0", LOGIC_FINS, "select inverter, 1 fin, static level")
            + nor("N3", "low_on", "preset_sel1", "preset_sel0", DRIVER_FINS, f"code 00, {select}")
            + nor("N4", "mid_on", "preset_sel1", "sel0b", DRIVER_FINS, f"code 01, {select}")
            + inverter("N5", "high_on", "sel1b", DRIVER_FINS, f"codes 10 and 11, {select}")
            + inverter("N6", "low_b", "low_on", DRIVER_FINS, "complement for the select, 4 fins")
            + inverter("N7", "mid_b", "mid_on", DRIVER_FINS, "complement for the select, 4 fins")
            + inverter("N8", "high_b", "high_on", DRIVER_FINS, "complement for the select, 4 fins")
            + inverter("N9", "enable_b", "preset_en", DRIVER_FINS, "complement for the preset switch, 4 fins")
            + inverter("N10", "enable_on", "enable_b", DRIVER_FINS, "drives the preset switch, 4 fins"))


def switches():
    preset = f"preset switch, {PRESET_SWITCH_FINS} fins set settling against leakage"
    tap = f"tap select, {TAP_SELECT_FINS} fins, off vint, so size costs no leakage"
    devices = [nfet("N11n", "vint", "enable_on", "bus", "vss", PRESET_SWITCH_FINS, preset),
               pfet("N11p", "vint", "enable_b", "bus", "vdd", PRESET_SWITCH_FINS, preset)]
    for name, node, on, off in (("N12", "tap_low", "low_on", "low_b"), ("N13", "tap_mid", "mid_on", "mid_b"),
                                ("N14", "tap_high", "high_on", "high_b")):
        devices += [nfet(f"{name}n", "bus", on, node, "vss", TAP_SELECT_FINS, tap),
                    pfet(f"{name}p", "bus", off, node, "vdd", TAP_SELECT_FINS, tap)]
    return devices


def lpf():
    sheet = Sheet(__file__, PORTS, STYLE)
    sheet.groups([("Filter", filter_devices()), ("Preset ladder", ladder()), ("Tap decode", decode()),
                  ("Preset switch and tap select", switches())], columns=8)
    return sheet


if __name__ == "__main__":
    lpf().save(output_path("lpf"))
