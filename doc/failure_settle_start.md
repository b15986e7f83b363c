# Start of the loop bench's settling run

The settling run puts the detector, pumps, bias and filter on transistors around a fitted phase integrator, starts with the reference 20 ps early and stops once its tail rule holds. Each settling cycle costs about 3 s of CPU, so the cycles that a start leaves to settle set most of the loop bench's share of CI.

## Failure

Started from the open-loop fit's vint, with vprop at vprop_ref and vint offset by the charge that the loop model says the 20 ps correction adds, the run at ss (then with the 4-fin detector outputs) did not land on its lock state after the fast correction. At cycle 20 the error was +4.5 ps, and it then fell with about 90 cycles towards about -1.9 ps, so the tail rule would have needed about 400 cycles, some 20 CPU-minutes.

## Cause

Three start errors, each of which leaves a slow tail of a picosecond or more.

1. The proportional pump delivers a net charge every cycle (-0.37 fC at ss, -0.59 fC at tt, measured below), which holds vprop 1.1 to 1.8 mV below vprop_ref. The integral path must make up that frequency, so vint's lock value sits 0.3 to 0.5 mV above the open-loop fit's. At ss 1 mV of vint is worth about 12.5 ps of error through the proportional path, so the start was 4 to 6 ps away in the slow mode.
2. The supply ramp and the detector's first cycle move vint. Read at 0.7 ns the step was +0.17 mV at ss, but the first pulses take half of it back, and +0.085 mV stays. With the later 8-fin detector, the first reference edge after the ramp took 88 uV off vint at ss even with ref and fb together (held run of 355e6cd's clean-clone CI), and the settling run's first cycle, 20 ps early, took a different amount.
3. The static phase error itself, up to 2 ps, is reached through the slow pole when the run starts from zero error.

## Fix

Two held-ring runs come first. They are the settling run's deck with fb held at exactly 250 MHz, six cycles each, with fb on the reference and then at the error that the first run predicts from Ii. vint's slope over cycles 2 to 5 gives the integral pump's net charge per cycle at each error, the line through the two gives the static phase error, and vprop's mean over the last cycle gives the proportional node's level there (pllsim.loop.front_offsets and lock_state). The settling run then starts at that predicted lock state, with the model's quiet offset on vint, and with vint's start step taken from its line back at the first reference edge.

The held runs and the settling run now start with the supply on and the detector held in reset by .ic (its 19 inner nodes and four outputs, pllsim.frontend.reset_state, as the front_end bench starts it), so the first reference edge is an ordinary cycle: in the held run at ff vint moves 0.6 uV at the first edge, where the ramped start moved it 88 uV at ss.

## Results

Loop bench settling runs, schematic netlists, outside signoff (`CORNER=C python3 benches/loop.py`), machine shared with other runs.

| Start | Corner | Detector outputs | Cycles to the tail rule | spe_ps |
|---|---|---|---|---|
| open-loop vint, step read at 0.7 ns | ss | 4 fins | stopped at 100, about 400 needed | |
| one held run, step from vint's line | ss | 4 fins | 200 | -1.862 |
| one held run, step from vint's line | tt | 4 fins | 120 | 0.192 |
| two held runs | tt | 4 fins | 60 | 0.217 |
| two held runs | ff | 4 fins | 100 | 1.468 |
| two held runs | tt, ss, ff | 8 fins, band 27 at ff | 90, 190, 240 | +0.036, -0.097, +2.042 |
| two held runs, supply ramped | tt, ss, ff | 8 fins, band 28 at ff | 90, 200, 100 | -0.041, -0.100, -0.302 |
| two held runs, supply on, detector in reset | tt, ss, ff | 8 fins, band 28 at ff | 140, 80, 90 | -0.088, -0.109, -0.308 |

The third row from the end is `signoff sim signoff/txpll.toml loop -j 3`, the next the clean-clone CI of 355e6cd, and the last `signoff sim signoff/txpll.toml loop --corner C` at each corner on this revision (three runs side by side). Starting with the supply on cuts the settling cycles from 390 to 310 over the three corners, 200 to 80 at ss, where the ramped start's vint error left 35 uV of slow tail after the fast correction. What tail remains comes from the model's quiet offset, which the transistors' correction of the 20 ps start misses by about 10 uV at tt and ss and 20 uV at ff (vint at cycle 20 to 40 against its last value); at tt that now leaves 140 cycles, where the ramped start's error happened to cancel it. The two held runs cost about 1 CPU-minute together. Their predicted static phase error comes within 0.1 ps of the settled one at tt and ss, but at ff it reads +1.21 against +2.04 ps, and the slope between the two runs, read from a few microvolts of vint, is 32, 41 and 26 uA per second of error at tt, ss and ff against Ii of 39, 31 and 51 uA. At ff the pumps' charge near lock rises only about half as fast as Ii, so the remaining tail there settles slower than the model's slow pole, which is listed with the static phase error in signoff/pending. At ss the run still needs 190 cycles, because 0.3 ps of slow tail is left after the fast correction and the slow pole is 431 ns.
