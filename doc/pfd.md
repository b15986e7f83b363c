# Phase-frequency detector

The PFD is a static edge-triggered detector made of two copies of one flip-flop cell and a reset cell. xup is clocked by `ref` and drives `up` and `upb`, xdn is clocked by `fb` and drives `dn` and `dnb`, and xreset clears both halves once both states are high. The leaf (analog/leaves/pfd.sch) holds 78 devices, all at 20 nm, in the cells pfd_flop and pfd_reset.

![Phase-frequency detector, its two flip-flop halves and the reset](schematics/pfd.png)

Cells: [flip-flop half](schematics/pfd_flop.png), [reset path](schematics/pfd_reset.png).

## Flip-flop

Each half is a resettable edge latch. Its arming gate sets node `a` while the clock is low and clears it while `rst` is high. A rising clock then pulls `qb` low through a three-high stack of the clock, `a` and `rstb`, and the state inverter lifts `q`, which holds `qb` low. In reset a 3-fin pull-up on `rstb` lifts `qb` again. Every node is driven or held by its own feedback at all times, so the latch keeps its state with the clocks stopped. The arming gate and the hold devices are off the timing path and have 1 fin.

`q` drives two buffers of 2 and 4 fins, which keep the state node light, and then a phase splitter. Its true branch is a 4-fin inverter to `x`, its complement branch a 3-fin always-on pass gate to `y`, and a 1-fin cross-coupled keeper pulls their edges together. Output inverters of 8 fins drive `out` and `outb` into the switch gates of both pumps, 24 fins of gate on each. The NMOS of `outb` has 9 fins, so that `upb` and `dn` have the same width at the pumps (Detector output stage under the pump load). Since each pump switches UP with `upb` on a PMOS and DN with `dn` on an NMOS, the skew that matters is the one between `upb` and `dn`, and with two identical halves it equals the complement skew.

## Reset

The reset cell is a NAND of the two states and two 2-fin inverters, which make `rst` for the arming gates and `rstb` for the state gates. The path from the rising states through the NAND, both drivers, the state gate and the state inverter is itself the delay that sets the on-time, so there is no delay chain. The NAND is two 1-fin stacks in parallel, one with the up state on top and one with the dn state on top, so both states see the same load.

## Input edges

A flip-flop switches later on a slower clock edge, so the loop settles where the two halves switch together, not where `ref` and `fb` cross mid-supply together. The two inputs must therefore arrive with similar edges. `ref` comes from the reference buffer, which the benches model as two INVx2_ASAP7_75t_L, and div_count drives `fb` through a 2, 6 and 8-fin taper ([Dividers](div.md)). With the counter's earlier single 2-fin inverter, fb rose in 10.2 ps against 3.85 ps for ref at ss, and the loop would have settled with fb 2.2 ps early ([Static phase error from the counter's fb edge](failure_fb_edge.md)).

The front_end bench measures that balance point with fb from div_count itself, clocked by ck4 from a kit pair, at the lock points of N = 24 and 28 of each corner and with the logic's trim there. vint is held. A probe run finds the counter's fb edges, and two runs with the reference placed 1.5 ps either side of them give the net charge per cycle over two whole cycles after the first. The zero crossing of the line through the two points is divider_offset_ps, held to 2 ps either way by the project row front_end_divider_offset. The figures below are from `signoff sim signoff/txpll.toml front_end --corner ...` on the schematic netlists of 871c07a.

| Figure | tt | ss | ff |
|---|---|---|---|
| vint at N = 24, 28 (V) | 0.3315, 0.2918 | 0.2972, 0.3230 | 0.3498, 0.3432 |
| icp | 2 | 4 | 1 |
| divider_offset_ps_n24 | -0.078 | -0.448 | +0.316 |
| divider_offset_ps_n28 | -0.153 | -0.408 | +0.307 |
| divider_ref_rise_ps, divider_fb_rise_ps (20 to 80 %, N = 24) | 2.96, 3.39 | 3.85, 4.67 | 2.65, 2.70 |

## Sizing

