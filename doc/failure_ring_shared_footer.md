# Ring footer shared by the three stages

The first ring had one footer for all three stages, with 1 pF on the shared node. Its devices sat in deep triode, with the shared node at 47 to 77 mV. Kvi/Kvp then held within 4 % over the corners, but the tuning curve was bell-shaped. In a scratch run at tt, code 0, Kvi/f was 0.13 /V at vint 0.225 V, 0.43 /V at 0.325 V and 0.23 /V at 0.425 V, so a band spanned only 7.6 % over the control window. Adjacent bands near 7 GHz at ss sit about 4.5 % apart (ring bench at ss), which would have left under 3 % of overlap. The supply sensitivity was high as well, 1.95 /V normalised (static, scratch run at tt). A scratch run is a transient of a hand-written netlist of the same topology, kicked by .ic and measured over whole cycles.

Each stage now has a footer of its own with no capacitor. Its devices see the pull-down current directly, so the curve rises with vint and spans 11.7 % at a centre gain of 0.54 /V (scratch run at tt, code 0).

A variant with 3.4 pF on each stage's foot node made the footer a plain low-resistance ground. The ring ran far faster (16 GHz at code 0) and the supply jitter rose to 17.3 ps (scratch run at tt). The foot nodes therefore carry only their own parasitics.
