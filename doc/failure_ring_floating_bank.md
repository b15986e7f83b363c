# Floating bank plates made the ring drift

With no supply ripple at all, the first ring's jitter run at tt (band 15, 30 ns after 1.5 ns of settling) still read 1.75 ps peak to peak, against 10.0 ps with the ripple. The edges bowed as a parabola, a frequency drift of about 5e-4 over the window. The bottom plates of the off bank capacitors floated. Their level followed the switch leakage and the ring's history, so the off capacitance crept. In the review of the first loop, open loop at tt (band 14, vint 0.3457 V), the ring sped up by 550 ppm in 120 ns and by about 690 ppm in 200 ns, and starting those nodes 0.3 V higher moved it by 3650 ppm. The loop's transistor runs, which start from settled voltages, drifted away from the settled state for the same reason.

Each bit now has a hold device, a PMOS from the bottom plate to the stage node whose gate is the band bit, so it conducts exactly when the switch is off. It ties the plate's mean to the stage's mean and never lets it float. One fin for every bit left the 448 fF bit settling for about 20 ns after the kick (variant run at tt, band 15, bottom plates probed, a variant run being the ring bench's own deck on a netlist with one or two sizes changed). One fin for every four units, at least one, settles every plate within 5 to 10 ns, at 0.46 V at tt. That time constant is many ring periods, so the hold device's resistance stays far above the capacitor's reactance at the ring frequency and the off capacitor still sees its switch's drain in series.
