# Charge pumps and their bias

Three leaves make up the pump section. pump_bias makes the pump currents from a fixed share of the supply across a resistor. cp_int is the current-compensated integral pump that charges Ci, and cp_prop is the plain proportional pump that drives Rp and Cp. pump_bias hands each pump its current by sinking it from the pump's PMOS reference diode. `ibias_int` and `ibias_prop` are therefore currents, and the voltage on each port is the gate of that diode, about 0.44 V and 0.40 V at tt.

## pump_bias

A 500k and 200k divider sets `reference` at 2/7 of vdd (0.2 V at tt). A PMOS-input error amplifier, whose tail is biased by a 100k resistor and needs no precision, drives an NMOS pass device. The pass device sinks the current of a PMOS diode, and a copy of that diode drives R0 (20k). The loop holds R0 at the reference, and the loop current is 2/7 vdd / R0, 10 uA at tt. A 0.5 pF capacitor on the amplifier output is the dominant pole. A third copy feeds an NMOS diode, and two NMOS outputs sink 40 uA from `ibias_int` and 26 uA from `ibias_prop`. The output for Ii has 38 fins rather than 40 because its drain sits about 0.16 V higher than its diode's.

Because R0 is of the same kind as Rp, Ip Rp follows vdd alone, and Ii follows vdd / R (0.79x at ss, 1.31x at ff). When `en` is low the divider and the tail are cut, the pass device and the output diode are held off, and both outputs are pulled to vdd. The PMOS references and copies in the pumps then see a zero gate voltage. After `en` rises, Ii comes within 1 % of its final value in 20 ns at tt, 29 ns at ss and 14 ns at ff, with no overshoot, limited by the amplifier's slew into its 0.5 pF (the three leaves with `en` stepped, schematic, outside the benches).

## cp_int

The UP source is a single PMOS of 96 fins at 40 nm, copied 1:1 from the reference diode on `ibias_int`. A 110-fin copy feeds the 96-fin DN reference diode, and the DN source copies that diode 1:1. At 0.42 uA a fin the sources run in subthreshold, where they stay saturated with about 0.18 V across them, which is all that is left at the ends of the control range (UP at vint 0.45 V and ss, DN at vint 0.20 V). There is no room for cascodes.

Each source is steered between `vint` and a dump node by a pair of equal switches (24-fin PMOS for UP, 14-fin NMOS for DN). A unity-gain buffer holds the dump node at vint, and the source drain sees the same voltage whichever way the current goes. No switch node shares charge, and the off switch sees no voltage. The buffer is a two-stage amplifier with an NMOS and a PMOS input pair, both subthreshold, and one of them conducts anywhere between 0.20 and 0.45 V. Their currents are folded into one summing pair, and the first stage drives a 32-fin NMOS output against a 60 uA source, with a 50 fF Miller capacitor. The buffer can sink or source the whole Ii when only one switch of a pair is on, and in idle it holds the dump node within 2 mV of vint (dump_offset_mv below).

The switch drive is made inside the leaf from `upb` and `dn`. Each input goes through two matched paths, a 5/4-fin inverter and an always-on pass gate, into two identical final drivers, one for each switch of the side. The UP drivers have a weak pull-up and the DN drivers a weak pull-down. Both switches of a side are then on together through each transition, and the switch node does not float. The current leaves a switch only on its turn-off edge, which is the same kind of edge from the same kind of driver for both switches of a side. The turn-off threshold moves with vint, but it moves both of a side's events alike, so the pulse width does not change with vint. With plainer drives the charge per cycle moved by 5 to 14 ps x Ii over the control range (see the design notes).

### Compensation

As vint rises, the UP source loses drain voltage and the DN source gains it. Channel-length modulation then makes Iup - Idn fall by about 50 % of Ii per volt, nearly the same at the three corners. We follow the current-compensated bias circuit of the paper Design of a Low Current Mismatch Phase Frequency Detector and Charge Pump (section 2.2.3, equations (11) to (14)). The pump output is sensed, and R4 turns its change into a correction current delta V / R4 that equals the sum of the UP and DN changes of equations (12) and (13).

