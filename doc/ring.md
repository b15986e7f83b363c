# Ring oscillator

The oscillator is a single-ended three-stage inverter ring on its own supply pin vddosc. Each stage is a large inverter (1026 p and 684 n fins, 40 nm for flicker) whose NMOS source goes to a foot node of its own. Three devices in parallel take each foot node to vss: a base footer that carries most of the pull-down current, a long-channel integral device on vint and a smaller proportional device on vprop. Raising vint or vprop lowers the foot voltage during the falling edge, so the ring speeds up, which is the polarity the loop needs (ref early gives UP, vint and vprop rise). The rising edges are not starved.

The base footers take their gate from vddosc through a 200 kOhm and 2 pF low-pass (0.4 MHz). Slow supply changes still reach them and are corrected by the loop, but ripple above the loop bandwidth does not, and that alone took about a quarter off the supply-induced jitter. The footers starve the ring lightly, and the integral device carries a small share of their current. Kvi/f is about 0.57 /V at the window centre and the same in every band to within 5 %, so Kvi is roughly proportional to f. The tuning curve rises with vint, slowly near 0.20 V, where the integral device is below threshold, and faster towards 0.45 V.

Each stage carries a 6-bit binary bank of 14 fF units (14 to 448 fF). Each capacitor is switched to vss by an NMOS whose fin count follows its capacitance (38 fins for 14 fF), giving a time constant of about 2 ps. A higher band code switches in more capacitance, so code 0 is the fastest band. An off capacitor leaves its switch's drain floating, and that node self-biases between about 60 mV and 630 mV, so no junction is forward biased. A tap inverter (8 p and 6 n fins) drives osc, and identical dummies sit on the other two stages.

The bank is wider than the first cut's 2.85 to 9.5 GHz at tt (it covers 2.45 to 10.1 GHz) because the ring spreads more over the corners than planned. The bottom band at ff, where the bank capacitors are 10 % smaller, runs 1.54 times its tt frequency.

## Ports

| Port | Direction | Function |
|---|---|---|
| vint | in | Integral control over the 0.20 to 0.45 V window, higher is faster |
| vprop | in | Proportional control, rests at vprop_ref = vdd/2, higher is faster |
| band5 ... band0 | in | Band code at 0/vdd logic levels, most significant first, a higher code is slower |
| osc | out | Oscillator output from the tap inverter, rail to rail on vddosc |
| vddosc | inout | Oscillator supply, 0.7 V +-5 % |
| vss | inout | Ground |

## Devices

| Devices (one per stage) | Fins | L | Gate | Role |
|---|---|---|---|---|
| NP1 to NP3 | 1026 | 40 nm | previous stage | Pull-up |
| NN1 to NN3 | 684 | 40 nm | previous stage | Pull-down into the stage's foot node |
| NB1 to NB3 | 160 | 40 nm | vbias (filtered vddosc) | Base footer |
| NI1 to NI3 | 108 | 40 nm | vint | Integral footer |
| NQ1 to NQ3 | 17 | 20 nm | vprop | Proportional footer |
| CBsBb, NSsBb | 14 fF and 38 fins times 2^b | 20 nm | band b | Bank capacitor and its switch |
| NTP3, NTN3 | 8, 6 | 20 nm | stage3 | Tap to osc |
| NTP1, NTN1, NTP2, NTN2 | 8, 6 | 20 nm | stage1, stage2 | Dummies |
| RF, CF | 200 kOhm, 2 pF | | | Bias filter for the base footers |

The proportional device is at the minimum length because its gain tracks the integral device's over the corners better than at 40 nm (Kvi/Kvp spread of 11 % against 15 % either side).

## Results

Every figure below is from the ring bench on the schematic netlist, run as `signoff sim signoff/txpll.toml ring --corner CORNER` for the corner of its column. Gains are in GHz/V at the bands nearest 4, 6 and 7 GHz (codes 34, 15, 9 at tt, 17, 5, 1 at ss and 63, 33, 24 at ff), whose centre frequencies are also given.

| Figure | tt | ss | ff | Limit or target |
|---|---|---|---|---|
| fmin_ghz | 2.454 | 1.634 | 3.772 | at most 4.0 |
| fmax_ghz | 10.14 | 7.724 | 13.32 | at least 7.0 |
| overlap_min_pct | 9.56 | 7.51 | 10.71 | at least 5 (8 aimed at ss) |
| supply_jitter_pp_ps | 10.19 | 12.59 | 9.40 | at most 20 |
| f_4g_ghz, f_6g_ghz, f_7g_ghz | 3.847, 5.769, 6.821 | 3.891, 5.752, 6.781 | 3.878, 5.780, 6.768 | |
| kvi_4g, kvi_6g, kvi_7g | 2.31, 3.35, 3.87 | 2.35, 3.29, 3.71 | 2.26, 3.30, 3.81 | about 3 at 6 GHz |
| kvp_4g, kvp_6g, kvp_7g | 0.609, 0.884, 1.017 | 0.554, 0.774, 0.874 | 0.667, 0.971, 1.121 | about 0.75 at 6 GHz |
| kv_ratio (Kvi/Kvp) | 3.79 | 4.25 | 3.39 | within 10 % over bands and corners |
| supply_jitter_4g_ps, _6g_ps, _7g_ps | 9.79, 10.03, 10.19 | 12.35, 12.59, 11.95 | 9.31, 9.35, 9.40 | |
| power_mw | 3.96 | 2.60 | 6.22 | about 4 at tt |

Every binding row holds at the three corners. Two targets are missed by a little. Kvi/Kvp spreads 11 % either side of its mean over the corners (it is flat over the bands), because vprop_ref follows vdd while the window centre does not. The overlap at ss is 7.5 % against the 8 % aimed for, at the two fastest bands. Kvi and Kvp at 6 GHz are 10 to 20 % above the first cut's figures, which we kept for the overlap.

![Ring bands at tt](plots/ring_tuning_tt.png)

The plot is made from the tt run's band table by `python3 scripts/plot_ring.py build/signoff/txpll.sim.ring/spec/ring/tt/ring_bands.csv`.

## Bench

benches/ring.py runs every band at vint 0.20 V and 0.45 V with vprop at vdd/2 (ideal DC sources), 64 by 2 transients, each started from a kick (.ic) and measured over 12 whole cycles after 4 settling cycles at 50 points a cycle. The two end bands run first, and their periods set the run length of the others, since the period is nearly linear in the code. The band table goes to $SIGNOFF_DIR (or build/runs/CORNER/ring) as ring_bands.csv, and overlap_min_pct is the least overlap over 4.0 to 7.0 GHz.

At the bands whose span middle is nearest 4, 6 and 7 GHz the bench then measures the frequency at vint 0.325 V with vprop at vdd/2, and again with each control stepped 20 mV either way, over 60 cycles. It also applies the supply ripple (5 mVpp at 100 MHz by default, `--ripple 5mVpp@100MHz`) to vddosc with both controls held, and takes the peak-to-peak deviation of the rising edges of osc from a straight line over three ripple periods after 1.5 ns, at 200 points a cycle. power_mw is the mean power drawn from vddosc (ring and tap) at the band nearest 6 GHz, controls at the centre. osc is loaded by one div_tspc (ck4 with 1 fF) and one outbuf, whose clkp and clkn each drive an INVx3_ASAP7_75t_L and 20 fF, all on vdd. A corner takes about 6.5 minutes with two ngspice runs at a time.
