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
