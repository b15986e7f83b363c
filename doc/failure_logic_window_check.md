# Calibration window wider than documented

## Failure

The calibration check once fitted a parabola through the Kv counts at three taps (0.25, 0.325 and 0.40 V) and extended it by 5/3 of the tap spacing, so that it would accept targets out to 0.20 and 0.45 V. That held at tt, but the taps are a ladder off vdd, and the window reached 0.190 to 0.4275 V at ss and 0.210 to 0.4725 V at ff. Beyond the taps it trusted the parabola. The logic bench's r8 cases could not find this, because the model ring was exactly a parabola (Design review, case W6).

## Cause

A ring whose gain falls towards 0.20 V faster than the parabola passes a target that it reaches only outside the window. The case r8_slow_end_cubic_outside_ss adds a cubic term of -3 per cubic volt about 0.325 V to the ss ring, which leaves its relative gain at 0.20 V at 0.10 per volt instead of 0.24, and puts the target 1 % beyond the 0.2375 V tap. Run against the earlier RTL, that case locked with vint at 0.204 V and still falling.

## Fix

The check (0931cc6) accepts a target only between the counts at the two outer taps. The ring's frequency rises with vint, so the loop locks between the taps whatever the curve, 0.25 to 0.40 V at tt, 0.2375 to 0.38 V at ss and 0.2625 to 0.42 V at ff, and the third Kv window is gone. The reach given up beyond the taps is 0.5 to 1.3 % of frequency at the slow end of a band and 3.2 to 5.1 % at the fast end. Neighbouring bands' windows still overlap by at least 2.8, 1.2 and 4.7 % at tt, ss and ff, so every frequency lies inside some band's window. The range ends keep their margin, with band 0 at the 0.40 V tap running 10.9, 8.6 and 14.0 GHz and band 63 at the 0.25 V tap 2.34, 1.63 and 3.44 GHz, against 7.0 and 4.0 GHz. These figures come from the model parameters of the three corners (tests/cases/model_*.txt). The new check raises cal_fail in r8_slow_end_cubic_outside_ss and locks in r8_slow_end_cubic_inside_ss.
