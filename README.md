# Transmit clock PLL

This is the transmit clock PLL of a 12 Gb/s half-rate serializer: a dual-path charge-pump PLL on ASAP7 LVT FinFETs at 0.7 V that makes 4.0 to 7.0 GHz from a 250 MHz reference. Its integral pump is current-compensated. The pump's bias senses the pump output voltage and adds a correction current, delta V over a resistor, that cancels the up/down mismatch caused by channel-length modulation. This is a pre-layout design on predictive models.

```
          +-------+  upb,dn  +--------+ vint  +------+
ref ----->|       |--------->| cp_int |---+-->|      |        +--------+
          |  pfd  |          +--------+   Ci  |      |  osc   |        |--> clkp
   fb --->|       |--------->| cp_prop|--+--->| ring |---+--->| outbuf |--> clkn
   |      +-------+ up..dnb  +--------+  Rp,Cp|      |   |    +--------+
   |                       icp[2:0] ^   vprop +------+   |
   |                                |        band[5:0]^  |
   |  +-----------+   +-----------+ |                 |  |
   +--| div_count |<--| div_tspc  |<---------------------+
   fb |  /4../7   |ck4|    /4     |
      +-----------+   +-----------+
            ^ ndiv[1:0]
```

The loop divides by N = 4 x (4 + ndiv), so N is 16, 20, 24 or 28 for 4, 5, 6 or 7 GHz. The ring's integral input `vint` sits on a grounded 40 pF capacitor, and its proportional input `vprop` on 10 kOhm to a reference with a 0.4 pF ripple capacitor, so the loop's zero lives in the oscillator and the proportional gain can be trimmed alone. Every device has the kit's one drawable gate length, 20 nm, and a longer channel is a series stack (tests/test_netlist.py fails on any other length in a built netlist). The control logic txpll_ctrl (rtl/, doc/logic.md) starts the PLL, searches the band, measures Kv, trims icp and watches lock; its real-number models (model/) close the loop around it in the logic bench. The model bench (doc/model.md) measures every block at each corner into those models, lets the logic calibrate itself at N = 16 to 28 and reads the bandwidth, peaking and lock time, and its noise budget (doc/budget.md) estimates the random jitter. In the loop bench's transistor runs the logic itself drives every control line through d_cosim (doc/cosim.md).

## Results

