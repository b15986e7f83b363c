# Start of the loop bench's transistor runs

The loop bench settles the loop with a behavioural ring fitted to the transistor ring, then starts two runs of the whole PLL on transistors from the settled vint and vprop, one with a 20 ps reference step and one without (the base run). The base run starts in lock and should hold its phase error (loop_hold, hold_drift_ps, at most 2 ps).

## Failure

The base run's error ran away over its first dozen cycles and then came back. The first whole sign-off run (`signoff run signoff/txpll.toml` on the schematic netlists of 3a0ed06, the first loop, with its transistor runs compared against the Python loop model) showed it as an error of -10.1, +28.1 and -6.6 ps at tt, ss and ff after 30 cycles. Those netlists predate the first loop's review (Design review, Review of the first loop), and the figures belong to them only. On the netlists of c972707, before the fixes below, the base run still moved by 13.0, 26.0 and 6.0 ps, and model_error_pct was 22.6 % at ss against its 20 % limit. The transistor ring did not run at the frequency that the settling run had assumed.

## Runs

Every run is at ss on the schematic netlists of c972707, in band 6 at the fit point (vint 0.29679 V, vprop 0.33250 V, 6.000014 GHz on the fit's own deck). The decks and scripts were kept in build/work/loop_start.

| Run | Result |
|---|---|
| detector, pumps and filter, supply ramped, edges together | pump_bias settles in about 30 ns, and the integral pump's excess charge over eight cycles is about -1 fC, 10 ppm of the ring |
| whole PLL, pumps off, no reference | the ring runs 775 ppm above the fit at 0 to 10 ns and 605 ppm above it at 60 to 70 ns, and the supply ramp moves vint by +0.35 mV |
| the fit's deck for 150 ns | the ring slows by about 190 ppm after the fit's window, and its bias starts 0.39 mV above vddosc and decays with about 27 ns |
| the fit's deck with the band lines on the logic's INVx2 drivers | +808 ppm against the fit |
| the fit's deck with vprop through the filter | +246 ppm, all of it from vprop's own level |
| the fit's deck with the bias started 0.385 mV below vddosc | the bias lands within 0.03 mV, and the ring holds 6.0039 GHz within 11 ppm from 5 to 40 ns |

## Cause

Three start differences between the fit and the whole PLL add up, all in the benches and none a start-up defect of the PLL.

1. The fit drove the ring's band lines from ideal sources, while in the whole PLL the logic drives them through INVx2 cells. The ring runs about 800 ppm faster on driven lines, so the settled vint was about 2 mV too high.
2. The ring's first cycles couple about 0.4 mV onto its filtered bias, which decays through the 10 kOhm and 2 pF filter. The fit's 2 to 9 ns window saw the bias still high.
3. The supply ramp couples +0.35 mV onto vint (about 150 ppm of the ring) and a few millivolts onto vprop.

The bias start of pump_bias and the integral pump moves the ring by only about 10 ppm.

## Fix

The fit's deck drives the band and ndiv lines through the logic's own driver cell. The fit measures the step that the first ring cycles put on the ring's bias, and the fit runs and the transistor decks start the bias that far below vddosc. A first probe run gives the supply ramp's steps on vint, vprop and vprop_ref, and a second starts from initial conditions offset by them. At ss hold_drift_ps fell from 26.0 to 4.04 ps, while model_error_pct stayed at 22.6 %, which [Pump bias start in the loop bench's transistor runs](failure_loop_pump_start.md) traced and fixed.

## Second fix

With two 20-cycle transistor runs at a 3.3 ps step (loop bench on c972707, outside signoff), the base run still moved by 1.51, 1.53 and 2.08 ps at tt, ss and ff. Two causes showed in its waves.

1. The probe had the pumps off, while the runs start them at rest with en high, and the supply ramp then moves the filter nodes differently. At ff vprop started 4 mV low, and vint was read inside a step that settles by 2 ns.
2. The off bank plates follow their stage node through the hold devices and settle 5 to 10 ns after the ring's kick, while the ring speeds up by about 600 ppm (fit deck at tt, band 14). The fit read the ring from 2 to 9 ns, inside that settling, so the transistor ring ran 60 to 90 ppm fast against its fit.

The bench now places the reference on the first fb edges of a run with the pumps off, reads the steps on vint (at 0.9 ns, before the first pulses), vprop and vprop_ref (at 0.3 ns) in a 1 ns run with the pumps at rest and en high, and takes the fb edges from a last 7.5 ns run from the corrected start. The fit runs the ring once for 16 ns, reads the mean of every off plate from 12 ns on, and starts every fit run and transistor run with the plates there. The ring then moves by about 90 ppm in its first 4 ns only, so the fit reads it from 4 to 11 ns. With both fixes the base run moved by 0.25, 1.00 and 0.77 ps at tt, ss and ff (`signoff sim signoff/txpll.toml loop -j 3` on c972707), inside loop_hold.

The ring's frequency depends on how its band lines are driven by about 800 ppm, and the ring bench drives them from ideal sources only, which stays pending as check.ring_driven_bands.
