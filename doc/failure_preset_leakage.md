# Preset leakage with one switch per tap

The first cut of the loop filter's preset had one transmission gate of 96 n and 96 p fins from `vint` to each tap of the ladder, each closed by the decode of `preset_en` and `preset_sel`. In benches/lpf.py on the schematic netlist at ss it settled in 135 ns but leaked 1.27 nA out of `vint` at 0.45 V and 0.60 nA into it at 0.20 V, the same for every code.

All three off switches leaked at once, and each saw its own distance to `vint`. A single-device run at ss showed that the product of a switch's on-resistance and its off leakage is 5.8e4 to 6.7e4 Ohm pA at 20, 40 and 60 nm, so a longer channel does not help.

The filter now puts one switch on `vint`, into a bus, and selects the tap behind it with gates that stay closed in lock and leak only between the taps and the bus. The leakage at ss fell to 0.52 nA for the worst code (benches/lpf.py at ss on the same netlist).
