# Loop bench

The closed loop of about 600 BSIM-CMG devices costs about 5 s of CPU per simulated nanosecond at 50 points a ring cycle, so a run from presets to a settled static phase error on transistors alone takes hours a corner. The loop bench (benches/loop.py, pllsim/loop.py) therefore settles the loop with the ring and dividers replaced by a fitted phase integrator, and then starts two short runs with every block on transistors from the settled state. It runs at N = 24 (6.0 GHz) at each corner.

## Runs

1. **Block fits.** The filter gives Ci, Rp, Cp and vprop_ref from an operating point and two AC runs, and the pump currents come from operating points at the lock point, at the icp that the logic's own trim chooses around the fitted ring. The band is the one nearest 6.0 GHz at the preset's middle tap, as the logic searches it. Its tuning curve comes from three runs at the preset taps on the ring bench's deck. The ring with its dividers and loads then runs open loop on the PLL's own deck, with its band and ndiv lines on the logic's driver cells, and Newton steps bring vint for 6.0 GHz to 1e-5 there. Every such run starts the ring's bias and the off bank plates at the levels that a first 16 ns run reads, and the last gives the divider delay and the fall time of the counter's tcb.
2. **Held-ring runs.** The settling deck with fb held at exactly 250 MHz runs six reference cycles twice, with fb on the reference and at the error that the first run predicts. Their net charges per cycle give the static phase error at which the integral pump's charge balances, and so the lock state. The deck starts with the supply on and the detector held in reset by .ic.
3. **Settling run.** The detector, pumps, bias and filter are on transistors. The phase integrator emits a behavioural tcb with the fall time that the fit reads on the counter's own tcb, and a copy of div_count's fb driver, taken from the built netlist, drives fb from it, so the detector sees the fb edge of the whole PLL. The first held run reads that driver's delay against the reference drivers (+9.8, +13.4 and +7.5 ps at tt, ss and ff), and the settling run's start takes it out. The run starts from the predicted lock state with the reference 20 ps early and vint offset by the charge that the loop model (model/loop.py) says the correction will add. It runs in chunks of ten reference cycles at a 5 ps step limit and stops once the tail still to come is under 0.1 ps at two checks in a row, no earlier than ten cycles after the model's own trajectory from the same start is within 0.05 ps. The tail still to come is the movement between the last two ten-cycle windows over exp(10 T / tau) - 1, with tau the model's slow time constant. spe_ps is the mean error of the last ten cycles.
4. **Transistor runs.** Every block is on transistors, and txpll_ctrl itself drives every control line through the driver cells ([Control logic in the transistor decks](cosim.md)). They start from the settling run's last state, with the pumps at their operating point and the filter nodes offset by the steps that the supply ramp puts on them in a 1 ns run of the same deck. Two short probe runs place the reference on the first fb edges. One transistor run then has a 20 ps reference step after three cycles and lasts 14 reference cycles, and the other has no step and lasts 20, both at a 3.3 ps step limit.

Both transistor runs must show 24 ring cycles and 6 ck4 cycles between every pair of fb edges, and the logic's own count must be 6 in every cycle it counts whole. Their difference, the response to the step alone, must correct with the right sign. `locked` is 1 when these hold and the settling run has met its tail rule with every error of its last 40 cycles under 10 ps. The runs give power_mw, hold_drift_ps (the largest move of the run without the step from its first cycle), deterministic_jitter_pp_ps and model_error_pct (the largest difference between the step response and that of the real-number models around the logic from the same start, as a share of the step).

