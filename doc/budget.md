# Noise budget

The random jitter figure (model.rj_rms_ps) is an estimate from simulated sensitivities and device noise. No transient carries noise. We take each block's noise from ngspice .noise runs of its built schematic netlist at its operating point in lock, shape it by the loop's linear transfer functions from model/loop.py, add the sources in power and integrate the PSD of the output edge time from 100 kHz to 100 MHz. pllsim/noise.py makes the runs at one corner, model/budget.py does the arithmetic, and scripts/budget_plot.py draws the record.

## Sources and their paths

The loop closes through the sampled loop gain L of model/loop.py (sampled_open_loop) at the divide ratio's LoopParameters. The reference reaches the output edge through L / (1 + L), and everything that moves the ring through 1 / (1 + L). The open paths from a pump current or a vprop voltage to the output edge are the parts of the same loop gain after the detector (open_loop without the detector gain Ii fref or Ip fref), built as transfer functions with the control package. f0 is N fref.

| Source | Run | Enters as | Open path to the output edge (s) |
|---|---|---|---|
| reference | assumed, see below | edge time | 1, closed by L / (1 + L) |
| integral pump | .noise of pump_bias, cp_int and cp_prop, both cp_int sources steered to vint, vint held at its lock value | current into vint, times the duty | Kvi / (s^2 Ci f0) |
| proportional pump | the same deck, both cp_prop sources steered to vprop at the trimmed icp, vprop held at vprop_ref | current into vprop, times the duty | Kvp Rp / (s f0 (1 + s Rp Cp)) |
| Rp and its reference | .noise of lpf with vint held and vprop free | voltage on vprop | Kvp / (s f0) |
| ring, white and flicker | kicked transients and stage points of the ring leaf | edge-time rate | 1 / s |
| ring bias filter | .noise of vbias in the ring leaf, its gain from the ring's sensitivity | voltage on vbias | Kvb / (s f0) |
| output buffer | outbuf at DC points through each transition | edge time, outside the loop | 1, not corrected |

The pumps deliver current only while the detector's pulses are on, t_on in each reference period. The budget therefore multiplies their current PSDs by the duty t_on fref (0.86 % at tt). That is right for their white noise. For flicker it is an upper bound, since a slow current's charge per cycle goes as the duty squared. With both sources of a pump on, as in lock, the bias noise that the two sources share cancels. The integral pump's output noise is 6.5 pA/rtHz at tt with both on, against 15.1 and 16.1 pA/rtHz with the up or the down source alone.

The reference is assumed to have a white phase-noise floor of -150 dBc/Hz at 250 MHz, its source and its drivers together, and no close-in noise inside the band. That is an edge-time PSD of 8.1e-34 s^2/Hz, and it reaches the output as 27.6 dB more phase noise at 6 GHz inside the loop bandwidth. budget.jitter takes the floor as reference_dbc.

## The ring

The ring leaf runs as in the whole PLL, with div_tspc on osc, and outbuf with an INVx3_ASAP7_75t_L and 20 fF on each of clkp and clkn, at the band, vint and vprop that the model chose for N = 24. Its impulse sensitivity comes from charge kicks into stage1. An unkicked run of 1.5 ns gives the period and the waveforms. Two runs then carry 32 kicks of 1 fC each (2 ps triangles), 2 + 1/32 cycles apart, so that the kicks step through the cycle. Neighbouring kicks have opposite signs, and the second run has every sign swapped. Half the difference of the two runs' crossings is then the response to the charge alone. The step pattern that the kicks' breakpoints leave (4 to 48 fs a kick against a run without the kick source, in an exploratory run at tt) and the response's second order are the same in both runs and cancel. Each kick's shift is read from the crossings of all three stage nodes, each found on the cubic through its four nearest samples, from 1.25 cycles after the kick to a tenth of a cycle before the next, less the shift before it. The runs use 100 points a cycle.

The device noise comes from 32 DC points of stage1's cycle, with stage3 and stage1 held at their values in the unkicked run and the foot and bank nodes free. At each point a 2 x 2 DC sweep of vint and vprop gives stage1's current and its change with either control, and .noise with stage1's held current as output gives every device's contribution. A device's white PSD is read at the ring frequency, since the bank switches reach stage1 only through their capacitors, and its flicker at 1 MHz, with the exponent from 100 kHz and 1 MHz (1.000 at every corner). The devices counted are those whose channel ends on stage1 or on its stack, foot and bank nodes.

