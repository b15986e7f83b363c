# Ring oscillator: design notes

Failures met while sizing the ring, each with its cause, its fix and the run that showed it. Three kinds of run appear here. Scratch runs are transients of a hand-written netlist of the same topology, at the final size or at 1/11 of it, with a 6-fin inverter and 1 fF on osc, kicked by .ic and measured over whole cycles. Bench runs are the ring bench on the schematic netlist (`signoff sim signoff/txpll.toml ring --corner CORNER`), with osc loaded by div_tspc and outbuf. Variant runs are the ring bench's own decks, or the whole bench, on a netlist drawn by scripts/schematics/ring.py with one or two sizes changed.

## Corner spread larger than planned

The first cut sized the bank for 2.85 to 9.5 GHz at tt, taking ff as 24 % faster and ss as 22 % slower. The bench runs show the top band (code 0, vint 0.45 V) at ss 0.76 times its tt frequency and at ff 1.31 times. The bottom band (code 63, vint 0.20 V), where the bank capacitors follow cscale, reaches 0.67 and 1.54 times. A bank whose bottom is 2.85 GHz at tt would therefore stop near 4.4 GHz at ff and miss range_low. We widened the bank to 2.45 to 10.1 GHz at tt (14 fF unit), which gives 3.77 GHz at ff and 7.72 GHz at ss.

## Shared footer with a decoupling capacitor

A first footer shared by the three stages, with 1 pF on the shared node, kept its devices in deep triode (the shared node sat at 47 to 77 mV). The ratio Kvi/Kvp then held within 4 % over the corners, but the tuning curve was bell-shaped. In a scratch run at tt, code 0, Kvi/f was 0.13 /V at vint 0.225 V, 0.43 /V at 0.325 V and 0.23 /V at 0.425 V, so a band spanned only 7.6 % over the window. Near 7 GHz at ss adjacent bands sit about 4.5 % apart (bench run at ss), which would have left under 3 % of overlap. The supply sensitivity was also high (1.95 /V normalised, static, scratch run at tt). We moved to a footer for each stage with no capacitor. Its devices see the pull-down current directly, so the curve rises with vint, as the first cut expected, and spans 11.7 % at a centre gain of 0.54 /V (scratch run at tt, code 0).

## Gain ratio over corners

With both control devices 40 nm long, Kvi/Kvp read 2.8 at ff, 3.3 at tt and 3.8 at ss (scratch runs, code 0), about 15 % either side. The cause is that vprop rests at vdd/2, which moves 35 mV against the fixed window centre across the corners, and near threshold gm changes by 6 to 10 % for 10 mV of gate voltage. A 20 nm proportional device, whose gm bends differently with gate voltage, narrows the spread. The bench runs read 3.39 at ff, 3.79 at tt and 4.25 at ss, which is 11 % either side of their mean, so the tracking target of 10 % is missed by about a point. Lower footer voltages track better (the triode footer above did), but they cost tuning range and supply rejection, which weigh more.

## Supply jitter near the limit

The first per-stage footer had its base device, which carries most of the pull-down current, gated from vddosc. A scratch run at tt (band near 5 GHz, 5 mVpp at 100 MHz, controls held) gave 17.6 ps peak to peak, close to the 20 ps limit and with ss still to come. Two changes brought it down. The base gates now take vddosc through a 200 kOhm and 2 pF low-pass (0.4 MHz, well under the loop bandwidth), which gave 13.5 ps. A smaller base device with wider ring devices then puts more of the falling edge under the footer, which gave 9.5 ps. The bench runs give 10.2 ps at tt, 12.6 ps at ss and 9.4 ps at ff.

Putting 3.4 pF on each stage's foot node instead made the footer a plain low-resistance ground, so the ring ran far faster (16 GHz at code 0) and the jitter rose to 17.3 ps (scratch run at tt). The foot nodes carry only their own parasitics.

## Floating bank capacitors

With no ripple at all, the first ring's jitter run at tt (band 15, 30 ns after 1.5 ns of settling) still read 1.75 ps peak to peak, against 10.0 ps with the ripple. The edges bowed as a parabola, a frequency drift of about 5e-4 over the window. The drains of the off bank switches floated, and their level followed the switch leakage and the ring's history, so the off capacitance crept. In the review of the first loop, open loop at tt (band 14, vint 0.3457 V), the ring sped up by 550 ppm in 120 ns and about 690 ppm by 200 ns, and starting those nodes 0.3 V higher moved it by 3650 ppm. The loop's transistor runs, which start from settled voltages, drifted away from the settled state for the same reason.

