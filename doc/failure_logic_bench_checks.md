# Logic bench checks that could not fail

## Failure

Three checks of the logic bench passed whatever the design did (Design review, case W5).

- The trim check read the KV_RATIO register, and the reset test expected `dut.KV_RATIO`, so a design with KV_RATIO 76 instead of 67 passed both.
- Two rules of every case, no pumps while the preset holds vint and no lock with the pumps off, checked signals that decode the same state register, so they could not fire.
- The first two parts of r7_lock_detect (ck4 at 80/64 of the target, and ck4 stopped) ran while the sequencer was still calibrating, so the lock detector never saw them.

## Cause

Each check took its expectation from the design under test or from a state in which the checked behaviour cannot occur.

## Fix

In 0931cc6 the reset values and the trim law's constants (6.6 MHz, 0.15 V between the Kv taps, Iu Rp = 0.13 V, Kvp/Kvi = 67/256, 128-cycle windows) are typed in the testbench, and icp must be the law's nearest step for the design's Kv count, which must itself lie within three counts of the bench's own probe. The two rules were replaced by two that can fail: when lock rises, the bench's own count over the last four windows is within three of 128 M, and the pumps come on only after vint was held at both Kv taps. r7_lock_detect now runs in RUN through SKIP_CAL. A copy of 0931cc6 with KV_RATIO 76 fails 29 of the 42 cases (every cold start and phase case on its icp, and the registers case on the reset value). That copy is not kept as a planted fault.
