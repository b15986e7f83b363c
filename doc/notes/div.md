# Dividers: design notes

Failures met while building the dividers and their bench, each with its cause, its fix and the run that showed it, and the runs behind the sizes. Every run named here is on the schematic netlists (build/netlist/div_tspc.spice and div_count.spice), driven like benches/div.py: a 15 ps PULSE into a kit INVx2_ASAP7_75t_L.

## No operating point at -40 C

With the supply on from the start, ngspice found no DC operating point for div_tspc at ff. Gmin stepping, source stepping and the transient fallback all failed, and every node went to NaN. Which input level failed moved with the sizes. With 2-fin first-stage devices, `in` held high failed and `in` held low converged. With 1-fin devices both failed at ff, and some levels between the rails failed at tt. While the clock is high, the stage's loop through `a`, `b` and its output passes through nodes that only leakage holds, and leakage is smallest at -40 C. The BSIM-CMG devices take no gmin, so `.option gmin` changed nothing. `.option rshunt=1e10` made the failing cases converge, but it hangs up to 70 pA on each node (0.7 V over 10 GOhm), a load the circuit does not have. div_count alone failed the same way at ff, both behind the kit driver and behind a 1 kOhm resistor, and also with its state nodes held by `.ic`. Its static latches are bistable, and at that temperature the solver can't settle them.

We changed the start, not the circuits. The bench ramps every supply from 0 V in 100 ps. At 0 V the operating point is trivial, and the latches and dynamic nodes settle during the ramp. Every deck that instantiates either divider at ff must start the same way. The counter's start sweep needs the operating point with its flip-flops held, so it runs at tt and ss only.

## Time step too long for the chain

With a 5 ps maximum step, the chain of div_tspc and div_count at 2 GHz, tt, stopped with "timestep too small" at 15.8 ns. 2 ps and 1 ps both ran, and they gave in to ck4 delays of 62.2 and 60.9 ps. The chain decks use 1 ps. The counter-only decks use 2 ps, which moved the ck4 to fb delay by 0.08 ps against 1 ps at tt.

## Low band read as a failure at ff

In the first full run at ff, div_tspc_ok_low was 0, although every ck4 period held exactly four `in` periods. The run lasted 23 ck4 periods, 2 of them settling, and the last ck4 edge fell after the last `in` edge. The check leaves such an edge out, because the `in` edges of its period may be missing, so only 19 whole periods of the 20 required remained. The decks now run two ck4 periods beyond the cycles they check, and the counter decks two ck4 periods beyond their last fb period.

## Start sweep in one deck

The first start sweep put all 16 start pairs of the counter into one deck as separate instances. At tt a deck took between 2.5 and 4 minutes, and the M = 7 deck stopped on a singular-matrix warning at a stack node (`g2c`, between two series PMOS that were both off). Single decks of one instance each run all 64 cases at tt in 1.5 minutes without the warning.

## First-stage sizes

The first cut of div_tspc used 2-fin devices in the first stage, except its 1-fin data pull-down. With every device at 1 fin, div_tspc alone (kit driver on `in`, an INVx2_ASAP7_75t_L on ck4, 100 input cycles) still gave one ck4 edge for every four input edges at 16 GHz at ss, against the 9.5 GHz it needs. So every device of both stages is now 1 fin, which also halves the load on the ring tap. In the same deck at ss, 105 C, it still divided by 4 with `in` at 0.2 GHz, ten times below the lowest band, so leakage on the dynamic nodes leaves a wide margin.

## Counter sizes

The counter was first captured with every device at 1 fin, and that is where it stayed. Driven from the kit inverter alone with M = 7, it gave seven ck4 periods in every fb period of an 8 ns run at 4 GHz at ss, 4.5 GHz at ff and 3.5 GHz at tt, against the 2.4, 3.1 and 2.6 GHz it needs.
