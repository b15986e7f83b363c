#!/usr/bin/env python3
"""Draw analog/leaves/pfd.sch, the phase-frequency detector with aligned UP and DN pairs."""
from draw import Sheet, Style, nfet, output_path, pfet

# arming gate and its feedback inverter
ARMING_NFET_FINS = 1
ARMING_PFET_FINS = 1
ARMING_FEEDBACK_FINS = 1

# state gate
SET_STACK_FINS = 3
STATE_RESET_FINS = 3
STATE_HOLD_FINS = 1
STATE_INVERTER = (2, 2)  # (pfet, nfet)

# output pair
FIRST_BUFFER_FINS = 2
SECOND_BUFFER_FINS = 4
TRUE_BRANCH = (4, 4)  # (pfet, nfet)
PASS_GATE_FINS = 3
CROSS_COUPLING_FINS = 1
# 8 fins drive the 24 fins of switch gates on each output with edges fast enough that the UP and
# DN widths at the pumps no longer part with the corner (4 fins: +0.8 ps at ss, -0.6 ps at ff)
OUTPUT = (8, 8)  # (pfet, nfet)
# upb and dnb behind the pass gate: with equal 6-fin outputs UP reached the pumps 0.6 ps narrower than DN
# at every corner, so their NMOS has one fin more and upb falls sooner
COMPLEMENT_OUTPUT = (8, 9)  # (pfet, nfet)

# reset
RESET_NAND_NFET_FINS = 1
RESET_NAND_PFET_FINS = 1
RESET_DRIVER_FINS = 2
RESET_COMPLEMENT_FINS = 2

STYLE = Style()
PORTS = [("ipin", "ref"), ("ipin", "fb"), ("opin", "up"), ("opin", "upb"), ("opin", "dn"), ("opin", "dnb"),
         ("iopin", "vdd"), ("iopin", "vss")]


def side(tag, clock, up, upb):
    """One resettable edge latch and its aligned output pair."""
    a, ab, qb, q = f"a_{tag}", f"ab_{tag}", f"qb_{tag}", f"q_{tag}"
    x, y, sb, s = f"x_{tag}", f"y_{tag}", f"sb_{tag}", f"s_{tag}"
    k = f"N{tag}"
    arming_hold = "arming hold, 1 fin, off the timing path"
    set_stack = "set stack, 3 fins for a fast clock-to-state edge"
    state_hold = "state hold, 1 fin, only holds the level"
    state_inverter = "state inverter, 2 fins, drives the reset NAND"
    first_buffer = "buffer, 2 fins keep the state node light"
    second_buffer = "buffer, 4 fins drive the phase splitter"
    true_branch = "true branch, 4 fins match the pass gate delay"
    pass_gate = "always-on pass gate, 3 fins match one inverter"
    cross = "cross-coupling, 1 fin, weak, aligns the pair"
    output = "output, 8 fins into both pumps' switch gates"
    complement_output = "complement output, 8/9 fins, upb falls sooner to match dn's width"
    return [
        # arming gate: a = not(rst or (clock and ab))
        nfet(f"{k}1", a, "rst", "vss", "vss", ARMING_NFET_FINS, "arming reset, 1 fin, arming is off the timing path"),
        nfet(f"{k}2", a, clock, f"an_{tag}", "vss", ARMING_NFET_FINS, arming_hold),
        nfet(f"{k}3", f"an_{tag}", ab, "vss", "vss", ARMING_NFET_FINS, arming_hold),
        pfet(f"{k}4", f"ap_{tag}", "rst", "vdd", "vdd", ARMING_PFET_FINS, "arming pull-up, 1 fin, off the timing path"),
        pfet(f"{k}5", a, clock, f"ap_{tag}", "vdd", ARMING_PFET_FINS, "arms while the clock is low, 1 fin"),
        pfet(f"{k}6", a, ab, f"ap_{tag}", "vdd", ARMING_PFET_FINS, arming_hold),
        pfet(f"{k}7", ab, a, "vdd", "vdd", ARMING_FEEDBACK_FINS, "arming feedback, 1 fin"),
        nfet(f"{k}8", ab, a, "vss", "vss", ARMING_FEEDBACK_FINS, "arming feedback, 1 fin"),
        # state gate: qb = not(rstb and (clock and a or q))
        nfet(f"{k}9", qb, clock, f"qc_{tag}", "vss", SET_STACK_FINS, set_stack),
        nfet(f"{k}10", f"qc_{tag}", a, f"qm_{tag}", "vss", SET_STACK_FINS, set_stack),
        nfet(f"{k}11", qb, q, f"qm_{tag}", "vss", STATE_HOLD_FINS, state_hold),
        nfet(f"{k}12", f"qm_{tag}", "rstb", "vss", "vss", SET_STACK_FINS,
             "foot of set and hold, 3 fins, in the set stack"),
        pfet(f"{k}13", qb, "rstb", "vdd", "vdd", STATE_RESET_FINS, "state reset, 3 fins, part of t_on"),
        pfet(f"{k}14", f"qp_{tag}", clock, "vdd", "vdd", STATE_HOLD_FINS, state_hold),
        pfet(f"{k}15", f"qp_{tag}", a, "vdd", "vdd", STATE_HOLD_FINS, state_hold),
        pfet(f"{k}16", qb, q, f"qp_{tag}", "vdd", STATE_HOLD_FINS, state_hold),
        pfet(f"{k}17", q, qb, "vdd", "vdd", STATE_INVERTER[0], state_inverter),
        nfet(f"{k}18", q, qb, "vss", "vss", STATE_INVERTER[1], state_inverter),
        # output buffer, then an inverter against an always-on pass gate and equal drivers
        pfet(f"{k}19", sb, q, "vdd", "vdd", FIRST_BUFFER_FINS, first_buffer),
        nfet(f"{k}20", sb, q, "vss", "vss", FIRST_BUFFER_FINS, first_buffer),
        pfet(f"{k}21", s, sb, "vdd", "vdd", SECOND_BUFFER_FINS, second_buffer),
        nfet(f"{k}22", s, sb, "vss", "vss", SECOND_BUFFER_FINS, second_buffer),
        pfet(f"{k}23", x, s, "vdd", "vdd", TRUE_BRANCH[0], true_branch),
        nfet(f"{k}24", x, s, "vss", "vss", TRUE_BRANCH[1], true_branch),
        nfet(f"{k}25", y, "vdd", s, "vss", PASS_GATE_FINS, pass_gate),
        pfet(f"{k}26", y, "vss", s, "vdd", PASS_GATE_FINS, pass_gate),
        pfet(f"{k}27", x, y, "vdd", "vdd", CROSS_COUPLING_FINS, cross),
        nfet(f"{k}28", x, y, "vss", "vss", CROSS_COUPLING_FINS, cross),
        pfet(f"{k}29", y, x, "vdd", "vdd", CROSS_COUPLING_FINS, cross),
        nfet(f"{k}30", y, x, "vss", "vss", CROSS_COUPLING_FINS, cross),
        pfet(f"{k}31", up, x, "vdd", "vdd", OUTPUT[0], output),
        nfet(f"{k}32", up, x, "vss", "vss", OUTPUT[1], output),
        pfet(f"{k}33", upb, y, "vdd", "vdd", COMPLEMENT_OUTPUT[0], complement_output),
        nfet(f"{k}34", upb, y, "vss", "vss", COMPLEMENT_OUTPUT[1], complement_output),
    ]


