# Charge per cycle from the integral pump's switch drive

## Design

Each source of cp_int is steered between vint and the dump node, which the buffer holds at vint. With overlapping UP and DN pulses of equal width, the net charge per cycle should be the DC mismatch times the overlap, a small fraction of a picosecond times Ii.

## Failure

Driving the vint switches straight from `upb` and `dn`, with one inverter for each dump switch, gave Q / Ii of -5.4, +0.4 and +6.6 ps at vint 0.20, 0.325 and 0.45 V (exploratory deck, tt, drive aligned at the pump inputs). Transmission gates for all four switches, with the same inverter, gave +8.5, +4.0 and -5.9 ps.

## Cause

A switch conducts when its gate passes the switch node less a threshold, and the switch nodes follow vint, so UP grew longer and DN shorter as vint rose. One edge of each side also left a gap with both switches off. The two halves of each transmission gate switched picoseconds apart.

## Fix

Each input now goes through two paths of equal delay, a 5/4-fin inverter and an always-on pass gate, into identical final drivers. That gave +2.0, -0.8 and -3.4 ps, because the switch node still floated while the two gates crossed near mid-supply, and where the source had least headroom it left saturation and lost charge. Weak pull-ups on the UP drivers and weak pull-downs on the DN drivers keep both switches of a side on through every transition, and the pump bench then gave 0.40, 0.38 and 0.58 ps worst at tt, ss and ff.

The larger sources raised it again. With 24-fin UP and 14-fin DN switches the worst point at ss was 0.78 ps (pump bench, ss), although the DC mismatch there was under 0.3 %. 18-fin UP and 12-fin DN switches and the 333-fin DN copy brought it to 0.66 ps at ss. Larger DN switches were worse at both ends of the range (24-fin DN switches gave 1.34 ps at tt).

The drive devices have 1 to 8 fins, and their threshold offsets move the pulse edges by picoseconds. That sets the random charge offset of the mismatch run, and it is not fixed. Larger drive devices would load the PFD's outputs more.
