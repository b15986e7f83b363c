# Dividers

The feedback divider is two leaves. div_tspc divides the ring output by 4 with two TSPC divide-by-2 stages, and div_count divides its output ck4 by M = 4 + ndiv with a static counter, so the loop divides by N = 4M (16, 20, 24 or 28).

## div_tspc

Each stage is a nine-device TSPC flip-flop on the rising clock, with its inverted output fed back to its data input, so it toggles on every rising edge. The first stage is clocked by `in`, the second by the first stage's output `half`. Two inverters of 1 and 3 fins buffer the second stage's output into ck4, so the loads of the counter and the logic never reach a dynamic node. Every device of both stages has 1 fin. The ring tap then sees four 1-fin gates and 0.15 fF of wire, and the first stage still has a wide speed margin at ss (Dividers: design notes, "First-stage sizes"). A dynamic node holds its charge for at most half an input period in the first stage and half a `half` period in the second, which is 250 and 500 ps at 2 GHz. The divider still works at ss, 105 C, with `in` at a tenth of that frequency (same section).

The leaf has 22 devices and is captured in analog/leaves/div_tspc.sch.

## div_count

The counter is a 3-bit synchronous down counter with load. Its state q2 q1 q0 counts down to 001, where it loads {1, ndiv1, ndiv0}, which is M. It therefore walks through M, M-1, ..., 1, which is M states. The terminal count is decoded one state early (q = 010) and registered in a fourth flip-flop, tc, so tc is high exactly in state 001, for one ck4 period in every M. tc selects the load, and an inverter from the flip-flop's buffered complement drives fb. fb rises one flip-flop and one inverter delay after the ck4 edge that enters state 001.

The next state, where ' marks the value after a rising ck4 edge:

| Bit | Next value |
|---|---|
| q0' | not q0, or tc and ndiv0 |
| q1' | q1 xnor q0, or tc and ndiv1 |
| q2' | q2 and (q1 or q0), or tc |
| tc' | not q2 and q1 and not q0 |

Because the load only happens in 001, where a decrement would give 000, the load value is ORed into the decremented value, and no term needs the complement of tc. Bit 2 leaves out the borrow from 000 to 111, so 000 goes to 011, which lies inside every cycle. Each next-state function is one complex gate (an AOI21, an AOI222, an AOI of q2 and (q1 or q0) with tc, and a NAND3). The gates compute the complement of the next state. A flip-flop's slave node holds the inverse of its data, so it carries the true state, and the flip-flop's output inverter gives the complement. Each flip-flop is a static C2MOS master-slave flip-flop of four clocked inverters and two inverters. Two 2-fin inverters make ckn and ckp from ck4 for all four, so ck4 sees one 2-fin inverter.

There is no reset. From any state the decrement reaches 010 within five edges. A tc that powers up high in another state forces an early load, but tc is then recomputed from the state, and after at most two edges it is high only in 001. The start sweep below measures the next-state table of the transistors from all 16 pairs of state and tc.

Every device has 1 fin except the clock and fb inverters (2 fins). The leaf has 118 devices and is captured in analog/leaves/div_count.sch.

## Ports

div_tspc:

| Port | Direction | Function |
|---|---|---|
| in | in | Ring output from the tap inverter, 0.7 V rail to rail, 2.0 to 12.5 GHz |
| ck4 | out | in / 4, to div_count and to the logic's ck4 domain |
| vdd | inout | Supply, 0.7 V |
| vss | inout | Ground |

div_count:

| Port | Direction | Function |
|---|---|---|
| ck4 | in | Clock from div_tspc; the counter advances on its rising edge |
| ndiv1, ndiv0 | in | Static modulus select, M = 4 + ndiv |
| fb | out | High for one ck4 period in every M; its rising edge goes to the PFD's fb input |
| vdd | inout | Supply, 0.7 V |
| vss | inout | Ground |

## Bench

