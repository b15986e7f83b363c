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

With only the internal gates of pump_bias pulled off, 6.9 nA still reached vint at tt with `en` low, from subthreshold current in the pumps' reference diodes. pump_bias now pulls both outputs to vdd, which leaves 5.1 nA at tt and 115 nA at ss (pump bench, disabled_na). At 105 C the 110-fin copy leaks that much with zero gate voltage, and the DN diode and source mirror it. It is 0.36 % of Ii and is listed, not fixed.

## Sense diode size

A 32-fin sense pair would halve its share of the random mismatch, but its Vgs then no longer followed the DN diode: the mismatch moved to +2.9 % at the centre at tt and spread by 1.3 % over the corners (bench DC deck, tt, ss and ff). It stays at 8 fins.

## Open: slow and cold at low supply

At ss, -40 C and 0.665 V (rscale 1.2) the pump bench gives mismatch_pct 3.09 and charge_offset_ps 1.42, against 3 and 0.7 (bench with that header, outside CI). The uncompensated slope there is 41.5 % of Ii per volt, while the correction is 56 % per volt, 12 % stronger than at tt because vdd is low and Ii runs 5 % under vdd / R. The other crossings (ff at 105 C and 0.665 V, ss at 105 C with rscale 0.8, ff at -40 C and 0.735 V with rscale 1.2) give at most 1.48 % and 0.62 ps. R4 cannot track channel-length modulation over temperature, and a larger R4 only moves the miss to ff at 105 C.

## Open: random mismatch

The mismatch run gives a sigma of 6.6 % at tt (pump_mc). Subthreshold gives the highest gm/I, so every millivolt of threshold offset costs about 3 % of the current, and the 96-fin devices have a sigma of 1 mV. Halving the spread needs four times the fins in the sources, their diodes, the DN copy and the sense pair, with new sizes for the drive.
