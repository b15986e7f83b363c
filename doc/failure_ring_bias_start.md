# Slow ring bias after start-up

The base footers' bias first took vddosc through 200 kOhm and 2 pF, a 400 ns time constant. In the review of the first loop, vbias followed vddosc for about 400 ns after a supply ramp, and the ring ran at 1.17 GHz for the first 60 ns in band 14 at tt, so a band search that started early saw a wrong band. At 20 kOhm (40 ns) the ring bench on a variant netlist (the same ring with that one value changed) measured a start-up of 174 ns at tt.

The same runs showed a second effect. The kick at the start of every run moves vbias by about 0.4 mV through the footers' gate capacitance, and the ring then settled by 190 ppm with the filter's time constant (drift_ppm 194 with the windows starting 20 ns after the kick, variant run at tt, vbias probed). At 10 kOhm the filter corner is 8 MHz, still 12 times below the 100 MHz supply ripple, and the time constant is 20 ns. The start-up this gives is in "Ring oscillator", Results.

The drift run first waited 100 ns for the kick's step to decay. A probe of the drift deck at tt (band 15, vint 0.325 V, vbias saved) showed vbias starting 6 uV under vddosc, from the footers' gate leakage through the resistor, and then standing 0.43 mV above it in the first 4 ns, decaying with the filter's 20 ns, while the frequency fell by 285 ppm from 4 to 60 ns (about 0.87 ppm per uV of vbias). The bench now runs that probe for 2 settling and 4 counted cycles, takes the mean step back to the start with the corner's filter time constant (20 ns x rscale x cscale), and starts vbias in the drift run by .ic that far below its operating point (-0.48, -0.41 and -0.66 mV at tt, ss and ff). vbias then stays within about 1 uV of where it settles. The bank's bottom plates still settle for 5 to 10 ns after the kick (the 4 to 8 ns window read 26 ppm above the later ones at tt), so the windows start 12 ns after the kick.
