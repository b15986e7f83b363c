# Charge pumps: design notes

Failures met while building pump_bias, cp_int, cp_prop and their benches, each with its cause, its fix and the run that showed it. The early runs were exploratory decks that are not kept: the cp_int core alone with an ideal 40 uA x vdd / 0.7 V / rscale reference current, and at first an ideal follower for the dump node. The later ones are the pump bench (benches/pump.py) on scratch copies of the schematics with one size changed, and the last ones the bench itself. All are schematic netlists, and the corner is named with each.

## Sources at high current density

The first cut used 8-fin sources at 40 nm (5 uA a fin). With an ideal dump follower and no compensation, Iup - Idn fell by 72 % of Ii per volt at tt, 127 % at ss and 50 % at ff, and the UP source had only 0.16 V at vint 0.45 V and ss. No fixed delta V / R4 can cancel a slope that moves by a factor of 2.5 over the corners. The saturation voltage was the cause. At 0.42 uA a fin (96 fins) the sources run in subthreshold, and the slope became 48 to 52 % per volt at the three corners (exploratory deck, then the bench with R4 opened at tt, ss and ff). Longer channels did little: at 60 nm the slope at ss stayed at 57 % per volt with 48-fin sources.

## Compensation zero point

A two-branch correction, with R4 from the dump node and a second R4 from a 0.325/0.7 share of vdd into two matched sense diodes, left the mismatch at the centre of the range 1.1 % apart between tt and ss, because the DN chain's own offset moves with the NMOS Vgs. A single sense diode returns R4 to a voltage that moves the same way, and the centre values came within 0.3 % of each other (exploratory deck, tt, ss and ff). R4 can't hang on vint itself, since it carries microamps, so it is driven from the dump node.

## Dump buffer

R4 hangs on the buffer's output, so the buffer's load regulation enters the correction in the DC sweeps, where one source alone dumps into the node. The buffer therefore has two stages, and it holds the node within 2 mV with 40 uA of load at tt, ss and ff (exploratory deck). Its first Miller capacitor of 0.2 pF let a 20 uA load step take 2 ns to settle at tt. With 50 fF it comes within 1 mV in 0.5 ns at tt and ff and 1.5 ns at ss, with at most 0.2 mV of overshoot, at vint 0.20, 0.325 and 0.45 V (the three leaves with a 20 uA current step on the dump node). The charge per cycle did not change, because with overlapping pulses the buffer's load hardly moves.

## Charge per cycle and the switch drive

Driving the vint switches straight from `upb` and `dn`, with one inverter for each dump switch, gave Q / Ii of -5.4, +0.4 and +6.6 ps at vint 0.20, 0.325 and 0.45 V (exploratory deck, tt, drive aligned at the pump inputs). A switch conducts when its gate passes the switch node less a threshold, and the switch nodes follow vint, so UP gets longer and DN shorter as vint rises. One edge of each side also had a gap, with both switches off. Transmission gates for all four switches, with the same one inverter, were worse (+8.5, +4.0 and -5.9 ps), because the two halves of each gate switched picoseconds apart.

Matched paths (an inverter and an always-on pass gate) into identical final drivers gave +2.0, -0.8 and -3.4 ps. The switch node still floated while the two gates crossed near mid-supply, and at the range end where the source has least headroom it left saturation and lost charge. Weak pull-ups on the UP drivers and weak pull-downs on the DN drivers keep both switches of a side on through every transition, and the bench then gave 0.40, 0.38 and 0.58 ps worst at tt, ss and ff.

With 16-fin DN switches the worst point was vint 0.20 V at ff (-0.58 ps). 14 fins gave 0.37, 0.22 and 0.31 ps at tt, ss and ff, and 12 fins moved the DC mismatch at tt to 0.77 %. Larger switches were worse at both ends of the range (24-fin DN switches: 1.34 ps at tt).

## Bench drive

Without correction of the source timing, the pulses at `upb` and `dn` behind the kit inverters differ in width by 1.7 to 1.9 ps at half the supply at tt, ss and ff, because the inverters' rise and fall delays differ (final schematics, one uncorrected transient at each corner and vint). With the first drive, whose switch gates loaded the inverters directly, the difference also moved with vint and reached 3.7 ps at 0.45 V. Either way it is a property of the driver and not of the pump. The bench now repeats each transient with corrected source timing until both pulses are 40 ps wide and start together within 0.05 ps. One correction is normally enough.

