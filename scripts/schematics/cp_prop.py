#!/usr/bin/env python3
"""Draw analog/leaves/cp_prop.sch, the proportional pump of fourteen unit sources a side."""
from draw import Sheet, Style, capacitor, nfet, output_path, pfet

UNIT_FINS = 12
REFERENCE_UNITS = 2
FIXED_UNITS = 7
CURRENT_BITS = 3
LOGIC_FINS = 2
SWITCH_FINS = 12
HOLDER_FINS = (4, 4)
DUMP_CAPACITOR = "50f"
ENABLE_FINS = 2

STYLE = Style(reason_drop=50, reason_indent=20, numbered_labels=True, sig_type="",
              flipped_pins=frozenset({"d", "s", "b", "P", "M"}), pin_order={"pfet": ("d", "g", "s", "b")})
PORTS = ([("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb")]
         + [("ipin", f"icp{bit}") for bit in reversed(range(CURRENT_BITS))] + [("ipin", "en")]
         + [("iopin", "vprop"), ("iopin", "ibias_prop"), ("iopin", "vdd"), ("iopin", "vss")])


def stack(device, name, drain, gate, source, bulk, fins, reason, height=2):
    """20 nm devices in series with their gates tied, for a longer channel; the first sits at the source."""
    nodes = [source] + [f"{name[1:].lower()}_stack{index}" for index in range(1, height)] + [drain]
    return [device(f"{name}_{index + 1}", nodes[index + 1], gate, nodes[index], bulk, fins, reason)
            for index in range(height)]


def reference():
    fins = REFERENCE_UNITS * UNIT_FINS
    reason = f"{fins} fins a device, two units"
    return [*stack(pfet, "Nref_up", "ibias_prop", "ibias_prop", "vdd", "vdd", fins, reason),
            *stack(pfet, "Ncopy", "nref", "ibias_prop", "vdd", "vdd", fins, reason),
            *stack(nfet, "Nref_dn", "nref", "nref", "vss", "vss", fins, reason)]


def units(first, count, pgate, ngate):
    devices = []
    for unit in range(first, first + count):
        reason = f"{UNIT_FINS} fins a device, 13 uA unit {unit}"
        devices += [*stack(pfet, f"Nunit_up{unit}", "xup", pgate, "vdd", "vdd", UNIT_FINS, reason),
                    *stack(nfet, f"Nunit_dn{unit}", "xdn", ngate, "vss", "vss", UNIT_FINS, reason)]
    return devices


def enable(bit):
    """A disabled unit has its gate held at the rail; no switch sits in series with a source."""
    word, word_b = f"icp{bit}", f"icp{bit}_b"
    pgate, ngate = f"pgate_{word}", f"ngate_{word}"
    static = f"{LOGIC_FINS} fins, static"
    return [
        pfet(f"N{word}_inv_p", word_b, word, "vdd", "vdd", LOGIC_FINS, static),
        nfet(f"N{word}_inv_n", word_b, word, "vss", "vss", LOGIC_FINS, static),
        pfet(f"N{word}_pass_up", pgate, word_b, "ibias_prop", "vdd", LOGIC_FINS, static),
        pfet(f"N{word}_off_up", pgate, word, "vdd", "vdd", LOGIC_FINS, static),
        nfet(f"N{word}_pass_dn", ngate, word, "nref", "vss", LOGIC_FINS, static),
        nfet(f"N{word}_off_dn", ngate, word_b, "vss", "vss", LOGIC_FINS, static),
    ]


def switches():
    """Each side's current is steered between vprop and a dump node near vprop, so its source node never
    goes to a rail between pulses. Transmission gates, because vprop sits near vdd/2."""
    reason = f"{SWITCH_FINS} fins: small drop at 238 uA, vprop near vdd/2"
    return [
        pfet("Nswitch_up_p", "vprop", "upb", "xup", "vdd", SWITCH_FINS, reason),
        nfet("Nswitch_up_n", "vprop", "up", "xup", "vss", SWITCH_FINS, reason),
        pfet("Ndump_up_p", "dump", "up", "xup", "vdd", SWITCH_FINS, reason),
        nfet("Ndump_up_n", "dump", "upb", "xup", "vss", SWITCH_FINS, reason),
        nfet("Nswitch_dn_n", "vprop", "dn", "xdn", "vss", SWITCH_FINS, reason),
        pfet("Nswitch_dn_p", "vprop", "dnb", "xdn", "vdd", SWITCH_FINS, reason),
        nfet("Ndump_dn_n", "dump", "dnb", "xdn", "vss", SWITCH_FINS, reason),
        pfet("Ndump_dn_p", "dump", "dn", "xdn", "vdd", SWITCH_FINS, reason),
    ]


def dump_holder():
    """Between pulses both sides dump, so the holder only takes their difference and sits at its own
    switching threshold, within a few tens of millivolts of vdd/2 like vprop_ref."""
    return [
        pfet("Nholder_p", "dump", "dump", "vdd", "vdd", HOLDER_FINS[0], f"{HOLDER_FINS[0]} fins, self-biased"),
        nfet("Nholder_n", "dump", "dump", "vss", "vss", HOLDER_FINS[1], f"{HOLDER_FINS[1]} fins, self-biased"),
        capacitor("Cdump", "dump", "vss", DUMP_CAPACITOR, f"{DUMP_CAPACITOR}: takes one pulse's charge"),
    ]


def disable():
    """pump_bias lifts ibias_prop to vdd when en is low, and the DN bias line is held at vss to match."""
    static = f"{ENABLE_FINS} fins, static"
    return [
        pfet("Nenable_inv_p", "enable_b", "en", "vdd", "vdd", ENABLE_FINS, static),
        nfet("Nenable_inv_n", "enable_b", "en", "vss", "vss", ENABLE_FINS, static),
        nfet("Ndisable_dn", "nref", "enable_b", "vss", "vss", ENABLE_FINS,
             f"{ENABLE_FINS} fins, holds every DN unit off"),
    ]


def cp_prop():
    sheet = Sheet(__file__, PORTS, STYLE)
    devices = reference() + units(1, FIXED_UNITS, "ibias_prop", "nref")
    first = FIXED_UNITS + 1
    for bit in range(CURRENT_BITS):
        devices += units(first, 1 << bit, f"pgate_icp{bit}", f"ngate_icp{bit}") + enable(bit)
        first += 1 << bit
    sheet.grid(devices + switches() + dump_holder() + disable(), columns=8, pitch=(420, 220))
    return sheet


if __name__ == "__main__":
    cp_prop().save(output_path("cp_prop"))