Each bit now has a hold device, a PMOS from the bottom plate to the stage node whose gate is the band bit, so it conducts exactly when the switch is off. It ties the bottom plate's mean to the stage's mean and never lets it float. One fin for every bit left the 448 fF bit settling for about 20 ns after the kick (variant run at tt, band 15, bottom plates probed). One fin for every four units, at least one, settles every bottom plate within 5 to 10 ns, at 0.46 V at tt. That time constant is many ring periods, so the hold device's resistance stays far above the capacitor's reactance at the ring frequency and the off capacitor still sees its switch's drain in series.

## Stacked pull-up

ASAP7 draws one gate length, so every 40 nm device became a two-high stack of 20 nm devices with the same fins. With the pull-up stacked as well, the fastest band (code 0, vint 0.45 V) reached only 6.98 GHz at tt, and 7.60 GHz with every ring device 37 % wider (variant runs, tt), where ss needs about 9.6 GHz at tt. The stacked pull-up loads its own stage with two gates and a middle node, so width does not buy speed. With a single 20 nm pull-up and the pull-down and footers stacked, code 0 runs at 11.1 GHz at tt with the sizes unchanged (variant run, tt). We kept the long channel where the ring is starved. The falling edges are set by the footers, so their flicker is what the stacks are for, and a stacked pull-down costs little speed because the footer limits that edge anyway.

## Gain ratio after stacking

With the footers stacked, the single proportional device carries a larger share of the foot current, and Kvi/Kvp at 6 GHz fell from 3.8 to 2.8 (ring bench on the variant netlist, tt, 17-fin proportional device), with Kvi at 3.23 and Kvp at 1.14 GHz/V. A 12-fin proportional device brings the ratio back to 3.98 at tt. Over the corners it spreads further than before, from 3.46 at ff to 4.62 at ss (ring bench), which is about 15 % either side of the mean against 11 % for the previous ring.

## Bias filter and start-up

The base footers' bias took vddosc through 200 kOhm and 2 pF, a 400 ns time constant. In the review of the first loop, vbias followed vddosc for about 400 ns after a supply ramp, and the ring ran at 1.17 GHz for the first 60 ns in band 14 at tt, so a band search that started early saw a wrong band. At 20 kOhm (40 ns) the ring bench on the variant netlist measured a start-up of 174 ns at tt. It also showed a second effect. The kick at the start of every run moves vbias by about 0.4 mV through the footers' gate capacitance, and the ring then settled by 190 ppm with the filter's time constant (drift_ppm 194 with the windows starting 20 ns after the kick, variant run at tt, vbias probed). At 10 kOhm the filter corner is 8 MHz, still 12 times below the 100 MHz supply ripple, and the time constant is 20 ns. In the ring bench at tt the window from 20 to 40 ns then still read 137 ppm above the settled frequency, the window from 80 to 100 ns 3.7 ppm, and every later one within 2.2 ppm of the window from 100 to 120 ns. The drift windows therefore started 100 ns after the kick (the serial bench starts vbias by .ic instead, in Drift windows without the wait). Note that the resistor's noise density on vbias rises by the square root of the resistance ratio. It is not yet in a noise budget.

## Operating point at ss, -40 C

The first bench found no operating point at ss, -40 C with vdd at DC. An operating-point deck of each next stage alone showed that div_tspc fails there on its own, because its TSPC loop has no clean DC solution, while the ring and outbuf converge. The stacked ring's decks with vdd at DC failed the same way at tt (code 0, variant runs). vdd now ramps from zero, which the divider survives, while vddosc stays at DC so that the ring can be kicked from a settled bias.

A 0.1 ns ramp stopped two band runs at tt with "timestep too small" at node stage1, 86 and 91 ps into the run, as the ramp ended (bands 37 and 48 at vint 0.20 V, variant netlist). Trap damping (xmu 0.4) cured band 37 and a 0.3 ns or 1 ns ramp cured band 48. The bench keeps both, with a 0.5 ns ramp, and every measurement starts after the ramp.

With the final netlist, the bench's decks for the end bands found their operating point at ss, -40 C, 0.665 V (a hand-made header with rscale 1.2 and cscale 1.1). Code 0 ran at 7.69 GHz at vint 0.20 V and 8.64 GHz at 0.45 V, and code 63 at about 1.58 and 1.82 GHz, the latter two over only 10 cycles because those scratch runs were short. The whole bench has not been run at that crossing.

