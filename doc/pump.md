# Charge pumps and their bias

Three leaves make up the pump section. pump_bias makes the pump currents from a fixed share of the supply across a resistor. cp_int is the current-compensated integral pump that charges Ci, and cp_prop is the plain proportional pump that drives Rp and Cp. pump_bias hands each pump its current by sinking it from the pump's PMOS reference diode. `ibias_int` and `ibias_prop` are therefore currents, and the voltage on each port is the gate of that diode.

## pump_bias

Every device that the first cut drew at 40 nm is a two-high stack of 20 nm devices with the same fins and tied gates, since ASAP7 draws one gate length. A 500k and 200k divider sets `reference` at 2/7 of vdd (0.2 V at tt). A PMOS-input error amplifier, whose tail is biased by a 100k resistor and needs no precision, drives an NMOS pass device. The pass device sinks the current of a PMOS diode, and a copy of that diode drives R0 (20k). The loop holds R0 at the reference, and the loop current is 2/7 vdd / R0, 10 uA at tt. A 0.5 pF capacitor on the amplifier output is the dominant pole. A third copy feeds an NMOS diode, and two NMOS outputs sink 40 uA from `ibias_int` and 26 uA from `ibias_prop`. The output for Ii has 38 fins rather than 40 because its drain sits higher than its diode's, and with the stacks Ii comes out at 38.8 uA at tt (pump bench, tt).

Because R0 is of the same kind as Rp, Ip Rp follows vdd alone, and Ii follows vdd / R (0.79x at ss, 1.31x at ff). When `en` is low the divider and the tail are cut, the pass device and the output diode are held off, and both outputs are pulled to vdd. The tail diode is pulled to vdd and the pair's sources and the load mirror to vss, so no node of the amplifier is left to leakage. The PMOS references and copies in the pumps then see a zero gate voltage. With the first cut's sources, Ii came within 1 % of its final value 20 ns after `en` rose at tt, 29 ns at ss and 14 ns at ff, with no overshoot, limited by the amplifier's slew into its 0.5 pF (the three leaves with `en` stepped, schematic, outside the benches). The present sources put several times more gate area on `ibias_int`, and that start-up has not been measured again.

## cp_int

The UP source is a six-high stack of 20 nm PMOS devices with 288 fins each, copied 1:1 from an identical reference stack on `ibias_int`. A 333-fin copy feeds the 288-fin DN reference stack, and the DN source copies that stack 1:1. At 0.14 uA a fin the sources run deep in subthreshold, where a whole stack stays saturated with about four thermal voltages across it, so the six-high stack needs hardly more headroom than one device and still has about 0.2 V at the ends of the control range (UP at vint 0.45 V and ss, DN at vint 0.20 V). The height does three things. It shields the source from its drain, so the uncompensated slope of Iup - Idn falls from about 50 % of Ii per volt for a 40 nm device to about 19 % per volt. It averages six threshold offsets in each source. And the slope that is left moves less, in absolute terms, over the corners and crossings, which a fixed R4 can follow. There is still no room for cascodes.

The sources, their reference stacks, the DN copy and the sense pair hold 9486 fins (six times 288 x 4 + 333 + 48 + 24 x 2), against 526 fins of 40 nm devices in the first cut. Counted from the built netlists, the three leaves now hold these fins, all at 20 nm, against the first cut's netlists made from the landed schematics, where a 40 nm device counts as two 20 nm gates of the same fins.

| Leaf | Devices | Fins | First cut devices | First cut fins | First cut fins as 20 nm gates |
|---|---|---|---|---|---|
| pump_bias | 38 | 450 | 22 | 231 | 444 |
| cp_int | 108 | 10294 | 46 | 1138 | 1856 |
| cp_prop | 93 | 962 | 53 | 540 | 948 |

