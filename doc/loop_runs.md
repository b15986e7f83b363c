# Whole-loop runs on transistors

`make loop CORNER=tt` (benches/loop_full.py) runs every block on transistors from presets, N = 24 at 6.0 GHz, and prints a progress line every ten reference cycles. It fits the ring and dividers open loop at the corner for the band and the vint preset, finds the first two fb edges with the pumps off, then starts the loop with the reference 20 ps early on them and runs until the tail still to come is under 0.1 ps (at least 100 cycles) or until its cycle limit. This run is outside CI, because it costs about 6 s of CPU per simulated ns here.

## tt, N = 24

The run used the schematic netlists as they stood at the first loop bench run (the pumps were still being designed, and their final sizes differ), with a limit of 300 reference cycles. The figures below are from its progress lines (schematic, whole loop on transistors).

| Cycle | Ten-cycle mean error (ps) | Tail estimate (ps) | Elapsed (min) |
|---|---|---|---|
| 30 | -4.88 | 13.7 | 12.4 |
| 50 | -3.98 | 4.6 | 20.6 |
| 70 | -1.96 | 6.3 | 29.1 |
| 90 | -0.01 | 5.7 | 37.9 |
| 110 | 1.53 | 4.4 | 47.4 |
| 130 | 2.54 | 2.6 | 56.2 |
| 150 | 2.96 | 0.9 | 64.8 |
| 170 | 2.90 | 0.5 | 73.2 |
| 190 | 2.54 | 1.3 | 82.1 |
| 210 | 2.06 | 1.5 | 94.0 |
| 230 | 1.59 | 1.4 | 102.7 |
| 250 | 1.17 | 1.2 | 111.1 |
| 270 | 0.83 | 0.3 | 120.4 |
| 290 | 0.54 | 0.8 | 130.0 |

Band 14 was chosen, with a vint preset of 0.34574 V from the open-loop fit. Every ten cycles cost about 4.5 minutes of wall time with other runs sharing the machine (about 6 s of CPU per simulated ns). The run had not met its own stop rule by cycle 290 and was then stopped, short of its 300-cycle limit, to free the machine for a whole sign-off run.

The error of this run had not settled. It rose from about -4.9 ps at cycle 30 to +3.0 ps at cycle 160 and then fell back towards zero, with a tail estimate between 0.3 and 1.5 ps at every check after cycle 150, so its last value is not a static phase error. The movement is slower than the loop's own slow pole (264 ns from the model at tt). The ring's base footer is biased through a 200 kOhm and 2 pF low-pass (400 ns), which the behavioural ring of the settling run does not have, and that bias is a likely cause, not yet shown by a run.

## Settling run against the whole loop

The sign-off's loop bench shows the same disagreement in its own transistor runs. Started from the settling run's final vint and vprop, the run without the step drifts to -10.1 ps at tt, +28.1 ps at ss and -6.6 ps at ff after 30 cycles, while the step response itself agrees with the model within 20 %.

The loop bench's settling run (behavioural ring and dividers) and this run do not agree yet. On the same netlists as this run, the first settling run gave -2.63 ps at tt, with a behavioural fb edge of 15.8 ps (20 to 80 %) against the counter's 6.9 ps. The bench now uses the counter's own edge rate, and a settling run on the same netlists as this one was started but stopped before it settled to make room for the sign-off run. Until the two agree, spe_ps from the sign-off is a figure of the settling run only, and says so.
