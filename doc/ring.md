# Ring oscillator

The oscillator is a single-ended three-stage inverter ring on its own supply pin vddosc. Each stage is a large inverter whose pull-down goes to a foot node of its own. Three devices in parallel take each foot node to vss: a base footer that carries most of the pull-down current, an integral footer on vint and a smaller proportional footer on vprop. Raising vint or vprop lowers the foot voltage during the falling edge, so the ring speeds up, which is the polarity the loop needs (ref early gives UP, vint and vprop rise). The rising edges are not starved.

ASAP7 draws one gate length, 20 nm, so every long device is a two-high stack of 20 nm devices with the same fin count and tied gates. The pull-down, the base footer and the integral footer are stacked, because the footers set the falling edges and their flicker is what the long channel is for. The pull-up is a single 20 nm device. A stacked pull-up loads its stage with two gates and a middle node, and it held the fastest band near 7 to 8 GHz at tt whatever its width, where 9.6 GHz is needed at tt for 7.0 GHz at ss. The proportional footer is a single device as well, because its gain then tracks the integral footer's over the corners.

The base footers take their gate, vbias, from vddosc through a 10 kOhm and 2 pF low-pass (8 MHz). Ripple at 100 MHz reaches vbias 12 times smaller, and slower supply changes are corrected by the loop. The time constant is 20 ns, so the ring comes within 1 % of its frequency 87 ns after a supply ramp at tt and 108 ns at ss (startup_ns below). The footers starve the ring lightly, and the integral footer carries a small share of the foot current. Kvi/f is about 0.55 /V at the window centre in every band, so Kvi is roughly proportional to f. The tuning curve rises with vint, slowly near 0.20 V, where the integral footer is below threshold, and faster towards 0.45 V.

Each stage carries a 6-bit binary bank of 14 fF units (14 to 448 fF). Each capacitor is switched to vss by an NMOS whose fin count follows its capacitance (38 fins for 14 fF), giving a time constant of about 2 ps. A higher band code switches in more capacitance, so code 0 is the fastest band. When a bit is off, a hold PMOS from the capacitor's bottom plate to the stage node conducts, since its gate is the same band bit. It holds the bottom plate at the stage's mean voltage (0.46 V at tt, probed in a variant run), settling within 5 to 10 ns, so no bank node ever floats and the ring's frequency does not depend on its history. The hold devices have one fin for every four units, at least one. Their time constant with the capacitor is a few nanoseconds, many ring periods, so at the ring frequency the off capacitor still sees its switch's drain in series. A tap inverter (8 p and 6 n fins) drives osc, and identical dummies sit on the other two stages.

The bank covers 2.31 to 11.1 GHz at tt, wider than 4 to 7 GHz because the ring spreads over the corners. The top band at ss runs about 0.76 times its tt frequency, and the bottom band at ff, where the bank capacitors are 10 % smaller, about 1.5 times.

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

Every device is 20 nm long. A stack is two devices in series named with A (top) and B (bottom).

| Devices (one per stage) | Fins | Gate | Role |
|---|---|---|---|
| NP1 to NP3 | 1026 | previous stage | Pull-up, single |
| NN1A/B to NN3A/B | 684 each | previous stage | Pull-down into the stage's foot node, stacked |
| NB1A/B to NB3A/B | 160 each | vbias (filtered vddosc) | Base footer, stacked |
| NI1A/B to NI3A/B | 108 each | vint | Integral footer, stacked |
| NQ1 to NQ3 | 12 | vprop | Proportional footer, single |
| CBsBb, NSsBb | 14 fF and 38 fins times 2^b | band b | Bank capacitor and its switch to vss |
| NHsBb | 1, 1, 1, 2, 4, 8 for b = 0 to 5 | band b | Hold PMOS from the bottom plate to the stage, on when the bit is off |
| NTP3, NTN3 | 8, 6 | stage3 | Tap to osc |
| NTP1, NTN1, NTP2, NTN2 | 8, 6 | stage1, stage2 | Dummies |
| RF, CF | 10 kOhm, 2 pF | | Bias filter for the base footers |

## Results

Every figure below is from the ring bench on the schematic netlists, at the corner of its column. The new figures come from `signoff sim signoff/txpll.toml ring --corner CORNER` with the serial bench of this revision. The old ones come from the pooled bench of the previous revision on the same netlists (`signoff sim` in a private copy of signoff/txpll.toml with the ring_drift row, as the README gave them). Gains are in GHz/V at the bands whose span middle is nearest 4, 6 and 7 GHz, whose frequency at vint 0.325 V is also given.

