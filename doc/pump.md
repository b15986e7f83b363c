# Charge pumps and their bias

Three leaves make up the pump section. pump_bias makes the pump currents, cp_int is the current-compensated integral pump that charges Ci, and cp_prop is the proportional pump that drives Rp and Cp. pump_bias sinks each pump's current from that pump's PMOS reference diode, so `ibias_int` and `ibias_prop` carry currents and their voltage is the diode's gate.

## pump_bias

A 500k and 200k divider sets `reference` at 2/7 of vdd. A PMOS-input amplifier drives an NMOS pass device that sinks the current of a PMOS diode, and a copy of that diode holds R0 (20k) at the reference, 10 uA at tt. A 0.5 pF capacitor on the amplifier output is the dominant pole. Further copies sink 40 uA from `ibias_int` and 26 uA from `ibias_prop`. R0 is of the same kind as Rp, so Ip Rp follows vdd alone. With `en` low both outputs are pulled to vdd and every amplifier node is held at a rail.

![pump_bias](schematics/pump_bias.png)

Cells: [two-high NMOS stack](schematics/nstack2.png), [two-high PMOS stack](schematics/pstack2.png).

## cp_int

The UP source is a six-high stack of 288-fin PMOS devices, copied 1:1 from an identical reference stack on `ibias_int`. A 333-fin copy feeds the 288-fin DN reference stack, which the DN source copies 1:1. At 0.14 uA a fin the sources run in subthreshold, where a whole stack stays saturated with a few thermal voltages across it, and the height shields each source from its drain (Integral pump source slope over the corners).

Each source is steered between `vint` and the dump node by two equal switches, 18-fin PMOS for UP and 12-fin NMOS for DN. A unity-gain buffer holds the dump node at vint, so a source's drain sees the same voltage whichever way its current goes. The buffer's NMOS and PMOS input pairs are both subthreshold, so that one of them conducts anywhere from 0.20 to 0.45 V, and they are folded into one summing pair. The first stage drives a 32-fin output NMOS against a 60 uA source, with a 50 fF Miller capacitor that lets a 20 uA load step settle within 1 mV in 0.5 ns at tt and ff and 1.5 ns at ss (the three leaves with a current step on the dump node, schematic).

Channel-length modulation makes Iup - Idn fall by about 19 % of Ii per volt of vint (Rslope opened, pump bench DC deck, tt, exploratory netlists). Rslope (130k), the R4 of section 2.2.3 of Design of a Low Current Mismatch Phase Frequency Detector and Charge Pump, turns that change into a correction. Rslope runs from the dump node into a sense diode, a six-high stack of 24 fins kept on by a 48-fin copy of Ii, and a 1:1 copy of the sense diode takes its current out of the DN reference. Idn then falls by delta V / Rslope as vint rises, and vint itself carries no correction current.

