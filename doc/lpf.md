# Loop filter

The loop filter holds the integral capacitor Ci = 40 pF from `vint` to vss, the proportional resistor from `vprop` to `vprop_ref`, and the ripple capacitor Cp = 0.4 pF from `vprop` to vss. It also holds the preset that the sequencer uses to park `vint` at 0.25, 0.325 or 0.40 V before the pumps are enabled. Resistors and capacitors are the ideal kit passives, so the corner's spread (rscale, cscale) applies to each.

A resistor ladder of 28 units of 47 Ohm (1316 Ohm in all) runs from vdd to vss. Counted from vss, its segments are 10, 3, 1, 2 and 12 units, which put taps at 0.25, 0.325, 0.35 and 0.40 V at 0.7 V. Every tap is a fixed fraction of vdd. The 0.35 V tap is `vprop_ref`. Its Thevenin resistance of 329 Ohm is in series with the 9.671 kOhm resistor, so the port sees 10.0 kOhm, and both scale with rscale. A 2 pF capacitor decouples `vprop_ref`. With the 329 Ohm it makes a pole near 240 MHz, above the ripple pole (40 MHz), so the resistance seen at `vprop` stays flat through the loop band.

We take `vprop_ref` from the preset ladder instead of a divider of its own. A separate divider as stiff as this tap would double the ladder's power. A weak one, for example 5 kOhm with a large decoupling capacitor, would add several kOhm to Rp near the integral zero (about 550 kHz) and put a pole-zero pair into the proportional path, which a single Rp in the loop model cannot describe. The preset current moves `vprop_ref` only while `vint` settles, and in lock the ladder carries no signal current from `vint`.

One preset switch, a transmission gate of 100 n and 100 p fins, connects `vint` to an internal bus while `preset_en` is high. Three tap-select gates of 600 n and 600 p fins each connect the bus to the tap chosen by `preset_sel1` and `preset_sel0`. The selection is decoded from `preset_sel` alone, so the bus stays on the selected tap while the preset is open. The preset switch is the only transistor on `vint`. In lock, its devices are held past cut-off at mid-rail (the NMOS gate at vss and the PMOS gate at vdd, with `vint` and the bus between 0.2 and 0.45 V), and its Vds is the distance between `vint` and the selected tap. The tap-select gates leak only between the taps and the bus, which the ladder holds.

The settling time constant is Ci times the sum of the preset switch (about 135 Ohm at ss), the select gate (about 22 Ohm) and the tap's Thevenin resistance (up to 390 Ohm at ss, with rscale 1.2). From 0.20 V to the 0.40 V tap, settling to 1 mV takes ln(200) = 5.3 time constants, which is what sizes the switch and the ladder. A larger switch settles faster, but its leakage grows with its width, and a stiffer ladder costs power in lock. At ss the off switch leaks about 5 pA per fin pair with 0.2 V across it. At tt and ff it leaks about 1.2 pA per fin pair at 0.45 V whatever the voltage across it, mostly from the drain to the body, with a little gate current.

The leaf is captured in analog/leaves/lpf.sch.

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
| 10 | 0.40 V |
| 11 | 0.40 V |

## Bench

benches/lpf.py starts `vint` at 0.20 V and at 0.45 V (.ic) and raises `preset_en` through a kit INVx2_ASAP7_75t_L driven by a PULSE with 20 ps edges, for each of the codes 00, 01 and 10. It takes the unloaded tap voltage just before the enable as the target and reports the worst time from the enable's rising edge until `vint` stays within 1 mV of it. The enable falls after 250 ns, and the change of `vint` from just before the release to 50 ns after it is reported as release_step_uv. Off-switch leakage is the current of a 0 V meter between a source that holds `vint` at 0.20 or 0.45 V and the port, with `preset_en` low, for every code. Positive leakage flows out of `vint`. The port values come from one AC point at 5.5 MHz, near the crossover: Ci from the admittance at `vint`, and Rp and Cp as a parallel resistor and capacitor from the admittance at `vprop`. vprop_ref_v is the operating point of `vprop`, and lpf_power_uw is the power drawn from vdd with the preset open.

## Results

Every figure below is from benches/lpf.py on the schematic netlist (build/netlist/lpf.spice), one run at each corner (`CORNER=tt|ss|ff python3 benches/lpf.py`).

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

The worst settling case at every corner is the 0.40 V tap from 0.20 V. The worst leakage is at `vint` = 0.45 V with code 00, where the switch sees the full 0.21 V to the 0.2375 V tap. With the nearest tap selected, the ss leakage at 0.45 V is 0.37 nA, and at 0.20 V it is between -0.14 and -0.27 nA for the three taps. The ladder's 372 uW at tt is the largest part of the 0.8 mW that the architecture allows for the pumps, their bias, the ladder and the dump buffer.

The same bench was also run once at crossings of the corners, with the models, temperature, supply and passive spread set through its header (schematic netlist, outside CI):

| Crossing | preset_settle_ns | leak_na | lpf_power_uw |
|---|---|---|---|
| ss, -40 C, 0.665 V, slow passives | 126.2 | 0.085 | 280 |
| ss, -40 C, 0.735 V, slow passives | 120.4 | 0.085 | 342 |
| ss, 105 C, 0.665 V, fast passives | 76.1 | 0.523 | 420 |
| ff, 105 C, 0.665 V, slow passives | 111.1 | 0.909 | 280 |
| ff, 105 C, 0.665 V, fast passives | 65.8 | 0.909 | 420 |
| ff, -40 C, 0.735 V, slow passives | 110.7 | 0.169 | 342 |

Fast devices at 105 C give the highest leakage, 0.91 nA at `vint` = 0.45 V with code 00. It is inside the 2 nA but uses almost half of it.