We combine them as in A General Theory of Phase Noise in Electrical Oscillators (Hajimiri and Lee), with the sensitivity h in seconds of edge shift a coulomb. White noise of PSD S(x) over the cycle gives the edge-time rate a white PSD of the cycle mean of h^2 S. Each device's flicker is a stationary source scaled by its bias through the cycle, so it gives the square of the cycle mean of h times its own scaled amplitude. A device that conducts only while h is positive and one that conducts only while h is negative thus add, where one node-wide source would cancel. The three stages are the same circuit with equal loads (the tap on stage3, dummies on the others), so the rates are three times stage1's. The free ring's edge-time PSD is the rate PSD over (2 pi f)^2.

The base footers take vbias from vddosc through RF and CF, and RF's thermal noise moves all three stages together. Its size at stage1 comes from RF's share of stage1's noise at 100 kHz against vbias's own .noise, with the sign of the integral footer's gain. The same cycle mean of h times the current's change gives the ring's gain from any control, Kv = -3 f0 mean(h g). For vint and vprop it can be set against the gains of the model's parameter file, in the table under Checks.

The ring is measured at the band for 6 GHz only. A band with more capacitance runs at nearly the same current, so its frequency and its charge per swing change in inverse proportion, and its edge-time PSD stays the same to first order. The budget carries the ring's edge-time rate PSD and its bias gain unchanged to every divide ratio, so its phase noise in dBc/Hz moves by 20 log10 (f0 / 6 GHz).

## Output buffer

