# Loop filter

The loop filter holds the integral capacitor Ci = 40 pF (Cintegral) from `vint` to vss, the proportional resistor Rproportional from `vprop` to `vprop_ref`, and the ripple capacitor Cp = 0.4 pF (Cripple) from `vprop` to vss. It also holds the preset that the sequencer uses to park `vint` at 0.25, 0.325 or 0.40 V before the pumps are enabled. The passives are the ideal kit ones, so the corner's spread (rscale, cscale) applies to each.

A ladder of 28 units of 47 Ohm runs from vdd to vss. Counted from vss, its segments are 10, 3, 1, 2 and 12 units, which put taps at 0.25, 0.325, 0.35 and 0.40 V at 0.7 V, each a fixed fraction of vdd. The 0.35 V tap is `vprop_ref`. Its Thevenin resistance of 329 Ohm adds to the 9.671 kOhm of Rproportional, so the port sees Rp = 10.0 kOhm, and Cdecoupling (2 pF) puts the tap's pole near 240 MHz, far above the ripple pole at 40 MHz. A divider of its own for `vprop_ref` would double the ladder's power or, if weak, add a pole-zero pair near the integral zero that a single Rp in the loop model cannot describe.

One transmission gate of 100 n and 100 p fins (xpreset) connects `vint` to an internal `bus` while `preset_en` is high. Three tap-select gates of 600 fins each connect the bus to the tap chosen by `preset_sel1` and `preset_sel0`, decoded by two 4-fin NOR gates (codes 00 and 01) and an inverter of `sel1b` (codes 10 and 11). Four-fin inverters make the complements for the PMOS devices. The selection follows `preset_sel` alone, so the bus stays on its tap while the preset is open. The preset switch is the only transistor on `vint`, and in lock its gates sit at the rails with `vint` and the bus between 0.2 and 0.45 V. The select gates leak only between the taps and the bus, which the ladder holds. An earlier cut with one switch on every tap leaked too much (Preset leakage with one switch per tap, in the failure notes).

The settling time constant is Ci times the sum of the preset switch, the select gate and the tap's Thevenin resistance (up to 390 Ohm at ss, with rscale 1.2), and settling from 0.20 V to the 0.40 V tap within 1 mV takes 5.3 of them. A wider preset switch would settle faster but leaks in proportion to its width. With 300-fin select gates and a 51 Ohm unit the preset took 135.6 ns at ss (benches/lpf.py on the schematic netlist of that sizing). The select gates, which are off `vint`, therefore went to 600 fins and the unit to 47 Ohm, which raised the ladder's power at tt from 343 uW (vdd squared over the 51 Ohm ladder) to the 372 uW measured below.

![Loop filter schematic](schematics/lpf.png)

Cells: [inverter](schematics/lpf_inverter.png), [NOR](schematics/lpf_nor.png), [transmission gate](schematics/lpf_transmission_gate.png).

The decode and enable logic is drawn as rows of the cells lpf_inverter and lpf_nor, and the four switches as lpf_transmission_gate cells. The nets the benches set or read, from `sel1b` to `enable_on` and the taps, stay at the leaf's top level. The flattened leaf has 41 elements and 23 loaded nets.

## Ports

| Port | Direction | Function |
|---|---|---|
| vint | inout | Integral control node with Ci to vss, driven by the preset while preset_en is high |
| vprop | inout | Proportional control node, Rp to vprop_ref and Cp to vss |
| preset_en | in | High closes the preset switch |
| preset_sel1 | in | Tap select, most significant bit |
| preset_sel0 | in | Tap select, least significant bit |
| vdd | inout | Supply, 0.7 V, which also feeds the ladder |
| vss | inout | Ground |

| preset_sel1, preset_sel0 | Tap at 0.7 V |
|---|---|
| 00 | 0.25 V |
| 01 | 0.325 V |
| 10, 11 | 0.40 V |

## Bench

benches/lpf.py starts `vint` at 0.20 and at 0.45 V and raises `preset_en` through a kit INVx2_ASAP7_75t_L for the codes 00, 01 and 10. It reports the worst time from the enable's edge until `vint` stays within 1 mV of the unloaded tap, and the step of `vint` in the 50 ns after the enable falls at 250 ns. Leakage is the current out of `vint`, held at 0.20 or 0.45 V with `preset_en` low, for every code. Ci, Rp and Cp come from the port admittances at 5.5 MHz, near the crossover, and the power is drawn with the preset open. The leakage and port decks hold one instance each, with .nodeset on the decode nodes, because ngspice met a singular matrix in the decode or the select devices with several instances in one deck.

## Results

Every figure below is from one run of `make lpf-bench CORNER=tt|ss|ff` on the schematic netlist built from the drawn leaf.

| Figure | tt | ss | ff | Requirement |
|---|---|---|---|---|
| preset_settle_ns | 91.3 | 123.5 | 64.5 | 150 or less |
| release_step_uv | 8.7 | 7.6 | 11.2 | |
| tap_low_v | 0.2500 | 0.2375 | 0.2625 | 0.25 at 0.7 V |
| tap_mid_v | 0.3250 | 0.3088 | 0.3413 | 0.325 at 0.7 V |
| tap_high_v | 0.4000 | 0.3800 | 0.4200 | 0.40 at 0.7 V |
| leak_na | 0.125 | 0.523 | 0.169 | far under 2 at ss |
| ci_pf | 40.01 | 44.01 | 36.01 | 40 x cscale |
| rp_kohm | 10.000 | 12.000 | 8.000 | 10 x rscale |
| cp_pf | 0.403 | 0.443 | 0.362 | 0.4 x cscale |
| vprop_ref_v | 0.3500 | 0.3325 | 0.3675 | vdd / 2 |
| lpf_power_uw | 372 | 280 | 513 | |

The worst settling case is the 0.40 V tap from 0.20 V, and the worst leakage is at `vint` = 0.45 V with code 00. The ladder's 372 uW at tt is the largest part of the 0.8 mW that the architecture allows for the pumps, their bias, the ladder and the dump buffer.

One run of the same bench at each crossing below, on the schematic netlist outside CI, set the models, temperature, supply and passive spread through its header.

| Crossing | preset_settle_ns | leak_na | lpf_power_uw |
|---|---|---|---|
| ss, -40 C, 0.665 V, slow passives | 126.2 | 0.085 | 280 |
| ss, -40 C, 0.735 V, slow passives | 120.4 | 0.085 | 342 |
| ss, 105 C, 0.665 V, fast passives | 76.1 | 0.523 | 420 |
| ff, 105 C, 0.665 V, slow passives | 111.1 | 0.909 | 280 |
| ff, 105 C, 0.665 V, fast passives | 65.8 | 0.909 | 420 |
| ff, -40 C, 0.735 V, slow passives | 110.7 | 0.169 | 342 |

Fast devices at 105 C leak most, 0.91 nA, almost half of the 2 nA allowed.
