# Leaf comparison: drawn schematics against the generated ones

The nine leaves were generated as grids of unwired devices, one net label on every pin, until they were redrawn in xschem as wired, hierarchical schematics with the cells in analog/cells. The redraw was meant to change no circuit, so every drawn leaf was matched with netgen against the netlist that the generated leaf gave.

The reference netlists are `make netlist` of commit cb88243, the last revision with generated leaves (the same netlists as 25050de). The drawn side is `make netlist` of the drawn leaves, flattened by scripts/netlist.py. `make compare-leaves REFERENCE=folder` runs scripts/compare_leaf.py on each leaf. It reads both netlists as M devices without the junction areas, which follow from nfin, and netgen must find the circuits equal with every nfin and every resistor and capacitor value exactly equal. Device names and inner net names differ between the two sides, ports do not.

## Result

netgen 1.5.321, run on the drawn leaves as merged (`make compare-leaves` with the reference folder). netgen counts devices after it merges parallel ones (a filter capacitor with its net's wire load, for example), so its device count is below the element count of the netlist.

| Leaf | Reference devices, nets (netgen) | Drawn devices, nets (netgen) | Result | Elements and wire-loaded nets, reference | Elements and wire-loaded nets, drawn |
|---|---|---|---|---|---|
| pfd | 116, 39 | 116, 39 | match | 78, 38 | 78, 38 |
| pump_bias | 70, 29 | 70, 29 | match | 43, 28 | 43, 28 |
| cp_int | 190, 81 | 190, 81 | match | 110, 80 | 110, 80 |
| cp_prop | 149, 57 | 149, 57 | match | 94, 56 | 94, 56 |
| lpf | 61, 24 | 61, 24 | match | 41, 23 | 41, 23 |
| ring | 131, 47 | 131, 47 | match | 86, 46 | 86, 46 |
| div_tspc | 38, 17 | 38, 17 | match | 22, 16 | 22, 16 |
| div_count | 189, 72 | 189, 72 | match | 118, 71 | 118, 71 |
| outbuf | 42, 14 | 42, 14 | match | 30, 13 | 30, 13 |

Every net but vss carries exactly one wire load on both sides (tests/test_netlist.py checks it on every built leaf). A net that a cell shares with its neighbours, such as a ring stage's output with its six bank bits, is one net of the flattened leaf and gets one load.

## Device order

The mismatch runs (pump_mc and the front_end seeds) draw each device's threshold offset in the order of the devices in the netlist, so the drawn pump and detector leaves list their devices in the reference order, and the series-stack cells list the source-side device first as the generated pumps did. The ring, lpf and div_count leaves list theirs in another order, which no seeded run reads.
