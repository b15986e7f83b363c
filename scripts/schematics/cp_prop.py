#!/usr/bin/env python3
"""Draw analog/leaves/cp_prop.sch, the proportional pump of fourteen unit sources a side."""
from draw import Sheet, Style, nfet, output_path, pfet

LONG = "40n"

UNIT_FINS = 12
REFERENCE_UNITS = 2
FIXED_UNITS = 7
CURRENT_BITS = 3
LOGIC_FINS = 2
SWITCH_FINS = 24

STYLE = Style(reason_drop=50, reason_indent=20, numbered_labels=True, sig_type="",
              flipped_pins=frozenset({"d", "s", "b", "P", "M"}), pin_order={"pfet": ("d", "g", "s", "b")})
PORTS = ([("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb")]
         + [("ipin", f"icp{bit}") for bit in reversed(range(CURRENT_BITS))]
         + [("iopin", "vprop"), ("iopin", "ibias_prop"), ("iopin", "vdd"), ("iopin", "vss")])


def reference():
    fins = REFERENCE_UNITS * UNIT_FINS
    reason = f"{fins} fins at 40 nm, two units"
    return [pfet("Nref_up", "ibias_prop", "ibias_prop", "vdd", "vdd", fins, reason, LONG),
            pfet("Ncopy", "nref", "ibias_prop", "vdd", "vdd", fins, reason, LONG),
            nfet("Nref_dn", "nref", "nref", "vss", "vss", fins, reason, LONG)]


def units(first, count, pgate, ngate):
    devices = []
    for unit in range(first, first + count):
        reason = f"{UNIT_FINS} fins at 40 nm, 13 uA unit {unit}"
        devices += [pfet(f"Nunit_up{unit}", "xup", pgate, "vdd", "vdd", UNIT_FINS, reason, LONG),
                    nfet(f"Nunit_dn{unit}", "xdn", ngate, "vss", "vss", UNIT_FINS, reason, LONG)]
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
    """Transmission gates, because vprop sits near vdd/2."""
    reason = f"{SWITCH_FINS} fins: small drop at 238 uA, vprop near vdd/2"
    return [
        pfet("Nswitch_up_p", "vprop", "upb", "xup", "vdd", SWITCH_FINS, reason),
        nfet("Nswitch_up_n", "vprop", "up", "xup", "vss", SWITCH_FINS, reason),
        nfet("Nswitch_dn_n", "vprop", "dn", "xdn", "vss", SWITCH_FINS, reason),
        pfet("Nswitch_dn_p", "vprop", "dnb", "xdn", "vdd", SWITCH_FINS, reason),
    ]


def cp_prop():
    sheet = Sheet(__file__, PORTS, STYLE)
    devices = reference() + units(1, FIXED_UNITS, "ibias_prop", "nref")
    first = FIXED_UNITS + 1
    for bit in range(CURRENT_BITS):
        devices += units(first, 1 << bit, f"pgate_icp{bit}", f"ngate_icp{bit}") + enable(bit)
        first += 1 << bit
    sheet.grid(devices + switches(), columns=8, pitch=(420, 220))
    return sheet


if __name__ == "__main__":
    cp_prop().save(output_path("cp_prop"))
