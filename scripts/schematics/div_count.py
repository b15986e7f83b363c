#!/usr/bin/env python3
"""Draw analog/leaves/div_count.sch, the programmable counter on ck4 with its fb driver."""
from draw import Sheet, Style, nfet, output_path, pfet

FLOP_FINS = 1
GATE_FINS = 1
CLOCK_FINS = 2
OUTPUT_FINS = 2

STYLE = Style(port_x=-400, port_pitch=60, reason_drop=50, numbered_labels=True,
              pin_order={"pfet": ("d", "g", "s", "b")})
PORTS = [("ipin", "ck4"), ("ipin", "ndiv1"), ("ipin", "ndiv0"), ("opin", "fb"), ("iopin", "vdd"), ("iopin", "vss")]


def tristate(name, data, out, p_enable, n_enable, reason):
    upper, lower = f"{name.lower()}u", f"{name.lower()}l"
    return [
        pfet(f"N{name}1", upper, data, "vdd", "vdd", FLOP_FINS, reason),
        pfet(f"N{name}2", out, p_enable, upper, "vdd", FLOP_FINS, reason),
        nfet(f"N{name}3", out, n_enable, lower, "vss", FLOP_FINS, reason),
        nfet(f"N{name}4", lower, data, "vss", "vss", FLOP_FINS, reason),
    ]


def inverter(name, data, out, fins, reason):
    return [pfet(f"N{name}1", out, data, "vdd", "vdd", fins, reason),
            nfet(f"N{name}2", out, data, "vss", "vss", fins, reason)]


def flop(tag, data, store, output):
    """Static C2MOS master-slave flip-flop on the rising clock; store holds the inverse of the captured data."""
    master, master_true = f"{tag.lower()}mb", f"{tag.lower()}m"
    reason = "1 fin: the counter still divides by 7 at 4 GHz at ss"
    return (tristate(f"{tag}MI", data, master, "ckp", "ckn", reason)
            + inverter(f"{tag}MV", master, master_true, FLOP_FINS, reason)
            + tristate(f"{tag}MF", master_true, master, "ckn", "ckp", "1 fin: master keeper while the clock is high")
            + tristate(f"{tag}SI", master_true, store, "ckn", "ckp", reason)
            + inverter(f"{tag}SV", store, output, FLOP_FINS, "1 fin: drives up to three gate pairs")
            + tristate(f"{tag}SF", output, store, "ckp", "ckn", "1 fin: slave keeper while the clock is low"))


def next_state():
    reason = f"{GATE_FINS} fin: one gate level inside the cycle at 3.1 GHz ff and 2.4 GHz ss"
    return [
        # bit 0: n0 = not(tc ndiv0 + q0b)
        pfet("NG01", "g0p", "q0b", "vdd", "vdd", GATE_FINS, reason),
        pfet("NG02", "n0", "tc", "g0p", "vdd", GATE_FINS, reason),
        pfet("NG03", "n0", "ndiv0", "g0p", "vdd", GATE_FINS, reason),
        nfet("NG04", "n0", "tc", "g0n", "vss", GATE_FINS, reason),
        nfet("NG05", "g0n", "ndiv0", "vss", "vss", GATE_FINS, reason),
        nfet("NG06", "n0", "q0b", "vss", "vss", GATE_FINS, reason),
        # bit 1: n1 = not(q1 q0 + q1b q0b + tc ndiv1)
        pfet("NG11", "g1a", "q1", "vdd", "vdd", GATE_FINS, reason),
        pfet("NG12", "g1a", "q0", "vdd", "vdd", GATE_FINS, reason),
        pfet("NG13", "g1b", "q1b", "g1a", "vdd", GATE_FINS, reason),
        pfet("NG14", "g1b", "q0b", "g1a", "vdd", GATE_FINS, reason),
        pfet("NG15", "n1", "tc", "g1b", "vdd", GATE_FINS, reason),
        pfet("NG16", "n1", "ndiv1", "g1b", "vdd", GATE_FINS, reason),
        nfet("NG17", "n1", "q1", "g1c", "vss", GATE_FINS, reason),
        nfet("NG18", "g1c", "q0", "vss", "vss", GATE_FINS, reason),
        nfet("NG19", "n1", "q1b", "g1d", "vss", GATE_FINS, reason),
        nfet("NG1A", "g1d", "q0b", "vss", "vss", GATE_FINS, reason),
        nfet("NG1B", "n1", "tc", "g1e", "vss", GATE_FINS, reason),
        nfet("NG1C", "g1e", "ndiv1", "vss", "vss", GATE_FINS, reason),
        # bit 2: n2 = not(q2 (q1 + q0) + tc)
        pfet("NG21", "g2b", "tc", "vdd", "vdd", GATE_FINS, reason),
        pfet("NG22", "n2", "q2", "g2b", "vdd", GATE_FINS, reason),
        pfet("NG23", "g2c", "q1", "g2b", "vdd", GATE_FINS, reason),
        pfet("NG24", "n2", "q0", "g2c", "vdd", GATE_FINS, reason),
        nfet("NG25", "n2", "q2", "g2a", "vss", GATE_FINS, reason),
        nfet("NG26", "g2a", "q1", "vss", "vss", GATE_FINS, reason),
        nfet("NG27", "g2a", "q0", "vss", "vss", GATE_FINS, reason),
        nfet("NG28", "n2", "tc", "vss", "vss", GATE_FINS, reason),
        # terminal count one state early: nt = not(q2b q1 q0b)
        pfet("NGT1", "nt", "q2b", "vdd", "vdd", GATE_FINS, reason),
        pfet("NGT2", "nt", "q1", "vdd", "vdd", GATE_FINS, reason),
        pfet("NGT3", "nt", "q0b", "vdd", "vdd", GATE_FINS, reason),
        nfet("NGT4", "nt", "q2b", "gta", "vss", GATE_FINS, reason),
        nfet("NGT5", "gta", "q1", "gtb", "vss", GATE_FINS, reason),
        nfet("NGT6", "gtb", "q0b", "vss", "vss", GATE_FINS, reason),
    ]


def div_count():
    sheet = Sheet(__file__, PORTS, STYLE)
    clock_reason = f"{CLOCK_FINS} fins: drives the sixteen clock gates of the four flip-flops"
    clock = (inverter("CKN", "ck4", "ckn", CLOCK_FINS, clock_reason)
             + inverter("CKP", "ckn", "ckp", CLOCK_FINS, clock_reason))
    flops = (flop("F0", "n0", "q0", "q0b") + flop("F1", "n1", "q1", "q1b") + flop("F2", "n2", "q2", "q2b")
             + flop("FT", "nt", "tc", "tcb"))
    output = inverter("FB", "tcb", "fb", OUTPUT_FINS,
                      f"{OUTPUT_FINS} fins: 16 ps edges at tt into the PFD input and its wire")
    sheet.grid(clock + flops + next_state() + output, columns=12, pitch=(320, 240))
    return sheet


if __name__ == "__main__":
    div_count().save(output_path("div_count"))
