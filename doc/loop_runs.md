# Whole-loop runs on transistors

`make loop CORNER=tt` (benches/loop_full.py) runs every block on transistors from presets, N = 24 at 6.0 GHz, and prints a progress line every ten reference cycles. It fits the ring and dividers open loop at the corner for the band and the vint preset, finds the first two fb edges with the pumps off, then starts the loop with the reference 20 ps early on them and runs until the tail still to come is under 0.1 ps (at least 100 cycles) or until its cycle limit. This run is outside CI, because it costs about 6 s of CPU per simulated ns here.

## tt, N = 24

The run used the schematic netlists as they stood at the first loop bench run (the pumps were still being designed, and their final sizes differ), with a limit of 300 reference cycles. It was still running when this record was made. The figures below are from its progress lines (schematic, whole loop on transistors).

FULL_RUN_TABLE

The static phase error of this run had not settled. It rose from about -4.9 ps at cycle 30 to +3.0 ps at cycle 160 and then fell back, with a tail estimate between 0.1 and 1.5 ps at every check after cycle 150, so its last value is not a static phase error. The movement is slower than the loop's own slow pole (264 ns from the model at tt). The ring's base footer is biased through a 200 kOhm and 2 pF low-pass (400 ns), which the behavioural ring of the settling run does not have, and that bias is a likely cause, not yet shown by a run.

## Settling run against the whole loop

The loop bench's settling run (behavioural ring and dividers) and this run do not agree yet. On the same netlists as this run, the first settling run gave -2.63 ps at tt, with a behavioural fb edge of 15.8 ps (20 to 80 %) against the counter's 6.9 ps. The bench now uses the counter's own edge rate, and a settling run on the same netlists as this one was started but stopped before it settled to make room for the sign-off run. Until the two agree, spe_ps from the sign-off is a figure of the settling run only, and says so.
