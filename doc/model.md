# Model bench

The model bench measures every block on its schematic netlist at the corner, writes the parameter file of the real-number models (model/), and runs those models around the real `txpll_ctrl` in Verilator at N = 16, 20, 24 and 28. The logic calibrates itself there exactly as it will on silicon: it waits for the ring, searches the band, measures Kvi at the preset taps and trims icp. The bench then reads the closed loop's bandwidth and peaking from its response to a reference phase step, the lock time from reset release to the lock flag, and the random jitter from the noise budget (doc/budget.md). It is `python3 benches/loop.py --model`, the same script as the loop bench.

## Block runs

| Parameter | Run at the corner |
|---|---|
| ring_p0, ring_p1, ring_p2 | one run a band at vint 0.325 V (the preset), 2 settling and 4 counted cycles at 50 points a cycle, at every fourth code, code 63 and the bands of a binary search for 6 GHz (23 bands at tt); the period is fitted as a quadratic in the code |
| ring_a1, ring_a2 | three runs at the band nearest 6 GHz at vint 0.25, 0.325 and 0.40 V, 3 settling and 8 counted cycles |
| kvp_ratio | two runs with vprop 20 mV either side of its reference, same band |
| div_delay | one run of the whole oscillator (ring, both dividers, buffer, detector load, band lines on the logic's driver cells), ring edge to fb edge |
| ii_up, ii_dn, ii_slope | operating points of the pumps with vint held at 0.325 V, and at 0.25 and 0.40 V for the slope |
| iu, ip_offset, ip_mismatch | operating points of the proportional pump at icp 0 and 7 |
| ci, rp, cp, vprop_ref | an operating point and two AC runs of the lpf netlist (1 MHz and 1 GHz) |
| preset_low, preset_mid, preset_high, preset_tau | operating points with the preset on at each code, and an AC run of the switch into Ci |
| t_on | the pfd bench's deck with aligned edges, three cycles at a 2 ps step |
| ring_startup_s | the ring's bias filter (10 kOhm, 2 pF) with the corner's rscale and cscale |

The ring bench's deck is used for the ring runs (ring, TSPC divider, output buffer into the serializer's loads), so a band here is the same circuit as a band there. The table is fitted with one quadratic in the code, which misses single bands by up to 2.3 % at ss, because the binary bank is not exactly linear. That moves the model's band choice by at most one band; the gains that set the loop come from the runs at the chosen band.

## Bandwidth and peaking

After lock the model runs 1000 more reference cycles, then the reference steps 5 ps earlier, and every reference and fb edge is printed for another 1000 cycles. The same run without the step gives the baseline, and since the models are deterministic the two agree exactly before the step. The output phase step response g_k = 1 - (e_k - e0_k) / step gives the sampled closed-loop transfer

    H(f) = sum over k of (g_k - g_(k-1)) exp(-j 2 pi f k T)

from which the -3 dB bandwidth and the peaking (the largest gain above 0 dB) are read up to half the reference. A first-order loop with a known bandwidth and the linear model of model/loop.py are the tests (tests/test_closed_loop.py). With Cp ten times too large the same run gives about 4.5 dB of peaking, the planted fault `cp_ten_times`.

## Loop bench against the real-number models

The loop bench's model_error_pct compares the transistor runs' response to a 20 ps step with the real-number models' response from the same start (tests/model/step_from_lock.sv). The models there take the loop bench's own block runs: the ring fitted about its lock point, the pumps at that point, the filter, t_on and the divider delay. The logic holds the band, icp and ndiv from reset (SKIP_CAL with the calibrated codes as its overrides). model/loop.py stays as the loop's linear transfer function for the noise budget and for the cross-check printed beside each model run.

The loop bench takes its band as the logic searches it: the model bench's table runs (the same deck, length and step) at the preset's middle tap, for the two end bands and for the bands of a binary search, and of those the one nearest 6 GHz (pllsim/blocks.py, Ring.nearest). The tap is 0.325, 0.309 and 0.341 V at tt, ss and ff, and at N = 24 the search gives the band that the logic chose in the model bench at each corner (14, 6 and 28). At 0.325 V the nearest band at ss would be 7, and the loop bench's own open-loop deck with the dividers put 27 nearest at ff, so the tap and the deck both matter.

The loop bench runs its icp from the logic's own trim too. A cold start of the real logic around models whose ring is the fitted band's own sweep over 0.26 to 0.39 V gives the icp that the logic would choose in that band, and the pumps, the settling run and the transistor runs use it.

## Results

`signoff sim signoff/txpll.toml model --corner C` at each corner on this revision (schematic netlists, real-number models of them). Lock time is a stretch row. The logic's sequence takes the same reference cycles at every corner, and lock follows after 2.78 us when the first lock window passes and 2.91 us when it holds the phase acquisition (doc/logic.md, Start-up sequence).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_min_mhz, N = 16 to 28 | 7.829 | 7.543 | 8.502 | at least 6 |
| bw_max_mhz | 7.908 | 8.288 | 8.541 | at most 12 |
| peaking_max_db | 0.625 | 0.394 | 0.764 | at most 2 |
| lock_us, worst N | 2.909 | 2.909 | 2.909 | 3 (stretch) |
| rj_rms_ps, worst N (estimate, doc/budget.md) | 0.934 | 1.255 | 0.641 | at most 4 (3 stretch) |
| band and icp at N = 24 | 14, 2 | 6, 4 | 28, 1 | |
| icp at N = 16, 20, 24, 28 | 2, 2, 2, 2 | 5, 5, 4, 4 | 1, 1, 1, 1 | |
| linear model at N = 24 (model/loop.py), bandwidth and peaking | 8.079 MHz, 0.519 dB | 7.803 MHz, 0.316 dB | 8.726 MHz, 0.704 dB | |
| CPU minutes (blocks, real-number runs, noise) | 3.90 (2.75, 0.27, 0.88) | 3.39 (2.37, 0.26, 0.77) | 3.94 (2.82, 0.23, 0.89) | 6 |

The same bench with Cp entered as 4 pF (the fault `cp_ten_times`, in a patched copy at tt) gives a peaking of 4.53 dB at N = 16, so the peaking row fails as it must.

The block runs at N = 24 give, at tt, ss and ff: Ci 40.0, 44.0 and 36.0 pF, Rp 10.0, 12.0 and 8.0 kOhm, Cp 400, 440 and 360 fF, Ii 38.8, 30.9 and 50.7 uA, t_on 34.6, 45.5 and 26.9 ps, and a divider delay of 106.5, 144.7 and 80.3 ps. The period fit misses single bands by up to 1.50, 2.34 and 0.87 %.