| Figure | Limit or target | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|---|
| fmin_ghz | at most 4.0 | 2.305 | 2.305 | 1.604 | 1.604 | 3.408 | 3.408 |
| fmax_ghz | at least 7.0 | 11.09 | 11.08 | 8.775 | 8.772 | 14.18 | 14.18 |
| overlap_min_pct | at least 5 (8 aimed at ss) | 8.20 | 8.19 | 5.77 | 5.77 | 9.59 | 9.61 |
| supply_jitter_pp_ps | at most 20 | 13.67 | 13.52 | 14.64 | 14.31 | 12.53 | 13.16 |
| drift_ppm | at most 20 (project row) | 2.23 | 0.49 | 6.32 | 1.71 | 3.65 | 0.87 |
| startup_ns | reported | 87.8 | 86.8 | 111.4 | 107.6 | 62.3 | 61.6 |
| bands nearest 4, 6, 7 GHz |  | 32, 15, 10 | 32, 15, 10 | 19, 7, 4 | 19, 7, 4 | 55, 30, 22 | 55, 30, 22 |
| f_4g_ghz, f_6g_ghz, f_7g_ghz |  | 3.886, 5.870, 6.883 | 3.886, 5.870, 6.883 | 3.863, 5.893, 6.743 | 3.864, 5.892, 6.741 | 3.881, 5.743, 6.778 | 3.882, 5.745, 6.778 |
| kvi_4g, kvi_6g, kvi_7g | about 3 at 6 GHz | 2.26, 3.24, 3.67 | 2.27, 3.23, 3.66 | 2.23, 3.07, 3.32 | 2.23, 3.06, 3.32 | 2.20, 3.14, 3.65 | 2.19, 3.15, 3.64 |
| kvp_4g, kvp_6g, kvp_7g | about 0.75 at 6 GHz | 0.572, 0.814, 0.912 | 0.571, 0.811, 0.907 | 0.488, 0.664, 0.716 | 0.489, 0.664, 0.715 | 0.643, 0.908, 1.050 | 0.634, 0.918, 1.053 |
| kv_ratio_4g, _6g, _7g (Kvi/Kvp) | within 10 % over bands and corners | 3.95, 3.98, 4.02 | 3.97, 3.99, 4.04 | 4.56, 4.62, 4.64 | 4.56, 4.61, 4.65 | 3.42, 3.46, 3.48 | 3.45, 3.43, 3.46 |
| supply_jitter_4g_ps, _6g_ps, _7g_ps |  | 12.18, 13.19, 13.67 | 12.12, 12.99, 13.52 | 12.71, 14.14, 14.65 | 12.44, 13.83, 14.31 | 11.92, 12.20, 12.53 | 12.10, 12.48, 13.16 |
| power_mw | about 4 at tt | 3.48 | 3.48 | 2.45 | 2.45 | 5.12 | 5.12 |

Every binding row and the drift row hold at the three corners, and the ring stays within about 2 ppm over 200 ns once its bias has settled. The previous ring drifted by about 690 ppm in 200 ns open loop (measured in the review of the first loop at tt, band 14, not with this bench). Two targets are missed. Kvi/Kvp is flat over the bands but spreads about 15 % either side of its mean over the corners, against 10 % aimed for, because vprop rests at vdd/2, which moves with the corner's supply, while the window centre does not. The least overlap at ss is 5.8 %, against 8 % aimed for (doc/notes/ring.md has the cause). The top band at ff reaches 14.2 GHz, so div_tspc must toggle at 14.2 GHz and ck4 reaches 3.55 GHz during a band search there.

Where the new bench moved a figure, the move comes from a shorter run and stays well inside the row's margin:

