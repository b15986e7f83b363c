# First loop bench decks

These failures showed while the first loop bench was built (3a0ed06), in runs of benches/loop.py or its parts on the schematic netlists of that time. Each names its cause and fix.

## No operating point with the detector at a fixed supply

The ring fit's first deck (ring, dividers, buffer and the pfd as the fb load, tt) stopped with "Transient op failed, timestep too small" after gmin and source stepping failed, and the same deck without the pfd solved at once. **Cause:** ngspice finds no DC solution for the detector's latches and reset loop from a fixed supply, and the dividers' dynamic nodes add to it at ff. **Fix:** vdd ramps from 0 V over 50 to 100 ps in every loop deck, and vint, vprop and vprop_ref start from .ic. The held-ring and settling runs have since started with the supply on and the detector held in reset instead ([Start of the loop bench's settling run](failure_settle_start.md)).

## Ring stuck near 1.1 GHz

The first transistor probe at tt showed osc at about 1.1 GHz against 6.0 GHz in the open-loop fit. **Cause:** the ring's base footer was then biased from vddosc through a 200 kOhm and 2 pF low-pass, so a ramped vddosc left that bias near 0 V for microseconds. **Fix:** vddosc stays at its operating-point value and the ring starts with a kick on its stage nodes, as in the ring bench. Only vdd ramps.

## vprop pulled low at the start

In the same probe vprop started 24 mV below its preset, which gave a -7.8 ps error in the second cycle of a run that should start in lock. **Cause:** with vdd ramping, the operating point put the filter's decoupled vprop_ref at 0 V. **Fix:** an .ic on vprop_ref at the preset vprop.

## Time step too small at the first reference edge

The settling run at ff stopped at 1.045 ns inside the kit inverter that drives ref, with a 10 ps step limit, and at tt with 20 ps. **Cause:** not traced beyond the step limit. **Fix:** a 5 ps limit, which runs at every corner at about 1.7 times the CPU time of 10 ps.

## Behavioural fb edge slower than the counter's

The first settling run at tt gave -2.63 ps of static phase error, and the whole-transistor run of `make loop` sat near -4.8 ps fifty cycles in. **Cause:** the behavioural fb edge took 15.8 ps from 20 to 80 % against the counter's 6.9 ps, and the detector's latch trips at its own threshold, so the edge rate moved the phase at which it saw fb. **Fix:** the ring fit measures the counter's fb rise time at the corner and the behavioural fb uses it. The settling run now drives fb through the same kit inverters as ref.

## Pump current sign

The first loop run printed Ii as -42 uA. **Cause:** the bench read the holding source's current with the wrong sign (a source's current is positive when the circuit pushes current into its positive node), which made the model's loop positive feedback. **Fix:** the pump currents are read as printed.
