# Model bench

The model bench measures every block on its schematic netlist at the corner, writes the parameter file of the real-number models (model/), and runs those models around the real `txpll_ctrl` in Verilator at N = 16, 20, 24 and 28. The logic calibrates itself there as it will on silicon. The bench then reads the closed loop's bandwidth and peaking from its response to a reference phase step, the lock time from reset release to the lock flag, and the random jitter from the [noise budget](budget.md). It is `python3 benches/loop.py --model`, the same script as the [loop bench](loop.md).

## Block runs

| Parameter | Run at the corner |
|---|---|
| ring_p0, ring_p1, ring_p2 | one run a band at vint 0.325 V, 2 settling and 4 counted cycles, at every fourth code, code 63 and the bands of a binary search for 6 GHz, with the period fitted as a quadratic in the code |
| ring_a1, ring_a2 | the band nearest 6 GHz at vint 0.25, 0.325 and 0.40 V, 3 settling and 8 counted cycles |
| kvp_ratio | the same band with vprop 20 mV either side of its reference |
| div_delay | the whole oscillator (ring, both dividers, buffer, detector load, band lines on the logic's driver cells), ring edge to fb edge |
| ii_up, ii_dn, ii_slope | pump operating points with vint held at 0.325 V, and at 0.25 and 0.40 V for the slope |
| iu, ip_offset, ip_mismatch | proportional pump operating points at icp 0 and 7 |
| ci, rp, cp, vprop_ref | an operating point and AC runs at 1 MHz and 1 GHz of the lpf netlist |
| preset_low, preset_mid, preset_high, preset_tau | operating points with the preset on at each code, and an AC run of the switch into Ci |
| t_on | the pfd bench's deck with aligned edges, three cycles at a 2 ps step |
| ring_startup_s | the ring's bias filter (10 kOhm, 2 pF) with the corner's rscale and cscale |

The ring runs use the ring bench's deck, so a band here is the same circuit as a band there. On 583d0d4 one quadratic in all 64 codes missed single bands by up to 1.50, 2.34 and 0.87 % at tt, ss and ff, because the binary bank is not exactly linear. That moves the band choice by at most one, and the loop's gains come from the runs at the chosen band.

## Bandwidth and peaking

After lock the model runs 1000 more reference cycles, the reference then steps 5 ps earlier, and every reference and fb edge is printed for another 1000 cycles. The same run without the step is the baseline, and since the models are deterministic the two agree exactly before the step. The output's step response g_k = 1 - (e_k - e0_k) / step gives the sampled closed-loop transfer

    H(f) = sum over k of (g_k - g_(k-1)) exp(-j 2 pi f k T)

from which the -3 dB bandwidth and the peaking (the largest gain above 0 dB) are read up to half the reference frequency. tests/test_closed_loop.py checks this on a first-order loop and on the linear model of model/loop.py, which the noise budget also uses.

## Results

`signoff sim signoff/txpll.toml model --corner C` at each corner on 0931cc6, schematic netlists and the real-number models of them. The results table of the [README](../README.md#results) gives the later clean-clone CI of c9104a5.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_min_mhz, N = 16 to 28 | 7.829 | 7.543 | 8.502 | at least 6 |
| bw_max_mhz | 7.908 | 8.288 | 8.541 | at most 12 |
| peaking_max_db | 0.625 | 0.394 | 0.764 | at most 2 |
| lock_us, worst N | 2.909 | 2.909 | 2.909 | 3 (stretch) |
| rj_rms_ps, worst N (estimate) | 0.934 | 1.255 | 0.641 | at most 4 (3 stretch) |
| band and icp at N = 24 | 14, 2 | 6, 4 | 28, 1 | |
| icp at N = 16, 20, 24, 28 | 2, 2, 2, 2 | 5, 5, 4, 4 | 1, 1, 1, 1 | |
| CPU minutes (blocks, real-number runs, noise) | 3.90 (2.75, 0.27, 0.88) | 3.39 (2.37, 0.26, 0.77) | 3.94 (2.82, 0.23, 0.89) | 6 |

The logic's sequence takes the same cycles at every corner, and lock follows after 2.78 us when the first lock window passes and 2.91 us when it holds the phase acquisition ([Control logic, Calibration and lock](logic.md#calibration-and-lock)). The planted fault `cp_ten_times` enters Cp as 4 pF, and the bench on a patched copy of 583d0d4 then gave 4.53 dB of peaking at tt, N = 16, so the peaking row fails as it must.
