# Static phase error from the counter's fb edge

## Failure

With fb driven by div_count itself, as txpll_osc wires it, the front end balanced its net charge onto vint with fb 2.16 ps ahead of ref at ss, N = 24, vint 0.297 V, and 2.11 ps ahead at N = 28, vint 0.323 V. The static phase error row allows 2 ps either way. The loop bench did not show it, because its settling and held-ring runs sent fb through the same pair of kit inverters as ref, and its transistor runs, where div_count does drive fb, last too few cycles to read a settled error.

## Cause

The counter drove fb with one 2-fin inverter from the 1-fin output tcb of its terminal-count flip-flop. At the detector's input the 20 to 80 % rise of fb was 10.2 ps at ss, against 3.85 ps for ref from an INVx2_ASAP7_75t_L. The detector's flip-flops switch later on the slower edge, so the loop settles with fb's mid-supply crossing early by the difference. fb's duty cycle plays no part, as the last two rows of the table below show.

## Runs

Each driver was tried in the front_end bench's divider deck at ss, N = 24, vint 0.297 V, icp 4, 2 ps step, with the reference placed 2 ps early and on fb and the driver's devices edited in the built netlist. These were exploratory decks outside the project, and unlike the bench they held the counter's supply at its value from the start. The zero crossing is fb - ref where the net charge per cycle is zero.

| fb driver, fins from tcb | fb rise at the PFD (ps) | Zero crossing (ps) |
|---|---|---|
| 2 (before) | 10.20 | -2.15 |
| 2, 6, 6 | 4.91 | -0.60 |
| 2, 6, 8 (fix) | 4.67 | -0.48 |
| 2, 6, 10 | 4.48 | -0.43 |
| 2, 6, 12 | 4.43 | -0.40 |
| 2, 8, 12 | 4.49 | -0.35 |
| two INVx2_ASAP7_75t_L, as ref, high for one ck4 period | 3.85 | -0.281 |
| the same, high for half a period | 3.85 | -0.288 |

The last row is the front end's own offset with matched inputs. A wider last stage alone cannot match the edges, since a 1-fin node still drives it, so the driver is a taper. Past 8 fins the last stage gains under 0.1 ps for each 2 fins.

## Fix

div_count drives fb from tcb through three inverters of 2, 6 and 8 fins. The front_end bench now has a divider case with fb from div_count at the lock points of N = 24 and 28, held by the project row front_end_divider_offset to 2 ps either way. The loop bench's settling and held-ring runs drive a copy of the counter's fb driver, taken from the built div_count netlist, from a behavioural tcb with the fall time that the ring fit reads on the counter's own tcb. With that source straight on the driver's gates, the first held run at ss stopped on a too small step in the clean-clone CI of 871c07a, though the same bench had run outside signoff. The source now drives the gates through 1 kOhm, and the loop bench then ran at all three corners (`signoff sim`). The new driver adds about 5 ps to the divider delay and 0.4 uW at 6 GHz.
