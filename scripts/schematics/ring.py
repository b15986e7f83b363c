#!/usr/bin/env python3
"""Draw analog/leaves/ring.sch, the three-stage ring with its footers and band capacitors."""
from draw import Sheet, Style, capacitor, nfet, output_path, pfet, resistor

# ring stage
PULL_UP_FINS, PULL_UP_LENGTH = 1026, "40n"
PULL_DOWN_FINS, PULL_DOWN_LENGTH = 684, "40n"
BASE_FOOTER_FINS, BASE_FOOTER_LENGTH = 160, "40n"
INTEGRAL_FOOTER_FINS, INTEGRAL_FOOTER_LENGTH = 108, "40n"
PROPORTIONAL_FOOTER_FINS, PROPORTIONAL_FOOTER_LENGTH = 17, "20n"

# band capacitors, six binary bits a stage
UNIT_CAPACITANCE = 14  # fF
SWITCH_FINS_PER_FEMTOFARAD = 2.7
BAND_BITS = 6

# output tap and its dummies
TAP_PULL_UP_FINS = 8
TAP_PULL_DOWN_FINS = 6

# base footer bias filter
BIAS_RESISTOR = "200k"
BIAS_CAPACITOR = "2p"

STAGES = 3
STEP = 320
STYLE = Style(port_x=-400, port_pitch=60, reason_drop=50, numbered_labels=True,
              flipped_pins=frozenset({"d", "s", "b", "P", "M"}))
PORTS = ([("ipin", "vint"), ("ipin", "vprop")] + [("ipin", f"band{bit}") for bit in reversed(range(BAND_BITS))]
         + [("opin", "osc"), ("iopin", "vddosc"), ("iopin", "vss")])


def stage_devices(stage):
    node, previous, foot = f"stage{stage}", f"stage{(stage - 2) % STAGES + 1}", f"foot{stage}"
    return [
        pfet(f"NP{stage}", node, previous, "vddosc", "vddosc", PULL_UP_FINS,
             "Ring pull-up, sized with the pull-down for about 4 mW at 6 GHz. Long channel for flicker",
             PULL_UP_LENGTH),
        nfet(f"NN{stage}", node, previous, foot, "vss", PULL_DOWN_FINS,
             "Ring pull-down into its own footer, wide so that the footer sets the falling edge", PULL_DOWN_LENGTH),
        nfet(f"NB{stage}", foot, "vbias", "vss", "vss", BASE_FOOTER_FINS,
             "Base footer on the filtered bias, carries most of the pull-down current", BASE_FOOTER_LENGTH),
        nfet(f"NI{stage}", foot, "vint", "vss", "vss", INTEGRAL_FOOTER_FINS,
             "Integral footer, about 3 GHz/V at 6 GHz. Long channel for flicker", INTEGRAL_FOOTER_LENGTH),
        nfet(f"NQ{stage}", foot, "vprop", "vss", "vss", PROPORTIONAL_FOOTER_FINS,
             "Proportional footer, a quarter of the integral gain. "
             "Minimum length tracks the integral gain best over corners", PROPORTIONAL_FOOTER_LENGTH),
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
        row = (stage - 1) * 600
        x = 0
        for device in stage_devices(stage):
            sheet.place(device, x, row)
            x += STEP
        # each capacitor sits above its switch
        for bit in range(BAND_BITS):
            bank, switch = band_devices(stage, bit)
            sheet.place(bank, x, row + 300)
            sheet.place(switch, x, row + 420)
            x += STEP
        for device in tap_devices(stage):
            sheet.place(device, x, row)
            x += STEP
    sheet.place(resistor("RF", "vddosc", "vbias", BIAS_RESISTOR,
                         "With CF a 0.4 MHz low-pass, so the base footers see no supply ripple"), 0, 1900)
    sheet.place(capacitor("CF", "vbias", "vss", BIAS_CAPACITOR, "Bias filter capacitor"), STEP, 1900)
    return sheet


if __name__ == "__main__":
    ring().save(output_path("ring"))
