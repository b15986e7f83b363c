# Ring bank too narrow for the corner spread

The first cut of the ring sized its band bank for 2.85 to 9.5 GHz at tt, taking ff as 24 % faster and ss as 22 % slower. The ring bench showed a larger spread. The top band (code 0, vint 0.45 V) ran at 0.76 times its tt frequency at ss and 1.31 times at ff. The bottom band (code 63, vint 0.20 V), where the bank capacitors follow cscale, ran at 0.67 and 1.54 times. A bank whose bottom is 2.85 GHz at tt would therefore stop near 4.4 GHz at ff and miss range_low.

The bank was widened to a 14 fF unit, which then gave 2.45 to 10.1 GHz at tt, 3.77 GHz at the bottom at ff and 7.72 GHz at the top at ss. Later changes to the footers and the pull-up moved the range to the 2.31 to 11.1 GHz at tt given in "Ring oscillator", Results.
