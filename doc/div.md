# Dividers

The feedback divider is two leaves. div_tspc divides the ring output by 4 with two TSPC divide-by-2 stages, and div_count divides its output ck4 by M = 4 + ndiv with a static counter, so the loop divides by N = 4M (16, 20, 24 or 28).

## div_tspc

Each stage is a nine-device TSPC flip-flop on the rising clock whose output feeds its own data input, so it toggles on every rising edge. The stage is one cell, div_tspc_stage, instanced as xstage1 (clocked by `in`, giving `half`) and xstage2 (clocked by `half`, giving `quarter`). A 1-fin and a 3-fin inverter buffer `quarter` into ck4, so the loads of the counter and the logic never reach a dynamic node.

Every stage device has 1 fin, so the ring tap sees four 1-fin gates. So sized, div_tspc alone still divided by 4 at 16 GHz at ss, against the bench's 9.5 GHz, and at ss, 105 C with `in` at 0.2 GHz (exploratory runs on the schematic netlist, kit driver on `in`, an INVx2_ASAP7_75t_L on ck4). With `in` static only leakage holds `half` and `quarter`, so a deck that starts from an operating point sets them by .ic, as the ring bench does.

![div_tspc schematic](schematics/div_tspc.png)

Cells: [TSPC stage](schematics/div_tspc_stage.png).

## div_count

The counter is a 3-bit synchronous down counter with load. Its state q2 q1 q0 counts down to 001, where it loads {1, ndiv1, ndiv0}, which is M, so it walks through M states. The terminal count is decoded one state early (q = 010) into a fourth flip-flop, so tc is high for one ck4 period in every M, in state 001. tc selects the load, and three inverters of 2, 6 and 8 fins drive fb from that flip-flop's complement tcb. The taper gives fb an edge at the detector close to that of the kit driver on ref, since the detector's flip-flops switch later on a slower clock edge and the loop would settle with fb early by the difference ([PFD input edges](pfd.md#input-edges)).

| Bit | Value after a rising ck4 edge |
|---|---|
| q0 | not q0, or tc and ndiv0 |
| q1 | q1 xnor q0, or tc and ndiv1 |
| q2 | q2 and (q1 or q0), or tc |
| tc | not q2 and q1 and not q0 |

The load only happens in 001, where a decrement would give 000, so the load value is ORed into the decrement and no term needs the complement of tc. Bit 2 leaves out the borrow, so 000 goes to 011, inside every cycle. Each function is one complex gate, drawn as a cell (xnext0, xnext1, xnext2, xnext_tc), that gives the complement of the next state. Each flip-flop is the cell div_count_flop, a static C2MOS master-slave flip-flop whose slave node `store` holds the inverse of its data, so it carries the true state (q0, q1, q2, tc). Two 2-fin inverters make clockb and clock from ck4 for the sixteen clock gates on each line.

There is no reset. From any state the decrement reaches 010 within five edges. A tc that powers up high in another state forces an early load, and after at most two edges tc is high only in 001.

Every device outside the clock buffer and the fb driver has 1 fin. Driven from the kit inverter with M = 7, the counter gave seven ck4 periods in every fb period of an 8 ns run at 3.5 GHz at tt, 4 GHz at ss and 4.5 GHz at ff (exploratory runs on the schematic netlist), against the bench's 2.9, 2.4 and 3.6 GHz.

![div_count schematic](schematics/div_count.png)

Cells: [counter flip-flop](schematics/div_count_flop.png), [next-state gates of bit 0](schematics/div_count_next0.png), [bit 1](schematics/div_count_next1.png), [bit 2](schematics/div_count_next2.png), [terminal count](schematics/div_count_next_tc.png).

## Ports

| Leaf | Port | Direction | Function |
|---|---|---|---|
| div_tspc | in | in | Ring output from the tap inverter, rail to rail |
| div_tspc | ck4 | out | in / 4, to div_count and to the logic's ck4 domain |
| div_count | ck4 | in | Counter clock, rising edge |
| div_count | ndiv1, ndiv0 | in | Static modulus select, M = 4 + ndiv |
| div_count | fb | out | High for one ck4 period in every M, to the PFD's fb input |
| both | vdd, vss | inout | Supply (0.7 V) and ground |

## Bench

benches/div.py drives its clock from a PULSE source with 15 ps edges through a kit INVx2_ASAP7_75t_L. The supplies and ndiv levels ramp from 0 V in 100 ps, because ngspice finds no operating point for either divider at -40 C (Dividers without an operating point at -40 C). fb carries 1.65 fF for the PFD input and its wire, and in the chain decks ck4 also drives an INVx2_ASAP7_75t_L in place of the logic. Edges are taken at half the supply, with a 1 ps maximum step in the chain decks and 2 ps in the counter decks (Divider bench failures, "Time step").

| Corner | Low band (in) | High band (in) | Counter top (ck4) |
|---|---|---|---|
| tt | 1.5 GHz | 11.5 GHz | 2.9 GHz |
| ss | 1.5 GHz | 9.5 GHz | 2.4 GHz |
| ff | 1.5 GHz | 14.5 GHz | 3.6 GHz |

| Figure | Definition |
|---|---|
| div_tspc_ok_low, _high | 1 when each of 20 ck4 periods, after 2 of settling, holds exactly four `in` rising edges |
| div_count_ok_M4 to _M7 | 1 when each of 10 fb periods, after 10 ck4 periods of start-up, holds exactly M ck4 rising edges |
| div_delay_ps | Mean time from the `in` edge that launches ck4 to the fb rising edge, 6 GHz, M = 6 |
| div_power_mw | Mean supply power over three whole fb periods, 6 GHz, M = 6 |
| div_count_start_ok_M4 to _M7 | 1 when every start pair enters one cycle of M states with tc high once |
| div_count_start_cycles_M4 to _M7 | Most ck4 edges any start pair needs to enter that cycle |

The delay is read as `in` to ck4 plus ck4 to fb, and the bench stops if the first part differs from the low-band run's by more than half a period at 6 GHz, which would mean it had wrapped. The start sweep (`python3 benches/div.py starts`) sets the flip-flops by .ic (`xcount.q2` to `xcount.tc` and their complements) to each of the 16 pairs of state and tc and reads the state after one ck4 edge. It needs an operating point with the flip-flops held, which ngspice does not find at ff.

## Results

Every figure is from `make div-bench CORNER=...` on the schematic netlists of 871c07a, at the frequencies above, and the start rows are from `python3 benches/div.py starts` at tt and ss.

| Figure | tt | ss | ff |
|---|---|---|---|
| div_tspc_ok_low, _high | 1, 1 | 1, 1 | 1, 1 |
| div_count_ok_M4 to _M7 | 1 | 1 | 1 |
| div_delay_ps | 121.7 | 165.7 | 91.4 |
| div_power_mw | 0.0119 | 0.0105 | 0.0138 |
| div_count_start_ok_M4 to _M7 | 1 | 1 | no operating point |
| div_count_start_cycles_M4, _M5, _M6, _M7 | 4, 3, 2, 2 | 4, 3, 2, 2 | no operating point |

At ff both leaves also divide at the present 14.5 and 3.6 GHz (`make div-bench` at ff, Design review, item V7). The start-up matches the next-state equations. At 6 GHz the dividers take about 12 uW, far inside the 1 mW of the power budget (Transmit clock PLL: architecture, "Loop budget").