The first inverter's input x moves through a ramp of about 70 mV around its switching point while the first inverter switches (0.328 to 0.398 V at tt). Each node of the chain to clkp (y, z, w, p1, p2, clkp) is taken through its 10 to 90 % transition after an osc rising edge of the unkicked run, at five DC points with every chain node held at its value there. x is set through its own Rf from the held y by a noiseless current, so Rf, Rin and Cc stay in place. At each point the node's held current moves it and its noise current at the ring frequency is the noise. Half the noise PSD's integral over the transition is the noise charge, which over the node's capacitance (the held current's charge over the swing) is the output noise and, over the node's slope at mid-swing, the jitter. The nodes add in power into a white jitter for each clkp edge, whose PSD is 2 sigma^2 / f0 and which the loop does not correct.

## What is left out

The detector, both dividers and the reference drivers add no noise here. The supplies are clean. The tap inverter and the dummies are not counted, nor the correlation of the two pumps through pump_bias, nor the preset path's leakage noise on vint. The pump and filter PSDs come from their DC operating points in lock, and the ring's from DC points with its foot nodes at their DC values, not from a periodic noise analysis.

## Results

The model bench (`signoff sim signoff/txpll.toml model --corner C` on this revision) runs the budget at each corner with its own block runs and the logic's own trim at each N. The noise comes from the schematic netlists. The sources below are at N = 24; the row figure rj_rms_ps is the worst N, which is N = 16 at tt and ff and N = 28 at ss, by under 1 % in each case.

| Loop at N = 24, model bench | tt | ss | ff |
|---|---|---|---|
| band, icp | 14, 2 | 6, 4 | 28, 1 |
| vint (V) | 0.3156 | 0.2739 | 0.3343 |
| t_on (ps) | 34.6 | 45.5 | 26.9 |

| Source, rms from 100 kHz to 100 MHz (fs), N = 24 | tt | ss | ff |
|---|---|---|---|
| reference, assumed | 94 | 90 | 100 |
| integral pump | 51 | 45 | 50 |
| proportional pump | 171 | 242 | 129 |
| Rp and its reference | 143 | 150 | 126 |
| ring, white | 474 | 722 | 317 |
| ring, flicker | 147 | 170 | 118 |
| ring bias filter | 732 | 942 | 494 |
| output buffer | 114 | 207 | 72 |
| total at N = 24 (ps) | 0.926 | 1.253 | 0.639 |
| rj_rms_ps, worst N (ps) | 0.934 | 1.255 | 0.641 |

The specification's limit is 4 ps rms at the worst corner, with 3 ps as the stretch. The estimate at ss, the worst, is 1.26 ps. The ring's bias filter is the largest term at every corner: its 10 kOhm resistor puts about 13 nV/rtHz on vbias, and the base footers turn that into frequency noise near the loop bandwidth. A larger filter capacitor would cut it (20 pF instead of 2 pF would take it to about 0.27 ps at tt, by the same arithmetic, not simulated), but the budget has room without it.

| Free ring at 6 GHz, 1 MHz offset (dBc/Hz), pllsim.noise with the model parameter files at N = 24 | tt | ss | ff |
|---|---|---|---|
| white device noise | -92.6 | -89.6 | -95.6 |
| flicker | -97.1 | -97.4 | -97.9 |
| bias filter | -86.1 | -84.7 | -89.5 |
| all three | -84.9 | -83.3 | -88.1 |

The base footers (NB, on vbias) carry 75 to 90 % of the ring's flicker at every corner and the pull-up NP1 most of the rest. Each clkp edge gets 0.63, 1.13 and 0.39 ps rms from the buffer at tt, ss and ff, 87 to 89 % of it in power from the first inverter.

doc/plots/phase_noise_tt.png shows the sources and total at tt, N = 24, as phase noise at 6 GHz. `make budget` runs the model bench at tt and draws it from the bench's record with scripts/budget_plot.py.

![Phase noise at tt](plots/phase_noise_tt.png)

## Checks

The kick measurement was run once more at tt with `--check-kicks` (the same command without --record), which repeats the kicked runs at 3 fC and at 200 points a cycle. The sensitivity's rms sets the white part and its mean the flicker and control parts.

| Kicks, tt | rms of h (s/C) | mean of h (s/C) | largest difference from the first, share of the peak | CPU (s) |
|---|---|---|---|---|
| 1 fC, 100 points a cycle | 173.82 | 61.67 | | 38.4 |
| 3 fC, 100 points a cycle | 173.82 | 61.69 | 0.21 % | 32.7 |
| 1 fC, 200 points a cycle | 172.85 | 61.65 | 3.8 % | 58.6 |

The difference at 200 points a cycle is largest on the steep side of the peak, where the kicks of the two runs land at slightly different phases. Its rms, and so the white part, moves by 0.6 %.

| Gain from the sensitivity against the parameter file (GHz/V) | tt | ss | ff |
|---|---|---|---|
| Kvi | 2.990 against 2.803 | 4.048 against 3.544 | 3.577 against 3.161 |
| Kvp | 0.896 against 0.784 | 0.732 against 0.667 | 0.993 against 0.863 |
| Kvb, on vbias (no other run measures it) | 5.50 | 5.22 | 4.65 |

The sensitivity and the stage points reproduce the ring's gains with the right sign and to 7 to 15 %, high at every corner, so the ring's own terms are more likely overstated than understated. The gain on vbias from RF's share of the noise agrees with a DC sweep of a source on vbias at eight points of the tt cycle to four digits (an exploratory deck).

The kit's BSIM-CMG through OSDI gives thermal and flicker noise in .noise, each device's split into its thermal and 1/f parts (tests/test_noise.py runs one device).

## Verification time

CPU seconds (user and system) of each group, one ngspice run at a time. tt ran three times and ss and ff twice while the decks were finished, with the same figures each time, and the table gives the last runs, whose records hold the results above (the tt record drew the plot). The same groups took up to 52 s a corner in the earlier runs, with other runs on the machine.

| Group | tt | ss | ff |
|---|---|---|---|
| pumps (operating point, then three states) | 3.0 | 3.5 | 5.8 |
| filter | 0.1 | 0.1 | 0.1 |
| ring transients (unkicked and two kicked) | 33.0 | 29.0 | 34.7 |
| ring stage points | 5.1 | 4.8 | 5.1 |
| buffer | 0.2 | 0.2 | 0.1 |
| total | 41.3 | 37.4 | 45.8 |

## Findings

The ring's bias filter is the largest source at every corner. RF (10 kOhm) puts 13 nV/rtHz on vbias at tt, which the base footers turn into frequency noise at about 5.5 GHz/V, and the filter's corner near 8 MHz lies where the loop has stopped correcting. The same sources with a filter corner ten times lower (CF of 20 pF) would give 0.27 ps from it and 0.64 ps in all at tt, and 0.88 ps at ss (arithmetic on these runs, not simulated).
