# Disabled pumps without an operating point

## Design

When `en` is low, pump_bias pulls `ibias_int` and `ibias_prop` to vdd and holds its amplifier output and output diode at vss. Every PMOS in the pumps that is biased from those two lines is then off. Nothing else in cp_int and cp_prop saw `en`, so the DN mirrors, the sense pair and the dump buffer of cp_int, the DN units of cp_prop and the tail and load of the reference amplifier in pump_bias were left with no current and no node held at a rail.

## Failure

The pump bench stopped at ss, -40 C and 0.665 V in its DC deck (pump_dc/dc.sp, from `signoff sim signoff/txpll.toml pump --corner ss --at temp=-40 --at vdd=0.665`). The sweeps with `en` low warned of a singular matrix at n.xint.nsense_3#di and n.xint.nref_dn_3#di, gmin and source stepping failed, and the run ended on "Transient op failed, timestep too small". In the sweep with UP on that did finish, the current into vint was -0.15 to -0.25 nA from vint 0.20 to 0.325 V, +123, +138 and +122 nA at 0.35, 0.375 and 0.40 V, and -14 and -12 nA at 0.425 and 0.45 V. An earlier run of the same bench had converged there and reported disabled_na of 90 nA, against 5 nA at tt, 25 C. That figure came from a wrong operating point, not from leakage.

## Cause

With its current gone, each of these nodes was held only by the leakage of off devices. At -40 C that is femtoamps to a few picoamps, and the bench's 1e10 shunt on every node draws up to 66 pA, so the shunts and the solver's starting point decided where the nodes settled:

| Leaf | Nodes left to leakage |
|---|---|
| cp_int | `nbias`, `sense`, `buffer_nbias`, the buffer's folding and summing mirrors, its first-stage output `first`, and through it the dump node |
| cp_prop | `nref`, the DN units' gate line |
| pump_bias | `tail_bias`, `amp_tail`, `amp_mirror` |

Each step of the sweep therefore found a different solution, or none. In the UP sweep above, `first` fell from 0.19 to 0.04 V, the dump node rose from 14 uV to 19 mV and `nbias` from 0.7 to 22 mV, and the node of the UP source stack next to its drain jumped from 17 mV to between 0.35 and 0.44 V at the points where 120 nA appeared (the bench's deck with its node voltages written out, ss, -40 C, 0.665 V).

## Fix

cp_int and cp_prop now take `en` and invert it themselves. 2-fin static devices hold every node of the table at its off rail when `en` is low:

| Leaf | Held at vss | Held at vdd |
|---|---|---|
| cp_int | `nbias`, `sense`, `buffer_nbias`, `fold_n_in`, `fold_n_out` | `fold_p_in`, `fold_p_out`, `first` |
| cp_prop | `nref` | |
| pump_bias | `amp_tail`, `amp_mirror` | `tail_bias` |

With `first` at vdd the buffer's 32-fin output NMOS holds the dump node at vss, and Rslope then ends at vss on both sides. Each clamp is off while `en` is high and adds only its leakage and capacitance to its node. The new `en` pin is wired in analog/txpll.sp and in every deck that places the pumps (benches/pump.py, benches/frontend.py, benches/model.py, pllsim/loop.py, model/budget.py).

## Runs

The figures after the fix are from `signoff sim` of the pump bench at each corner, schematic netlists. Each corner's run also covers its row at -40 C and 0.665 V. The figures before the fix are those that doc/pump.md gave for the previous netlists, except at ss, -40 C and 0.665 V, where the bench was run again and failed as described above.

| Run | mismatch_pct before | after | charge_offset_ps before | after | disabled_na before | after |
|---|---|---|---|---|---|---|
| tt | 0.383 | 0.383 | 0.131 | 0.133 | 5.43 | 5.81 |
| ss | 0.301 | 0.302 | 0.662 | 0.644 | 102.7 | 91.4 |
| ff | 1.127 | 1.127 | 0.685 | 0.687 | 1.03 | 1.02 |
| tt, -40 C, 0.665 V | 0.700 | 0.700 | 0.151 | 0.153 | 0.78 | 0.78 |
| ss, -40 C, 0.665 V | no operating point | 0.652 | no operating point | 0.263 | no operating point | 0.62 |
| ff, -40 C, 0.665 V | 0.791 | 0.791 | 0.544 | 0.547 | 1.02 | 1.02 |

With the bench's one-pulse transients, every deck found its operating point again at ss, -40 C and 0.665 V, in the row's run from `signoff sim signoff/txpll.toml pump --corner ss` and alone with `--at temp=-40`, where the corner's vdd is the same 0.665 V: 0.652 %, 0.262 ps and 0.62 nA in both. The disabled sweeps now change smoothly with vint at every corner. The internal nodes of the off six-high PMOS stacks still settle near vss at -40 C, because their leakage is smaller than the current of the bench's shunts. Only picoamps reach vint from them.

The 91 nA at ss, 105 C is real leakage (the DC deck with the branch currents written out, ss). With `en` low and UP on, the UP vint switch is closed and the UP source stack, at zero gate voltage, puts 99 to 103 nA into vint, while the open DN vint switch takes 11 to 14 nA back to the dump node at vss. With DN on, the DN source stack takes 54 to 58 nA. With both switches open, the open DN switch alone takes the same 11 to 14 nA, because the dump node no longer follows vint. Removing the leakage would need the vint switches opened while `en` is low, that is, a gate in the matched drive paths, and that is not done.
