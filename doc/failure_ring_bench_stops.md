# Ring bench runs that stopped

The first ring bench found no operating point at ss, -40 C with vdd at DC. An operating-point deck of each next stage alone showed that div_tspc fails there on its own, because its TSPC loop has no clean DC solution, while the ring and outbuf converge. vdd then ramped from zero. A 0.1 ns ramp stopped two band runs at tt with "timestep too small" at node stage1, 86 and 91 ps in, as the ramp ended (bands 37 and 48 at vint 0.20 V, a variant netlist with one or two sizes changed). Trap damping (xmu 0.4) cured band 37, and a 0.3 ns or 1 ns ramp cured band 48.

With both supplies at DC the band decks still found no operating point at ss, -40 C (codes 0 and 63 at vint 0.20 V, "Transient op failed, timestep too small", every node NaN, a hand-made header with .temp -40). Starting osc at a rail instead of mid-rail did not help. The cause is div_tspc's dynamic nodes. With its input static, the output node of each TSPC stage (half, quarter) has no device that drives it, only leakage, which is tiny there. Setting those two nodes by .ic next to the ring's kick gives an operating point at once. Every run but the start-up run now holds both supplies at DC and sets half and quarter by .ic, and no deck ramps vdd.

At that crossing four band runs at vint 0.20 V (bands 14, 59, 61 and 62) and the start-up run then stopped on "timestep too small" during the transient, at stage1, osc or xbuf.y, 1 to 3.5 ns in. The same decks ran through with xmu 0.3 or 0.5 (bands 61 and 62 and the start-up run only with 0.5), and bands 14 and 61 also with vdd ramped as before, so these stops belong to the step pattern of one deck, not to the operating point. The bench runs such a deck again with xmu 0.3 and then 0.5 and says so. At tt, ss and ff no run has needed it.

With ngspice's default truncation tolerance (trtol 7) and 50 points a cycle, band 26 at vint 0.20 V (tt) stopped with "timestep too small" at node stage1, 3.8 ns into the run. A 2 ps maximum step or trtol 1 each ran it to the end, and the bench uses trtol 1, the faster of the two (2.7 s against 3.4 s for that run).

Two ngspice runs started together in one folder failed at tt with "Unknown model type bsimcmg_va" (band 63, vint 0.20 V). The second start rewrote the folder's ngspice start-up file while the first run was reading it, so the first run loaded no device models. Each run now has a folder of its own.