## Operating point

The first DC deck stopped on "singular matrix: check nodes n.xbias.npair_reference#di" at tt after gmin stepping had already rescued the operating point. `.option noopiter` goes straight to gmin stepping and avoids the warning. At ss, -40 C and 0.665 V the operating point with the pumps idle or disabled still failed (gmin and source stepping and the transient start all failed for the disabled case), because with everything off the nodes are held by femtoamps of leakage. `rshunt=1e12` puts 0.2 to 0.45 pA on vint, which the bench removes from every figure. The figures at tt, ss and ff moved by less than 0.01 %, except leak_na, which moved by about 1 pA (0.016 to 0.017 nA at tt).

## Disabled pumps

With only the internal gates of pump_bias pulled off, 6.9 nA still reached vint at tt with `en` low, from subthreshold current in the pumps' reference diodes. pump_bias now pulls both outputs to vdd, which leaves 5.1 nA at tt and 115 nA at ss (pump bench, disabled_na). At 105 C the 110-fin copy leaks that much with zero gate voltage, and the DN diode and source mirror it. It is 0.36 % of Ii and is listed, not fixed. Later the disabled sweeps at ss, -40 C and 0.665 V lost their operating point, because the pumps' own bias lines and the reference amplifier's tail and load were left to leakage. Static clamps on `en` now hold them (doc/failure_pump_disabled_op.md).

## Sense diode size

A 32-fin sense pair would halve its share of the random mismatch, but its Vgs then no longer followed the DN diode: the mismatch moved to +2.9 % at the centre at tt and spread by 1.3 % over the corners (bench DC deck, tt, ss and ff). It stays at 8 fins.

## Two-high stacks in place of 40 nm devices

ASAP7 draws one gate length, so every 40 nm device became two 20 nm devices in series with the same fins and tied gates, at the first cut's sizes. The pump bench then gave mismatch_pct 1.38 % and charge_offset_ps 0.58 at tt and 0.75 % and 0.43 ps at ss (`signoff sim` of the pump bench on a private copy of the configuration, schematic). The mismatch at tt was an offset of about -1.2 % over the whole range, not a slope. At ff the operating point of the idle sweep failed (see the next section), and the design review's separate deck gives 3.67 % there. A stack's output conductance differs from the 40 nm device's, so the first cut's balance did not carry over.

## Operating point at -40 C

With larger sources the idle and disabled sweeps found no operating point at ff (-40 C) and at ss, -40 C and 0.665 V, with trouble at the reference amplifier's nodes (xbias.reference, xbias.amp_tail), even with `rshunt=1e12` (pump bench DC deck, exploratory netlists). `rshunt=1e11` still failed at ff. `rshunt=1e10` converges at every corner and crossing that was tried. `rshunt=1e9` also converged, but it raised leak_na at tt from 0.02 to 0.91 nA, because the shunts of the internal drain nodes of the two vint switches also hang on vint and the bench only removes the one on vint itself (about three times vint / rshunt in all). At 1e10 that error is at most about 0.1 nA, which stays in leak_na and disabled_na. In the mismatch run at tt, seed 20 still found no operating point for the first sweep (trouble at xbias.reference, pump_mc, tt). `.nodeset v(xbias.reference)={2*vdd/7}` in the bench's deck let that seed's deck converge, and the mismatch run was repeated with it.

## Random mismatch and the stack height

Four times the fins in the sources, their diodes, the DN copy and the sense pair, as two-high stacks, gave an uncompensated slope of -55 % per volt at tt (R4 opened), and with R4 retuned to 36k the residual slope was +2.6, +10.2 and -8.4 % per volt at tt, ss and ff and +17.7 % per volt at ss, -40 C, 0.665 V (pump bench DC deck, exploratory netlists). A fixed R4 cannot follow a slope that moves that much.