The figures of this section are from benches/pfd.py on the netlists of the sizing, with the 4-fin outputs of that time. The first cut drove the splitter straight from the state node and had four inverters in the reset path. It gave t_on = 74 ps at tt, and 51 ps without the inverters, because the state inverter took 17 ps to lift `q` against the whole splitter. Without them, and with the buffers and the 3-fin reset pull-up, it came to 34.4 ps. Reset drivers of 3 and 4 fins gave 25.3 ps at ff, too close to the lower limit. A single NAND stack left `up` and `dn` 0.25 ps apart, since the two inputs of a stack load their drivers differently. Against the 3-fin pass gate, a 3-fin inverter let `upb` lead `up` by up to 0.82 ps at tt, and the 4-fin inverter with the 1-fin keeper gave 0.11, 0.12 and 0.15 ps at tt, ss and ff.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | Reference clock from the 250 MHz reference buffer (two INVx2_ASAP7_75t_L in the benches), whose rising edge sets UP |
| fb | in | Feedback clock from the counter divider, whose rising edge sets DN |
| up | out | UP, high from a reference edge until the reset, to the switch gates of both pumps |
| upb | out | Complement of up, aligned with it |
| dn | out | DN, high from a feedback edge until the reset, to the switch gates of both pumps |
| dnb | out | Complement of dn, aligned with it |
| vdd | inout | Supply, 0.7 V |
| vss | inout | Ground |

The front_end bench and the loop's settling and held-ring runs start the detector in reset with `.ic` on 19 inner nodes, named by instance path (`up_q`, `dn_qb`, `reset_nand`), and on its four outputs.

## Bench

benches/pfd.py drives `ref` and `fb` at 250 MHz from PULSE sources with 20 ps edges through kit INVx2_ASAP7_75t_L inverters on their own supply, and loads each output with 1.2 fF in place of the pump switch gates. It runs five cycles at a 0.5 ps maximum step and measures the last three at half the supply. Halving the step moved t_on by 0.01 ps at tt in a sizing run. The PFD's supply ramps from 0 V in 100 ps, because ngspice finds no DC operating point for the latches and the reset loop at ff, nor at tt with -40 C, even with gmin stepping, source stepping or `.nodeset` on the states. Every deck that places the pfd must start it that way or by `.ic`.

| Figure | Definition |
|---|---|
| t_on_ps | Mean high time of up and dn with aligned inputs |
| skew_ps | Largest difference between matching edges of up and dn, and of upb and dnb, aligned inputs |
| switch_skew_ps | Largest difference between matching edges of upb and dn, and of dnb and up (the PMOS and NMOS gates of each pump) |
| complement_skew_ps | Largest difference between matching edges of up and upb, and of dn and dnb |
| up_minus_dn_early_ps, up_minus_dn_late_ps | Mean UP high time less mean DN high time, reference 20 ps early and 20 ps late |
| pfd_power_uw | Mean power from the PFD's supply over whole reference cycles, aligned inputs |

## Results

The figures are from benches/pfd.py on the schematic netlist, one run at each corner. The tt column is from `make pfd-bench CORNER=tt` on the drawn leaf. The ss and ff columns are from the runs before the leaf was drawn, on a netlist that netgen matches to it device for device, and were not run again.

| Figure | tt | ss | ff | Requirement |
|---|---|---|---|---|
| t_on_ps | 34.34 | 45.40 | 26.61 | 25 to 50 |
| skew_ps | 0.000 | 0.000 | 0.000 | under 0.5 |
| switch_skew_ps | 0.541 | 1.005 | 0.346 | under 0.5 into 1.2 fF, listed |
| complement_skew_ps | 0.541 | 1.005 | 0.346 | |
| up_minus_dn_early_ps | 20.45 | 20.65 | 20.38 | about +20 |
| up_minus_dn_late_ps | -20.45 | -20.65 | -20.38 | about -20 |
| pfd_power_uw | 3.96 | 3.56 | 4.65 | |

The skew between up and dn is zero to the printed 1 fs because the halves are the same cell with the same loads. The switch skew into 1.2 fF is over the 0.5 ps aimed at tt and ss, because the 9-fin NMOS is sized for the pumps' 24 fins of gate, under which UP is 0.19, 0.32 and 0.11 ps narrower than DN (front_end bench). The bench's load and aim should become the pumps', which is listed in the sign-off's pending items as check.pfd_switch_skew.

Slow and cold at low supply is where the splitter's pass gate and inverter track least well. At ss, -40 C and 0.665 V the switch skew was 0.434 ps, in a run outside CI with the 4-fin outputs that has not been repeated with the 8-fin stage.
