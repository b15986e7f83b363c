# Ring oscillator

The oscillator is a single-ended ring of three inverting stages on its own supply pin, vddosc. Each stage's pull-down runs into a foot node of its own, and three footers take that node to vss. The base footer on the filtered bias vbias carries most of the current, and the integral footer on vint and a smaller proportional footer on vprop tune it. Raising vint or vprop lowers the foot voltage during the falling edge, so the ring speeds up, which is the polarity the loop needs. The rising edges are not starved.

![Ring oscillator](schematics/ring.png)

Cells: [stage](schematics/ring_stage.png), [bank bit](schematics/ring_bank_bit.png).

The kit draws one gate length, 20 nm, so the pull-down and the base and integral footers are two-high stacks, which lowers the flicker of the footers that set the falling edges. The pull-up stays single, because a stacked one held the top band near 7 to 8 GHz at tt (failure note "Stacked ring pull-up"). The proportional footer is single too, so that its gain tracks the integral footer's over the corners. Kvi/f is about 0.55 /V at the window centre in every band, and the tuning curve rises slowly near 0.20 V, where the integral footer is below threshold, and faster towards 0.45 V.

Rfilter and Cfilter (10 kOhm, 2 pF) take vbias from vddosc through an 8 MHz low-pass, which passes supply ripple at 100 MHz 12 times smaller and leaves slower changes to the loop. Its 20 ns time constant sets how soon the ring settles after a supply ramp (failure note "Slow ring bias after start-up").

Each stage carries a 6-bit binary bank of 14 fF units, and a higher band code switches in more capacitance, so code 0 is the fastest band. An NMOS of 2.7 fins a femtofarad switches each capacitor's bottom plate to vss, about 2 ps with its capacitor. When the bit is off, a hold PMOS on the same bit ties the plate to the stage node, so it sits at the stage's mean (0.46 V at tt) within 5 to 10 ns and never floats (failure note "Floating bank plates made the ring drift"). With one fin for every four units, at least one, the hold device stays weak, so the off capacitor still sees its switch in series at the ring frequency. The bank spans far more than 4 to 7 GHz because the ring spreads over the corners (failure note "Ring bank too narrow for the corner spread"). A tap inverter of 8 and 6 fins on stage3 drives osc, and identical dummies load the other two stages.

## Schematic

The leaf holds the bias filter and three ring_stage cells, and each stage holds six ring_bank_bit cells whose capacitance, switch fins and hold fins are parameters. The netlist step flattens them, so the stage nodes stage1 to stage3, vbias, dummy1 and dummy2 keep their names, and a node or device inside a stage takes the stage's path, as in these names that the benches and the noise budget use:

| Flattened name | Device or node, fins |
|---|---|
| Nstage1_pull_up | pull-up, 1026 |
| Nstage1_pull_down_upper and _lower, middle stage1_pull_down_middle | pull-down stack, 684 each, into stage1_foot |
| Nstage1_base_upper and _lower, Nstage1_integral_upper and _lower | base footer on vbias, 160 each, integral footer on vint, 108 each |
| Nstage1_proportional | proportional footer on vprop, 12 |
| Cstage1_bitB_bank, Nstage1_bitB_switch, Nstage1_bitB_hold | bit B, 2^B units of 14 fF and 38 switch fins |
| stage1_bit0_plate to stage3_bit5_plate | bottom plates, started by .ic in the loop bench |
| Nstage1_tap_up, Nstage1_tap_down | dummy of stage1, 8 and 6 |

The noise budget takes every transistor of xstage1 but its dummy, the devices on stage1's own nodes.

## Ports

| Port | Direction | Function |
|---|---|---|
| vint | in | Integral control over the 0.20 to 0.45 V window, higher is faster |
| vprop | in | Proportional control, rests at vprop_ref = vdd/2, higher is faster |
| band5 ... band0 | in | Band code at 0/vdd logic levels, most significant first, a higher code is slower |
| osc | out | Oscillator output from the tap inverter, rail to rail on vddosc |
| vddosc | inout | Oscillator supply, 0.7 V +-5 % |
| vss | inout | Ground |

## Results