def reset():
    up_on_top = "reset NAND, up on top, 1 fin, stacks mirrored"
    dn_on_top = "reset NAND, dn on top, 1 fin, stacks mirrored"
    pull_up = "reset NAND pull-up, 1 fin, release edge"
    driver = "reset driver, 2 fins, part of t_on"
    return [
        nfet("Nr1", "rd0", "q_up", "rn1", "vss", RESET_NAND_NFET_FINS, up_on_top),
        nfet("Nr2", "rn1", "q_dn", "vss", "vss", RESET_NAND_NFET_FINS, up_on_top),
        nfet("Nr3", "rd0", "q_dn", "rn2", "vss", RESET_NAND_NFET_FINS, dn_on_top),
        nfet("Nr4", "rn2", "q_up", "vss", "vss", RESET_NAND_NFET_FINS, dn_on_top),
        pfet("Nr5", "rd0", "q_up", "vdd", "vdd", RESET_NAND_PFET_FINS, pull_up),
        pfet("Nr6", "rd0", "q_dn", "vdd", "vdd", RESET_NAND_PFET_FINS, pull_up),
        # rd0 is active low, so rst = not(rd0)
        pfet("Nr7", "rst", "rd0", "vdd", "vdd", RESET_DRIVER_FINS, driver),
        nfet("Nr8", "rst", "rd0", "vss", "vss", RESET_DRIVER_FINS, driver),
        pfet("Nr9", "rstb", "rst", "vdd", "vdd", RESET_COMPLEMENT_FINS, driver),
        nfet("Nr10", "rstb", "rst", "vss", "vss", RESET_COMPLEMENT_FINS, driver),
    ]


def pfd():
    sheet = Sheet(__file__, PORTS, STYLE)
    sheet.groups([("Reference latch and UP outputs", side("up", "ref", "up", "upb")),
                  ("Feedback latch and DN outputs", side("dn", "fb", "dn", "dnb")),
                  ("Reset NAND and drivers", reset())], columns=10)
    return sheet


if __name__ == "__main__":
    pfd().save(output_path("pfd"))