| Cut | Figures moved (old to new) | Margin left |
|---|---|---|
| band runs: 3 settling and 4 counted cycles from the kick with vdd at DC, in place of 4 and 12 after a 0.5 ns vdd ramp | fmin, fmax and overlap by under 0.3 % of their value; a scratch run of code 0 at vint 0.45 V at tt read 11.0868 GHz over the old window and 11.0833 over the new, and code 63 at 0.20 V 2.30542 and 2.30549 | range rows over 0.6 GHz, overlap 0.77 points at ss |
| gain runs: 3 and 8 cycles in place of 4 and 60 | Kvi by under 0.5 %, Kvp by up to 1.4 % (ff), within its numerical spread: runs of band 55 at ff whose steps differ by 0.005 % and 4 % read 0.632, 0.634 and 0.646 | targets only |
| ripple runs: two ripple periods after 1.5 ns in place of three | supply jitter by -0.15 ps at tt, -0.33 ps at ss and +0.63 ps at ff (the kick's step on vbias decays over the window, and a straight line through the edges leaves a different part of it over two periods than over three) | 5.7 ps at ss |
| drift: vbias started by .ic and 10 windows from 12 ns at 45 points a cycle, in place of a 100 ns wait and 30 windows at 40 points | drift_ppm from 2.23, 6.32, 3.65 to the new figures; the 200 ns row is the project row's | over 18 ppm |
| start-up: 170 ns with the final frequency over the last 20 ns, in place of 300 ns and 40 ns | startup_ns by -0.7 to -3.8 ns, since the final frequency is read earlier on the settling tail | reported |

![Ring bands at tt](plots/ring_tuning_tt.png)
![Ring bands at ss](plots/ring_tuning_ss.png)
![Ring bands at ff](plots/ring_tuning_ff.png)

Each plot is made from its corner's whole band table, from a run with `--every-band` (`make vco-bench CORNER=CORNER`), by `python3 scripts/plot_ring.py build/runs/CORNER/ring/ring_bands.csv --corner CORNER`.

The bench's time at each corner, from `/usr/bin/time` around `signoff sim signoff/txpll.toml ring --corner CORNER`, one corner at a time, on the shared 8-core machine with other benches running:

| Corner | CPU (user + sys) | Wall |
|---|---|---|
| tt | 587 s (9.8 min) | 587 s (9.8 min) |
| ss | 510 s (8.5 min) | 510 s (8.5 min) |
| ff | 718 s (12.0 min) | 717 s (12.0 min) |

The bench prints the time points and ngspice CPU seconds of each group of runs (old points from the previous bench for comparison):

| Runs | tt old points | tt new points | tt CPU s | ss old points | ss new points | ss CPU s | ff old points | ff new points | ff CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 128 band runs | 160 k | 69 k | 180 | 153 k | 68 k | 167 | 174 k | 73 k | 214 |
| 15 gain runs | 59 k | 11 k | 26 | 57 k | 10 k | 23 | 66 k | 12 k | 33 |
| 3 ripple runs | 108 k | 74 k | 118 | 106 k | 73 k | 118 | 107 k | 73 k | 130 |
| drift probe and drift run | 199 k | 65 k | 153 | 181 k | 61 k | 119 | 233 k | 73 k | 193 |
| start-up run | 69 k | 38 k | 108 | 57 k | 32 k | 81 | 88 k | 48 k | 146 |
| all | 595 k | 257 k | 585 | 554 k | 244 k | 508 | 668 k | 279 k | 715 |

## Bench

benches/ring.py runs its ngspice runs one after another, each in a folder of its own, and saves only v(osc) and i(vosc) (and vbias in the drift runs). Every run but the start-up run holds both supplies at DC and starts from a kick: .ic puts one stage mid-rail and sets div_tspc's dynamic nodes half and quarter, without which there is no operating point at ss, -40 C (doc/notes/ring.md). osc is loaded by one div_tspc (ck4 with 1 fF) and one outbuf, whose clkp and clkn each drive an INVx3_ASAP7_75t_L and 20 fF, all on vdd. The runs use trap with xmu 0.4 and trtol 1; a run that still stops on a too small step runs again with xmu 0.3, then 0.5, and the bench says so (at ss, -40 C bands 14, 59, 61 and 62 at vint 0.20 V and the start-up run did; at tt, ss and ff no run has).

1. Band table: bands at vint 0.20 V and 0.45 V with vprop at vdd/2 (ideal DC sources), two short runs a band at 50 points a cycle, each measured over 4 whole cycles (one divider group) after 3 settling cycles. The two end bands run first with lengths for the widest frequency each could have at any corner, and their periods set the length and step of the others, since the period is nearly linear in the code. fmin_ghz and fmax_ghz come from the end bands. overlap_min_pct is the least overlap over 4.0 to 7.0 GHz, so only the bands whose junctions can lie in that window are run: from the fastest band whose estimated slow end lies 10 % above 7.0 GHz to the slowest whose fast end lies 10 % below 4.0 GHz (pllsim/ring.py, window_codes). The run is widened a band at a time until the measured table brackets the window, a band wholly above 7.0 GHz at the fast side and one wholly below 4.0 GHz at the slow side, and the figures refuse a table that does not (bracketed). The bank adds equal steps of capacitance, so frequency falls with the code and such a table gives the figures of the whole one. At tt that is codes 5 to 41 and the end bands, 78 runs in place of 128. `make vco-bench` runs every band (`--every-band`) for the tuning-curve plots. The table goes to $SIGNOFF_DIR (or build/runs/CORNER/ring) as ring_bands.csv.
2. Gains at the bands whose span middle is nearest 4, 6 and 7 GHz: the frequency at vint 0.325 V with vprop at vdd/2, and with each control stepped 20 mV either way, over 8 cycles after 3. power_mw is the mean power drawn from vddosc (ring and tap) over those cycles at the band nearest 6 GHz.
3. Supply ripple at the same bands: 5 mVpp at 100 MHz on vddosc (`--ripple 5mVpp@100MHz`), controls held at the centre, 200 points a cycle, for two ripple periods after 1.5 ns. The figure is the peak-to-peak deviation of the rising edges of osc from a straight line through them, and supply_jitter_pp_ps is the worst of the three bands.
4. Drift at the band nearest 6 GHz, vint interpolated across that band's span for 6.0 GHz, vprop at vdd/2, 45 points a cycle. A probe of the same deck over 2 settling and 4 counted cycles reads the step that the kick couples onto vbias, and the drift run starts vbias by .ic that far below its operating point (-0.4850, -0.4082, -0.6603 mV at tt, ss and ff), so vbias has nothing left to settle: it moved +0.55, +1.29, +1.23 uV from the first window to the last. drift_ppm is the largest deviation of the frequency in 20 ns windows from the first window's, over 10 windows from 12 ns (after the bank's bottom plates have settled), each counting whole groups of four cycles, because div_tspc loads osc differently on each of its four input cycles.
5. Start-up at the same band and controls: both supplies ramp from zero over 1 ns, and the run lasts 170 ns at 25 points a cycle. startup_ns is the time from the start of the ramp until every later cycle is within 1 % of the mean frequency over the last 20 ns. It fails when that point is less than 40 ns before the end of the run.

The step limits are what the figures need. A band run at 40 instead of 50 points a cycle moves its frequency by 1400 to 2700 ppm (scratch runs of five bands from code 0 to 63 at tt). At 40 points a cycle the ff drift run's step pattern locked to the ring 55 ns in and moved the frequency by 50 ppm, which drift_ppm would have read (doc/notes/ring.md), so the drift run takes 45. The start-up run takes as many points at 20 points a cycle as at 25, because the truncation error sets its steps, and at 15 it stopped on a too small step at ff.

At ss, -40 C, a crossing that no row asks of the ring bench, the whole bench runs with vdd at DC (outside the sign-off, `CORNER=ss` with SIGNOFF_HEADER set to the ss header at .temp -40): fmin_ghz 1.579, fmax_ghz 8.629, overlap_min_pct 7.13, supply_jitter_pp_ps 17.71 (band 3; 15.60 and 17.10 at the bands nearest 4 and 6 GHz), drift_ppm 0.71, startup_ns 114.5 and power_mw 2.27, bands 18, 6 and 3 nearest 4, 6 and 7 GHz, in 634 CPU seconds. Four band runs and the start-up run stopped on a too small step with xmu 0.4 and ran through on the retry (bands 14 and 59 with 0.3, band 61, band 62 and the start-up run with 0.5). The supply jitter there leaves 2.3 ps to the 20 ps limit, the least of any condition run.

## Open points

osc swings to vddosc while div_tspc and outbuf run on vdd. The two supplies are equal today, but once vddosc is regulated below vdd, the divider's first stage will see a reduced input swing, and a level shift or a divider on vddosc will be needed.

The top band at ff (-40 C) runs at 14.2 GHz, above the 13.3 GHz of the previous ring, so div_tspc toggles at up to 14.2 GHz and ck4 reaches 3.55 GHz while a band search probes the fastest codes. The logic's counting domain must be timed for that, or the top of the range brought down.

The drift run's step pattern can lock to the ring at other steps than the one seen (doc/notes/ring.md). A drift_ppm made of one abrupt step to a frequency constant to 1e-8 is that, and the run should then be read at another step before the ring is blamed.

The bias resistor is 20 times smaller than in the previous ring, so its thermal noise on vbias is about 4.5 times larger in density, spread up to 8 MHz. This is not yet in a noise budget.
