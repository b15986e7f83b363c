# Phase-frequency detector

The PFD is a static edge-triggered detector built from two resettable edge latches, one clocked by `ref` and one by `fb`, and a NAND reset. Each latch has an arming node `a`, set while its clock is low and cleared by the reset, and a state node `q`. A rising clock pulls `qb` low through a three-high stack (clock, `a`, `rstb`) and `q` rises. When both states are high, the NAND of `q_up` and `q_dn` falls, and two inverters make `rst` (for the arming gates) and `rstb` (for the state gates). The state gates then pull `qb` back up. Every internal node is driven or held by its own feedback devices at all times, so the latches keep their state with the clocks stopped.

The reset path itself is the delay that sets the on-time. From the rising states through the NAND, the two reset drivers, the state gate and the state inverter it takes about 34 ps at tt, so no separate delay chain is needed. With aligned inputs both outputs are high for t_on, which lies between 25 and 50 ps at every corner. The NAND is made of two series stacks in parallel, one with `q_up` on top and one with `q_dn` on top, so both states see the same load and the same reset timing.

Each state drives its outputs through two buffers (2 and 4 fins), which keep the state node light, and then a phase splitter. The true branch is a 4-fin inverter, the complement branch a 3-fin always-on pass gate, and a 1-fin cross-coupled pair between the two pulls their edges together. Output inverters of 8 fins (8 and 9 fins on the NMOS of `upb` and `dnb`) then drive `up` and `upb` (and `dn` and `dnb`) into the switch gates of both pumps, 24 fins of gate on each output. The extra fin on the complement outputs evens the widths of `upb` and `dn` under that load, which sets the front end's net charge per cycle (doc/notes/pfd.md). Where a pump switches UP with `upb` on a PMOS and DN with `dn` on an NMOS, the skew that matters is the one between `upb` and `dn`. Because `up` and `dn` come from the same circuit, that skew equals the complement skew.

The leaf has 78 devices, all at 20 nm, and is captured in analog/leaves/pfd.sch.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | Reference clock from the 250 MHz reference buffer, whose rising edge sets UP |
| fb | in | Feedback clock from the counter divider, whose rising edge sets DN |
| up | out | UP, high from a reference edge until the reset, to the switch gates of both pumps |
| upb | out | Complement of up, aligned with it |
| dn | out | DN, high from a feedback edge until the reset, to the switch gates of both pumps |
| dnb | out | Complement of dn, aligned with it |
| vdd | inout | Supply, 0.7 V |
| vss | inout | Ground |

## Bench

benches/pfd.py drives `ref` and `fb` from PULSE sources with 20 ps edges through kit INVx2_ASAP7_75t_L inverters on their own supply, at 250 MHz, and loads each output with 1.2 fF in place of the pump switch gates. It runs five cycles with a 0.5 ps maximum step and measures the last three at half the supply. Skews are printed to 1 fs. The PFD's supply ramps from 0 V in 100 ps, because ngspice finds no DC operating point for the latches and the reset loop at -40 C. A bench that instantiates the pfd at ff must start it the same way.

| Figure | Definition |
|---|---|
| t_on_ps | Mean high time of up and dn with aligned inputs |
| skew_ps | Largest difference between matching edges of up and dn, and of upb and dnb, aligned inputs |
| switch_skew_ps | Largest difference between matching edges of upb and dn, and of dnb and up (the PMOS and NMOS gates of each pump) |
| complement_skew_ps | Largest difference between matching edges of up and upb, and of dn and dnb |
| up_minus_dn_early_ps, up_minus_dn_late_ps | Mean UP high time less mean DN high time, reference 20 ps early and 20 ps late |
| pfd_power_uw | Mean power from the PFD's supply over whole reference cycles, aligned inputs |

## Results

Every figure below is from benches/pfd.py on the schematic netlist (build/netlist/pfd.spice), one run at each corner (`CORNER=tt|ss|ff python3 benches/pfd.py`).

| Figure | tt | ss | ff | Requirement |
|---|---|---|---|---|
| t_on_ps | 34.34 | 45.40 | 26.61 | 25 to 50 |
| skew_ps | 0.000 | 0.000 | 0.000 | under 0.5 |
| switch_skew_ps | 0.541 | 1.005 | 0.346 | under 0.5 into 1.2 fF, listed |
| complement_skew_ps | 0.541 | 1.005 | 0.346 | |
| up_minus_dn_early_ps | 20.45 | 20.65 | 20.38 | about +20 |
| up_minus_dn_late_ps | -20.45 | -20.65 | -20.38 | about -20 |
| pfd_power_uw | 3.96 | 3.56 | 4.65 | |

The skew between up and dn is zero to the printed 1 fs because both halves are the same circuit with the same loads, and it guards against an asymmetric change such as a single-stack NAND, which gave 0.25 ps. The switch skew into the bench's 1.2 fF loads is over the 0.5 ps aimed at tt and ss, because the 9-fin complement NMOS is sized for the pumps' 24 fins of gate. Under that load, in the front_end bench, UP is 0.19, 0.32 and 0.11 ps narrower than DN at tt, ss and ff, and the net charge per cycle is -0.27, +0.40 and -0.56 ps. The bench's load and aim should become the pumps', which is listed in signoff/pending (check.pfd_switch_skew).

The same bench was also run once at three crossings of the corners, with the models, temperature and supply set through its header (schematic netlist, 4-fin output stage, outside CI, not rerun with the 8-fin stage):

| Crossing | t_on_ps | switch_skew_ps | up_minus_dn_early_ps | pfd_power_uw |
|---|---|---|---|---|
| ss, -40 C, 0.665 V | 39.95 | 0.434 | 20.22 | 2.88 |
| ss, -40 C, 0.735 V | 35.62 | 0.151 | 20.21 | 3.58 |
| ff, 105 C, 0.665 V | 33.46 | 0.137 | 20.30 | 3.56 |

Slow and cold at low supply is the case where the pass gate and the inverter of the splitter track least well, and its 0.43 ps leaves little room under 0.5 ps.
