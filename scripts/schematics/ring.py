#!/usr/bin/env python3
"""Draw analog/leaves/ring.sch, the three-stage ring with its footers and band capacitors."""
from draw import Sheet, Style, capacitor, nfet, output_path, pfet, resistor

# ring stage, the long devices as two-high stacks of 20 nm devices
PULL_UP_FINS = 1026
PULL_DOWN_FINS = 684
BASE_FOOTER_FINS = 160
INTEGRAL_FOOTER_FINS = 108
PROPORTIONAL_FOOTER_FINS = 12

# band capacitors, six binary bits a stage
UNIT_CAPACITANCE = 14  # fF
SWITCH_FINS_PER_FEMTOFARAD = 2.7
HOLD_FINS_PER_UNIT = 0.25
BAND_BITS = 6

# output tap and its dummies
TAP_PULL_UP_FINS = 8
TAP_PULL_DOWN_FINS = 6

# base footer bias filter
BIAS_RESISTOR = "10k"
BIAS_CAPACITOR = "2p"

STAGES = 3
STEP = 320
STACK_DROP = 150
STYLE = Style(port_x=-400, port_pitch=60, reason_drop=50, numbered_labels=True,
              flipped_pins=frozenset({"d", "s", "b", "P", "M"}))
PORTS = ([("ipin", "vint"), ("ipin", "vprop")] + [("ipin", f"band{bit}") for bit in reversed(range(BAND_BITS))]
         + [("opin", "osc"), ("iopin", "vddosc"), ("iopin", "vss")])


def stack(name, top, gate, bottom, fins, middle, reason):
    """Two 20 nm NMOS in series with their gates tied, the drawable form of a 40 nm device."""
    return [nfet(f"{name}A", top, gate, middle, "vss", fins, reason),
            nfet(f"{name}B", middle, gate, bottom, "vss", fins, "Lower half of the stack")]


def stage_devices(stage):
    node, previous, foot = f"stage{stage}", f"stage{(stage - 2) % STAGES + 1}", f"foot{stage}"
    return [
        [pfet(f"NP{stage}", node, previous, "vddosc", "vddosc", PULL_UP_FINS,
              "Ring pull-up, sized with the pull-down for about 4 mW at 6 GHz. "
              "A single device, because a stacked one stops the top band near 8 GHz")],
        stack(f"NN{stage}", node, previous, foot, PULL_DOWN_FINS, f"down{stage}",
              "Ring pull-down into its own footer, wide so that the footer sets the falling edge"),
        stack(f"NB{stage}", foot, "vbias", "vss", BASE_FOOTER_FINS, f"base{stage}",
              "Base footer on the filtered bias, carries most of the pull-down current. Stacked for flicker"),
        stack(f"NI{stage}", foot, "vint", "vss", INTEGRAL_FOOTER_FINS, f"integral{stage}",
              "Integral footer, about 3 GHz/V at 6 GHz. Stacked for flicker"),
        [nfet(f"NQ{stage}", foot, "vprop", "vss", "vss", PROPORTIONAL_FOOTER_FINS,
              "Proportional footer, a quarter of the integral gain. "
              "A single device tracks the integral gain best over corners")],
    ]


def band_devices(stage, bit):
    node, bottom = f"stage{stage}", f"bank{stage}b{bit}"
    units = 2 ** bit
    fins = round(SWITCH_FINS_PER_FEMTOFARAD * UNIT_CAPACITANCE) * units
    return (
        capacitor(f"CB{stage}B{bit}", node, bottom, f"{UNIT_CAPACITANCE * units:g}f",
                  f"Band bit {bit}, {units} unit{'s' if bit else ''} of {UNIT_CAPACITANCE:g} fF"),
        nfet(f"NS{stage}B{bit}", bottom, f"band{bit}", "vss", "vss", fins,
             f"Switch of bit {bit}, a 2 ps time constant with its capacitor"),
        pfet(f"NH{stage}B{bit}", bottom, f"band{bit}", node, "vddosc", max(1, round(HOLD_FINS_PER_UNIT * units)),
             "Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. "
             "Weak, so the off capacitor still sees its switch in series"),
    )


def tap_devices(stage):
    node = f"stage{stage}"
    if stage == STAGES:
        output, reason = "osc", "Tap to osc, drives the divider and the output buffer"
    else:
        output, reason = f"dummy{stage}", "Dummy, gives this stage the same load as the tapped one"
    return [pfet(f"NTP{stage}", output, node, "vddosc", "vddosc", TAP_PULL_UP_FINS, reason),
            nfet(f"NTN{stage}", output, node, "vss", "vss", TAP_PULL_DOWN_FINS, reason)]


def ring():
    sheet = Sheet(__file__, PORTS, STYLE)
    for stage in range(1, STAGES + 1):
        row = (stage - 1) * 700
        x = 0
        for devices in stage_devices(stage):
            for level, device in enumerate(devices):
                sheet.place(device, x, row + level * STACK_DROP)
            x += STEP
        # each capacitor sits above its switch, with the hold device beside it
        for bit in range(BAND_BITS):
            bank, switch, hold = band_devices(stage, bit)
            sheet.place(bank, x, row + 300)
            sheet.place(switch, x, row + 420)
            sheet.place(hold, x + 160, row + 300)
            x += STEP
        for device in tap_devices(stage):
            sheet.place(device, x, row)
            x += STEP
    sheet.place(resistor("RF", "vddosc", "vbias", BIAS_RESISTOR,
                         "With CF an 8 MHz low-pass against supply ripple, fast enough for a 100 ns start"), 0, 2200)
    sheet.place(capacitor("CF", "vbias", "vss", BIAS_CAPACITOR, "Bias filter capacitor"), STEP, 2200)
    return sheet


if __name__ == "__main__":
    ring().save(output_path("ring"))
