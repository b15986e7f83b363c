# Start of the loop bench's transistor runs

The loop bench settles the loop with a behavioural ring fitted to the transistor ring, then starts two runs of the whole PLL on transistors from the settled vint and vprop, one with a 20 ps reference step and one without (the base run). The reference edges of both runs are placed on the fb edges of a probe run with the pumps off, so the base run starts in lock and should hold its phase error (loop_hold, hold_drift_ps, at most 2 ps over 30 cycles).

## Failure

Before this change the base run's error ran away over its first dozen cycles and then came back, by 13.0, 26.0 and 6.0 ps at tt, ss and ff. The step response rides on the same movement, and model_error_pct was 22.6 % at ss against its 20 % limit. The transistor ring therefore did not run at the frequency that the settling run had assumed for the settled vint and vprop.

## Runs

Every run below is at ss, on the schematic netlists of this revision, in band 6 at the fit point (vint 0.29679 V, vprop 0.33250 V, 6.000014 GHz from the fit's own deck). The decks and scripts are in build/work/loop_start.

| Run (folder) | Deck | Result |
|---|---|---|
| front_ss, ramp_pulses | pfd, pump_bias, pumps and filter, supply ramped in 100 ps, ref and fb edges together from 1 ns | pump_bias settles in about 30 ns. The integral pump's net charge is -0.8 to +1.0 fC per cycle over that time and 0.066 fC per cycle after it. The excess over the first eight cycles is about -1 fC, 24 uV on vint or 10 ppm of the ring. |
| front_ss, ramp_preroll | as above, edges from 101 ns | vint and vprop hold while the bias settles with the pumps idle |
| ring_ss, pll_idle | whole PLL from the transistor bench, pumps off (en low), no reference, 70 ns of a planned 150 ns | The ring runs 775 ppm above the fit at the same vint and vprop in the first 10 ns, and 605 ppm above it at 60 to 70 ns. The supply ramp moves vint by +0.35 mV at once. |
| ring_ss, osc_alone | the fit's deck for 150 ns | The ring slows by about 190 ppm after the fit's window, most of it within 60 ns. The ring's bias sits 0.39 mV above vddosc over the first 2 ns and decays with about 27 ns. |
| variants_ss, driven_bands | the fit's deck, band and ndiv lines through the logic's INVx2 drivers | +808 ppm against the fit |
| variants_ss, filter_vprop | the fit's deck, vprop through the filter | +246 ppm, all of it from vprop's own level (the fit at the mean vprop agrees within 3 ppm) |
| start_ss, probe_ramp and probe | whole PLL, pumps off, as the bench's probe | The supply ramp moves vint by +0.35 mV, vprop by +1.5 mV and vprop_ref by +13.7 mV. With the initial conditions offset by these steps the nodes land within -0.04, -0.5 and +4.3 mV. |
| bias_ss, plain and started | the fit's deck with driven codes, bias from vddosc and from 0.385 mV below it | From vddosc the bias step is +0.40 mV and the ring gives 6.004902 GHz over 2 to 9 ns. Started low, the bias lands within 0.03 mV and the ring holds 6.0039 GHz within 11 ppm from 5 to 40 ns. |

## Cause

Three start differences between the fit and the whole PLL add up. All are in the benches, and none is a start-up defect of the PLL.

1. The fit drove the ring's band lines from ideal sources, while in the whole PLL the logic drives them through INVx2 cells. The ring runs about 800 ppm faster on the driven lines, so the settled vint was about 2 mV too high for the transistor ring.
2. The ring's first cycles couple about 0.4 mV onto its filtered bias, which then decays through the 10 kOhm and 2 pF filter over the whole run. The fit's 2 to 9 ns window saw the ring with the bias still high, and the ring slowed by about 190 ppm during the transistor runs.
3. The transistor decks hold vint, vprop and vprop_ref at their initial conditions with the supply at zero. The supply ramp then couples +0.35 mV onto vint (about 150 ppm of the ring) and a few millivolts onto vprop for the first few nanoseconds.

The bias start of pump_bias and the integral pump (candidate cause (a)) is not the cause. Its net charge moves the ring by about 10 ppm.

## Fix

The fit's deck (osc_deck) now drives the band and ndiv lines through the logic's own driver cell on the drive supply, as the transistor decks do. fit_ring measures the step that the first ring cycles put on the ring's bias in its vint sweep, and the fit runs and the transistor decks start the bias that far below vddosc. transistor_run runs the probe twice. The first probe gives the supply ramp's steps on vint, vprop and vprop_ref, and the second starts from initial conditions offset by those steps and gives the fb edges for the reference schedule. The bench prints where the start lands. The transistor runs keep their length, and the extra probe costs 14 ns of simulated time.

## Results

Loop bench at ss, before and after the change.

| Figure | Limit | Before | After |
|---|---|---|---|
| hold_drift_ps | at most 2 ps | 26.0 | 4.04 |
| model_error_pct | at most 20 % | 22.6 | 22.64 |
| spe_ps | -2 to 2 ps | -1.88 | -1.94 |
| vint_lock_v | | | 0.29544 |
| power_mw | at most 20 mW | 3.18 | 3.18 |

The run after the change is in build/signoff/txpll.sim.loop/spec/loop/ss. Its settling run met the tail rule from cycle 240 but ran on, because its progress lines did not reach the bench, and it was stopped by hand at 360 cycles. The bench's remaining steps were then run on its own fit and settling data (build/work/loop_start/resume.py). The base run's error now moves from -1.87 ps to -5.91 ps at cycle 7 and settles near -4.2 ps.

## Open

The base run still moves by 4.0 ps at ss, so loop_hold is not met. In the second probe run the ring's bias rose to 0.12 mV above vddosc by 14 ns, where the ring's own deck holds it within 0.03 mV, and this is the next suspect. The probe has the pumps off, so the base run's own bias must be checked first (its data holds v(xpll.xosc.xring.vbias)). model_error_pct did not move (22.6 %), so the step response's disagreement with the model is not caused by the start and needs its own study. tt and ff were not run.

The ring's frequency depends on the impedance of its band lines by about 800 ppm, and the ring bench measures it on ideal band sources only. A band line driven by a weaker or noisier cell will move the ring, and the ring bench should add a case on driven lines.

## Second fix: steps read with the loop running, and the ring's offset

With two transistor runs of 20 cycles at a 3.3 ps step (this revision's loop bench, outside signoff, shared machine), the run without the step still moved by 1.51, 1.53 and 2.08 ps at tt, ss and ff, over the 2 ps of loop_hold at ff. At ff its error went from 1.75 to 3.83 ps in two cycles and then fell slowly. Two causes showed in its waves.

1. The probe had the pumps off, but the runs start them at rest with en high, and the supply ramp then moves the filter nodes differently. At ff the probe saw vprop rise 3.3 mV after the ramp, while in the run it fell 0.6 mV, so vprop started 4 mV low and the ring ran 0.06 % slow for its first nanoseconds. vint was read at 0.3 ns, inside a step that settles by 2 ns (+0.36 mV read against +0.23 mV at tt).
2. Once the start was right, the error of the run without the step ran off by 1.5 ps at tt and 2.7 ps at ss and then held, which is a constant frequency offset of the transistor ring against its fit, 60 to 90 ppm fast. The off bank plates follow their stage node through the hold devices and settle 5 to 10 ns after the ring's kick, and the ring speeds up by about 600 ppm meanwhile (fit deck at tt, band 14). The fit read the ring from 2 to 9 ns, inside that settling, while the 80 ns transistor runs see it settled.

transistor_run now places the reference on the first fb edges of a run with the pumps off, then reads the steps on vint (at 0.9 ns, before the first pulses), vprop and vprop_ref (at 0.3 ns) in a 1 ns run of the loop as it will run, with the pumps at rest and en high. A last 7.5 ns run from the corrected start gives the fb edges that the runs see. fit_ring runs the ring once for 16 ns at the sweep's vint, reads the mean of every off plate from 12 ns on, and every fit run and transistor run starts the plates there by .ic. The ring then moves by about 90 ppm in its first 4 ns only, so the fit reads it from 4 to 11 ns. The bench still prints the ring's offset against its fit from 4 ns of the last probe (ring_offset_ppm, -46, -34 and -25 ppm at tt, ss and ff), which is short and includes the first cycles' settling, so it is a check rather than a correction.

With both fixes the run without the step moves by 0.25, 1.00 and 0.77 ps at tt, ss and ff (`signoff sim signoff/txpll.toml loop -j 3`, README loop table), inside the 2 ps of loop_hold.