In subthreshold a stack stays saturated with a few thermal voltages across the whole stack, so taller stacks cost little headroom, and they both shield the source from its drain and average more threshold offsets. Four-high stacks of 192 fins gave an uncompensated slope of -27.4, -26.9 and -29.7 % per volt at tt, ss and ff and -23.0 % per volt slow, cold and low, and six-high stacks -18.8 % per volt at tt and -15.6 % per volt slow, cold and low (R4 opened, same deck). With six-high stacks of 288 fins, a 48-fin sense bias, a 24-fin sense pair and R4 = 130k the signed mismatch stayed within -0.3 to +0.9 % over 0.20 to 0.45 V at tt, at -40 C and 0.665 V with the tt, ss and ff models, and a 332-fin DN copy put tt within +0.2 % (same deck). The mismatch run then gave a sigma of 1.47 % at tt.

## Charge per cycle with the larger sources

With the larger sources and the first cut's 24-fin UP and 14-fin DN switches, the charge per cycle at ss rose to +0.024 fC at vint 0.45 V and -0.016 fC at 0.20 V, 0.78 ps over Ii (pump bench, ss). The DC mismatch there was under 0.3 %, so most of it comes from the switching. 18-fin UP and 12-fin DN switches gave +0.021 and -0.002 fC (same transients, ss), and a 333-fin DN copy, which moves the DC balance by -0.35 %, brought the bench to 0.66 ps at ss. This is the smallest margin of the pump rows.

## Random charge offset from the switch drive

The first mismatch run with the charge transient gave a charge offset sigma of 2.09 ps at tt, worst 4.23 ps, while the current mismatch sigma was 1.47 % (about 0.6 ps over a 40 ps overlap) (pump_mc at tt with the 332-fin copy, exploratory netlists). The switch drive inside cp_int is made of 1 to 8-fin devices, whose 3.5 to 10 mV offsets move the pulse edges by picoseconds. With the final sizes the mismatch run gives 1.95, 2.22 and 1.65 ps at tt, ss and ff (pump_mc). It is not fixed. Larger drive devices load the PFD's outputs more, which the front-end bench must then show is harmless.

## Proportional pump source nodes

The source nodes of cp_prop sat at the rails between pulses, so each pulse began by charging them to vprop. The UP and DN currents are now each steered between vprop and a dump node, through transmission gates driven by the same complementary signals, and a self-biased inverter holds the dump node at its switching threshold near vdd/2, where vprop_ref sits. With 12-fin gates on both sides the load on each PFD output stays at 24 fins, now half PMOS and half NMOS on every output. The charge per 40 ps pulse is then 0.95 (UP) and 1.04 (DN) times Ip x width, and the net charge per cycle with overlapping pulses is -0.61 fC at tt (pump bench, tt). The holder's 4-fin inverter draws about 100 uW at tt.

## Front end at ss

