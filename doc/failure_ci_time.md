# CI time over its aim

CI aims at 30 minutes on the idle 8-core machine and 150 CPU-minutes. Three recorded attempts, each a clean-clone `time bash .ci/run` with an empty HOME and nothing else running:

| Commit | Change | Wall (min) | CPU (min) |
|---|---|---|---|
| c9104a5 | loop fit from preset-tap runs, model period fit on every fourth band, ring bench on the bracketing bands, shorter logic sequence | 35.3 | 157.8 |
| 355e6cd | ring fit takes the window centre from the model's parameters | 36.0 | 156.8 |
| 6136470 | settling and held-ring runs start with the supply on and the detector in reset; settling cycles 140, 80, 90 at tt, ss, ff (were 90, 200, 100) | 32.2 | 135.7 |

## Cause

The longest path is fixed by three things. The loop bench starts about 3.3 minutes in, since signoff starts benches in the order of the locked rows and the ring, pump, pump_mc and buffer benches come first. At ff it takes 25.0 minutes, of which the two transistor runs are about 15 (58 and 82 simulated ns at 50 points a ring cycle, about 6 CPU-seconds a nanosecond), the fit, calibration and probes about 6, and the settling run about 5.5 (90 cycles; at least 60 by its rule). The faults run after every bench, and cp_ten_times reruns the model bench at three corners on two cores (4.3 minutes). Every loop figure is a locked row's loop.*, so the transistor runs cannot move to a bench of their own beside the settling run.

## Fix

CPU is met. Wall time stays listed in signoff/pending (check.bench_times) with this figure: the remaining levers shorten what a row measures (fewer cycles in the transistor runs, a coarser step) and are not taken.

## Clean-clone CI of 1e0ef7e

The clean-clone CI of 1e0ef7e, the leaves drawn in xschem with the same netlists, took 44.6 minutes and 193.0 CPU-minutes (exit 0, SIGNOFF OPEN, faults 3 of 3). The machine ran slower that day, not the design. Side by side on it, at tt, with the generated leaves of cb88243 and the drawn leaves of 1e0ef7e (`signoff sim`, six runs at once on 8 cores):

| Bench | Generated leaves (s, wall / user) | Drawn leaves (s, wall / user) | In the CI of 6136470 (s, wall) |
|---|---|---|---|
| loop | 2073 / 2071 | 2059 / 2057 | 1422 |
| ring | 701 / 700 | 707 / 706 | 546 |
| model | 175 / 172 | 171 / 168 | 120 |

The drawn leaves cost the same, and every bench ran about 1.4 to 1.5 times longer than in the CI of 6136470, with its 24 runs on 8 cores.
