# Lock time over the 3 us stretch row

## Failure

The model bench on 583d0d4 (`signoff sim signoff/txpll.toml model`, real-number models around the RTL) gave lock_us 7.18 us at every corner and N, against the specification's 3 us stretch row (Design review, case W4).

## Cause

The sequence took 1794 reference cycles, and its windows were not sized from what they wait for. It waited 76 cycles for the ring and two 128-cycle steady windows, settled each band probe for 8 cycles, counted three 256-cycle Kv windows after 48 cycles of preset settling each (915 cycles in all), always waited 49 cycles at RELEASE, and ran 129 cycles of pull-in before the lock detector started. The pull-in was there so that the phase offset of the integral path's pull from the tap to its target could not read as a loss just after lock.

## Fix

Each window was argued from the count's resolution and from what it waits for (0931cc6):

- a 16-cycle ring wait and one 32-cycle steady window, checked against the first band probe, with 128-cycle windows only after a pair that disagrees
- 4 cycles of band settling, one for the band flop and three for the count pipeline
- two 128-cycle Kv windows at the outer taps after 16 cycles of settling, which leave under 0.6 counts of settling error against D's resolution of two counts
- a release of 8 cycles, none when the held tap is the nearest
- no pull-in. The nearest tap keeps vint within 37.5 mV of its target, a phase offset of at most about 0.8 ck4 cycles at tt.

The sequence is now 695 or 727 cycles. The model bench on 0931cc6 gives lock_us 2.909 at every corner. A sweep of 192 cold starts on 0931cc6 (every corner and N, reference delayed 0 to 3750 ps in 250 ps steps) locked after 2.78 us in 59 runs and 2.91 us in 133, and lol stayed clear for 600 cycles after lock in every run.
