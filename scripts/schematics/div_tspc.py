#!/usr/bin/env python3
"""Draw analog/leaves/div_tspc.sch, two TSPC divide-by-two stages and the ck4 buffer."""
from draw import Sheet, Style, nfet, output_path, pfet

FIRST_STAGE = dict(data_pull_up=1, clocked_pull_up=1, data_pull_down=1, precharge=1, evaluate=1,
                   clocked_foot=1, output_pull_up=1, clocked_output_pull_down=1, output_foot=1)
SECOND_STAGE = dict(data_pull_up=1, clocked_pull_up=1, data_pull_down=1, precharge=1, evaluate=1,
                    clocked_foot=1, output_pull_up=1, clocked_output_pull_down=1, output_foot=1)

# ck4 inverters as (pfet, nfet)
BUFFER = (1, 1)
DRIVER = (3, 3)

FIRST_REASONS = [
    "1 fin: data pull-up of the first node, toggles past 16 GHz at ss",
    "1 fin: clocked pull-up, smallest load on the ring tap",
    "1 fin: data pull-down, discharges only a small node",
    "1 fin: precharge of the second node, half a clock period is ample",
    "1 fin: evaluate device, minimum fin count meets 12.5 GHz at ff",
    "1 fin: clocked foot, smallest load on the ring tap",
    "1 fin: output pull-up, drives only its own stage and the next clock",
    "1 fin: clocked output pull-down, smallest load on the ring tap",
    "1 fin: output pull-down foot",
]
SECOND_REASONS = ["1 fin: second stage runs at half the input rate"] * 9

STYLE = Style(port_x=-400, port_pitch=60, reason_drop=50, numbered_labels=True,
              pin_order={"pfet": ("d", "g", "s", "b")})
PORTS = [("ipin", "in"), ("opin", "ck4"), ("iopin", "vdd"), ("iopin", "vss")]


def stage(tag, clock, out, fins, reasons):
    """Nine-device TSPC flip-flop whose inverted output feeds its own data input."""
    a, x, b, y, z = (f"{tag.lower()}{name}" for name in ("a", "x", "b", "y", "z"))
    return [
        pfet(f"N{tag}1", x, out, "vdd", "vdd", fins["data_pull_up"], reasons[0]),
        pfet(f"N{tag}2", a, clock, x, "vdd", fins["clocked_pull_up"], reasons[1]),
        nfet(f"N{tag}3", a, out, "vss", "vss", fins["data_pull_down"], reasons[2]),
        pfet(f"N{tag}4", b, clock, "vdd", "vdd", fins["precharge"], reasons[3]),
        nfet(f"N{tag}5", b, a, y, "vss", fins["evaluate"], reasons[4]),
        nfet(f"N{tag}6", y, clock, "vss", "vss", fins["clocked_foot"], reasons[5]),
        pfet(f"N{tag}7", out, b, "vdd", "vdd", fins["output_pull_up"], reasons[6]),
        nfet(f"N{tag}8", out, clock, z, "vss", fins["clocked_output_pull_down"], reasons[7]),
        nfet(f"N{tag}9", z, b, "vss", "vss", fins["output_foot"], reasons[8]),
    ]


def buffer():
    light = "1 fin: keeps the load on the dynamic output to one gate pair"
    drive = "3 fins: 12 ps edges at tt into the counter clock and the logic input"
    return [
        pfet("NC1", "quarterb", "quarter", "vdd", "vdd", BUFFER[0], light),
        nfet("NC2", "quarterb", "quarter", "vss", "vss", BUFFER[1], light),
        pfet("NC3", "ck4", "quarterb", "vdd", "vdd", DRIVER[0], drive),
        nfet("NC4", "ck4", "quarterb", "vss", "vss", DRIVER[1], drive),
    ]


def div_tspc():
    sheet = Sheet(__file__, PORTS, STYLE)
    devices = (stage("A", "in", "half", FIRST_STAGE, FIRST_REASONS)
               + stage("B", "half", "quarter", SECOND_STAGE, SECOND_REASONS) + buffer())
    sheet.grid(devices, columns=9, pitch=(320, 240))
    return sheet


if __name__ == "__main__":
    div_tspc().save(output_path("div_tspc"))
