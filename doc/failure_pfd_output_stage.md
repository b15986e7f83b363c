# Detector output stage under the pump load

## Failure

With 4-fin output inverters on all four outputs of the detector, the front end left +0.53, +2.18 and -0.88 ps of net charge per cycle at tt, ss and ff (front_end bench, nominal, worst of its three control points), and the first loop settled with -3.05 ps of static phase error at ss while the pump bench alone gave 0.22 ps.

## Cause

Each output drives the switch gates of both pumps, 24 fins of gate. Under that load `upb`, which comes from the complement branch behind the pass gate, and `dn`, which comes from the true branch, part in width with the corner. UP reached the pumps 0.76 ps wider than DN at ss and 0.59 ps narrower at ff. A pump switches UP with `upb` on a PMOS and DN with `dn` on an NMOS, so that width difference is charge on vint.

## Runs

Four output stages were tried, each with the front_end bench without its mismatch run (`--no-mismatch`, `CORNER` set, on schematic netlists written by the sizing script) and with benches/pfd.py for t_on. The figures are net charge per cycle as a phase offset in ps, positive where UP delivers more.

| Outputs (pfet, nfet) | tt | ss | ff | UP less DN width at the pumps, tt, ss, ff | t_on, tt, ss, ff |
|---|---|---|---|---|---|
| 4, 4 on all four (before) | +0.53 | +2.18 | -0.88 | -0.07, +0.76, -0.59 | 34.4, 45.4, 26.8 |
| 6, 6 on all four | -0.56 | +0.29 | -1.12 | -0.65, -0.57, -0.61 | 34.4, 45.5, 26.7 |
| 5, 7 on all four | not run | not run | +3.33 | not run, not run, +2.25 | not run |
| 6, 6, and 6, 7 on `upb` and `dnb` | not run | +1.74 | +0.26 | not run, +0.63, +0.08 | not run, not run, 26.8 |
| 8, 8, and 8, 9 on `upb` and `dnb` | -0.27 | +0.40 | -0.56 | -0.19, -0.32, -0.11 | 34.3, 45.4, 26.6 |

Six fins even out the corners, since faster edges leave less room for the PMOS and NMOS strengths to part, but UP then arrives 0.6 ps narrower than DN everywhere. A stronger NMOS on all four outputs moves the balance by about 4 ps, far too much. One fin more on the NMOS of the complement outputs alone moves it by about 1 to 1.5 ps at 6 fins.

## Fix

The outputs are 8-fin inverters, and the complement outputs `upb` and `dnb` have 9 fins on their NMOS, so `upb` falls sooner. All three corners are then within 0.6 ps. The front_end bench's mismatch run gives 1.71, 2.14 and 1.34 ps at one sigma at tt, ss and ff, against 1.70, 2.15 and 1.31 ps with the 4-fin outputs (`signoff sim` of the front_end bench on a copy of the project with the resized leaf). The tt run was repeated on the drawn leaf (`signoff sim signoff/txpll.toml front_end --corner tt`) and gave the same -0.27 ps and 1.71 ps.

The 9-fin NMOS is sized for the pumps' load. With the 1.2 fF loads of benches/pfd.py the complement skew is therefore 0.54, 1.01 and 0.35 ps at tt, ss and ff, over the 0.5 ps aimed there. The pfd bench's load and aim should become the pumps', which is listed in the sign-off's pending items as check.pfd_switch_skew.
