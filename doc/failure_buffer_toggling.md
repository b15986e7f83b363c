# Buffer outputs toggling every few cycles

The first cut of the output buffer split its true and complement chains straight at the output `y` of the self-biased inverter. The cross-coupled pair on `p1` and `n1` latched, and through the pass gate, which conducts both ways, it drove `y` itself. In a transient of the schematic netlist with the buffer bench's driver and load at 7 GHz with a 40 % input (tt), `y` swung 0.05 to 0.37 V, and clkp and clkn changed state only every few cycles, although the duty measured over the run still looked plausible.

Two gain stages (`z`, `w`) now sit between the self-biased inverter and the split, so the split starts from a full-swing node that the latch cannot move. The buffer bench also checks that every measured cycle lasts the drive period within 10 %, so a lost or extra edge fails the run.
