#!/usr/bin/env python3
"""Draw analog/leaves/cp_int.sch, the current-compensated integral pump with its dump buffer."""
from draw import Sheet, Style, capacitor, nfet, output_path, pfet, resistor

# sources, their mirrors and the sense pair
SOURCE_STACK = 6
UP_REFERENCE_FINS = 288
UP_SOURCE_FINS = 288
DN_FEED_FINS = 333
DN_REFERENCE_FINS = 288
DN_SOURCE_FINS = 288

# compensation
SENSE_BIAS_FINS = 48
CORRECTION_RESISTOR = "130k"
SENSE_FINS = 24

# switch drive, fins as (pfet, nfet)
DRIVE_INVERTER = (5, 4)
DRIVE_PASS_GATE = (2, 1)
UP_DRIVER = (2, 8)
DN_DRIVER = (8, 2)

# steering switches
UP_SWITCH_FINS = 18
DN_SWITCH_FINS = 12

# dump buffer
BUFFER_TAIL_FINS = 24
BUFFER_PAIR_FINS = 32
BUFFER_FOLD_FINS = 12
BUFFER_OUTPUT = (120, 32)
MILLER_CAPACITOR = "50f"

# enable, static
ENABLE_FINS = 2

STYLE = Style(reason_drop=50, reason_indent=20, numbered_labels=True, sig_type="",
              flipped_pins=frozenset({"d", "s", "b", "P", "M"}), pin_order={"pfet": ("d", "g", "s", "b")})
PORTS = [("ipin", "upb"), ("ipin", "dn"), ("ipin", "en"), ("iopin", "vint"), ("iopin", "ibias_int"),
         ("iopin", "vdd"), ("iopin", "vss")]


def stack(device, name, drain, gate, source, bulk, fins, reason, height=2):
    """20 nm devices in series with their gates tied, for a longer channel; the first sits at the source."""
    nodes = [source] + [f"{name[1:].lower()}_stack{index}" for index in range(1, height)] + [drain]
    return [device(f"{name}_{index + 1}", nodes[index + 1], gate, nodes[index], bulk, fins, reason)
            for index in range(height)]


def inverter(name, data, out, fins, reason):
    return [pfet(f"N{name}_p", out, data, "vdd", "vdd", fins[0], reason),
            nfet(f"N{name}_n", out, data, "vss", "vss", fins[1], reason)]


def sources():
    return [
        *stack(pfet, "Nref_up", "ibias_int", "ibias_int", "vdd", "vdd", UP_REFERENCE_FINS,
             f"{UP_REFERENCE_FINS} fins a device, six high: 0.14 uA a fin, subthreshold", SOURCE_STACK),
        *stack(pfet, "Nsource_up", "xup", "ibias_int", "vdd", "vdd", UP_SOURCE_FINS,
             "1:1 with its diode, saturated down to 0.2 V across the stack", SOURCE_STACK),
        *stack(pfet, "Ncopy", "nbias", "ibias_int", "vdd", "vdd", DN_FEED_FINS,
             f"{DN_FEED_FINS} fins: the DN diode current plus what the correction takes", SOURCE_STACK),
        *stack(nfet, "Nref_dn", "nbias", "nbias", "vss", "vss", DN_REFERENCE_FINS,
             f"{DN_REFERENCE_FINS} fins a device, 1:1 with the DN source", SOURCE_STACK),
        *stack(nfet, "Nsource_dn", "xdn", "nbias", "vss", "vss", DN_SOURCE_FINS,
             "1:1 with its diode, saturated down to 0.18 V across the stack", SOURCE_STACK),
    ]