Here the sense is the dump buffer, whose input pair sits on vint, and R4 (42k) runs from the buffered dump node into a sense diode (8 fins). A 6.7 uA copy of Ii keeps the sense diode on at vint 0.20 V. A 1:1 mirror of the sense diode takes its current out of the DN reference. Idn then falls by delta V / R4 as vint rises, and the whole correction sits on one side, as in the paper. The correction is zero where vint equals the sense diode's Vgs, which moves with the DN diode's Vgs over the corners. That keeps the mismatch at the centre of the range within 0.5 % at tt, ss and ff. Because R4 hangs on the buffer output, vint itself carries no correction current. R4 and Ii scale together with the resistor spread, and the corrected share of Ii does not depend on it.

## cp_prop

The proportional pump has fourteen 13 uA unit sources on each side (12 fins at 40 nm), copied from a two-unit reference diode fed by `ibias_prop`. Seven are always on, and `icp0`, `icp1` and `icp2` enable 1, 2 and 4 more, which gives Ip = (7 + icp) x 13 uA. As in section 2.2.4 of the paper, the control word enables mirror units. A unit is enabled by connecting its gate to the bias line and disabled by holding its gate at the rail. No switch stands in series with a source. UP and DN each pass through a 24-fin transmission gate driven by `up` and `upb`, or `dn` and `dnb`, because vprop sits near vdd/2, where a single device of either kind is weak.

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
| vprop | inout | Proportional output, to Rp and Cp, near vdd/2 |
| ibias_prop | inout | Gate of the UP reference diode, which takes 26 uA from pump_bias |
| vdd | inout | Supply, 0.7 V |
| vss | inout | Ground |

## Benches

benches/pump.py builds pump_bias feeding both pumps with `en` high. vint and vprop are held by DC sources that also measure the pump currents, and the proportional pump idles at icp = 3 unless it is being measured. The DC deck sweeps vint from 0.20 to 0.45 V in 5 mV steps with UP on alone (`upb` and `dn` low) and with DN on alone (both high), then measures both switches off, both alone with `en` low, and the proportional pump with UP and DN alone around vprop = vdd/2 for icp = 0, 3 and 7.

The transients drive `upb` and `dn` through kit INVx2_ASAP7_75t_L inverters from PULSE sources with 20 ps edges, once every 4 ns, for two periods with a 1 ps maximum step. The inverters' rise and fall delays differ (the two pulses come out 1.7 to 1.9 ps apart in width), so each run is repeated with corrected source timing until, at half the supply, both pulses at the pump inputs are 40 ps wide and start together within 0.05 ps, as the PFD delivers them. The net charge is integrated over the last whole period. At ss and vint 0.20 V the charge repeats from the first period to within 0.00002 fC, and halving the step moved it by 0.0005 fC.

The operating points are found with `.option noopiter rshunt=1e12`, because the reference amplifier meets a singular matrix on the first Newton pass, and the idle and disabled pumps only converge at ss and -40 C with a shunt. The shunt's current at vint (vint / 1e12) is removed from the figures.

benches/pump_mc.py applies pllsim.mismatch.with_mismatch to pump_bias, cp_int and cp_prop in a copy of the bench's netlist for each of the seeds 1 to 32, and runs the two vint sweeps of the same DC deck. The three pump subcircuits are put in a fixed order before the offsets are drawn, and a seed gives the same devices the same offsets under signoff and outside it.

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

## Results

The pump figures are from `signoff sim signoff/txpll.toml pump --corner tt|ss|ff`, one run at each corner, and the mismatch run from `signoff sim signoff/txpll.toml pump_mc --corner tt`. All are on the schematic netlists (build/netlist/pump_bias.spice, cp_int.spice and cp_prop.spice).

| Figure | tt | ss | ff | Requirement |
|---|---|---|---|---|
| mismatch_pct | 0.570 | 0.469 | 0.527 | 3 or less, aim 1 |
| ii_ua | 40.21 | 32.29 | 52.61 | 40 at tt, about 0.79x and 1.31x |
| ip_ua_icp0 | 91.46 | 73.17 | 119.5 | 91 at tt |
| ip_ua_icp3 | 130.1 | 103.9 | 170.2 | 130 at tt |
| ip_ua_icp7 | 181.1 | 144.3 | 237.1 | 182 at tt |
| power_uw | 265.3 | 200.6 | 368.6 | |
| dump_offset_mv | 0.86 | 1.72 | 0.87 | |
| disabled_na | 5.09 | 115.0 | 0.52 | |
| qnet_fc_020 | -0.0052 | -0.0033 | -0.0165 | |
| qnet_fc_0325 | +0.0073 | +0.0071 | -0.0045 | |
| qnet_fc_045 | +0.0148 | +0.0057 | -0.0035 | |
| charge_offset_ps | 0.369 | 0.220 | 0.314 | 0.7 or less |
| leak_na | 0.017 | 0.052 | 0.024 | under 2 at ss |

