# Output buffer (outbuf)

## Design

The buffer takes the ring's single-ended tap and makes the complementary clocks clkp and clkn for the serializer. The tap is rail to rail, but its duty cycle can be far from 50 % (40 to 60 % is the case we design for), so the first job is to restore the duty cycle.

The input goes through Rin (15 kOhm) and the coupling capacitor Cc (10 fF) to node `x`, which also has Cx (7 fF) to vss. Rin with the series pair Cc and Cx turns the input edges into ramps, and Cc removes the input's mean. The first inverter has Rf (150 kOhm) from its output `y` back to `x` and biases itself at its own switching threshold. It slices the ramps close to their mean, which is where a ramp waveform is high for half the cycle whatever the input duty. Two inverters of the same p/n ratio follow (`z`, `w`). They slice `y` at the same threshold and bring it to full swing before the split.

From `w` the true chain is three inverters (4/5, 12/14 and 36/44 n/p fins) to clkp, which is in phase with `in`. The complement chain is a pass gate (4 n and 5 p fins, always on), which stands in for the first inverter's delay without inverting, followed by two inverters of the same sizes to clkn. Back-to-back inverters join the chains after the first stage (one fin) and after the second stage (two fins) to pull the edges of clkp and clkn together. Stronger coupling after the first stage upsets the duty at ss. The last stage drives the serializer clock input, modelled as an INVx3_ASAP7_75t_L and 20 fF of wire, at full swing at ss and 7 GHz. Its p/n ratio of 1.2 balances the rising and falling edges, so clkp and clkn add up to within 1 % of 100 % duty at every corner.

Every device is LVT at 20 nm. Mismatch of the first inverter hardly moves the duty, because the inverter biases at its own threshold. What remains is mostly the offset between its threshold and that of the next inverter. At the condition where the bench runs its seeds, the duty has a standard deviation over the 50 seeds of 0.5 % at tt, 0.7 % at ss and 0.3 % at ff (printed by the bench runs below).

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | ring tap, rail to rail, 4.0 to 7.0 GHz |
| clkp | output | true clock, in phase with `in`, to the serializer |
| clkn | output | complement clock, to the serializer |
| vdd | supply | 0.7 V |
| vss | supply | ground |

## Results

The buffer bench (`signoff sim signoff/txpll.toml buffer --corner CORNER`) drives `in` through a kit INVx2_ASAP7_75t_L from a PULSE source with 15 ps edges, at 4, 6 and 7 GHz with input duty cycles of 40 % and 60 %. Each output is loaded with an INVx3_ASAP7_75t_L and 20 fF. The bench first runs the six cases nominal. It then runs seeds 1 to 50 of the mismatch run (10 mV / sqrt(nfin) threshold sigma on every device of the buffer) at the one case whose nominal duty on either output is farthest from 50 %. That is 7 GHz with a 40 % input at tt, 7 GHz with a 60 % input at ss and 4 GHz with a 60 % input at ff. The coupling node starts at the input's mean, and the duty cycle is measured at vdd/2 over 20 cycles after 10 settling cycles. Skew is the largest time from an edge of clkp to the opposite edge of clkn. Power is the buffer's own supply at 6 GHz, nominal, and includes charging the load. Every figure below is from the schematic netlist, from one run of the bench at each corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest duty, nominal and mismatch (duty_min_pct) | 47.56 % | 47.60 % | 46.75 % | at least 45 % |
| Highest duty, nominal and mismatch (duty_max_pct) | 53.07 % | 52.85 % | 53.63 % | at most 55 % |
| Lowest duty, nominal (duty_nominal_min_pct) | 48.80 % | 48.80 % | 47.72 % | |
| Highest duty, nominal (duty_nominal_max_pct) | 51.60 % | 51.70 % | 52.62 % | |
| Largest clkp to clkn skew (skew_max_ps) | 1.60 ps | 1.94 ps | 1.43 ps | under 3 ps |
| Power at 6 GHz (buffer_power_mw) | 0.234 mW | 0.206 mW | 0.271 mW | about 1.5 mW budgeted |
| Input duty as driven (input_duty_min_pct, input_duty_max_pct) | 39.3 %, 59.7 % | 39.2 %, 59.8 % | 39.3 %, 59.7 % | |

The lowest duty is on clkn with seed 13 at tt and ff, and on clkp with seed 49 at ss. Nominally the ff corner at 4 GHz is the worst case, because the steeper ramps there leave more of the input duty through.

The seeds are not run at the other five cases. An earlier version of the bench ran them at all six and found the same duty extremes at tt and ff, but 47.21 to 53.35 % at ss, with the lowest on clkn, seed 13, at 7 GHz and a 40 % input. Its largest skew was 1.67 ps at tt and 2.03 ps at ss. So at ss the one-case mismatch run reads the duty extremes up to 0.5 % nearer 50 % than the full run, and both stay more than 1.6 % inside the limits.

The bench runs its 56 transients one after another, one ngspice process at a time. Measured with `/usr/bin/time` around the same runs as the figures above:

| Corner | CPU seconds (user and system) | Wall seconds |
|---|---|---|
| tt | 132 | 132 |
| ss | 149 | 149 |
| ff | 176 | 176 |

An earlier set of the same three runs gave the same figures in 129, 143 and 161 CPU seconds, so the time varies by up to 9 % from one run to the next.
