# PFD: design notes

Failures met while sizing the PFD, each with its cause, its fix and the run that showed it. Every run named here is benches/pfd.py (or its aligned case alone) on the schematic netlist, with the bench's INVx2_ASAP7_75t_L drivers and 1.2 fF loads.

## On-time twice too long

The first cut drove the phase splitter straight from the state node and put four inverters in the reset path. At tt it gave t_on = 74 ps, and 51 ps with the delay chain removed. The state inverter took 17 ps to lift `q`, because through the always-on pass gate it also carried the complement branch, the cross-coupled pair and a 4-fin output inverter. We put two buffers (2 and 4 fins) between `q` and the splitter, removed the delay chain, and widened the state reset pull-up to 3 fins. t_on is now 34.4 ps at tt, 45.4 ps at ss and 26.8 ps at ff, near the middle of 25 to 50 ps for the 1.7 ratio between ss and ff. Stronger reset drivers (3 and 4 fins) gave 32.5 ps at tt and 25.3 ps at ff, too close to the lower limit.

## Skew from the reset NAND

With a single NAND stack, `q_up` on top and `q_dn` at the bottom, up and dn differed by 0.25 ps at tt with aligned inputs. The two gate inputs of a stack load their drivers differently. The NAND is now two stacks in parallel with the order swapped, and the skew between up and dn fell below 1 fs.

## Complement branch out of step

The splitter's complement branch (pass gate) against its true branch (inverter) sets the skew between upb and dn. At tt, with a 3-fin inverter and a 3-fin pass gate, upb led up by 0.55 ps on the rising edge and 0.82 ps on the falling edge. A 2-fin pass gate made it lag by 0.43 and 0.15 ps, and a 2-fin cross-coupled pair added to that made it worse (0.72 ps). A 4-fin inverter against the 3-fin pass gate with a 1-fin pair gives 0.11 ps at tt, 0.12 ps at ss and 0.15 ps at ff. At ss, -40 C and 0.665 V (a crossing run outside CI) it reaches 0.43 ps, which is the weakest margin of the block.

## No operating point at -40 C

At ff, ngspice found no DC operating point for the PFD, with gmin stepping, source stepping and the transient fallback all failing, both with the inputs low and with them high. The same happened at tt with the temperature set to -40 C, and with .nodeset on the state nodes. The two latches and the reset loop, which has five inversions while both states are high, defeat the solver at this temperature. The bench now ramps the PFD's supply from 0 V in 100 ps, so the operating point is found at 0 V and the latches settle during the ramp. Every deck that instantiates the pfd at ff needs the same start.

## Time step at a crossing

A trial splitter with a 4-fin pass gate and 5-fin inverters ended with "timestep too small" at 6 ns (the sources' falling edges) at ss, -40 C, 0.665 V. The sizing in use ran every corner and every crossing listed in the block description, with a 0.5 ps maximum step. A step of 0.25 ps changes t_on by 0.01 ps and the complement skew by 0.004 ps at tt.

## Output stage under the pump load

With 4-fin outputs the front end left +0.53, +2.18 and -0.88 ps of net charge per cycle at tt, ss and ff (front-end bench, nominal, worst of the three control points), because `upb` and `dn` part in width under the 24 fins of switch gates on each output (+0.76 ps at ss, -0.59 ps at ff at the pump inputs). We tried four output stages, each with the front-end bench without its mismatch run (`--no-mismatch`, `CORNER` set, schematic netlists from the sized script) and benches/pfd.py for t_on.

| Outputs (pfet, nfet) | tt | ss | ff | UP less DN width at the pumps, tt, ss, ff | t_on, tt, ss, ff |
|---|---|---|---|---|---|
| 4, 4 on all four (before) | +0.53 | +2.18 | -0.88 | -0.07, +0.76, -0.59 | 34.4, 45.4, 26.8 |
| 6, 6 on all four | -0.56 | +0.29 | -1.12 | -0.65, -0.57, -0.61 | 34.4, 45.5, 26.7 |
| 5, 7 on all four | not run | not run | +3.33 | not run, not run, +2.25 | not run |
| 6, 6, and 6, 7 on `upb` and `dnb` | not run | +1.74 | +0.26 | not run, +0.63, +0.08 | not run, not run, 26.8 |
| 8, 8, and 8, 9 on `upb` and `dnb` | -0.27 | +0.40 | -0.56 | -0.19, -0.32, -0.11 | 34.3, 45.4, 26.6 |

The figures are offsets in ps, positive where UP delivers more. Six fins even out the corners, since faster edges leave less room for the PMOS and NMOS strengths to part, but UP then arrives 0.6 ps narrower than DN everywhere. A stronger NMOS on all four outputs moves the balance by about 4 ps, far too much. One fin more on the NMOS of the complement outputs alone moves it by about 1 to 1.5 ps at 6 fins. At 8 fins the same fin leaves all three corners within 0.6 ps, and that stage is the one taken. With it the front-end bench's mismatch run gives 1.71, 2.14 and 1.34 ps at one sigma at tt, ss and ff, against 1.70, 2.15 and 1.31 ps with the 4-fin outputs (`signoff sim` of the front_end bench on a copy of the project with the resized leaf). In benches/pfd.py, with its 1.2 fF loads in place of the pumps, the complement skew rises to 0.54, 1.01 and 0.35 ps at tt, ss and ff, since the 9-fin NMOS is sized for the pumps' load and not for that one.
