#!/usr/bin/env python3
"""Draw analog/leaves/pump_bias.sch, the 2/7 vdd across R0 reference that sinks both pump currents."""
from draw import Sheet, Style, capacitor, nfet, output_path, pfet, resistor

# reference divider, 2/7 of vdd
DIVIDER_TOP = "500k"
DIVIDER_BOTTOM = "200k"

# error amplifier
TAIL_RESISTOR = "100k"
TAIL_DIODE_FINS = 4
TAIL_FINS = 8
PAIR_FINS = 16
LOAD_FINS = 8
COMPENSATION_CAPACITOR = "0.5p"

# current loop
PASS_FINS = 8
MIRROR_FINS = 24
LOOP_RESISTOR = "20k"

# outputs
OUTPUT_DIODE_FINS = 10
INTEGRAL_OUTPUT_FINS = 38
PROPORTIONAL_OUTPUT_FINS = 25

# enable, static
ENABLE_FINS = 2

STYLE = Style(reason_drop=50, reason_indent=20, numbered_labels=True, sig_type="",
              flipped_pins=frozenset({"d", "s", "b", "P", "M"}), pin_order={"pfet": ("d", "g", "s", "b")})
PORTS = [("iopin", "ibias_int"), ("iopin", "ibias_prop"), ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss")]


def stack(device, name, drain, gate, source, bulk, fins, reason, height=2):
    """20 nm devices in series with their gates tied, for a longer channel; the first sits at the source."""
    nodes = [source] + [f"{name[1:].lower()}_stack{index}" for index in range(1, height)] + [drain]
    return [device(f"{name}_{index + 1}", nodes[index + 1], gate, nodes[index], bulk, fins, reason)
            for index in range(height)]


def divider():
    share = "2/7 of vdd at the reference, 1 uA"
    return [
        resistor("Rdivider_top", "vdd", "reference", DIVIDER_TOP, share),
        resistor("Rdivider_bottom", "reference", "divider_low", DIVIDER_BOTTOM, share),
        nfet("Nenable_divider", "divider_low", "en", "vss", "vss", ENABLE_FINS,
             f"{ENABLE_FINS} fins, off when disabled"),
    ]


def amplifier():
    return [
        *stack(pfet, "Ntail_diode", "tail_bias", "tail_bias", "vdd", "vdd", TAIL_DIODE_FINS,
             f"{TAIL_DIODE_FINS} fins, about 4 uA set by Rtail"),
        resistor("Rtail", "tail_bias", "tail_low", TAIL_RESISTOR, f"{TAIL_RESISTOR}, the tail needs no precision"),
        nfet("Nenable_tail", "tail_low", "en", "vss", "vss", ENABLE_FINS, f"{ENABLE_FINS} fins, off when disabled"),
        *stack(pfet, "Ntail", "amp_tail", "tail_bias", "vdd", "vdd", TAIL_FINS, f"{TAIL_FINS} fins, about 8 uA"),
        *stack(pfet, "Npair_reference", "amp_mirror", "reference", "amp_tail", "vdd", PAIR_FINS,
             f"{PAIR_FINS} fins a device, input common mode 0.2 V"),
        *stack(pfet, "Npair_feedback", "amp_out", "feedback", "amp_tail", "vdd", PAIR_FINS,
             f"{PAIR_FINS} fins a device, matches its pair"),
        *stack(nfet, "Nload_diode", "amp_mirror", "amp_mirror", "vss", "vss", LOAD_FINS,
             f"{LOAD_FINS} fins a device, mirror load"),
        *stack(nfet, "Nload_out", "amp_out", "amp_mirror", "vss", "vss", LOAD_FINS,
             f"{LOAD_FINS} fins a device, mirror load"),
        capacitor("Ccompensation", "amp_out", "vss", COMPENSATION_CAPACITOR, "0.5 pF, dominant pole of the loop"),
    ]


def current_loop():
    """The amplifier holds the reference across R0."""
    return [
        *stack(nfet, "Npass", "loop_diode", "amp_out", "vss", "vss", PASS_FINS, f"{PASS_FINS} fins a device, 10 uA"),
        *stack(pfet, "Nloop_diode", "loop_diode", "loop_diode", "vdd", "vdd", MIRROR_FINS,
             f"{MIRROR_FINS} fins a device, 10 uA"),
        *stack(pfet, "Nloop_mirror", "feedback", "loop_diode", "vdd", "vdd", MIRROR_FINS,
             f"{MIRROR_FINS} fins a device, 10 uA into R0"),
        resistor("R0", "feedback", "vss", LOOP_RESISTOR,
                 f"{LOOP_RESISTOR}: 2/7 vdd / R0, so Ip Rp carries no resistor spread"),
    ]


def outputs():
    """Both outputs sink from the pumps' reference diodes."""
    return [
        *stack(pfet, "Noutput_mirror", "output_bias", "loop_diode", "vdd", "vdd", MIRROR_FINS,
             f"{MIRROR_FINS} fins a device, 10 uA"),
        *stack(nfet, "Noutput_diode", "output_bias", "output_bias", "vss", "vss", OUTPUT_DIODE_FINS,
             f"{OUTPUT_DIODE_FINS} fins a device, 10 uA"),
        *stack(nfet, "Noutput_int", "ibias_int", "output_bias", "vss", "vss", INTEGRAL_OUTPUT_FINS,
             f"{INTEGRAL_OUTPUT_FINS} fins: 40 uA, less 5 percent for its higher drain voltage"),
        *stack(nfet, "Noutput_prop", "ibias_prop", "output_bias", "vss", "vss", PROPORTIONAL_OUTPUT_FINS,
             f"{PROPORTIONAL_OUTPUT_FINS} fins: 26 uA, two units of the proportional pump"),
    ]


def enable():
    static = f"{ENABLE_FINS} fins, static"
    return [
        pfet("Nenable_inv_p", "enable_b", "en", "vdd", "vdd", ENABLE_FINS, static),
        nfet("Nenable_inv_n", "enable_b", "en", "vss", "vss", ENABLE_FINS, static),
        nfet("Ndisable_amp", "amp_out", "enable_b", "vss", "vss", ENABLE_FINS, static),
        pfet("Ndisable_loop", "loop_diode", "en", "vdd", "vdd", ENABLE_FINS, static),
        nfet("Ndisable_out", "output_bias", "enable_b", "vss", "vss", ENABLE_FINS, static),
        pfet("Ndisable_int", "ibias_int", "en", "vdd", "vdd", ENABLE_FINS,
             f"{ENABLE_FINS} fins, turns the integral pump's sources fully off"),
        pfet("Ndisable_prop", "ibias_prop", "en", "vdd", "vdd", ENABLE_FINS,
             f"{ENABLE_FINS} fins, turns the proportional pump's sources fully off"),
        pfet("Ndisable_tail", "tail_bias", "en", "vdd", "vdd", ENABLE_FINS,
             f"{ENABLE_FINS} fins, holds the tail diode and the tail off"),
        nfet("Ndisable_pair", "amp_tail", "enable_b", "vss", "vss", ENABLE_FINS,
             f"{ENABLE_FINS} fins, grounds the input pair's sources"),
        nfet("Ndisable_mirror", "amp_mirror", "enable_b", "vss", "vss", ENABLE_FINS,
             f"{ENABLE_FINS} fins, holds the load mirror off"),
    ]


def pump_bias():
    sheet = Sheet(__file__, PORTS, STYLE)
    sheet.grid(divider() + amplifier() + current_loop() + outputs() + enable(), columns=6, pitch=(420, 220))
    return sheet


if __name__ == "__main__":
    pump_bias().save(output_path("pump_bias"))
