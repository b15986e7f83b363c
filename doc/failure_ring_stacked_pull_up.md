# Stacked ring pull-up

ASAP7 draws one gate length, so every 40 nm device of the ring first became a two-high stack of 20 nm devices with the same fins, the pull-up included. The fastest band (code 0, vint 0.45 V) then reached only 6.98 GHz at tt, and 7.60 GHz with every ring device 37 % wider, where 7.0 GHz at ss needs about 9.6 GHz at tt. These were variant runs, the ring bench's own decks on a netlist with one or two sizes changed. The stacked pull-up loads its own stage with two gates and a middle node, so width buys no speed.

With a single 20 nm pull-up and the pull-down and footers still stacked, code 0 runs at 11.1 GHz at tt with the sizes unchanged (variant run at tt). The long channel stays where the ring is starved. The footers set the falling edges, so their flicker is what the stacks are for, and a stacked pull-down costs little speed because the footer limits that edge anyway.

The stacking also moved the gain ratio. With the footers stacked, the single proportional device carried a larger share of the foot current, and Kvi/Kvp at 6 GHz fell from 3.8 to 2.8 (ring bench on the variant netlist at tt, 17-fin proportional device, Kvi 3.23 and Kvp 1.14 GHz/V). A 12-fin proportional device brings the ratio back to 3.98 at tt. Over the corners it spreads from 3.46 at ff to 4.62 at ss (ring bench), about 15 % either side of its mean, against 11 % before the stacking.
