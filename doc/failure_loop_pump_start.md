# Pump bias start in the loop bench's transistor runs

The loop bench's transistor runs start the whole PLL from the settling run's state, with the supply ramped from zero in 100 ps because the detector's latches find no DC operating point. The step response of these runs is compared with the real-number model (model_agreement, at most 20 %).

## Failure

At ss the transistor step response missed the model by 22.6 %. It lagged the model by about one reference cycle. In the first cycle after the 20 ps step the fb edge moved 0.08 ps against 1.42 ps in the model, and after that the two curves ran almost parallel.

## Runs

Both runs are at ss, on the schematic netlists, from the step and base decks of the clean-clone CI run on commit 959f6dc, cut to 26 ns, with up, dn, vprop and vint saved.

| Run | Deck | Result |
|---|---|---|
| kick | as the bench's step and base runs | At the step the detector's UP pulse widens by 18.4 ps and DN narrows by 2 ps, as the pfd bench predicts. vprop moves only 0.23 mV at that edge, then 1.07, 2.6 and 3.6 mV at the next ones, and vint 0.001 mV against about 0.014 mV for the pump's 31 uA over 20 ps on 44 pF. |
| kick with pumps at rest | as above, every internal node of pump_bias, cp_int and cp_prop started at its operating point with the pulses off | vprop moves 2.08 mV at the step's edge (2.07 mV in the front-end deck), vint 0.013 mV a cycle, and the fb edge after the step 1.36 ps earlier (1.42 ps in the model) |

## Cause

The detector works from the first cycle, but the pumps do not. With the supply ramped from zero, the bias amplifier of pump_bias has to slew its 0.5 pF compensation from a tail of a few microamps, and the integral pump's sense loop settles through its own compensation. Together they take about 20 to 30 ns at ss, and until then both pumps deliver a fraction of their current. The step at the third cycle therefore met pumps that were still coming up, and the transistor loop answered late. The model and the settling run see the pumps at full current. This is a start of the bench, not of the PLL, because the sequencer enables the pumps microseconds before the loop is closed.

## Fix

Before the transistor runs, pllsim.loop.pump_rest_state takes an operating point of pump_bias, cp_int and cp_prop with vint and vprop held at the start values and the pulses off, and the transistor decks start every internal node of the three blocks there (.ic inside xpll.xfront). The probe runs keep the pumps disabled and need no change.

## Results

Loop bench (`signoff sim ... loop`) at each corner with the 2 ps step limit and the transistor runs started at cycle 80, before and after the fix. hold_drift_ps is the departure of the run without the step from the settling run.

| Figure | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| model_error_pct | at most 20 % | 17.59 | 5.03 | 22.48 | 1.47 | 5.57 | 7.73 |
| step response one cycle after the step (ps) | | 19.75 | 18.13 | 19.90 | 18.66 | 17.45 | 17.54 |
| hold_drift_ps | at most 2 ps | 1.45 | 1.97 | 3.42 | 1.87 | 1.37 | 1.96 |
| spe_ps (settling run) | -2 to 2 ps | 0.182 | 0.182 | -1.861 | -1.861 | 1.480 | 1.480 |
| power_mw | | 4.484 | 4.484 | 3.177 | 3.177 | 6.401 | 6.401 |

Every row is met at every corner after the fix, but the hold row only just. The run without the step now jumps by 1 to 2 ps between its first and second cycle and then drifts slowly back, at each corner. The probe run that places the reference edges keeps the pumps disabled, while the runs start them at rest, so the first fb edges differ slightly between the two. A probe with the pumps enabled needs a reference, which the probe is there to place, and this is left for the next attempt.
