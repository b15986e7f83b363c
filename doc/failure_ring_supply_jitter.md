# Ring supply jitter near the limit

The first footer of each stage gated its base device, which carries most of the pull-down current, straight from vddosc. A scratch run at tt (a band near 5 GHz, 5 mVpp at 100 MHz on vddosc, controls held) gave 17.6 ps peak to peak, close to the 20 ps limit with ss still to come. A scratch run is a transient of a hand-written netlist of the same topology, kicked by .ic and measured over whole cycles.

Two changes brought it down. The base gates took vddosc through a 200 kOhm and 2 pF low-pass (0.4 MHz, well under the loop bandwidth), which gave 13.5 ps. A smaller base device with wider ring devices then put more of the falling edge under the footer, which gave 9.5 ps. The ring bench then read 10.2, 12.6 and 9.4 ps at tt, ss and ff.

The filter later came down to 10 kOhm for a faster start (see "Slow ring bias after start-up"). Its 8 MHz corner still passes the 100 MHz ripple 12 times smaller, and the ring bench reads the supply jitter given in "Ring oscillator", Results.
