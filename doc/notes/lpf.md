# Loop filter: design notes

Failures met while sizing the filter's preset, each with its cause, its fix and the run that showed it. Every run named here is benches/lpf.py on the schematic netlist.

## Three switches on vint leaked too much

The first cut had one transmission gate of 96 n and 96 p fins from `vint` to each tap, closed by the decode of `preset_en` and `preset_sel`. At ss it settled in 135 ns but leaked 1.27 nA out of `vint` at 0.45 V and 0.60 nA into it at 0.20 V, the same for every code. All three off switches leak at once, and each sees its own distance to `vint`. A single-device run at ss showed that the product of a switch's on-resistance and its off leakage is 5.8e4 to 6.7e4 Ohm pA at 20, 40 and 60 nm, so a longer channel does not help. We now put one switch on `vint` into a bus and select the tap behind it with gates that stay closed in lock. The leakage at ss fell to 0.52 nA for the worst code.

## Settling margin at ss

The two-switch path first used 300-fin select gates and a ladder unit of 51 Ohm, which settled in 135.6 ns at ss and left 10 % margin. The select gates are off `vint`, so we doubled them to 600 fins and lowered the unit to 47 Ohm. Settling at ss is now 123.5 ns, and 126.2 ns at ss, -40 C, 0.665 V. The ladder now takes 372 uW at tt, where the 51 Ohm unit took 343 uW (vdd squared over the ladder's resistance).

## Operating point of the leakage runs

With eight instances in one deck, and in single decks at ss and ff, ngspice met a singular matrix on the decode nodes or inside the large select devices during the first Newton iterations, and the bench stops on that warning. Going straight to gmin stepping (.option noopiter) moved the failure to ss. The leakage and port decks now run one instance each, with .nodeset giving the decode nodes their logic levels, and every case converges without the warning.