With both supplies at DC, the bench's band decks still find no operating point at ss, -40 C (codes 0 and 63 at vint 0.20 V, "Transient op failed, timestep too small", every node NaN; hand-made header with .temp -40, build/netlist). Moving the kick so that osc starts at a rail instead of mid-rail did not help. The cause is div_tspc's dynamic nodes: with its input static, the output node of each TSPC stage (half, quarter) has no device that drives it, only leakage, which is tiny there. Setting those two nodes by .ic (v(xdiv.half)=0 v(xdiv.quarter)=0, next to the ring's kick) gives an operating point at once, at code 0 (7.73 GHz, vint 0.20 V) as well. The serial bench therefore holds both supplies at DC in every run but the start-up run and sets half and quarter by .ic, and no deck ramps vdd any more. At that crossing four band runs at vint 0.20 V then stopped on "timestep too small" during the transient, at stage1, osc or xbuf.y, 1 to 3.5 ns in (bands 14, 59, 61 and 62), and so did the start-up run. The same decks ran through with xmu 0.3 or 0.5 (bands 61 and 62 and the start-up run only with 0.5), and bands 14 and 61 also with vdd ramped as before, so these stops belong to the step pattern of one deck, not to the operating point. The bench runs such a deck again with xmu 0.3 and then 0.5 and says so; at tt, ss and ff no run has needed it. The whole bench then ran at ss, -40 C (results in doc/ring.md).

## Divider pattern in the drift windows

The drift windows first read a ripple of about 10 ppm that repeated every 80 ns (variant run at tt). div_tspc loads osc differently on each of its four input cycles, so a window that holds a number of cycles that is not a multiple of four carries a part of that pattern. Each window now counts whole groups of four cycles.

## Drift windows without the wait

The old drift run waited 100 ns for the kick's step on vbias to decay. A probe of the drift deck at tt (band 15, vint 0.325 V, vbias saved) showed vbias starting 6 uV under vddosc (the footers' gate leakage through RF) and then standing 0.43 mV above it in the first 4 ns, decaying with the filter's 20 ns, while the frequency fell by 285 ppm from 4 to 60 ns (about 0.87 ppm per uV of vbias). The serial bench now runs that probe for 2 settling and 4 counted cycles, reads the step from the mean of vbias over those cycles taken back to the start with the corner's filter time constant (20 ns x rscale x cscale), and starts vbias in the drift run by .ic that far below its operating point (-0.48, -0.41 and -0.66 mV at tt, ss and ff). vbias then stays within about 1 uV of where it settles. The bank's bottom plates still settle for 5 to 10 ns after the kick (the 4 to 8 ns window read 26 ppm above the later ones at tt), so the windows start 12 ns after the kick.

## Step pattern in the drift run

At 40 points a cycle (3.96 ps maximum step) the ff drift run (band 30, vint 0.343 V) stood at 5.80925 to 5.80931 GHz until 52 ns and then fell by 50 ppm within one 8 ns window to 5.8089591 GHz, where it stayed to the last digit. vbias did not move, and the run took 2649 instead of 2620 points per 8 ns from then on, so the solver's step pattern had locked to the ring's four-cycle pattern: a numerical change, not a drift of the ring. drift_ppm read 53 ppm. The same deck at 3.5 ps (45 points a cycle) moved smoothly by 1.9 ppm over 80 ns, gear integration ran 1 % slow and took more points, and trtol 7 stopped with "timestep too small" 1 ns in. The drift run uses 45 points a cycle, which read 0.49, 1.71 and 0.87 ppm at tt, ss and ff over the whole 200 ns (signoff sim). A lock like this can still come at another step; a drift figure made of one abrupt step to a frequency constant to 1e-8 is that, not the ring.

## Time step

With ngspice's default truncation tolerance (trtol 7) and 50 points a cycle, band 26 at vint 0.20 V (tt) stopped with "timestep too small" at node stage1, 3.8 ns into the run. A 2 ps maximum step or trtol 1 each ran it to the end. The bench uses trtol 1, which was also the faster of the two (2.7 s against 3.4 s for that run).

## Runs side by side in one folder

Two ngspice runs started together in one folder failed at tt with "Unknown model type bsimcmg_va" (band 63, vint 0.20 V). The second start rewrote the folder's ngspice start-up file while the first run was reading it, so the first run loaded no device models. Each run now has a folder of its own.

## Overlap at ss

With the single pull-up and the stacked footers, the rising edges take a larger share of the period, so the footers tune less of it. At ss the fastest bands now span 10.8 to 12 % over the vint window, while the bank steps there by 5 to 6 % (ring bench, ss). The least overlap at ss is 5.8 %, against 7.5 % for the previous ring and the 8 % aimed for. The band_overlap row (5 %) holds with little margin. A finer step in the fastest bands or a wider integral footer would buy it back, and neither has been tried yet.
