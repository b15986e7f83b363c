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

div_count has since changed: its fb driver became three inverters of 2, 6 and 8 fins ([Static phase error from the counter's fb edge](failure_fb_edge.md)), so today's leaf has 122 elements and 73 loaded nets and no longer matches the reference. The other eight leaves are unchanged.

Every net but vss carries exactly one wire load on both sides (tests/test_netlist.py checks it on every built leaf). A net that a cell shares with its neighbours, such as a ring stage's output with its six bank bits, is one net of the flattened leaf and gets one load.

## Device order

The mismatch runs (pump_mc and the front_end seeds) draw each device's threshold offset in the order of the devices in the netlist, so the drawn pump and detector leaves list their devices in the reference order, and the series-stack cells list the source-side device first as the generated pumps did. The ring, lpf and div_count leaves list theirs in another order, which no seeded run reads.

## Figures at tt

Every bench was run at tt on both sides (schematic netlists). The generated side ran `signoff sim signoff/txpll.toml BENCH --corner tt` on cb88243 and `make pfd-bench`, `lpf-bench` and `div-bench` with CORNER=tt; the drawn side is the clean-clone CI of 1e0ef7e for the sign-off benches and the same make targets on 0e9cedf, whose pfd, lpf and divider netlists are those of 1e0ef7e. Of 125 figures, these differ in the fifth digit or earlier:

| Bench | Figure | Generated | Drawn |
|---|---|---|---|
| ring | startup_ns | 86.821 | 87.168 |
| ring | drift_ppm | 0.48674 | 0.48670 |
| model | bw_min_mhz, bw_max_mhz | 7.8331, 7.9076 | 7.8320, 7.9096 |
| model | peaking_max_db | 0.60412 | 0.60410 |
| loop | spe_ps | -0.087619 | -0.087611 |
| loop | model_error_pct | 6.6217 | 6.7096 |
| loop | hold_drift_ps | 0.20502 | 0.20688 |
| loop | ring_offset_ppm | -42.243 | -44.362 |
| loop | deterministic_jitter_pp_ps, settle_tail_ps | 0.44627, 0.076467 | 0.44626, 0.076470 |

The rest, the pump, pump_mc, front_end, buffer, detector, filter and divider figures among them, agree to five digits. The ring's start-up time follows the order of its elements: the generated ring netlist with only its stacks' two devices listed source side first, as the stack cells list them, gave startup_ns 87.168 and drift_ppm 0.4867 (`signoff sim ... ring --corner tt` on that netlist), the drawn ring's figures. The model and loop benches fit and run this ring, and their differences were not traced further. Every row stays met.
