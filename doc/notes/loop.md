# Loop bench: failures met on the way

Each entry names the run that showed it. All runs are of `benches/loop.py` or its parts on the schematic netlists.

## No operating point with the detector at a fixed supply

The ring fit's first deck (ring, dividers, output buffer and the pfd as the fb load, tt) stopped with "Transient op failed, timestep too small" after gmin and source stepping both failed. The same deck without the pfd solved at once. The detector's latches and reset loop have no DC solution that ngspice finds from a fixed supply, and the dividers' dynamic nodes add to it at ff. We ramp vdd from 0 V over 50 to 100 ps in every loop deck and start the filter's nodes (vint, vprop and vprop_ref) from .ic.

## Ring stuck near 1.1 GHz in the transistor run

The first transistor probe at tt, with both supplies ramping, showed fb every 7 ns and osc at about 1.1 GHz, against 6.0 GHz in the open-loop fit of the same band and vint. The ring's base footer is biased from vddosc through a 200 kOhm and 2 pF low-pass, so a ramped vddosc leaves that bias near 0 V for microseconds. We keep vddosc at its value from the operating point and start the ring with a kick on its stage nodes, as the ring bench does. Only vdd ramps.

## vprop pulled low at the start

In the same probe, vprop started 24 mV below its preset and took three reference cycles to return, which gave a -7.8 ps error in the second cycle of a run that should start in lock. With vdd ramping, the operating point put the filter's decoupled vprop_ref at 0 V. The fix is an .ic on vprop_ref at the preset vprop.

## Time step too small at the first reference edge

The settling run at ff stopped at 1.045 ns, at the first reference edge, inside the kit inverter that drives ref, with a 10 ps step limit. The same deck with a 20 ps limit failed at tt too. A 5 ps limit runs at every corner, at about 1.7 times the CPU time of 10 ps.

## Behavioural fb edge slower than the counter's

The first settling run at tt gave -2.63 ps of static phase error, and the first whole-transistor run (make loop, tt) sat near -4.8 ps fifty cycles in. The behavioural fb edge took 15.8 ps from 20 to 80 %, while the counter's own fb edge takes 6.9 ps. The detector's latch trips at its own threshold, so the edge rate moves the phase at which it sees fb. The ring fit now measures the counter's fb rise time at the corner and the behavioural fb uses the same rise time.

## Pump current sign

The first loop run printed Ii as -42 uA. The bench read the holding source's current with the wrong sign (a source's current is positive when the circuit pushes current into its positive node), which turned the model's loop into positive feedback. The pump currents are now read as printed.
