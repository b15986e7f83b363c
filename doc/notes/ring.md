# Ring oscillator: design notes

Failures met while sizing the ring, each with its cause, its fix and the run that showed it. Two kinds of run appear here. Scratch runs are transients of a hand-written netlist of the same topology, at the final size or at 1/11 of it, with a 6-fin inverter and 1 fF on osc, kicked by .ic and measured over whole cycles. Bench runs are the ring bench on the schematic netlist (`signoff sim signoff/txpll.toml ring --corner CORNER`), with osc loaded by div_tspc and outbuf.

## Corner spread larger than planned

The first cut sized the bank for 2.85 to 9.5 GHz at tt, taking ff as 24 % faster and ss as 22 % slower. The bench runs show the top band (code 0, vint 0.45 V) at ss 0.76 times its tt frequency and at ff 1.31 times. The bottom band (code 63, vint 0.20 V), where the bank capacitors follow cscale, reaches 0.67 and 1.54 times. A bank whose bottom is 2.85 GHz at tt would therefore stop near 4.4 GHz at ff and miss range_low. We widened the bank to 2.45 to 10.1 GHz at tt (14 fF unit), which gives 3.77 GHz at ff and 7.72 GHz at ss.

## Shared footer with a decoupling capacitor

A first footer shared by the three stages, with 1 pF on the shared node, kept its devices in deep triode (the shared node sat at 47 to 77 mV). The ratio Kvi/Kvp then held within 4 % over the corners, but the tuning curve was bell-shaped. In a scratch run at tt, code 0, Kvi/f was 0.13 /V at vint 0.225 V, 0.43 /V at 0.325 V and 0.23 /V at 0.425 V, so a band spanned only 7.6 % over the window. Near 7 GHz at ss adjacent bands sit about 4.5 % apart (bench run at ss), which would have left under 3 % of overlap. The supply sensitivity was also high (1.95 /V normalised, static, scratch run at tt). We moved to a footer for each stage with no capacitor. Its devices see the pull-down current directly, so the curve rises with vint, as the first cut expected, and spans 11.7 % at a centre gain of 0.54 /V (scratch run at tt, code 0).

## Gain ratio over corners

With both control devices 40 nm long, Kvi/Kvp read 2.8 at ff, 3.3 at tt and 3.8 at ss (scratch runs, code 0), about 15 % either side. The cause is that vprop rests at vdd/2, which moves 35 mV against the fixed window centre across the corners, and near threshold gm changes by 6 to 10 % for 10 mV of gate voltage. A 20 nm proportional device, whose gm bends differently with gate voltage, narrows the spread. The bench runs read 3.39 at ff, 3.79 at tt and 4.25 at ss, which is 11 % either side of their mean, so the tracking target of 10 % is missed by about a point. Lower footer voltages track better (the triode footer above did), but they cost tuning range and supply rejection, which weigh more.

## Supply jitter near the limit

The first per-stage footer had its base device, which carries most of the pull-down current, gated from vddosc. A scratch run at tt (band near 5 GHz, 5 mVpp at 100 MHz, controls held) gave 17.6 ps peak to peak, close to the 20 ps limit and with ss still to come. Two changes brought it down. The base gates now take vddosc through a 200 kOhm and 2 pF low-pass (0.4 MHz, well under the loop bandwidth), which gave 13.5 ps. A smaller base device with wider ring devices then puts more of the falling edge under the footer, which gave 9.5 ps. The bench runs give 10.2 ps at tt, 12.6 ps at ss and 9.4 ps at ff.

Putting 3.4 pF on each stage's foot node instead made the footer a plain low-resistance ground, so the ring ran far faster (16 GHz at code 0) and the jitter rose to 17.3 ps (scratch run at tt). The foot nodes carry only their own parasitics.

## Slow drift in the jitter runs

With no ripple at all, the jitter run at tt (band 15, 30 ns after 1.5 ns of settling) still reads 1.75 ps peak to peak, against 10.0 ps with the ripple. The edges bow as a parabola, which is a frequency drift of about 5e-4 over the window. The drains of the off bank switches float, and their lowest level falls from 61 mV to 53 mV over the run as the switch leakage discharges them, so the off capacitance creeps. This settles over microseconds and the loop tracks it. We left it in the bench's jitter figure, which is therefore pessimistic by up to about 1.5 ps.

## Time step

With ngspice's default truncation tolerance (trtol 7) and 50 points a cycle, band 26 at vint 0.20 V (tt) stopped with "timestep too small" at node stage1, 3.8 ns into the run. A 2 ps maximum step or trtol 1 each ran it to the end. The bench uses trtol 1, which was also the faster of the two (2.7 s against 3.4 s for that run).

## Runs side by side in one folder

Two ngspice runs started together in one folder failed at tt with "Unknown model type bsimcmg_va" (band 63, vint 0.20 V). The second start rewrote the folder's ngspice start-up file while the first run was reading it, so the first run loaded no device models. Each run now has a folder of its own.
