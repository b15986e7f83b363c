# Divider bench failures

Three faults of the divider bench's own decks, each found in exploratory runs of those decks on the schematic netlists.

## Time step

With a 5 ps maximum step, the chain of div_tspc and div_count at 2 GHz, tt, stopped with "timestep too small" at 15.8 ns. 2 ps and 1 ps both ran, and they gave in to ck4 delays of 62.2 and 60.9 ps. The chain decks therefore use 1 ps. The counter-only decks use 2 ps, which moved the ck4 to fb delay by 0.08 ps against 1 ps at tt.

## Low band read as a failure at ff

In the first full run of the bench at ff, div_tspc_ok_low was 0, although every ck4 period held exactly four `in` periods. The run lasted 23 ck4 periods, 2 of them settling, and the last ck4 edge fell after the last `in` edge. The check leaves such an edge out, because the `in` edges of its period may be missing, so only 19 whole periods of the 20 required remained. The decks now run two ck4 periods beyond the cycles they check, and the counter decks two ck4 periods beyond their last fb period.

## Start sweep in one deck

The first start sweep put all 16 start pairs of the counter into one deck as separate instances. At tt such a deck took between 2.5 and 4 minutes, and the M = 7 deck stopped on a singular-matrix warning at the series node of bit 2's gate (then `g2c`, now `next2_series`), between two series PMOS that were both off. Single decks of one instance each ran all 64 cases at tt in 1.5 minutes without the warning.