def compensation():
    return [
        *stack(pfet, "Nsense_bias", "sense", "ibias_int", "vdd", "vdd", SENSE_BIAS_FINS,
             f"{SENSE_BIAS_FINS} fins, 6.7 uA keeps the sense diode on at vint 0.20 V", SOURCE_STACK),
        resistor("R4", "dump", "sense", CORRECTION_RESISTOR,
                 f"R4, {CORRECTION_RESISTOR}: delta V / R4 cancels the slope of Iup - Idn"),
        *stack(nfet, "Nsense", "sense", "sense", "vss", "vss", SENSE_FINS,
             f"{SENSE_FINS} fins, its Vgs follows the DN diode over corners", SOURCE_STACK),
        # the correction comes out of the DN reference only
        *stack(nfet, "Ncorrect", "nbias", "sense", "vss", "vss", SENSE_FINS,
             f"{SENSE_FINS} fins, 1:1 copy of the sense current out of nbias", SOURCE_STACK),
    ]


def switch_drive(side, signal, driver, overlap):
    inverted, passed = f"{side}_inverted", f"{side}_passed"
    matched = f"{DRIVE_PASS_GATE[1]} N and {DRIVE_PASS_GATE[0]} P fins: delay of the non-inverting path"
    drive = f"{driver[0]} P, {driver[1]} N fins: {overlap}"
    return (inverter(f"{side}_inv", signal, inverted, DRIVE_INVERTER,
                     f"{DRIVE_INVERTER[0]}/{DRIVE_INVERTER[1]} fins: delay matched to the pass gate on both edges")
            + [nfet(f"N{side}_pass_n", signal, "vdd", passed, "vss", DRIVE_PASS_GATE[1], matched),
               pfet(f"N{side}_pass_p", signal, "vss", passed, "vdd", DRIVE_PASS_GATE[0], matched)]
            + inverter(f"{side}_drive_vint", inverted, f"{side}_gate_vint", driver, drive)
            + inverter(f"{side}_drive_dump", passed, f"{side}_gate_dump", driver, drive))


def switches():
    return [
        pfet("Nswitch_up_vint", "vint", "up_gate_vint", "xup", "vdd", UP_SWITCH_FINS,
             f"{UP_SWITCH_FINS} fins: 20 mV drop at vint 0.45 V"),
        pfet("Nswitch_up_dump", "dump", "up_gate_dump", "xup", "vdd", UP_SWITCH_FINS,
             f"{UP_SWITCH_FINS} fins, same as its pair"),
        nfet("Nswitch_dn_vint", "vint", "dn_gate_vint", "xdn", "vss", DN_SWITCH_FINS,
             f"{DN_SWITCH_FINS} fins: balances DN charge at vint 0.20 V"),
        nfet("Nswitch_dn_dump", "dump", "dn_gate_dump", "xdn", "vss", DN_SWITCH_FINS,
             f"{DN_SWITCH_FINS} fins, same as its pair"),
    ]