The fit uses the transistor runs' 3.3 ps step, so the ring's numerical frequency error is the same in both. The settling run keeps 5 ps, because at 10 ps its error moved by up to 2 ps in the first cycles against a 2 ps run, and past 15 ps the kit drivers stop ngspice on a too small step. How these starts were found is in the failure notes on [the first decks](failure_loop_first_decks.md), [the band choice](failure_loop_band.md), [the transistor runs' start](failure_loop_start.md), [the pump bias start](failure_loop_pump_start.md) and [the settling start](failure_settle_start.md).

## Results

The sign-off's loop rows (spe_ps, hold_drift_ps, power_mw, model_error_pct, logic_count_misses and the deterministic jitter) are in the [README's results](../README.md#results), each with its run. The table below gives the bench's other figures from `signoff sim signoff/txpll.toml loop --corner ...` at each corner on the schematic netlists of the revision after 871c07a, whose behavioural tcb reaches the fb driver through 1 kOhm.

| Figure | tt | ss | ff |
|---|---|---|---|
| band (preset tap, V), icp from the logic's trim | 14 (0.325), 2 | 6 (0.309), 4 | 28 (0.341), 1 |
| settle_cycles, settling run | 130 | 60 | 160 |
| settle_tail_ps, tail still to come | 0.081 | 0.027 | 0.082 |
| fb driver against the reference drivers, first held run (ps) | +9.78 | +13.42 | +7.53 |
| held-ring prediction of the static phase error (ps) | -0.220 | -0.515 | +0.600 |
| vint_lock_v, fit | 0.33155 | 0.29726 | 0.34975 |
| Kvi, Kvp (GHz/V), fit | 3.356, 0.823 | 2.524, 0.692 | 3.881, 0.936 |
| Ii, Ip (uA), pumps at the lock point | 38.78, 113.1 | 30.95, 108.6 | 50.55, 131.9 |
| ring_offset_ppm, transistor ring against its fit | -33.9 | -37.6 | -5.9 |
| step response one cycle after the step (ps) | 18.46 | 18.67 | 17.82 |
| settling run CPU (s per simulated ns) | 0.74 | 0.74 | 0.77 |
| transistor run CPU (s per simulated ns) | 4.29 | 3.63 | 5.41 |

The run without the step moves by 1.2 and 1.0 ps at tt and ff over its 20 cycles. At tt it climbs steadily towards about +0.85 ps, which is the error at which the proportional path makes up the transistor ring's 34 ppm against its fit (Ip Rp fref is 0.28 mV of vprop a picosecond of error, and 34 ppm at 6 GHz needs 0.25 mV at this Kvp). With the counter's earlier 2-fin driver the transistor detector balanced near -1.27 ps at tt (exploratory front-end run), about 1.2 ps earlier than that settling run's -0.09 ps, and the two offsets cancelled to a move of 0.21 ps. At ff the ring is within 6 ppm of its fit, and the run rises from -0.78 ps in its first cycle to +0.23 ps, near the front end's own zero crossing of +0.32 ps, while the settling run at its 5 ps step settled at -0.33 ps.

The static phase error depends on where in the control range the loop locks, and that dependence is not yet swept (pending as check.spe_lock_window).

## The whole loop on transistors

`make loop CORNER=tt` (benches/loop_full.py) runs every block on transistors from presets at N = 24 until the tail still to come is under 0.1 ps (after at least 100 cycles) or its cycle limit, outside CI.

It has been run once, at tt, on the schematic netlists of the first loop bench run, whose pumps were still being designed (before 3a0ed06), with a limit of 300 cycles. It chose band 14 with a vint preset of 0.34574 V. The ten-cycle mean error went from -4.88 ps at cycle 30 to +2.96 ps at cycle 150 and back to +0.54 ps at cycle 290, with a tail estimate of 0.3 to 1.5 ps at every check after cycle 150. The run was stopped at cycle 290, short of its stop rule, to free the machine for a sign-off run, so its last value is not a static phase error. The drift was slower than the loop's slow pole. Its likely cause, not shown by a run, was the ring's bias filter of that time, 200 kOhm and 2 pF, which became 10 kOhm and 2 pF after the first loop's review (Design review, case V6). `make loop` has not been run on today's netlists, so spe_ps remains a figure of the settling run.
