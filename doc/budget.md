# Noise budget

The random jitter figure (rj_rms_ps) is an estimate from simulated sensitivities and device noise, since no transient carries noise. We take each block's noise from .noise runs of its schematic netlist in lock, shape it by the loop's linear transfer functions (model/loop.py), add the sources in power and integrate the output edge time from 100 kHz to 100 MHz. pllsim/noise.py makes the runs and model/budget.py does the arithmetic.

## Sources and their paths

The reference reaches the output edge through L / (1 + L), with L the sampled loop gain at the divide ratio, and everything that moves the ring through 1 / (1 + L). f0 is N fref.

| Source | Run | Open path to the output edge (s) |
|---|---|---|
| reference | assumed, -150 dBc/Hz white at 250 MHz | 1, closed by L / (1 + L) |
| integral pump | .noise of the pumps and bias | Kvi / (s^2 Ci f0) |
| proportional pump | the same deck, at the trimmed icp | Kvp Rp / (s f0 (1 + s Rp Cp)) |
| Rp and its reference | .noise of lpf | Kvp / (s f0) |
| ring, white and flicker | kicks and stage points | 1 / s |
| ring bias filter | .noise of vbias | Kvb / (s f0) |
| output buffer | DC points through each transition | 1, not corrected |

The pumps deliver current only while the detector's pulses are on, so their current PSDs are scaled by the duty t_on fref (0.86 % at tt). That is right for white noise and an upper bound for flicker.

The ring's impulse sensitivity h comes from two kicked transients of the ring leaf, loaded as in the PLL at the model's band for N = 24, with 32 kicks of 1 fC into stage1 and opposite signs in the second run. The device noise comes from .noise runs at 32 DC points of stage1's cycle. We combine the two as in A General Theory of Phase Noise in Electrical Oscillators (Hajimiri and Lee), and the three alike stages give three times stage1's rate. The ring measured at 6 GHz is carried to every N, since a band with more capacitance keeps nearly the same current and edge-time PSD.

Not counted are the detector, the dividers, the reference drivers, the supplies, the ring's tap inverter and dummies, the pumps' correlation through pump_bias and the preset path's leakage. The pump and filter noise comes from DC operating points, not from a periodic noise analysis.

## Results

The sources are from the model bench on 583d0d4 (`signoff sim signoff/txpll.toml model --corner C`, schematic netlists) at N = 24. The rj_rms_ps row is the worst N from the same bench on 0931cc6, N = 16 at tt and ff and N = 28 at ss, by under 1 % over N = 24.

| Source, rms from 100 kHz to 100 MHz (fs) | tt | ss | ff |
|---|---|---|---|
| band, icp at N = 24 | 14, 2 | 6, 4 | 28, 1 |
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

The estimate at ss, the worst corner, is 1.26 ps against 4 ps (3 ps stretch). The ring's bias filter is the largest term at every corner. Its 10 kOhm resistor puts about 13 nV/rtHz on vbias, which the base footers turn into frequency noise at about 5.5 GHz/V near the loop bandwidth. By the same arithmetic, not simulated, a 20 pF filter capacitor in place of 2 pF would bring that term to about 0.27 ps and the total to 0.64 ps at tt.

The free ring at 6 GHz has -84.9, -83.3 and -88.1 dBc/Hz at 1 MHz offset at tt, ss and ff (pllsim.noise with the model parameter files, N = 24, on 583d0d4). The plot shows the sources at tt, N = 24, as phase noise at 6 GHz (`make budget`).

![Phase noise at tt](plots/phase_noise_tt.png)

## Checks

The kicks were run once more at tt on 583d0d4 with `--check-kicks`. At 3 fC the sensitivity's rms and mean moved by under 0.1 %, and at 200 points a cycle its rms moved by 0.6 %. The sensitivity and the stage points reproduce the ring's gains against the model's parameter file with the right sign and 7 to 15 % high at every corner (Kvi 2.990 against 2.803 GHz/V at tt), so the ring's terms are more likely overstated than understated. Two noise tests are listed as misses in the [README](../README.md#tests).
