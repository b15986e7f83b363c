#!/usr/bin/env python3
"""Draw analog/leaves/outbuf.sch, the self-biased slicer and its clkp/clkn splitter."""
from draw import Sheet, Style, capacitor, nfet, output_path, pfet, resistor

INPUT_RESISTOR = "15k"
COUPLING_CAPACITOR = "10f"
SHUNT_CAPACITOR = "7f"
FEEDBACK_RESISTOR = "150k"

# fins as (pfet, nfet)
SELF_BIASED = (4, 4)
FIRST_GAIN = (2, 2)
SECOND_GAIN = (7, 6)
TRUE_FIRST = (5, 4)
PASS_GATE = (5, 4)
SECOND = (14, 12)
DRIVER = (44, 36)
WEAK_CROSS = (1, 1)
CROSS = (2, 2)

STYLE = Style(flipped_pins=frozenset())
PORTS = [("ipin", "in"), ("opin", "clkp"), ("opin", "clkn"), ("iopin", "vdd"), ("iopin", "vss")]


def inverter(name, fins, data, out, reason):
    return [nfet(f"N{name}n", out, data, "vss", "vss", fins[1], reason),
            pfet(f"N{name}p", out, data, "vdd", "vdd", fins[0], reason)]


def devices():
    return [
        resistor("Rin", "in", "m", INPUT_RESISTOR, "with Cc and Cx, turns the input edges into ramps at x"),
        capacitor("Cc", "m", "x", COUPLING_CAPACITOR, "AC coupling, drops the mean of the input"),
        capacitor("Cx", "x", "vss", SHUNT_CAPACITOR, "divides the coupled swing, sets the ramp amplitude at x"),
        resistor("Rf", "y", "x", FEEDBACK_RESISTOR, "self-bias, 150k settles in 10 cycles"),
        *inverter("0", SELF_BIASED, "x", "y", "self-biased stage, 4 fins for matching"),
        *inverter("a", FIRST_GAIN, "y", "z", "gain, same ratio as the self-biased stage so it slices at its bias"),
        *inverter("b", SECOND_GAIN, "z", "w", "gain, full swing before the split"),
        *inverter("1", TRUE_FIRST, "w", "p1", "true chain, delay of the pass gate"),
        nfet("Ntgn", "w", "vdd", "n1", "vss", PASS_GATE[1],
             "complement pass gate, one inverter delay without inversion"),
        pfet("Ntgp", "n1", "vss", "w", "vdd", PASS_GATE[0],
             "complement pass gate, one inverter delay without inversion"),
        *inverter("2p", SECOND, "p1", "p2", "true chain, taper of 3"),
        *inverter("2n", SECOND, "n1", "n2", "complement chain, taper of 3"),
        *inverter("3p", DRIVER, "p2", "clkp", "INVx3 and 20 fF at full swing at ss 7 GHz, p/n 1.2"),
        *inverter("3n", DRIVER, "n2", "clkn", "INVx3 and 20 fF at full swing at ss 7 GHz, p/n 1.2"),
        *inverter("x1a", WEAK_CROSS, "p1", "n1", "weak cross-coupling, two fins here upset the duty at ss"),
        *inverter("x1b", WEAK_CROSS, "n1", "p1", "weak cross-coupling, two fins here upset the duty at ss"),
        *inverter("x2a", CROSS, "p2", "n2", "cross-coupling, aligns clkp and clkn"),
        *inverter("x2b", CROSS, "n2", "p2", "cross-coupling, aligns clkp and clkn"),
    ]


def outbuf():
    sheet = Sheet(__file__, PORTS, STYLE)
    sheet.grid(devices(), columns=6, pitch=(260, 200), left=100)
    return sheet


if __name__ == "__main__":
    outbuf().save(output_path("outbuf"))