The switch node of the UP side (the source stack's drain with both UP switches off, held at 0.33 V) measures 16.6 fF at tt, against 7.2 fF in the first cut. Both figures are from an AC deck at 1 GHz built from each netlist's own lines for the devices on that node (the source and its reference fed 40 uA, both UP switches with their gates at vdd, and the node's wire capacitor), schematic, tt. An earlier deck of the same devices gave 14.3 and 6.0 fF. The charge on it does not reach vint, because the steering keeps the node at vint or at the dump node, which the buffer holds at vint.

Each source is steered between `vint` and a dump node by a pair of equal switches (18-fin PMOS for UP, 12-fin NMOS for DN). A unity-gain buffer holds the dump node at vint, and the source drain sees the same voltage whichever way the current goes. No switch node shares charge, and the off switch sees no voltage. The buffer is a two-stage amplifier with an NMOS and a PMOS input pair, both subthreshold, and one of them conducts anywhere between 0.20 and 0.45 V. Their currents are folded into one summing pair, and the first stage drives a 32-fin NMOS output against a 60 uA source, with a 50 fF Miller capacitor. The buffer can sink or source the whole Ii when only one switch of a pair is on, and in idle it holds the dump node within 2 mV of vint (dump_offset_mv below).

With `en` low, pump_bias lifts `ibias_int` to vdd and every PMOS of the leaf that is biased from it turns off. The leaf inverts `en` itself, and 2-fin static devices then hold each of the rest at its off rail: `nbias`, the sense diode and the buffer's tail bias at vss, the folding and summing mirrors of the buffer off, and the buffer's first stage at vdd, so that the 32-fin output NMOS holds the dump node at vss. Without them these nodes were held only by leakage, and the bench's DC deck found no operating point for the disabled pumps at ss, -40 C and 0.665 V (doc/failure_pump_disabled_op.md).

The switch drive is made inside the leaf from `upb` and `dn`. Each input goes through two matched paths, a 5/4-fin inverter and an always-on pass gate, into two identical final drivers, one for each switch of the side. The UP drivers have a weak pull-up and the DN drivers a weak pull-down. Both switches of a side are then on together through each transition, and the switch node does not float. The current leaves a switch only on its turn-off edge, which is the same kind of edge from the same kind of driver for both switches of a side. The turn-off threshold moves with vint, but it moves both of a side's events alike, so the pulse width does not change with vint. With plainer drives the charge per cycle moved by 5 to 14 ps x Ii over the control range (see the design notes). The drive devices have 1 to 8 fins, and their threshold offsets move the pulse edges by picoseconds, which sets the random charge offset (see Results).

### Compensation

As vint rises, the UP source loses drain voltage and the DN source gains it. Channel-length modulation then makes Iup - Idn fall, by about 19 % of Ii per volt with the six-high stacks. We follow the current-compensated bias circuit of the paper Design of a Low Current Mismatch Phase Frequency Detector and Charge Pump (section 2.2.3, equations (11) to (14)). The pump output is sensed, and R4 turns its change into a correction current delta V / R4 that equals the sum of the UP and DN changes of equations (12) and (13).

Here the sense is the dump buffer, whose input pair sits on vint, and R4 (130k) runs from the buffered dump node into a sense diode (a six-high stack of 24 fins). A 48-fin copy of Ii (6.7 uA) keeps the sense diode on at vint 0.20 V. A 1:1 mirror of the sense diode takes its current out of the DN reference. Idn then falls by delta V / R4 as vint rises, and the whole correction sits on one side, as in the paper. The correction is zero where vint equals the sense diode's Vgs, which moves with the DN diode's Vgs over the corners because both are the same kind of stack. Because R4 hangs on the buffer output, vint itself carries no correction current. R4 and Ii scale together with the resistor spread, and the corrected share of Ii does not depend on it. The correction's share of Ii grows by 5 % at 0.665 V, because Ii follows vdd while delta V / R4 does not, and at -40 C the uncompensated slope is smallest. With the six-high stacks both effects together leave about 5 % of Ii per volt of over-correction there (exploratory DC runs, see the design notes), which is why slow, cold and low supply now holds.

## cp_prop

The proportional pump has fourteen 13 uA unit sources on each side (two-high stacks of 12 fins), copied from a two-unit reference stack fed by `ibias_prop`. Seven are always on, and `icp0`, `icp1` and `icp2` enable 1, 2 and 4 more, which gives Ip = (7 + icp) x 13 uA. As in section 2.2.4 of the paper, the control word enables mirror units. A unit is enabled by connecting its gate to the bias line and disabled by holding its gate at the rail. No switch stands in series with a source. With `en` low, pump_bias lifts `ibias_prop` to vdd, and a 2-fin device driven by the leaf's own inverse of `en` holds `nref`, and with it every DN unit, at vss.

Each side's current is steered between vprop and a dump node by two 12-fin transmission gates driven by the same complementary pair (`up` and `upb`, or `dn` and `dnb`), one conducting while the other is off. vprop sits near vdd/2, where a single device of either kind is weak. A self-biased inverter (4-fin PMOS and NMOS with their gates on their drains) holds the dump node at its switching threshold, near vdd/2 like vprop_ref, and 50 fF on the node takes the charge of an unbalanced pulse. Between pulses both sides dump, so the holder only takes their difference. The source nodes therefore stay near vdd/2 instead of going to the rails (the dump node's own offset from vprop was not measured), and a pulse delivers about Ip times its width. Each PFD output still sees 24 fins of gate, now half PMOS and half NMOS.

## Ports

pump_bias:

| Port | Direction | Function |
|---|---|---|
| ibias_int | inout | Sinks Ii (40 uA at tt) from the reference diode of cp_int |
| ibias_prop | inout | Sinks 26 uA (two units) from the reference diode of cp_prop |
| en | in | High enables; low leaves both pumps with no current |
| vdd | inout | Supply, 0.7 V |
| vss | inout | Ground |

cp_int:

| Port | Direction | Function |
|---|---|---|
| upb | in | UP, active low, from the PFD |
| dn | in | DN, active high, from the PFD |
| en | in | High enables; low holds the DN mirror, the sense pair and the dump buffer off |
| vint | inout | Integral output, to Ci; control range 0.20 to 0.45 V |
| ibias_int | inout | Gate of the UP reference diode, which takes Ii from pump_bias |
| vdd | inout | Supply, 0.7 V |
| vss | inout | Ground |

cp_prop:

| Port | Direction | Function |
|---|---|---|
| up, upb | in | UP and its complement, from the PFD |
| dn, dnb | in | DN and its complement, from the PFD |
| icp2, icp1, icp0 | in | Current word, most significant first; Ip = (7 + icp) x 13 uA |
| en | in | High enables; low holds every DN unit off |
| vprop | inout | Proportional output, to Rp and Cp, near vdd/2 |
| ibias_prop | inout | Gate of the UP reference diode, which takes 26 uA from pump_bias |
| vdd | inout | Supply, 0.7 V |
| vss | inout | Ground |

## Benches

benches/pump.py builds pump_bias feeding both pumps with `en` high. vint and vprop are held by DC sources that also measure the pump currents, and the proportional pump idles at icp = 3 unless it is being measured. The DC deck sweeps vint from 0.20 to 0.45 V in 5 mV steps with UP on alone (`upb` and `dn` low) and with DN on alone (both high), then measures both switches off, both alone with `en` low, and the proportional pump with UP and DN alone around vprop = vdd/2 for icp = 0, 3 and 7.

The transients drive `upb` and `dn` through kit INVx2_ASAP7_75t_L inverters from PULSE sources with 20 ps edges and a 1 ps maximum step. Each run holds one UP and one DN pulse from the operating point and ends 1 ns after them. The charge is integrated from 0.15 ns before the pulses to the end of the run, and the rest of the 4 ns period is taken at the idle current, the mean over the 0.1 ns before that window. The mean over the last 0.1 ns must come back to it within 1e-19 C over the rest of the period, or the bench fails. The inverters' rise and fall delays differ (the two pulses come out 1.7 to 1.9 ps apart in width), so each run is repeated with corrected source timing until, at half the supply, both pulses at the pump inputs are 40 ps wide and start together within 0.05 ps, as the PFD delivers them. One correction is normally enough.

The current of the held vint node rings with trap, one sign a step, after each edge. Over whole steps it cancels, but a window that ends inside a step keeps up to a quarter of a step's swing, so the integration starts and stops on the simulator's own points.

The proportional pump gets three more transients at icp = 3 with vprop held at vdd/2: UP and DN pulsed together, UP alone and DN alone, each of its four inputs driven by its own kit inverter, and each of them one pulse from the operating point as above. The widths for the gain ratios are read at the pump inputs at half the supply, so the inverters' asymmetry does not enter them.

The operating points are found with `.option noopiter rshunt=1e10`, because the reference amplifier meets a singular matrix on the first Newton pass, and the idle and disabled sweeps only converge at -40 C with a shunt on every node (1e12 and 1e11 fail at ff with the present sources). A node set puts the reference amplifier's input at 2/7 of vdd for the first iteration, because one mismatch seed (seed 20 at tt) lost that operating point even with the shunt. The shunt's current at vint (vint / 1e10) is removed from the figures. The internal drain nodes of the two vint switches carry shunts of their own, and those are not removed, so leak_na and disabled_na can read up to about 0.1 nA high.

benches/pump_mc.py applies pllsim.mismatch.with_mismatch to pump_bias, cp_int and cp_prop in a copy of the bench's netlist for each of the seeds 1 to 32. For each seed it runs the two vint sweeps of the same DC deck in 12.5 mV steps, which still hold 0.325 V, and then the charge transient at vint 0.325 V, whose unsettled rest must stay under 1e-18 C. The runs follow one another, and each seed's transient starts from the nominal operating point, a node set written by the nominal run, with plain Newton in place of gmin stepping. The drive is aligned once on the nominal netlist and that timing serves every seed, since the offsets leave the kit inverters alone, and a seed whose pump inputs move by more than 0.2 ps from the alignment fails the run. Each device's offset is drawn from a generator seeded by the seed, in the order of the devices in the netlist, so a seed gives the same offsets for the same netlist and new devices move the draws of those after them.

benches/frontend.py wires the PFD, pump_bias, both pumps and the filter as txpll_front in analog/txpll.sp does (a test compares the two), at icp = 3 with vprop on the filter. `ref` and `fb` come from identical PULSE sources through identical pairs of kit INVx2_ASAP7_75t_L inverters, as the settling run drives `ref`, and vint is held at 0.20, 0.325 or 0.45 V by the source that takes its current. The detector's latches have two DC states, so the operating point holds the detector in its reset state with `.ic` (both latches clear, reset released, `upb` and `dnb` high), and the whole front end starts from it with the same shunt as the pump bench. Each run has one rising edge of `ref` and `fb` at 0.35 ns and a 2 ps maximum step, and the charge into vint is taken as in the pump bench: from 0.15 ns before the edge to 1 ns after it, and the rest of the period at the idle current, here within 5e-19 C. A run with ref 20 ps early and a 1.8 ns tail gives the charge gained per picosecond, which turns each net charge into a phase offset. The mismatch run puts offsets on pfd, pump_bias, cp_int and cp_prop for the seeds 1 to 32 at vint 0.325 V, one after another, each started from the nominal operating point at 0.325 V like the pump's seeds, with 1e-18 C for the rest of the tail.

| Figure | Definition |
|---|---|
| mismatch_pct | Largest \|Iup - Idn\| / ((Iup + Idn) / 2) over vint 0.20 to 0.45 V |
| ii_ua | (Iup + Idn) / 2 at vint 0.325 V |
| ip_ua_icp0, ip_ua_icp3, ip_ua_icp7 | Proportional pump, mean of UP and DN currents at vprop = vdd/2 |
| power_uw | Supply power of the three leaves, pumps idle, icp = 3, worse of vint 0.20 and 0.45 V |
| dump_offset_mv | Largest \|dump - vint\| with both switches off, vint 0.20 and 0.45 V |
| disabled_na | Largest \|current into vint\| with `en` low and UP or DN on, vint 0.20 and 0.45 V |
| qnet_fc_020, qnet_fc_0325, qnet_fc_045 | Net charge into vint over one 4 ns period with overlapping 40 ps UP and DN pulses, at vint 0.20, 0.325 and 0.45 V |
| charge_offset_ps | Largest \|qnet\| / Ii of the three, in ps |
| leak_na | Largest \|current into vint\| with both switches off, vint 0.20 and 0.45 V |
| mismatch_sigma_pct | Sample standard deviation (n - 1) over the 32 seeds of the signed (Iup - Idn) / mean at vint 0.325 V |
| mismatch_worst_pct | Largest mismatch_pct of any seed |
| mismatch_mean_pct | Mean over the 32 seeds of the signed (Iup - Idn) / mean at vint 0.325 V |
| charge_offset_sigma_ps, charge_offset_worst_ps, charge_offset_mean_ps (pump_mc) | One sigma, largest magnitude and mean over the 32 seeds of qnet / Ii at vint 0.325 V |
| prop_charge_fc | Net charge into vprop over one period with overlapping 40 ps UP and DN pulses, icp = 3 |
| prop_gain_ratio_up, prop_gain_ratio_dn | Charge of one UP (DN) pulse over the DC current at vprop = vdd/2 times the pulse width at the pump input |
| prop_gain_ratio | The one of the two farther from 1 |

Front-end bench (benches/frontend.py):

| Figure | Definition |
|---|---|
| qnet_fc_020, qnet_fc_0325, qnet_fc_045 | Net charge into vint over one period with aligned `ref` and `fb` |
| offset_ps_020, offset_ps_0325, offset_ps_045 | Each net charge over the charge gained per ps of reference lead; positive when UP delivers more, and the loop then settles with fb that much early |
| charge_offset_ps, charge_offset_signed_ps | Largest \|offset\| of the three, and the same with its sign |
| detector_input_skew_ps | fb less ref at the PFD inputs at half the supply (zero by construction) |
| input_lead_skew_ps, input_trail_skew_ps | DN edge less UP edge at the pump inputs (`upb` falling against `dn` rising, and back), vint 0.325 V |
| input_width_difference_ps | UP width less DN width at the pump inputs |
| switch_lead_skew_ps, switch_trail_skew_ps, switch_width_difference_ps | The same at the gates of cp_int's two vint switches |
| t_on_ps | UP width at the gate of cp_int's vint switch |
| charge_offset_sigma_ps, charge_offset_worst_ps, charge_offset_mean_ps (mismatch run) | Over 32 seeds, offset at vint 0.325 V with the nominal charge gain |

## Results

The pump figures are from `signoff sim` of the pump bench, one run at each corner (`--corner tt`, `ss`, `ff`), each of which also runs the two rows at -40 C and 0.665 V, all on the schematic netlists (build/netlist/pump_bias.spice, cp_int.spice and cp_prop.spice). The first-cut column is the landed design's whole sign-off run (schematic, 40 nm devices).

| Figure | tt | ss | ff | First cut tt, ss, ff | Requirement |
|---|---|---|---|---|---|
| mismatch_pct | 0.383 | 0.302 | 1.127 | 0.57, 0.47, 0.53 | 3 or less, aim 1 |
| ii_ua | 38.81 | 30.87 | 50.67 | 40.21, 32.29, 52.61 | 40 at tt, about 0.79x and 1.31x |
| ip_ua_icp0 | 88.51 | 70.28 | 115.7 | 91.46, 73.17, 119.5 | 91 at tt |
| ip_ua_icp3 | 125.3 | 99.18 | 164.0 | 130.1, 103.9, 170.2 | 130 at tt |
| ip_ua_icp7 | 173.1 | 135.9 | 226.8 | 181.1, 144.3, 237.1 | 182 at tt |
| power_uw | 373.9 | 279.3 | 522.6 | 265.3, 200.6, 368.6 | |
| dump_offset_mv | 0.72 | 1.53 | 0.94 | 0.86, 1.72, 0.87 | |
| disabled_na | 5.81 | 91.4 | 1.02 | 5.09, 115.0, 0.52 | |
| qnet_fc_020 | -0.0028 | -0.0049 | -0.0072 | -0.0052, -0.0033, -0.0165 | |
| qnet_fc_0325 | -0.0010 | +0.0070 | -0.0024 | +0.0073, +0.0071, -0.0045 | |
| qnet_fc_045 | -0.0052 | +0.0199 | -0.0348 | +0.0148, +0.0057, -0.0035 | |
| charge_offset_ps | 0.134 | 0.645 | 0.685 | 0.369, 0.220, 0.314 | 0.7 or less |
| leak_na | 0.104 | 0.068 | 0.110 | 0.017, 0.052, 0.024 | under 2 at ss |
| prop_charge_fc | -0.607 | -0.438 | -0.886 | | |
| prop_gain_ratio_up | 0.950 | 0.950 | 0.952 | | |
| prop_gain_ratio_dn | 1.036 | 1.024 | 1.042 | | |

leak_na and disabled_na include up to about 0.1 nA of the shunts (see Benches), and the first cut's figures were taken with a shunt of 1e12. disabled_na at ss is the leakage of a source stack with zero gate voltage through its closed vint switch. With UP on, the UP stack puts 99 to 103 nA into vint and the open DN switch takes 11 to 14 nA back to the dump node, which is held at vss while `en` is low (the DC deck with the branch currents written out, ss). The proportional figures are new. For the first cut the design review gives 8.5 fC for a 40 ps UP pulse against 5.1 fC (1.66x, DN 1.75x) and -1.6, -1.1 and -2.2 fC net per cycle at tt, ss and ff, from its own deck, not from this bench.

The charge offset is within 0.06 ps of its limit at ss and 0.015 ps at ff. The drive's alignment tolerance alone is worth up to 0.1 ps of it, and aligned ten times tighter the point at ss gives 0.688 ps (see the design notes), so both margins are inside the bench's own resolution. At ss the worst point is vint 0.45 V, where switching, not the DC balance, sets it. At ff it is vint 0.45 V again, where the DC mismatch reaches -1.1 %. One fin more or less in the DN copy moves the two in opposite directions (a 332-fin copy gave 0.685 ps at ss), so the balance cannot gain both.

Ip Rp at icp = 3, taken as ip_ua_icp3 times 10k times rscale, is 0.950 and 1.047 of its tt value at ss and ff, within 0.3 % of the supply ratio (0.95 and 1.05). With the stacks Ip at icp = 3 is 3.7 % under its first-cut value at tt, and Ii 3.5 % under 40 uA.

### Slow and cold at low supply

The rows pump_mismatch_cold_low and pump_charge_offset_cold_low run the same bench at -40 C and 0.665 V with each corner's models and passive scale, in the same runs as the table above.

| Figure | tt models, rscale 1.0 | ss models, rscale 1.2 | ff models, rscale 0.8 | First cut, ss models, rscale 1.2 | Requirement |
|---|---|---|---|---|---|
| mismatch_pct | 0.700 | 0.652 | 0.791 | 3.09 | 3 or less |
| charge_offset_ps | 0.154 | 0.262 | 0.547 | 1.416 | 0.7 or less |
| ii_ua | 35.34 | 29.38 | 44.21 | 30.08 | |
| disabled_na | 0.78 | 0.62 | 1.02 | | |

Before the enable clamps of cp_int, cp_prop and pump_bias, the disabled sweeps at ss, -40 C gave 90 nA in one run and found no operating point in a later one, because the nodes of the disabled pumps were held only by leakage (doc/failure_pump_disabled_op.md).

### Mismatch run

The mismatch run is `signoff sim` of the pump_mc bench, one run at each corner, schematic netlists of this revision, seeds 1 to 32, with the runs one after another. The first cut's figures are from the landed sign-off run.

| Figure | tt | ss | ff | First cut tt, ss, ff |
|---|---|---|---|---|
| mismatch_sigma_pct | 1.208 | 1.002 | 1.448 | 6.58, 5.44, 7.82 |
| mismatch_worst_pct | 2.936 | 2.500 | 4.132 | 16.36 at tt |
| mismatch_mean_pct | +0.081 | +0.162 | -0.084 | +0.34 at tt |
| charge_offset_sigma_ps | 2.274 | 2.658 | 1.845 | |
| charge_offset_worst_ps | 4.785 | 6.242 | 3.709 | |
| charge_offset_mean_ps | +0.538 | +0.890 | +0.401 | |
| CPU time of the run, shared machine | 155 s | 137 s | 152 s | |

The current mismatch is now under 3 % at one sigma at every corner. The charge offset spreads much more than the current mismatch explains (1.45 % of a 40 ps overlap is 0.6 ps), because the switch drive inside cp_int is built from 1 to 8-fin devices, whose offsets move the UP and DN edges by picoseconds. That spread goes straight into the loop's static phase error from part to part, and the drive is the next thing to size.

### Front end

The front-end figures are from `signoff sim` of the front_end bench at each corner, nominal and the 32-seed mismatch run, all on the schematic netlists. The 4-fin columns are the PFD before its output stage was resized, and the 8-fin columns the present PFD (8-fin outputs, with a 9-fin NMOS on `upb` and `dnb`), run on a copy of the project with the resized leaf.

| Figure | tt, 4-fin | ss, 4-fin | ff, 4-fin | tt, 8-fin | ss, 8-fin | ff, 8-fin |
|---|---|---|---|---|---|---|
| qnet_fc_020 | +0.0188 | +0.0634 | -0.0358 | -0.0096 | -0.0004 | -0.0109 |
| qnet_fc_0325 | +0.0140 | +0.0604 | -0.0240 | -0.0053 | +0.0076 | -0.0057 |
| qnet_fc_045 | +0.0028 | +0.0547 | -0.0404 | -0.0075 | +0.0115 | -0.0261 |
| offset_ps_020 | +0.53 | +2.18 | -0.78 | -0.27 | -0.01 | -0.24 |
| offset_ps_0325 | +0.39 | +2.07 | -0.53 | -0.15 | +0.26 | -0.13 |
| offset_ps_045 | +0.08 | +1.86 | -0.88 | -0.21 | +0.40 | -0.56 |
| charge_offset_ps | 0.53 | 2.18 | 0.88 | 0.27 | 0.40 | 0.56 |
| input_lead_skew_ps | -0.23 | +0.20 | -0.52 | +0.23 | +0.37 | +0.17 |
| input_trail_skew_ps | -0.16 | -0.56 | +0.08 | +0.42 | +0.69 | +0.27 |
| input_width_difference_ps | -0.07 | +0.76 | -0.59 | -0.19 | -0.32 | -0.11 |
| switch_width_difference_ps | +2.94 | +6.45 | +0.97 | +2.59 | +4.51 | +1.51 |
| t_on_ps | 41.1 | 55.5 | 31.3 | 41.4 | 55.1 | 32.1 |
| charge_offset_sigma_ps (32 seeds) | 1.70 | 2.15 | 1.31 | 1.71 | 2.14 | 1.34 |
| charge_offset_worst_ps (32 seeds) | 3.80 | 6.50 | 2.93 | 3.32 | 4.71 | 2.79 |
| charge_offset_mean_ps (32 seeds) | +0.35 | +2.11 | -0.60 | -0.16 | +0.30 | -0.21 |

With the 4-fin outputs the earlier form of this bench, which ran four periods after a supply ramp of the detector, gave +0.53, +2.20 and -0.90 ps at tt, ss and ff (worst of the three control points). The present bench gives worst offsets within 0.03 ps of those, and single control points within 0.08 ps, the size of the start-up and falling-edge errors of the earlier form (see the design notes).

The loop settles where the net charge is zero, so its static phase error (fb less ref) should come out near the negative of the offset. With the 4-fin outputs that was about -0.4 ps at tt, -2.1 ps at ss and +0.5 ps at ff, and the settling run of the first loop gave -1.11, -3.05 and +0.56 ps with the first-cut pumps, which follow the same pattern. The pump bench gives -0.03, +0.23 and -0.05 ps at vint 0.325 V, so most of that offset arose between the detector and the pumps: at ss the UP pulse reached the pumps 0.76 ps wider than DN, and at ff 0.59 ps narrower, because `upb` comes from the PFD's complement branch and `dn` from its true branch, and their widths parted under the pumps' load. The 8-fin outputs keep that difference within -0.1 to -0.3 ps at every corner, and the offset stays within 0.6 ps (Detector output stage under the pump load).

The settling run adds a part of its own. Its fb is a tanh source through 100 Ohm, while ref comes through two kit inverters. With that fb drive, crossing half the supply where ref does, the net charge at ss and vint 0.325 V was 0.9 ps x Ii more positive than with kit drivers on both inputs, and the settling run's 5 ps step limit moved it by a further 0.08 ps (exploratory runs of this bench, ss, earlier cp_prop, see the design notes).

The random spread of the offset, 1.7 ps at one sigma at tt, is below that of the pump alone (2.27 ps in the pump_mc run at tt), so it comes mostly from the switch drive inside cp_int and not from the detector. The earlier form of the bench gave 2.12 ps at tt in a run on earlier netlists. On the present netlists the two forms agree within 0.045 ps seed by seed (seeds 1 to 6, tt), so that change does not come from the method.

## Crossings

Slow and cold at low supply is now a row (above). The first cut was also run at ff, 105 C, 0.665 V with rscale 0.8 (1.48 %, 0.416 ps), ss, 105 C, 0.665 V with rscale 0.8 (0.85 %, 0.588 ps) and ff, -40 C, 0.735 V with rscale 1.2 (1.32 %, 0.617 ps). Those three crossings have not been run on the present design.

## From the bipolar current-mode form to MOS at 0.7 V

The paper's PFD and pump use bipolar current-mode logic at 3.3 V in a 0.18 um SiGe BiCMOS process. Its current reference combines V_BE and V_GS for a low temperature coefficient (section 2.2.3, equations (7) to (10)), its mirrors are long MOS devices with room for their drain swing, and its compensation module turns the change of the output voltage on a sensing device into delta V / R4. Our kit has no bipolar devices and a 0.7 V supply, so the form changes in five ways.

- The reference forces 2/7 of vdd across R0 instead of a V_BE-based voltage. The loop bandwidth rests on Ip Rp, and we want it free of resistor spread more than we want a current that is flat over temperature.
- The sources are subthreshold stacks of FinFETs without cascodes. With 0.2 V for a source and its switch at the range ends, there is no room for a cascode, but a stack in subthreshold needs little more than one device.
- Channel-length modulation of a six-high stack of 20 nm FinFETs moves Iup - Idn by about 19 % of Ii per volt of vint. R4 is sized for that slope, and the correction sits entirely on the DN side.
- A single MOS with its gate on vint cannot conduct over 0.20 to 0.45 V at 0.7 V (an NMOS follower is off at 0.20 V and a PMOS one at 0.45 V), so the sense is the dump buffer with its complementary input pair, and R4 runs from its output into a sense diode whose Vgs tracks the DN reference.
- Current-mode logic switching gives way to steering between vint and a dump node held at vint, with the complementary switch drive made inside the pump from single-ended inputs.

The paper reports under 1 % mismatch from 0.7 to 2.8 V at its typical corner (section 3.2). Here the mismatch stays under 1.2 % over 0.20 to 0.45 V at all three corners and under 0.8 % at -40 C and 0.665 V with every corner's models.