The switch drive is made inside the leaf. `upb` and `dn` each go through an inverter and an always-on pass gate of equal delay into two final drivers, one for each switch of the side. The UP drivers pull up weakly and the DN drivers pull down weakly, so both switches of a side are on together through each transition (Charge per cycle from the integral pump's switch drive). With `en` low the leaf's own inverse of `en` drives 2-fin static devices that hold `nbias`, the sense diode and every bias node of the buffer at their off rails (Disabled pumps without an operating point).

The drawing has one cell of its own, cp_int_drive for the drive of one side, with its drivers' fins as parameters. The dump buffer and its clamps are drawn flat in the leaf, so their devices and nodes have the names of the generated netlist, such as the first-stage output `first`. A device or node inside an instance takes the instance's name in the flat netlist, and the stack cells give devices such as `Nsource_up_level1`, the one at the supply, and `Nfold_p_in_upper`.

![cp_int](schematics/cp_int.png)

Cells: [switch drive](schematics/cp_int_drive.png), [six-high NMOS stack](schematics/nstack6.png), [six-high PMOS stack](schematics/pstack6.png).

## cp_prop

Each side has fourteen 13 uA units, two-high stacks of 12 fins, copied from a two-unit reference stack on `ibias_prop`. Seven are always on, and `icp0`, `icp1` and `icp2` enable 1, 2 and 4 more by connecting their gates to the bias line, so Ip = (7 + icp) x 13 uA with no switch in series with a source. Two 12-fin transmission gates steer each side between vprop and a dump node, which a self-biased inverter holds near vdd/2 with 50 fF on it. With `en` low a 2-fin device holds every DN unit off.

![cp_prop](schematics/cp_prop.png)

Cells: [unit source pair](schematics/cp_prop_unit.png), [group select](schematics/cp_prop_select.png).

## Ports

| Leaf | Port | Direction | Function |
|---|---|---|---|
| pump_bias | ibias_int | inout | Sinks Ii (40 uA at tt) from the reference diode of cp_int |
| pump_bias | ibias_prop | inout | Sinks 26 uA (two units) from the reference diode of cp_prop |
| all three | en | in | High enables, low leaves both pumps with no current |
| all three | vdd, vss | inout | Supply, 0.7 V, and ground |
| cp_int | upb, dn | in | UP active low and DN active high, from the PFD |
| cp_int | vint | inout | Integral output to Ci, control range 0.20 to 0.45 V |
| cp_int | ibias_int | inout | Gate of the UP reference diode |
| cp_prop | up, upb, dn, dnb | in | UP and DN with their complements, from the PFD |
| cp_prop | icp2, icp1, icp0 | in | Current word, most significant first |
| cp_prop | vprop | inout | Proportional output to Rp and Cp, near vdd/2 |
| cp_prop | ibias_prop | inout | Gate of the UP reference diode |

## Benches

The pump bench (benches/pump.py) sweeps vint from 0.20 to 0.45 V with UP alone and DN alone. It takes the net charge of one overlapping pair of 40 ps pulses, aligned at the pump inputs, from the operating point to 1 ns after it, and the rest of the 4 ns period at the idle current. The operating points need `rshunt=1e10`, and the shunts on the internal drains of the vint switches stay in leak_na and disabled_na, up to about 0.1 nA. The mismatch run (benches/pump_mc.py) puts threshold offsets of 10 mV / sqrt(nfin) on every device of the three leaves for seeds 1 to 32, drawn in the order of the devices in the netlist. The front-end bench (benches/frontend.py) drives the PFD and both pumps from aligned `ref` and `fb`, and in its divider case from div_count's own fb ([PFD input edges](pfd.md#input-edges)).

## Results

All figures are from `signoff sim` on schematic netlists, one run for each bench and corner. The tt columns are runs on the drawn leaves, and the ss and ff columns earlier runs on the generated leaves of the same circuit. mismatch_pct is the largest |Iup - Idn| / mean over 0.20 to 0.45 V, and charge_offset_ps the largest net charge per cycle over Ii at vint 0.20, 0.325 and 0.45 V.

| Pump bench | tt | ss | ff | Requirement |
|---|---|---|---|---|
| mismatch_pct | 0.383 | 0.302 | 1.127 | 3 or less |
| mismatch_pct at -40 C, 0.665 V | 0.700 | 0.652 | 0.791 | 3 or less |
| charge_offset_ps | 0.134 | 0.645 | 0.685 | 0.7 or less |
| charge_offset_ps at -40 C, 0.665 V | 0.154 | 0.262 | 0.547 | 0.7 or less |
| ii_ua | 38.81 | 30.87 | 50.67 | |
| ip_ua_icp3 | 125.3 | 99.18 | 164.0 | |
| power_uw | 373.9 | 279.3 | 522.6 | |
| dump_offset_mv | 0.72 | 1.53 | 0.94 | |
| disabled_na | 5.81 | 91.4 | 1.02 | |
| leak_na | 0.104 | 0.068 | 0.110 | under 2 at ss |
| prop_charge_fc | -0.607 | -0.438 | -0.886 | |

The charge offset at ss and ff lies within the bench's own resolution of its limit, since the alignment tolerance of 0.05 ps on each edge is worth up to 0.1 ps. disabled_na at ss is the leakage of a source stack with zero gate voltage through its closed vint switch.

The mismatch runs draw each device's offset in the order of the devices in the netlist, so the drawn leaves keep the generated order, with each stack's device at the source first and the buffer's clamps after the enable inverter. The mismatch runs of the pump and front-end benches at tt on the drawn leaves repeat the generated figures to the last printed digit.

| Mismatch run, 32 seeds | tt | ss | ff |
|---|---|---|---|
| mismatch_sigma_pct | 1.208 | 1.002 | 1.448 |
| mismatch_worst_pct | 2.936 | 2.500 | 4.132 |
| charge_offset_sigma_ps | 2.274 | 2.658 | 1.845 |

The charge offset spreads far more than the current mismatch explains, because the 1 to 8-fin devices of the switch drive move the UP and DN edges by picoseconds.

| Front-end bench | tt | ss | ff | Requirement |
|---|---|---|---|---|
| charge_offset_ps | 0.27 | 0.40 | 0.56 | 1 or less |
| switch_width_difference_ps | 2.59 | 4.51 | 1.51 | |
| t_on_ps | 41.4 | 55.1 | 32.1 | |
| charge_offset_sigma_ps, 32 seeds | 1.71 | 2.14 | 1.34 | |