Every figure is from the ring bench on the schematic netlist (`signoff sim signoff/txpll.toml ring --corner CORNER`). The tt column is a run on the drawn netlist (815 s wall, 817 CPU-seconds). On the generated netlist that the drawing replaced, which netgen matches device for device, the same bench printed the same figures but drift_ppm 0.48674 and startup_ns 86.821. The ss and ff columns are runs on the generated netlist from the previous revision of this document, and the clean-clone CI of commit c9104a5 gave the same sign-off rows. Gains are in GHz/V at the bands whose span middle is nearest 4, 6 and 7 GHz.

| Figure | Limit or target | tt | ss | ff |
|---|---|---|---|---|
| fmin_ghz | at most 4.0 | 2.3055 | 1.604 | 3.408 |
| fmax_ghz | at least 7.0 | 11.083 | 8.772 | 14.18 |
| overlap_min_pct | at least 5 (8 aimed at ss) | 8.194 | 5.77 | 9.61 |
| supply_jitter_pp_ps, worst of the three bands | at most 20 | 13.518 | 14.31 | 13.16 |
| drift_ppm | at most 20 (project row) | 0.48675 | 1.71 | 0.87 |
| startup_ns | reported | 86.822 | 107.6 | 61.6 |
| power_mw | about 4 at tt | 3.483 | 2.45 | 5.12 |
| f_4g_ghz, f_6g_ghz, f_7g_ghz | | 3.8864, 5.8705, 6.8833 | 3.864, 5.892, 6.741 | 3.882, 5.745, 6.778 |
| kvi_4g, kvi_6g, kvi_7g | about 3 at 6 GHz | 2.2676, 3.2332, 3.6641 | 2.23, 3.06, 3.32 | 2.19, 3.15, 3.64 |
| kvp_4g, kvp_6g, kvp_7g | about 0.75 at 6 GHz | 0.57123, 0.81085, 0.90709 | 0.489, 0.664, 0.715 | 0.634, 0.918, 1.053 |
| kv_ratio_4g, _6g, _7g | within 10 % over bands and corners | 3.9697, 3.9874, 4.0395 | 4.56, 4.61, 4.65 | 3.45, 3.43, 3.46 |

At ss, -40 C, outside the sign-off (SIGNOFF_HEADER set to the ss header at .temp -40), the whole bench on the generated netlist read fmin_ghz 1.579, fmax_ghz 8.629, overlap_min_pct 7.13 and supply_jitter_pp_ps 17.71, the least margin of any condition run.

![Ring bands at tt](plots/ring_tuning_tt.png)
![Ring bands at ss](plots/ring_tuning_ss.png)
![Ring bands at ff](plots/ring_tuning_ff.png)

Each plot is drawn by scripts/plot_ring.py from the whole band table of a run with `--every-band` (`make vco-bench CORNER=CORNER`) on the generated netlist.

## Bench

benches/ring.py loads osc with one div_tspc and one outbuf, and every run but the start-up run holds both supplies at DC and starts from a kick by .ic (failure note "Ring bench runs that stopped"). The band table runs only the bands whose junctions can lie in 4.0 to 7.0 GHz (78 runs at tt). Gains, power and the 5 mVpp, 100 MHz supply ripple are measured at the bands nearest 4, 6 and 7 GHz. The drift run compares ten 20 ns windows of whole four-cycle groups at the band nearest 6 GHz (failure notes "Slow ring bias after start-up" and "Ring drift windows read the divider and the solver"). startup_ns counts from a 1 ns supply ramp until every cycle is within 1 % of the frequency over the last 20 of 170 ns.

## Open points

Kvi/Kvp spreads about 15 % either side of its mean over the corners, against 10 % aimed for. vprop rests at vdd/2, which moves 35 mV against the fixed window centre across the corners, and near threshold gm changes by 6 to 10 % for 10 mV of gate voltage.

The least overlap at ss is 5.8 %, against 8 % aimed for. The rising edges now take a larger share of the period, so the fastest bands at ss span 10.8 to 12 % over the window while the bank steps there by 5 to 6 %. A finer step in the fastest bands or a wider integral footer, neither tried, would buy it back.

osc swings to vddosc while div_tspc and outbuf run on vdd, so a regulated vddosc below vdd will need a level shift. The top band at ff runs at 14.2 GHz, which div_tspc must toggle at, and ck4 then reaches 3.55 GHz during a band search.