Every figure comes from the schematic netlists (no layout exists), from the clean-clone `.ci/run` of commit c9104a5 (signoff run of every bench at every corner). The blocks are those of the landing before, and the block benches gave the same figures, the ring bench's from its shorter band table included. The loop and model figures moved with the logic's new sequence and trim (icp 4 at ss where it was 3) and with the loop bench's new ring fit. Rows that are not met, and parts not built, stand in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| range_low, fmin_ghz | at most 4.0 GHz | 2.305 | 1.604 | 3.408 | ring bench | met |
| range_high, fmax_ghz | at least 7.0 GHz | 11.08 | 8.772 | 14.18 | ring bench | met |
| band_overlap, overlap_min_pct | at least 5 % | 8.19 | 5.77 | 9.61 | ring bench | met |
| supply_jitter_pp_ps (5 mVpp, 100 MHz on vddosc, controls held) | at most 20 ps | 13.52 | 14.31 | 13.16 | ring bench, noiseless transient of two ripple periods | met |
| ring_drift, drift_ppm (project row) | at most 20 ppm | 0.49 | 1.71 | 0.87 | ring bench, 20 ns windows over 200 ns | met |
| pump_mismatch, mismatch_pct (0.20 to 0.45 V, no trim) | at most 3 % | 0.383 | 0.302 | 1.127 | pump bench | met |
| pump_charge_offset, charge_offset_ps (project row) | at most 0.7 ps | 0.134 | 0.645 | 0.685 | pump bench | met, thin at ff |
| pump rows at -40 C and 0.665 V (project rows) | 3 % and 0.7 ps | 0.700, 0.154 | 0.652, 0.262 | 0.791, 0.547 | pump bench with `at` | met |
| pump_mismatch_sigma, mismatch_sigma_pct (project row) | at most 3 % | 1.208 | 1.002 | 1.448 | pump_mc bench, 32 seeds | met |
| front_end_charge_offset, charge_offset_ps (project row) | at most 1.0 ps | 0.27 | 0.40 | 0.56 | front_end bench, nominal | met |
| duty_low and duty_high | 45 to 55 % | 47.56 to 53.07 | 47.60 to 52.85 | 46.75 to 53.63 | buffer bench, nominal and 50 seeds at the worst condition | met |
| lock_typical and lock_corners, locked | 1 | 1 | 1 | 1 | loop bench | met |
| static_phase_error, spe_ps | -2 to 2 ps | -0.088 | -0.109 | -0.308 | loop bench, settling run (behavioural ring and dividers) | met |
| loop_hold, hold_drift_ps (project row) | at most 2 ps | 0.21 | 1.50 | 0.31 | loop bench, transistor run without the step | met |
| power, power_mw (6.0 GHz) | at most 20 mW | 4.479 | 3.186 | 6.511 | loop bench, transistor run without the step | met (tt row) |
| model_agreement, model_error_pct | at most 20 % | 6.49 | 3.16 | 5.99 | loop bench, step response against the real-number models around the logic | met |
| bandwidth_low, bw_min_mhz (N = 16 to 28, after the logic's trim) | at least 6 MHz | 7.833 | 7.527 | 8.503 | model bench, real-number models of the schematic | met |
| bandwidth_high, bw_max_mhz | at most 12 MHz | 7.908 | 7.546 | 8.544 | model bench | met |
| peaking, peaking_max_db | at most 2 dB | 0.604 | 0.453 | 0.764 | model bench | met |
| random_jitter, rj_rms_ps (100 kHz to 100 MHz, worst N) | at most 4 ps (3 stretch) | 0.932 | 1.260 | 0.642 | model bench, estimate from .noise and charge-kick runs (doc/budget.md) | met |
| lock_time, lock_us (stretch, band search included) | at most 3 us | 2.909 | 2.909 | 2.909 | model bench, real logic around the real-number models | met, stretch (gates nothing) |
| logic_bench, failures | 0 | 0 of 42 cases (tt, ss and ff parameters in one run) | | | logic bench, RTL around the real-number models | met |
| logic_reset, unknown_outputs | 0 | 0 | | | logic bench, Icarus reset test | met |
| logic slack and routing | | | | | flow bench | not built, pending |

Also printed, not rows: the pump_mc spread of the integral pump's charge offset (2.27, 2.66 and 1.85 ps at one sigma, pending as check.charge_offset_spread), the front_end seeds' spread of the same offset with the detector (1.71, 2.14 and 1.34 ps), the proportional pump's net charge per cycle with overlapping 40 ps pulses (-0.61, -0.44 and -0.89 fC), the deterministic jitter of the locked transistor run (0.446, 0.436 and 0.447 ps peak to peak of the ring period, a noiseless run, so no random jitter) and logic_count_misses, the reference cycles in which txpll_ctrl's own ck4 count in the transistor runs was not N/4 (0 at every corner). doc/design_review.rst keeps every review finding with the run that covers it.

## Verification time

Each bench runs its ngspice runs one after another, and signoff runs the benches side by side, one core each. The table gives each bench's wall time at each corner in the clean-clone `.ci/run` of commit c9104a5, from its run folder's first and last file, which for a bench of one process at a time is its CPU time, against the plan's share. Each bench's `minutes` in signoff/txpll.toml is at least three times its longest time there.

| Bench | tt | ss | ff | Share a corner | minutes |
|---|---|---|---|---|---|
| ring | 10.8 | 8.8 | 13.5 | 10 | 46 |
| pump | 1.0 | 1.0 | 1.1 | 2 | 4 |
| pump at -40 C, 0.665 V (`at`) | 0.9 | 0.9 | 0.9 | with the pump's | 4 |
| pump_mc | 3.5 | 3.2 | 3.3 | 3 | 13 |
| front_end | 2.1 | 2.0 | 2.0 | 3 | 6 |
| buffer | 2.4 | 2.3 | 2.5 | 2.5 | 9 |
| loop | 23.6 | 27.3 | 27.4 | 18 | 100 |
| model | 2.4 | 2.2 | 2.5 | 3.5 | 18 |
| logic (once, no corners) | 0.7 | | | 1 | 4 |

The loop bench is the longest path. It starts 3.3 to 3.5 minutes after the sign-off, once the ring, pump and pump_mc benches that come before it in the row order free their cores, and at ff it spends its 27.4 minutes on the block runs and the ring fit (2.9), the logic's calibration and the held-ring runs (1.3), the settling run (6.2, 100 cycles), the probes of the transistor runs (2.4) and the two transistor runs (14.6, 58 and 82 simulated ns at 6.3 CPU-seconds a nanosecond, against 5.3 at tt and 4.1 at ss). At ss the settling run needs its 200 cycles. The ring at ff covers the most bands that bracket the overlap window, and its start-up run is the longest there. The faults run after every bench has ended, one after another: cp_sense_swapped reruns the pump bench at three corners and its `at` case, band_search_sign the logic bench once and cp_ten_times the model bench at three corners, 4.4 minutes in all.

`time bash .ci/run` on a clean clone with an empty HOME, nothing else running on the 8 cores, took 32.2 minutes and 135.7 CPU-minutes for commit 6136470 (loop bench 23.7, 18.0 and 25.0 minutes at tt, ss and ff; ring 9.1, 7.4 and 11.6; model 2.0, 1.9 and 2.3; faults 4.3), after the settling and held-ring runs began to start with the supply on and the detector in reset (settling cycles 140, 80 and 90). The table above is from the run before it. `time bash .ci/run` on a clean clone with an empty HOME, nothing else running on the 8 cores, took 35.3 minutes and 157.8 CPU-minutes (user and system, pip and the tests included) for commit c9104a5, against 50.7 minutes for the landing before. It ended SIGNOFF OPEN with the three faults caught and printed the figures of the tables here. The cuts that made it, with no row measuring less: the loop bench fits its ring from the band's three preset-tap runs on the ring bench's deck and two or three centre runs on its own deck, in place of a sweep, a plate run, five fit points and the Newton runs (about 4 minutes a corner), and measures the detector's on-time and the preset taps once; the model bench fits the ring's period to every fourth band (its blocks took 69 to 85 CPU-seconds in place of about 220); the ring bench runs the bands that bracket the overlap window (78 of 128 runs at tt, the same figures); the logic's shorter sequence shortens every real-number run. CI is still over the 30 minutes and 150 CPU-minutes aimed, which is listed in signoff/pending with its cause.

## Blocks

| Leaf | Schematic | Description |
|---|---|---|
| pfd | analog/leaves/pfd.sch | doc/pfd.md |
| pump_bias, cp_int, cp_prop | analog/leaves/pump_bias.sch, cp_int.sch, cp_prop.sch | doc/pump.md |
| lpf | analog/leaves/lpf.sch | doc/lpf.md |
| ring | analog/leaves/ring.sch | doc/ring.md |
| div_tspc, div_count | analog/leaves/div_tspc.sch, div_count.sch | doc/div.md |
| outbuf | analog/leaves/outbuf.sch | doc/outbuf.md |
| txpll_ctrl (logic) | rtl/*.sv, one module a file | doc/logic.md |
| real-number models | model/txpll_*.sv, parameters in tests/cases/model_tt.txt, model_ss.txt, model_ff.txt | doc/logic.md |
| model bench | benches/loop.py --model, pllsim/blocks.py, model/closed_loop.py | doc/model.md |
| noise budget | pllsim/noise.py, model/budget.py | doc/budget.md |
| co-simulation of the logic | rtl/cosim/txpll_cosim.v, pllsim/cosim.py | doc/cosim.md |

The upper level analog/txpll.sp is hand-written SPICE. `make netlist` netlists every leaf with xschem (scripts/netlist.py), which writes each resistor as R*{rscale} and each capacitor as C*{cscale}, adds junction areas to every device and puts a wire load of 0.15 fF (the parameter cwire_BLOCK) from every leaf net to vss. The leaves are still written by the scripts in scripts/schematics rather than drawn, which is listed in signoff/pending.

## The loop bench

The closed loop of about 600 BSIM-CMG devices costs about 5 s of CPU per simulated nanosecond at 50 points a ring cycle, so a run from presets to a settled static phase error on transistors alone takes hours a corner. The sign-off therefore uses two runs at each corner, and every figure names its run.

1. Block fits at the corner. The filter gives Ci, Rp, Cp and vprop_ref from an operating point and two AC runs. The band is the one nearest 6.0 GHz at the preset's middle tap in the model bench's own table runs (the two end bands and a binary search, on the ring bench's deck), as the logic searches it. Three runs of that band on the ring bench's deck at the preset taps give the shape of its tuning curve: the first estimate of vint, and Kvi and its curvature at the fitted vint. They also give the logic's calibration its ring. The ring with its dividers and loads then runs open loop on the whole PLL's own deck, its band and ndiv lines on the logic's driver cells (INVx2_ASAP7_75t_L). That deck runs about 1 % slower than the ring bench's, so only its own runs set vint. The first, 16 ns long, reads the step that the kick puts on the ring's bias and the level of the off bank plates once they have settled, and every later run starts both there. Newton steps on the curve's slope bring vint for 6.0 GHz to 1e-5, read from 4 to 11 ns, usually in two runs, and the last run gives the divider delay. Kvp comes from two more runs on the ring bench's deck at the fitted vint, with vprop 20 mV either side. The pump currents come from operating points at the lock point, with the icp that the logic's own trim chooses in a cold start of the real-number models around this band's sweep (doc/model.md). The detector's on-time and the preset taps are measured once for both real-number runs.
2. Two held-ring runs. The settling run's deck with fb held at exactly 250 MHz runs six reference cycles twice, with fb on the reference and at the error that the first run predicts. Their net charges per cycle on vint and vprop give the static phase error at which the integral pump's charge balances, the proportional node's level there, and so the vint that puts the ring on 6.0 GHz in lock. The deck starts with the supply on and the detector held in reset by .ic, as the front_end bench starts it, so the first cycle is an ordinary one; vint's start step is still read from its line back to the first edge, and vprop's before that edge.
3. The settling run. The pfd, pumps, bias and filter are on transistors, and the ring and dividers are a fitted phase integrator that emits fb through the same kit drivers as ref. It starts with the reference 20 ps early, from the predicted lock state with vint offset by the charge that the loop model (model/loop.py) says the correction of those 20 ps will add, so no slow tail is left. It runs in chunks of ten reference cycles at a 5 ps step limit and stops once the tail still to come (the movement between the last two ten-cycle windows over exp(10 T / tau) - 1, with tau the model's slow time constant) is under 0.1 ps at two checks in a row, no earlier than ten cycles after the model's own trajectory from the same start is within 0.05 ps. The static phase error (spe_ps) is the mean of the last ten cycles.
4. The transistor runs. Every block is on transistors, and txpll_ctrl itself, in d_cosim, drives every control line through the driver cells, holding the band, icp and ndiv of the calibration as its overrides from reset (doc/cosim.md). They start from the settling run's last state, with the ring's bias and bank plates started as in the fit. The pump bias and both pumps start at their operating point with the pulses off, and the initial conditions of vint, vprop and vprop_ref are offset by the steps that the supply ramp puts on them in a 1 ns run of the same deck (doc/failure_loop_start.md, and doc/failure_settle_start.md for the settling run's start). A run with the pumps off gives the first two fb edges, and a second one from the corrected start gives them as the runs will see them. One run has a 20 ps reference phase step after three cycles and lasts 14 reference cycles, since the largest difference from the models falls within eight cycles of the step, and the other has none and lasts 20, both at a 3.3 ps step limit (50 points a ring cycle at 6 GHz). Both must show 24 ring cycles and 6 ck4 cycles between every pair of fb edges, and the logic's own ck4 count of every reference cycle it counts whole must be 6 (logic_count_misses), and their difference, the response to the step alone, must correct with the right sign. They give power_mw, hold_drift_ps (the largest move of the error of the run without the step from its first cycle), deterministic_jitter_pp_ps and model_error_pct (the largest difference between the step response and that of the real-number models around the logic from the same start, as a share of the step).

`locked` is 1 when the settling run has met its tail rule with every error of its last 40 cycles under 10 ps, and the transistor runs show the right counts and sign. The fit uses the transistor runs' own 3.3 ps step, so the ring's numerical frequency error is the same in both. The settling run keeps 5 ps, because at 10 ps its phase error moved by up to 2 ps in the first cycles against a 2 ps run, and past 15 ps the kit drivers stop ngspice on a too small step.

| Figure | tt | ss | ff |
|---|---|---|---|
| band (preset tap, V), icp from the logic's trim | 14 (0.325), 2 | 6 (0.309), 4 | 28 (0.341), 1 |
| settle_cycles, settling run | 90 | 200 | 100 |
| spe_ps, settling run | -0.044 | -0.095 | -0.301 |
| settle_tail_ps, tail still to come | 0.017 | 0.091 | 0.080 |
| held-ring prediction of the static phase error (ps) | -0.041 | -0.182 | -0.393 |
| vint_lock_v, fit | 0.33153 | 0.29722 | 0.34975 |
| Kvi, Kvp (GHz/V), fit | 3.404, 0.820 | 2.399, 0.688 | 3.951, 0.931 |
| Ii, Ip (uA), pumps at the lock point | 38.78, 113.1 | 30.95, 108.6 | 50.55, 131.9 |
| hold_drift_ps, transistor run without the step | 0.21 | 1.36 | 0.37 |
| step response one cycle after the step (ps) | 18.23 | 18.57 | 17.80 |
| model_error_pct, against the real-number models | 6.35 | 2.79 | 5.58 |
| logic_count_misses | 0 | 0 | 0 |
| power_mw | 4.479 | 3.186 | 6.511 |
| deterministic_jitter_pp_ps, ring period over the last ten cycles | 0.445 | 0.433 | 0.467 |
| settling run CPU (s per simulated ns) | 0.92 | 0.95 | 0.93 |
| transistor run CPU (s per simulated ns) | 5.95 | 4.86 | 7.45 |

At ff the loop bench first locked in band 27, nearest 6 GHz at 0.325 V on its own open-loop deck, at vint 0.314 V, and its settling run gave +2.03 ps there. The logic searches at the preset tap (0.341 V at ff) and chooses band 28, where the loop locks at vint 0.350 V and the integral pump's small-signal charge is 80 uA a second of error against 28 in band 27. The static phase error's dependence on the lock point is listed in signoff/pending.

`make loop CORNER=tt` runs the whole loop on transistors from presets until the tail is under 0.1 ps, with progress printed; doc/loop_runs.md records its runs.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make test` | netlists the leaves and runs the tests (pytest) |
| `make loop` | the whole loop on transistors at tt (CORNER=ss or ff for the others) |

| Target | Bench |
|---|---|
| `make pump-bench` | integral pump mismatch over 0.20 to 0.45 V, net charge per cycle, leakage, and the 32-seed mismatch run |
| `make frontend-bench` | the detector driving both pumps and the filter, net charge per cycle and its 32-seed spread |
| `make vco-bench SUPPLY_RIPPLE=5mVpp@100MHz` | ring bands, overlap, gains, supply-induced jitter, drift and start-up |
| `make buffer-bench` | output duty cycle, nominal and 50 mismatch seeds |
| `make loop-bench` | the two-run loop bench at one corner |
| `make logic` | Verilator lint of rtl/, the Icarus reset test and the logic bench around the real-number models |
| `make model` | a cold start of the logic around the real-number models at one corner and N (CORNER, MODEL_NDIV), printing the lock time and the settled static phase error |
| `make budget` | the model bench at tt with its noise budget, and doc/plots/phase_noise_tt.png from its record |
| `make div-bench`, `make pfd-bench`, `make lpf-bench` | block benches outside the sign-off |
| `make signoff` | the whole sign-off |

Each bench takes CORNER=tt, ss or ff.

## Tests

`make test` runs the measurement, model and bench tests with pytest. Every `pytest.approx` in them is relative (1e-6 unless the test gives its own), with an absolute tolerance only where a test gives one (tests/conftest.py). pytest's own default also accepts anything within 1e-12, which for seconds, farads and amperes accepted any value, and two tests of the noise budget only passed through it. They stay in as listed misses, marked as expected failures that fail the run if they start to pass:

| Test | What it finds |
|---|---|
| tests/test_noise.py, test_white_rate_is_hajimiri_and_lees_phase_noise | the white rate of a cosine impulse sensitivity comes out 9.4e-5 above the closed form, against the 1e-9 the test asks |
| tests/test_noise.py, test_device_noise_splits_white_and_flicker | the white density read at the carrier from .noise points a decade apart is 0.5 % high, against the 1e-6 the test asks |

## Tools

The project needs ngspice 45 with OSDI, xschem, Verilator 5 and Icarus Verilog, Python 3.11 with the packages in requirements.txt, the ASAP7 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on this machine (`signoff help`). The sign-off is `signoff run signoff/txpll.toml`, and only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending. CI (.ci/run) installs the packages, builds the netlists, runs `make test`, runs `signoff run` on each configuration in signoff/, prints signoff/pending and ends with its wall time and CPU time.