The front-end bench at ss (exploratory netlists with the new cp_int and the first cut's cp_prop) gave +0.055 fC net per cycle at vint 0.325 V, +1.79 ps over Ii, where the pump bench gives +0.3 ps. At the pump inputs the UP pulse is 0.78 ps wider than DN (DN starts 0.20 ps later and ends 0.58 ps earlier), and at the vint switches of cp_int the on-time is 55 ps. Replacing the fb drive by the loop's settling-run drive (a tanh source through 100 Ohm, 20 to 80 % in 7 ps, crossing where ref crosses) added about +0.9 ps more (-0.232 fC with fb 10.2 ps early at the detector input, that is +0.082 fC at zero skew), and the loop's 5 ps step limit added +0.08 ps. The loop's -3.05 ps at ss therefore comes about 1.5 ps from the detector's real drive into the pumps and its longer on-time, 0.9 ps from the settling run's own fb edge, and the rest from the pump itself (V8 figures in doc/pump.md).

## Bench time

The pump bench took 8 CPU-minutes at tt (both operating points, `signoff sim` of the pump bench, schematic), the mismatch run about 7 minutes of wall time two runs wide, and the front-end bench about 30 CPU-seconds a run for its 36 runs. Almost all of it went into transients of two or four whole periods at a 1 ps or 2 ps step, of which only the tens of picoseconds around the pulses carry charge.

Between pulses the pump sits in its idle state, and a run that starts from the operating point is already there. The benches therefore run one pulse from the operating point, with 1 ns after it, and take the rest of the period at the idle current. In the stored waveforms of the two-period runs (pump bench at tt and at tt, -40 C, 0.665 V), the first period and the second gave the same net charge within 0.00005 fC once the window ended on the simulator's points, and one pulse with 0.3, 0.5 or 1 ns after it plus the idle rest matched them within 0.00003 fC. The current is back within a few pA of idle 1 ns after the pulse at tt, and within 70 pA at ss, 105 C, where the dump buffer is slowest.

The integration window had ended between the simulator's points. The current of the held vint node rings with trap, one sign a step, by 0.4 uA in the pump bench and 14 uA in the front end. Over whole steps it cancels, but a window that ends inside a step keeps part of one, and that alone moved qnet by up to 0.0002 fC in the pump bench. The window now starts and stops on the simulator's points.

The alignment of the drive is the largest remaining spread. Its tolerance, 0.05 ps on each edge at the pump inputs, lets the two widths differ by up to 0.1 ps, which is 0.003 fC at Ii and 0.1 ps of charge offset, as much as the margins at ss and ff. We first started each control point from the timing that had aligned the one before, which saved a run. The carried timing passed the tolerance at once, but at ss and vint 0.45 V with UP 0.093 ps narrower than DN, and qnet_fc_045 came out 0.0015 fC under the old figure (0.595 ps against 0.644 ps). Each point is now aligned from the uncorrected timing, as before, and the figures repeat the old ones. Aligned to 0.005 ps instead (three runs), the same point at ss gave 0.02125 fC with 0.002 ps of width difference, against 0.01990 fC with 0.045 ps at the bench's tolerance, which puts the charge offset at ss at 0.688 ps rather than 0.645 ps (pump bench transient alone, ss, vint 0.45 V).

The pump bench before and after, `signoff sim` at each corner, schematic:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| mismatch_pct | 0.383 | 0.383 | 0.302 | 0.302 | 1.127 | 1.127 |
| qnet_fc_020 | -0.0028 | -0.0028 | -0.0049 | -0.0049 | -0.0072 | -0.0071 |
| qnet_fc_0325 | -0.0010 | -0.0010 | +0.0070 | +0.0070 | -0.0025 | -0.0024 |
| qnet_fc_045 | -0.0052 | -0.0052 | +0.0199 | +0.0199 | -0.0348 | -0.0347 |
| charge_offset_ps | 0.133 | 0.134 | 0.644 | 0.645 | 0.687 | 0.685 |
| charge_offset_ps at -40 C, 0.665 V | 0.153 | 0.154 | 0.263 | 0.262 | 0.547 | 0.547 |
| mismatch_pct at -40 C, 0.665 V | 0.700 | 0.700 | 0.652 | 0.652 | 0.791 | 0.791 |
| prop_charge_fc | -0.607 | -0.607 | -0.438 | -0.438 | -0.886 | -0.886 |
| CPU seconds, both operating points | 496 | 92 | not timed | 84 | not timed | 84 |

In the front end the old runs started with the detector unpowered, so `upb` was low and the integral pump's UP side on while the operating point was found, and the bias and the dump buffer were still recovering three periods later (0.0161, 0.0152 and 0.0148 fC in the first three periods at tt and vint 0.325 V). Each falling edge of `ref` and `fb` also ended the trap ringing at a breakpoint and left 0.0005 to 0.0014 fC in the window. The detector is now held in reset by `.ic` while the operating point is found. Ending the run before the falling edges is not a loss, since the detector's outputs do not move on them. A run at tt, vint 0.45 V gave 0.00281, 0.00223 and 0.00218 fC at a 2, 1 and 0.5 ps step, and method gear gave 0.0090 fC at 2 ps, so the trap run at 2 ps is within 0.0006 fC of its converged value. With the same mismatch seeds on the same netlist, the old four-period runs and the new runs agreed within 0.0017 fC, 0.045 ps over Ii (seeds 1 to 6, tt), and the old ones were still moving by up to 0.0004 fC a period.

The mismatch runs start each seed from the nominal operating point with a node set and plain Newton, in place of a whole gmin stepping, which cost about a second of each run. On seeds 1 to 3 of the pump mismatch run at tt the charge moved by at most 0.0002 fC, and the run took 2.2 to 2.4 CPU-seconds against 2.9 to 3.6. The pump mismatch run also cuts its sweeps to 12.5 mV steps, and both mismatch runs bound the rest of the tail at 1e-18 C, since their figures are spreads of picoseconds. A 0.7 ns tail left a seed unsettled at ss in both, so they keep the full 1 ns.