benches/div.py drives its clock from a PULSE source with 15 ps edges through a kit INVx2_ASAP7_75t_L. All supplies, and the ndiv levels, ramp from 0 V in 100 ps, because ngspice finds no operating point for either divider at -40 C. A deck that instantiates them at ff must start the same way. fb is loaded with 1.65 fF (the PFD's fb input and its wire). In the decks with div_tspc, ck4 drives div_count and an INVx2_ASAP7_75t_L in place of the logic's clock input. The counter's own decks drive ck4 from the kit inverter directly. Edges are taken at half the supply. Decks with div_tspc use a 1 ps maximum step, and the counter decks 2 ps.

| Corner | Low band (in) | High band (in) | Counter top (ck4) |
|---|---|---|---|
| tt | 2.0 GHz | 9.5 GHz | 2.6 GHz |
| ss | 2.0 GHz | 9.5 GHz | 2.4 GHz |
| ff | 2.0 GHz | 12.5 GHz | 3.1 GHz |

| Figure | Definition |
|---|---|
| div_tspc_ok_low, div_tspc_ok_high | 1 when every ck4 period holds exactly four `in` rising edges, over 20 ck4 periods after 2 periods of settling |
| div_count_ok_M4 to _M7 | 1 when every fb period holds exactly M ck4 rising edges, over 10 fb periods after 10 ck4 periods of start-up from the supply ramp |
| div_delay_ps | Mean time from the `in` rising edge that launches ck4 to the fb rising edge, at 6 GHz, M = 6 |
| div_power_mw | Mean power from the dividers' supply over three whole fb periods, at 6 GHz, M = 6 |
| div_count_start_ok_M4 to _M7 | 1 when every start pair falls into one cycle of M states with tc high once (start sweep) |
| div_count_start_cycles_M4 to _M7 | Most ck4 edges any start pair needs to enter that cycle (start sweep) |

The delay is taken in two parts, `in` to ck4 and ck4 to fb, each from the latest clock edge before the output edge. The first part would read short by a whole input period if it ever exceeded one, so the bench stops when it differs from the low-band run's value by more than half a period at 6 GHz.

`python3 benches/div.py starts` runs the start sweep. It sets the counter's flip-flops by .ic to each of the 16 pairs of state and tc, reads the state after one ck4 edge at the corner's counter top clock, and follows the table from every start. It needs the operating point with the flip-flops held, which ngspice does not find at ff, so it runs at tt and ss.

## Results

Every figure below is from benches/div.py on the schematic netlists (build/netlist/div_tspc.spice and div_count.spice), one run at each corner (`CORNER=tt|ss|ff python3 benches/div.py`).

| Figure | tt | ss | ff |
|---|---|---|---|
| div_tspc_ok_low | 1 | 1 | 1 |
| div_tspc_ok_high | 1 | 1 | 1 |
| div_count_ok_M4 | 1 | 1 | 1 |
| div_count_ok_M5 | 1 | 1 | 1 |
| div_count_ok_M6 | 1 | 1 | 1 |
| div_count_ok_M7 | 1 | 1 | 1 |
| div_delay_ps | 117.0 | 160.3 | 87.2 |
| div_power_mw | 0.0115 | 0.0102 | 0.0133 |

At 6 GHz the dividers take about 12 uW, far inside the 1 mW that the power budget gives them (Transmit clock PLL: architecture, "Loop budget").

The start sweep (`CORNER=tt|ss python3 benches/div.py starts`, schematic netlist) gave:

| Figure | tt | ss |
|---|---|---|
| div_count_start_ok_M4 to _M7 | 1 | 1 |
| div_count_start_cycles_M4, _M5, _M6, _M7 | 4, 3, 2, 2 | 4, 3, 2, 2 |

The measured start-up matches what the next-state equations above give. At ff the sweep was run once and stopped at its first deck, because ngspice found no operating point.

The bench was also run once at two crossings of the corners, outside CI, with the models, temperature and supply set through its header and the frequencies of the named corner (schematic netlists):

| Crossing | div_tspc_ok_low, _high | div_count_ok_M4 to _M7 | div_delay_ps | div_power_mw |
|---|---|---|---|---|
| ss, -40 C, 0.665 V (ss frequencies) | 1, 1 | 1 | 137.8 | 0.0095 |
| ff, 105 C, 0.665 V (ff frequencies) | 1, 1 | 1 | 111.4 | 0.0114 |
