# Dividers without an operating point at -40 C

## Design

div_tspc keeps its state on dynamic nodes, and div_count on the bistable static latches of its flip-flops. A deck that starts them with the supply on takes whatever DC solution ngspice finds for them.

## Failure

With the supply on from the start, ngspice found no DC operating point for div_tspc at ff. Gmin stepping, source stepping and the transient fallback all failed, and every node went to NaN. Which input level failed moved with the sizes. With 2-fin first-stage devices, `in` held high failed and `in` held low converged. With 1-fin devices both failed at ff, and some levels between the rails failed at tt. div_count alone failed the same way at ff, both behind the kit driver and behind a 1 kOhm resistor, and also with its state nodes held by .ic. These were exploratory decks on the schematic netlists, driven like the divider bench.

## Cause

While the clock is high, a TSPC stage's loop through its two internal nodes and its output passes through nodes that only leakage holds, and leakage is smallest at -40 C. The counter's latches are bistable, and at that temperature the solver can't settle them. The BSIM-CMG devices take no gmin, so `.option gmin` changed nothing. `.option rshunt=1e10` made the failing cases converge, but it hangs up to 70 pA on each node (0.7 V over 10 GOhm), a load the circuits do not have.

## Fix

The start changed, not the circuits. The divider bench ramps every supply and the ndiv levels from 0 V in 100 ps. At 0 V the operating point is trivial, and the latches and dynamic nodes settle during the ramp. Every deck that instantiates either divider at ff must start the same way, or set `half` and `quarter` by .ic as the ring bench does (Ring oscillator, "Bench"). The counter's start sweep needs the operating point with its flip-flops held, so it runs at tt and ss only.