| Mismatch run at tt | Value |
|---|---|
| mismatch_sigma_pct | 6.58 |
| mismatch_worst_pct | 16.36 |
| mismatch_mean_pct | +0.34 |

Ip Rp at icp = 3, taken as ip_ua_icp3 times 10k times rscale, is 0.958 and 1.046 of its tt value at ss and ff, within 1 % of the supply ratio (0.95 and 1.05). The current with `en` low is the off-state leakage of the 96 to 110-fin sources and copies with zero gate voltage, 0.36 % of Ii at ss and 105 C.

The random spread is large. In subthreshold gm/I is about 30 per volt, so each 96-fin device, with its 1 mV sigma, contributes about 3 % of its current, and four of them (the UP source and the DN copy against their diodes, the DN diode against its source) plus the 8-fin sense pair set the 6.6 %. Halving it needs four times the fins in each of them.

## Crossings

The bench was also run once at four crossings of the corners, outside CI, with the models, temperature, supply and passive scales set through its header (`SIGNOFF_HEADER`, schematic netlists, `python3 benches/pump.py`).

| Crossing | mismatch_pct | ii_ua | charge_offset_ps | leak_na |
|---|---|---|---|---|
| ss, -40 C, 0.665 V, rscale 1.2 | 3.09 | 30.08 | 1.416 | 0.012 |
| ff, 105 C, 0.665 V, rscale 0.8 | 1.48 | 49.32 | 0.416 | 0.075 |
| ss, 105 C, 0.665 V, rscale 0.8 | 0.85 | 47.05 | 0.588 | 0.101 |
| ff, -40 C, 0.735 V, rscale 1.2 | 1.32 | 35.77 | 0.617 | 0.023 |

Slow and cold at low supply misses both the 3 % mismatch limit and the 0.7 ps charge limit. There the uncompensated slope of Iup - Idn is 41.5 % per volt, against 48 to 55 % at the corners and the other crossings, while the correction is 12 % stronger than at tt, because vdd is low and Ii runs 5 % under vdd / R. The circuit is over-compensated by 15 % per volt, and the mismatch reaches +3.1 % at vint 0.45 V, which also sets the charge offset. A resistor cannot follow the temperature and process dependence of channel-length modulation, so this case stays listed.

## From the bipolar current-mode form to MOS at 0.7 V

The paper's PFD and pump use bipolar current-mode logic at 3.3 V in a 0.18 um SiGe BiCMOS process. Its current reference combines V_BE and V_GS for a low temperature coefficient (section 2.2.3, equations (7) to (10)), its mirrors are long MOS devices with room for their drain swing, and its compensation module turns the change of the output voltage on a sensing device into delta V / R4. Our kit has no bipolar devices and a 0.7 V supply, so the form changes in five ways.

- The reference forces 2/7 of vdd across R0 instead of a V_BE-based voltage. The loop bandwidth rests on Ip Rp, and we want it free of resistor spread more than we want a current that is flat over temperature.
- The sources are single subthreshold FinFETs without cascodes. With 0.2 V for a source and its switch at the range ends, there is no room for a second device.
- Channel-length modulation of 40 nm FinFETs moves Iup - Idn by about 50 % of Ii per volt of vint. R4 is sized for that slope, and the correction sits entirely on the DN side.
- A single MOS with its gate on vint cannot conduct over 0.20 to 0.45 V at 0.7 V (an NMOS follower is off at 0.20 V and a PMOS one at 0.45 V), so the sense is the dump buffer with its complementary input pair, and R4 runs from its output into a sense diode whose Vgs tracks the DN reference.
- Current-mode logic switching gives way to steering between vint and a dump node held at vint, with the complementary switch drive made inside the pump from single-ended inputs.

The paper reports under 1 % mismatch from 0.7 to 2.8 V at its typical corner (section 3.2). Here the mismatch stays under 0.6 % over 0.20 to 0.45 V at all three corners, with the crossing above as the exception.
