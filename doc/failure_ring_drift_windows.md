# Ring drift windows read the divider and the solver

The drift windows first read a ripple of about 10 ppm that repeated every 80 ns (variant run at tt, the ring bench's deck on a netlist with one or two sizes changed). div_tspc loads osc differently on each of its four input cycles, so a window that holds a number of cycles that is not a multiple of four carries part of that pattern. Each window now counts whole groups of four cycles.

At 40 points a cycle (3.96 ps maximum step) the ff drift run (band 30, vint 0.343 V) stood at 5.80925 to 5.80931 GHz until 52 ns and then fell by 50 ppm within one 8 ns window to 5.8089591 GHz, where it stayed to the last digit. vbias did not move, and the run took 2649 instead of 2620 points per 8 ns from then on. The solver's step pattern had locked to the ring's four-cycle pattern, a numerical change and not a drift of the ring, and drift_ppm read 53 ppm. The same deck at 3.5 ps (45 points a cycle) moved smoothly by 1.9 ppm over 80 ns. Gear integration ran 1 % slow and took more points, and trtol 7 stopped with "timestep too small" 1 ns in. The drift run therefore uses 45 points a cycle.

A lock like this can still come at another step. A drift_ppm made of one abrupt step to a frequency constant to 1e-8 is that, and the run should be read at another step before the ring is blamed.
