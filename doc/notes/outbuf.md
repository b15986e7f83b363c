# Output buffer: design notes

Failures met while sizing the buffer, each with its cause, its fix and the run that showed it. Every run named here is a transient of the schematic netlist with the buffer bench's driver and load (a kit INVx2_ASAP7_75t_L from a 15 ps PULSE, an INVx3_ASAP7_75t_L and 20 fF on each output).

## Outputs toggled every few cycles

The first cut split the true and complement chains straight at the output `y` of the self-biased inverter. The cross-coupled pair on `p1` and `n1` latched, and through the pass gate, which conducts both ways, it drove `y` itself. At 7 GHz with a 40 % input (tt) `y` swung 0.05 to 0.37 V and clkp and clkn changed state only every few cycles, although the duty measured over the run still looked plausible. We added two gain stages (`z`, `w`) between the self-biased inverter and the split, so the split starts from a full-swing node. The bench now also checks that every measured cycle lasts the drive period within 10 %, so a lost or extra edge fails the run.

## Final drivers too small

With 12 n and 15 p fins in the last stage, the outputs at ss, 7 GHz reached only 0.62 V, with edges of about 60 ps into the INVx3 and 20 fF. The complement lost 2.7 % of duty, and clkn read 45.3 % with a 40 % input. The last stage is now 36 n and 44 p fins, driven by 12 n and 14 p fins. After that change clkp and clkn add up to within 1 % of 100 % at every corner, so the chains no longer set the duty.

## Input filter, too heavy and too light

The duty is restored because the series resistor and the coupling capacitor turn the input into ramps at `x`, which the self-biased inverter slices at their mean. With Rin = 20 kOhm and 10 fF from `x` to vss, `x` swung only 70 mV peak to peak at ss, 7 GHz. The inverter's output was then neither linear nor saturated, and its lopsided waveform moved the bias, so `w` read 53.3 % with a 60 % input. With 10 kOhm and 5 fF the ramps at 4 GHz were too steep to correct much, and `w` read 46.2 % at ff, 4 GHz, 60 % input. We use 15 kOhm and 7 fF. With them the nominal outputs stay within 47.7 to 52.6 % at every corner, frequency and input duty in the buffer bench.

A lower feedback resistor (30 kOhm) made the leakage of the input duty worse at 4 GHz (`w` 45.4 % at ff), and a feedback resistor from `w` back to `x`, tried to close the duty loop around the gain stages, left ngspice without a DC operating point at tt and ff.

## Bias settling

The bias at `x` settles slowly once Rf is large. With Rf = 200 kOhm and no initial condition, `w` read 54.9 % after 20 cycles at ss, 7 GHz, 40 % input, where a run started at the bias read 49.0 %. The bench now starts the coupling node at the input's mean with .ic, and we lowered Rf to 150 kOhm. The duty read after 10 settling cycles then differs by less than 0.05 % from the one read after 40 (ff, 4 GHz, nominal).

## Time step at ff

At ff (-40 C), a maximum time step of period/64 or more at 4 GHz (3.9 ps) ends the run with "timestep too small" inside the kit driver (node `n_m0_d` of INVx2_ASAP7_75t_L). The bench uses period/80, which ran every case. Going from period/80 to period/200 moves the nominal duty by less than 0.05 % and the skew by 0.08 ps (ff, nominal).

## Long channel

A self-biased stage with 40 nm devices gave no operating point at ss or ff, so every device stays at 20 nm.

## Operating point

In the operating point every stage of the buffer sits near mid-rail, and Newton from zero rarely finds it. In the first mismatch runs at ff, ngspice printed a singular-matrix warning on an internal node of a load INVx3_ASAP7_75t_L while it searched for the point (seeds 45 and 49 at 4 GHz, 40 % input). The bench library rejects a run on that warning, although source stepping went on to find the point. Skipping gmin stepping made source stepping fail instead at ss (seed 14, 4 GHz, 40 % input). The bench now puts 1e15 Ohm from every node to ground (rshunt) and keeps ngspice's own sequence. That removed the warning in every case above, and each of them converged.
