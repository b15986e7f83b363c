# Output buffer

The buffer takes the ring's single-ended tap and makes the complementary clocks clkp and clkn for the serializer. The tap is rail to rail, but its duty cycle can be far from 50 % (40 to 60 % is the case we design for), so the first job is to restore the duty cycle.

The input goes through Rinput (15 kOhm) and the coupling capacitor Ccoupling (10 fF) to node `x`, which also has Cshunt (7 fF) to vss. Rinput with the series pair of capacitors turns the input edges into ramps, and Ccoupling removes the input's mean. The self-biased slicer, an inverter of 4 n and 4 p fins with Rfeedback (150 kOhm) from its output `y` back to `x`, biases itself at its own switching threshold. It slices the ramps close to their mean, which is where a ramp waveform is high for half the cycle whatever the input duty. Two inverters of the same p/n ratio follow (`z`, `w`). They slice `y` at the same threshold and bring it to full swing before the split, which keeps the cross-coupled pairs from driving `y` back through the pass gate (Buffer outputs toggling every few cycles, in the failure notes).

The input network sits between two failures seen in transients of the schematic netlist with the bench's driver and load. With 20 kOhm and 10 fF to vss, `x` swung only 70 mV at ss, 7 GHz, and `w` read 53.3 % with a 60 % input. With 10 kOhm and 5 fF the steep ramps at ff, 4 GHz left `w` at 46.2 %. Rfeedback sets how fast the bias settles. With 200 kOhm and no initial condition, `w` read 54.9 % after 20 cycles at ss, 7 GHz, against 49.0 % from a start at the bias, so Rfeedback is 150 kOhm and the bench starts the coupling node at the input's mean. A slicer of 40 nm devices had no operating point at ss or ff, so every device is LVT at 20 nm.

From `w` the true chain is three inverters (4/5, 12/14 and 36/44 n/p fins) to clkp, which is in phase with `in`. The complement chain is an always-on pass gate (4 n and 5 p fins), which stands in for the first inverter's delay without inverting, and two inverters of the same sizes to clkn. Cross-coupled pairs join the chains after the first stage (one fin, since two upset the duty at ss) and after the second (two fins) to pull the edges of clkp and clkn together. The last stage drives the serializer clock input, modelled as an INVx3_ASAP7_75t_L and 20 fF, at full swing at ss and 7 GHz, where 12 n and 15 p fins reached only 0.62 V in the same sizing transients. Its p/n ratio of 1.2 balances the edges, and in those transients clkp and clkn added up to within 1 % of 100 % duty at every corner. Mismatch of the slicer hardly moves the duty, because it biases at its own threshold, and what remains is mostly the offset between its threshold and that of the next inverter.

![Output buffer schematic](schematics/outbuf.png)

Cells: [inverter](schematics/outbuf_inverter.png).

The chain inverters are instances of the cell outbuf_inverter, with pfins and nfins per stage. The nodes `m`, `x`, `y`, `z`, `w`, `p1`, `n1`, `p2` and `n2` are the leaf's own nets, which the bench and the jitter budget hold and read. The flattened leaf has 30 elements and 13 loaded nets.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | ring tap, rail to rail, 4.0 to 7.0 GHz |
| clkp | output | true clock, in phase with `in`, to the serializer |
| clkn | output | complement clock, to the serializer |
| vdd | supply | 0.7 V |
| vss | supply | ground |

## Bench

The buffer bench (`signoff sim signoff/txpll.toml buffer --corner CORNER`) drives `in` through a kit INVx2_ASAP7_75t_L from a PULSE with 15 ps edges, at 4, 6 and 7 GHz with input duty cycles of 40 % and 60 %, and loads each output with an INVx3_ASAP7_75t_L and 20 fF. It runs the six cases nominal, then seeds 1 to 50 of the mismatch run (10 mV / sqrt(nfin) threshold sigma on every device of the buffer) at the case whose nominal duty is farthest from 50 %. The duty is measured at vdd/2 over 20 cycles after 10 settling cycles, and skew is the largest time from an edge of clkp to the opposite edge of clkn. Power is the buffer's own supply at 6 GHz, nominal, including the load. The step limit is a period over 80, because a run at ff, -40 C and 4 GHz with a period over 64 ended in "timestep too small" inside the kit driver. A 1e15 Ohm shunt from every node to ground (rshunt) keeps the operating point search of the mismatch runs free of singular-matrix warnings.

## Results

Every figure below is from one run of `signoff sim signoff/txpll.toml buffer --corner tt|ss|ff` on the schematic netlist built from the drawn leaf.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest duty, nominal and mismatch (duty_min_pct) | 47.56 % | 47.60 % | 46.75 % | at least 45 % |
| Highest duty, nominal and mismatch (duty_max_pct) | 53.07 % | 52.85 % | 53.63 % | at most 55 % |
| Lowest duty, nominal (duty_nominal_min_pct) | 48.80 % | 48.80 % | 47.72 % | |
| Highest duty, nominal (duty_nominal_max_pct) | 51.60 % | 51.70 % | 52.62 % | |
| Largest clkp to clkn skew (skew_max_ps) | 1.60 ps | 1.94 ps | 1.43 ps | under 3 ps |
| Power at 6 GHz (buffer_power_mw) | 0.234 mW | 0.206 mW | 0.271 mW | about 1.5 mW budgeted |
| Input duty as driven (input_duty_min_pct, input_duty_max_pct) | 39.3 %, 59.7 % | 39.2 %, 59.8 % | 39.3 %, 59.7 % | |
| Duty sigma over the seeds, clkp and clkn | 0.49 %, 0.51 % | 0.67 %, 0.68 % | 0.30 %, 0.30 % | |

The seeds run at 7 GHz with a 40 % input at tt, at 7 GHz with a 60 % input at ss and at 4 GHz with a 60 % input at ff. The lowest duty is on clkn with seed 13 at tt and ff, and on clkp with seed 49 at ss. Nominally the ff corner at 4 GHz is the worst case, because the steeper ramps there leave more of the input duty through.

The bench runs its 56 transients one after another, one ngspice process at a time, and took 179, 187 and 206 s of wall time at tt, ss and ff.