def dump_buffer():
    tail, pair, fold = BUFFER_TAIL_FINS, BUFFER_PAIR_FINS, BUFFER_FOLD_FINS
    mirror = f"{fold} fins a device, folding mirror"
    summing = f"{fold} fins a device, summing diode"
    first = f"{fold} fins a device, first-stage output"
    return [
        *stack(pfet, "Nbuffer_bias_p", "buffer_nbias", "ibias_int", "vdd", "vdd", tail,
             f"{tail} fins, 10 uA into the tail diode"),
        *stack(nfet, "Nbuffer_bias_n", "buffer_nbias", "buffer_nbias", "vss", "vss", tail, f"{tail} fins, tail diode"),
        *stack(nfet, "Ntail_n", "tail_n", "buffer_nbias", "vss", "vss", tail, f"{tail} fins, 10 uA tail"),
        nfet("Npair_n_in", "fold_p_in", "vint", "tail_n", "vss", pair,
             f"{pair} fins, subthreshold: on from vint 0.3 V up"),
        nfet("Npair_n_out", "fold_p_out", "dump", "tail_n", "vss", pair, f"{pair} fins, matches its pair"),
        *stack(pfet, "Ntail_p", "tail_p", "ibias_int", "vdd", "vdd", tail, f"{tail} fins, 10 uA tail"),
        pfet("Npair_p_in", "fold_n_in", "vint", "tail_p", "vdd", pair,
             f"{pair} fins, subthreshold: on up to vint 0.35 V"),
        pfet("Npair_p_out", "fold_n_out", "dump", "tail_p", "vdd", pair, f"{pair} fins, matches its pair"),
        *stack(pfet, "Nfold_p_in", "fold_p_in", "fold_p_in", "vdd", "vdd", fold, mirror),
        *stack(pfet, "Nfold_p_cross", "fold_n_out", "fold_p_in", "vdd", "vdd", fold, mirror),
        *stack(nfet, "Nfold_n_in", "fold_n_in", "fold_n_in", "vss", "vss", fold, mirror),
        *stack(nfet, "Nfold_n_cross", "fold_p_out", "fold_n_in", "vss", "vss", fold, mirror),
        *stack(pfet, "Nfold_p_out", "fold_p_out", "fold_p_out", "vdd", "vdd", fold, summing),
        *stack(pfet, "Nfirst_up", "first", "fold_p_out", "vdd", "vdd", fold, first),
        *stack(nfet, "Nfold_n_out", "fold_n_out", "fold_n_out", "vss", "vss", fold, summing),
        *stack(nfet, "Nfirst_down", "first", "fold_n_out", "vss", "vss", fold, first),
        pfet("Noutput_p", "dump", "ibias_int", "vdd", "vdd", BUFFER_OUTPUT[0],
             f"{BUFFER_OUTPUT[0]} fins, 60 uA: sources Idn at ff"),
        nfet("Noutput_n", "dump", "first", "vss", "vss", BUFFER_OUTPUT[1],
             f"{BUFFER_OUTPUT[1]} fins: sinks 60 uA plus Iup at ff"),
        capacitor("Cmiller", "first", "dump", MILLER_CAPACITOR, "50 fF: a 20 uA step settles in 0.5 ns, no overshoot"),
    ]


def disable():
    """pump_bias lifts ibias_int to vdd when en is low, and the DN side, the sense pair and the buffer are
    then left with no current. Each of their bias lines is held at its off rail."""
    fins = ENABLE_FINS
    return [
        *inverter("enable_inv", "en", "enable_b", (fins, fins), f"{fins} fins, static"),
        nfet("Ndisable_dn", "nbias", "enable_b", "vss", "vss", fins, f"{fins} fins, holds the DN mirror off"),
        nfet("Ndisable_sense", "sense", "enable_b", "vss", "vss", fins,
             f"{fins} fins, holds the sense pair off and ends R4 at vss"),
        nfet("Ndisable_buffer", "buffer_nbias", "enable_b", "vss", "vss", fins,
             f"{fins} fins, holds the buffer's NMOS tail off"),
        pfet("Ndisable_fold_p_in", "fold_p_in", "en", "vdd", "vdd", fins, f"{fins} fins, folding mirror off"),
        pfet("Ndisable_fold_p_out", "fold_p_out", "en", "vdd", "vdd", fins, f"{fins} fins, summing diode off"),
        nfet("Ndisable_fold_n_in", "fold_n_in", "enable_b", "vss", "vss", fins, f"{fins} fins, folding mirror off"),
        nfet("Ndisable_fold_n_out", "fold_n_out", "enable_b", "vss", "vss", fins, f"{fins} fins, summing diode off"),
        pfet("Ndisable_first", "first", "en", "vdd", "vdd", fins,
             f"{fins} fins: the output NMOS then holds dump at vss"),
    ]


def cp_int():
    sheet = Sheet(__file__, PORTS, STYLE)
    devices = (sources() + compensation()
               + switch_drive("up", "upb", UP_DRIVER, "slow rise, so both UP switches overlap on")
               + switch_drive("dn", "dn", DN_DRIVER, "slow fall, so both DN switches overlap on")
               + switches() + dump_buffer() + disable())
    sheet.grid(devices, columns=6, pitch=(420, 220))
    return sheet


if __name__ == "__main__":
    cp_int().save(output_path("cp_int"))
