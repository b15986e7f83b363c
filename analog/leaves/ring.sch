v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/ring.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vint}
C {ipin.sym} -400 60 0 0 {name=p2 lab=vprop}
C {ipin.sym} -400 120 0 0 {name=p3 lab=band5}
C {ipin.sym} -400 180 0 0 {name=p4 lab=band4}
C {ipin.sym} -400 240 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 300 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 360 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 420 0 0 {name=p8 lab=band0}
C {opin.sym} -400 480 0 0 {name=p9 lab=osc}
C {iopin.sym} -400 540 0 0 {name=p10 lab=vddosc}
C {iopin.sym} -400 600 0 0 {name=p11 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt nfin=1026 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vddosc}
T {Ring pull-up, sized with the pull-down for about 4 mW at 6 GHz. A single device, because a stacked one stops the top band near 8 GHz} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 320 0 0 0 {name=NN1A model=nmos_lvt nfin=684 l=20n}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=down1}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Ring pull-down into its own footer, wide so that the footer sets the falling edge} 280 50 0 0 0.2 0.2 {}
C {nfet.sym} 320 150 0 0 {name=NN1B model=nmos_lvt nfin=684 l=20n}
C {lab_pin.sym} 340 120 0 1 {name=l9 sig_type=std_logic lab=down1}
C {lab_pin.sym} 300 150 0 0 {name=l10 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 340 180 0 1 {name=l11 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 340 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Lower half of the stack} 280 200 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=NB1A model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 660 -30 0 1 {name=l13 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 30 0 1 {name=l15 sig_type=std_logic lab=base1}
C {lab_pin.sym} 660 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Base footer on the filtered bias, carries most of the pull-down current. Stacked for flicker} 600 50 0 0 0.2 0.2 {}
C {nfet.sym} 640 150 0 0 {name=NB1B model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 660 120 0 1 {name=l17 sig_type=std_logic lab=base1}
C {lab_pin.sym} 620 150 0 0 {name=l18 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 180 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Lower half of the stack} 600 200 0 0 0.2 0.2 {}
C {nfet.sym} 960 0 0 0 {name=NI1A model=nmos_lvt nfin=108 l=20n}
C {lab_pin.sym} 980 -30 0 1 {name=l21 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 940 0 0 0 {name=l22 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 30 0 1 {name=l23 sig_type=std_logic lab=integral1}
C {lab_pin.sym} 980 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Integral footer, about 3 GHz/V at 6 GHz. Stacked for flicker} 920 50 0 0 0.2 0.2 {}
C {nfet.sym} 960 150 0 0 {name=NI1B model=nmos_lvt nfin=108 l=20n}
C {lab_pin.sym} 980 120 0 1 {name=l25 sig_type=std_logic lab=integral1}
C {lab_pin.sym} 940 150 0 0 {name=l26 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Lower half of the stack} 920 200 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=NQ1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1300 -30 0 1 {name=l29 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 1260 0 0 0 {name=l30 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 1300 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Proportional footer, a quarter of the integral gain. A single device tracks the integral gain best over corners} 1240 50 0 0 0.2 0.2 {}
C {cap.sym} 1600 300 0 0 {name=CB1B0 value=14f}
C {lab_pin.sym} 1600 270 0 1 {name=l33 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1600 330 0 1 {name=l34 sig_type=std_logic lab=bank1b0}
T {Band bit 0, 1 unit of 14 fF} 1560 350 0 0 0.2 0.2 {}
C {nfet.sym} 1600 420 0 0 {name=NS1B0 model=nmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 1620 390 0 1 {name=l35 sig_type=std_logic lab=bank1b0}
C {lab_pin.sym} 1580 420 0 0 {name=l36 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1620 450 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 420 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Switch of bit 0, a 2 ps time constant with its capacitor} 1560 470 0 0 0.2 0.2 {}
C {pfet.sym} 1760 300 0 0 {name=NH1B0 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1780 270 0 1 {name=l39 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1740 300 0 0 {name=l40 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1780 330 0 1 {name=l41 sig_type=std_logic lab=bank1b0}
C {lab_pin.sym} 1780 300 0 1 {name=l42 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 1720 350 0 0 0.2 0.2 {}
C {cap.sym} 1920 300 0 0 {name=CB1B1 value=28f}
C {lab_pin.sym} 1920 270 0 1 {name=l43 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1920 330 0 1 {name=l44 sig_type=std_logic lab=bank1b1}
T {Band bit 1, 2 units of 14 fF} 1880 350 0 0 0.2 0.2 {}
C {nfet.sym} 1920 420 0 0 {name=NS1B1 model=nmos_lvt nfin=76 l=20n}
C {lab_pin.sym} 1940 390 0 1 {name=l45 sig_type=std_logic lab=bank1b1}
C {lab_pin.sym} 1900 420 0 0 {name=l46 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1940 450 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 420 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Switch of bit 1, a 2 ps time constant with its capacitor} 1880 470 0 0 0.2 0.2 {}
C {pfet.sym} 2080 300 0 0 {name=NH1B1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2100 270 0 1 {name=l49 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2060 300 0 0 {name=l50 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2100 330 0 1 {name=l51 sig_type=std_logic lab=bank1b1}
C {lab_pin.sym} 2100 300 0 1 {name=l52 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2040 350 0 0 0.2 0.2 {}
C {cap.sym} 2240 300 0 0 {name=CB1B2 value=56f}
C {lab_pin.sym} 2240 270 0 1 {name=l53 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2240 330 0 1 {name=l54 sig_type=std_logic lab=bank1b2}
T {Band bit 2, 4 units of 14 fF} 2200 350 0 0 0.2 0.2 {}
C {nfet.sym} 2240 420 0 0 {name=NS1B2 model=nmos_lvt nfin=152 l=20n}
C {lab_pin.sym} 2260 390 0 1 {name=l55 sig_type=std_logic lab=bank1b2}
C {lab_pin.sym} 2220 420 0 0 {name=l56 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2260 450 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 420 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Switch of bit 2, a 2 ps time constant with its capacitor} 2200 470 0 0 0.2 0.2 {}
C {pfet.sym} 2400 300 0 0 {name=NH1B2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2420 270 0 1 {name=l59 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2380 300 0 0 {name=l60 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2420 330 0 1 {name=l61 sig_type=std_logic lab=bank1b2}
C {lab_pin.sym} 2420 300 0 1 {name=l62 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2360 350 0 0 0.2 0.2 {}
C {cap.sym} 2560 300 0 0 {name=CB1B3 value=112f}
C {lab_pin.sym} 2560 270 0 1 {name=l63 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2560 330 0 1 {name=l64 sig_type=std_logic lab=bank1b3}
T {Band bit 3, 8 units of 14 fF} 2520 350 0 0 0.2 0.2 {}
C {nfet.sym} 2560 420 0 0 {name=NS1B3 model=nmos_lvt nfin=304 l=20n}
C {lab_pin.sym} 2580 390 0 1 {name=l65 sig_type=std_logic lab=bank1b3}
C {lab_pin.sym} 2540 420 0 0 {name=l66 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2580 450 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 420 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Switch of bit 3, a 2 ps time constant with its capacitor} 2520 470 0 0 0.2 0.2 {}
C {pfet.sym} 2720 300 0 0 {name=NH1B3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2740 270 0 1 {name=l69 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2700 300 0 0 {name=l70 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2740 330 0 1 {name=l71 sig_type=std_logic lab=bank1b3}
C {lab_pin.sym} 2740 300 0 1 {name=l72 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2680 350 0 0 0.2 0.2 {}
C {cap.sym} 2880 300 0 0 {name=CB1B4 value=224f}
C {lab_pin.sym} 2880 270 0 1 {name=l73 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2880 330 0 1 {name=l74 sig_type=std_logic lab=bank1b4}
T {Band bit 4, 16 units of 14 fF} 2840 350 0 0 0.2 0.2 {}
C {nfet.sym} 2880 420 0 0 {name=NS1B4 model=nmos_lvt nfin=608 l=20n}
C {lab_pin.sym} 2900 390 0 1 {name=l75 sig_type=std_logic lab=bank1b4}
C {lab_pin.sym} 2860 420 0 0 {name=l76 sig_type=std_logic lab=band4}
C {lab_pin.sym} 2900 450 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 420 0 1 {name=l78 sig_type=std_logic lab=vss}
T {Switch of bit 4, a 2 ps time constant with its capacitor} 2840 470 0 0 0.2 0.2 {}
C {pfet.sym} 3040 300 0 0 {name=NH1B4 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 3060 270 0 1 {name=l79 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 3020 300 0 0 {name=l80 sig_type=std_logic lab=band4}
C {lab_pin.sym} 3060 330 0 1 {name=l81 sig_type=std_logic lab=bank1b4}
C {lab_pin.sym} 3060 300 0 1 {name=l82 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 3000 350 0 0 0.2 0.2 {}
C {cap.sym} 3200 300 0 0 {name=CB1B5 value=448f}
C {lab_pin.sym} 3200 270 0 1 {name=l83 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 3200 330 0 1 {name=l84 sig_type=std_logic lab=bank1b5}
T {Band bit 5, 32 units of 14 fF} 3160 350 0 0 0.2 0.2 {}
C {nfet.sym} 3200 420 0 0 {name=NS1B5 model=nmos_lvt nfin=1216 l=20n}
C {lab_pin.sym} 3220 390 0 1 {name=l85 sig_type=std_logic lab=bank1b5}
C {lab_pin.sym} 3180 420 0 0 {name=l86 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3220 450 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 420 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Switch of bit 5, a 2 ps time constant with its capacitor} 3160 470 0 0 0.2 0.2 {}
C {pfet.sym} 3360 300 0 0 {name=NH1B5 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3380 270 0 1 {name=l89 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 3340 300 0 0 {name=l90 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3380 330 0 1 {name=l91 sig_type=std_logic lab=bank1b5}
C {lab_pin.sym} 3380 300 0 1 {name=l92 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 3320 350 0 0 0.2 0.2 {}
C {pfet.sym} 3520 0 0 0 {name=NTP1 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3540 -30 0 1 {name=l93 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} 3500 0 0 0 {name=l94 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 3540 30 0 1 {name=l95 sig_type=std_logic lab=dummy1}
C {lab_pin.sym} 3540 0 0 1 {name=l96 sig_type=std_logic lab=vddosc}
T {Dummy, gives this stage the same load as the tapped one} 3480 50 0 0 0.2 0.2 {}
C {nfet.sym} 3840 0 0 0 {name=NTN1 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 3860 -30 0 1 {name=l97 sig_type=std_logic lab=dummy1}
C {lab_pin.sym} 3820 0 0 0 {name=l98 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 3860 30 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 0 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Dummy, gives this stage the same load as the tapped one} 3800 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=NP2 model=pmos_lvt nfin=1026 l=20n}
C {lab_pin.sym} 20 670 0 1 {name=l101 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} -20 700 0 0 {name=l102 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 730 0 1 {name=l103 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 700 0 1 {name=l104 sig_type=std_logic lab=vddosc}
T {Ring pull-up, sized with the pull-down for about 4 mW at 6 GHz. A single device, because a stacked one stops the top band near 8 GHz} -40 750 0 0 0.2 0.2 {}
C {nfet.sym} 320 700 0 0 {name=NN2A model=nmos_lvt nfin=684 l=20n}
C {lab_pin.sym} 340 670 0 1 {name=l105 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 300 700 0 0 {name=l106 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 340 730 0 1 {name=l107 sig_type=std_logic lab=down2}
C {lab_pin.sym} 340 700 0 1 {name=l108 sig_type=std_logic lab=vss}
T {Ring pull-down into its own footer, wide so that the footer sets the falling edge} 280 750 0 0 0.2 0.2 {}
C {nfet.sym} 320 850 0 0 {name=NN2B model=nmos_lvt nfin=684 l=20n}
C {lab_pin.sym} 340 820 0 1 {name=l109 sig_type=std_logic lab=down2}
C {lab_pin.sym} 300 850 0 0 {name=l110 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 340 880 0 1 {name=l111 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 340 850 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Lower half of the stack} 280 900 0 0 0.2 0.2 {}
C {nfet.sym} 640 700 0 0 {name=NB2A model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 660 670 0 1 {name=l113 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 620 700 0 0 {name=l114 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 730 0 1 {name=l115 sig_type=std_logic lab=base2}
C {lab_pin.sym} 660 700 0 1 {name=l116 sig_type=std_logic lab=vss}
T {Base footer on the filtered bias, carries most of the pull-down current. Stacked for flicker} 600 750 0 0 0.2 0.2 {}
C {nfet.sym} 640 850 0 0 {name=NB2B model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 660 820 0 1 {name=l117 sig_type=std_logic lab=base2}
C {lab_pin.sym} 620 850 0 0 {name=l118 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 880 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 850 0 1 {name=l120 sig_type=std_logic lab=vss}
T {Lower half of the stack} 600 900 0 0 0.2 0.2 {}
C {nfet.sym} 960 700 0 0 {name=NI2A model=nmos_lvt nfin=108 l=20n}
C {lab_pin.sym} 980 670 0 1 {name=l121 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 940 700 0 0 {name=l122 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 730 0 1 {name=l123 sig_type=std_logic lab=integral2}
C {lab_pin.sym} 980 700 0 1 {name=l124 sig_type=std_logic lab=vss}
T {Integral footer, about 3 GHz/V at 6 GHz. Stacked for flicker} 920 750 0 0 0.2 0.2 {}
C {nfet.sym} 960 850 0 0 {name=NI2B model=nmos_lvt nfin=108 l=20n}
C {lab_pin.sym} 980 820 0 1 {name=l125 sig_type=std_logic lab=integral2}
C {lab_pin.sym} 940 850 0 0 {name=l126 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 880 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 850 0 1 {name=l128 sig_type=std_logic lab=vss}
T {Lower half of the stack} 920 900 0 0 0.2 0.2 {}
C {nfet.sym} 1280 700 0 0 {name=NQ2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1300 670 0 1 {name=l129 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 1260 700 0 0 {name=l130 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 1300 730 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 700 0 1 {name=l132 sig_type=std_logic lab=vss}
T {Proportional footer, a quarter of the integral gain. A single device tracks the integral gain best over corners} 1240 750 0 0 0.2 0.2 {}
C {cap.sym} 1600 1000 0 0 {name=CB2B0 value=14f}
C {lab_pin.sym} 1600 970 0 1 {name=l133 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1600 1030 0 1 {name=l134 sig_type=std_logic lab=bank2b0}
T {Band bit 0, 1 unit of 14 fF} 1560 1050 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1120 0 0 {name=NS2B0 model=nmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 1620 1090 0 1 {name=l135 sig_type=std_logic lab=bank2b0}
C {lab_pin.sym} 1580 1120 0 0 {name=l136 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1620 1150 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1120 0 1 {name=l138 sig_type=std_logic lab=vss}
T {Switch of bit 0, a 2 ps time constant with its capacitor} 1560 1170 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1000 0 0 {name=NH2B0 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1780 970 0 1 {name=l139 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1740 1000 0 0 {name=l140 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1780 1030 0 1 {name=l141 sig_type=std_logic lab=bank2b0}
C {lab_pin.sym} 1780 1000 0 1 {name=l142 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 1720 1050 0 0 0.2 0.2 {}
C {cap.sym} 1920 1000 0 0 {name=CB2B1 value=28f}
C {lab_pin.sym} 1920 970 0 1 {name=l143 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1920 1030 0 1 {name=l144 sig_type=std_logic lab=bank2b1}
T {Band bit 1, 2 units of 14 fF} 1880 1050 0 0 0.2 0.2 {}
C {nfet.sym} 1920 1120 0 0 {name=NS2B1 model=nmos_lvt nfin=76 l=20n}
C {lab_pin.sym} 1940 1090 0 1 {name=l145 sig_type=std_logic lab=bank2b1}
C {lab_pin.sym} 1900 1120 0 0 {name=l146 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1940 1150 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1120 0 1 {name=l148 sig_type=std_logic lab=vss}
T {Switch of bit 1, a 2 ps time constant with its capacitor} 1880 1170 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1000 0 0 {name=NH2B1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2100 970 0 1 {name=l149 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2060 1000 0 0 {name=l150 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2100 1030 0 1 {name=l151 sig_type=std_logic lab=bank2b1}
C {lab_pin.sym} 2100 1000 0 1 {name=l152 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2040 1050 0 0 0.2 0.2 {}
C {cap.sym} 2240 1000 0 0 {name=CB2B2 value=56f}
C {lab_pin.sym} 2240 970 0 1 {name=l153 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2240 1030 0 1 {name=l154 sig_type=std_logic lab=bank2b2}
T {Band bit 2, 4 units of 14 fF} 2200 1050 0 0 0.2 0.2 {}
C {nfet.sym} 2240 1120 0 0 {name=NS2B2 model=nmos_lvt nfin=152 l=20n}
C {lab_pin.sym} 2260 1090 0 1 {name=l155 sig_type=std_logic lab=bank2b2}
C {lab_pin.sym} 2220 1120 0 0 {name=l156 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2260 1150 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1120 0 1 {name=l158 sig_type=std_logic lab=vss}
T {Switch of bit 2, a 2 ps time constant with its capacitor} 2200 1170 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1000 0 0 {name=NH2B2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2420 970 0 1 {name=l159 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2380 1000 0 0 {name=l160 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2420 1030 0 1 {name=l161 sig_type=std_logic lab=bank2b2}
C {lab_pin.sym} 2420 1000 0 1 {name=l162 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2360 1050 0 0 0.2 0.2 {}
C {cap.sym} 2560 1000 0 0 {name=CB2B3 value=112f}
C {lab_pin.sym} 2560 970 0 1 {name=l163 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2560 1030 0 1 {name=l164 sig_type=std_logic lab=bank2b3}
T {Band bit 3, 8 units of 14 fF} 2520 1050 0 0 0.2 0.2 {}
C {nfet.sym} 2560 1120 0 0 {name=NS2B3 model=nmos_lvt nfin=304 l=20n}
C {lab_pin.sym} 2580 1090 0 1 {name=l165 sig_type=std_logic lab=bank2b3}
C {lab_pin.sym} 2540 1120 0 0 {name=l166 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2580 1150 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1120 0 1 {name=l168 sig_type=std_logic lab=vss}
T {Switch of bit 3, a 2 ps time constant with its capacitor} 2520 1170 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1000 0 0 {name=NH2B3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2740 970 0 1 {name=l169 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2700 1000 0 0 {name=l170 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2740 1030 0 1 {name=l171 sig_type=std_logic lab=bank2b3}
C {lab_pin.sym} 2740 1000 0 1 {name=l172 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2680 1050 0 0 0.2 0.2 {}
C {cap.sym} 2880 1000 0 0 {name=CB2B4 value=224f}
C {lab_pin.sym} 2880 970 0 1 {name=l173 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2880 1030 0 1 {name=l174 sig_type=std_logic lab=bank2b4}
T {Band bit 4, 16 units of 14 fF} 2840 1050 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1120 0 0 {name=NS2B4 model=nmos_lvt nfin=608 l=20n}
C {lab_pin.sym} 2900 1090 0 1 {name=l175 sig_type=std_logic lab=bank2b4}
C {lab_pin.sym} 2860 1120 0 0 {name=l176 sig_type=std_logic lab=band4}
C {lab_pin.sym} 2900 1150 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1120 0 1 {name=l178 sig_type=std_logic lab=vss}
T {Switch of bit 4, a 2 ps time constant with its capacitor} 2840 1170 0 0 0.2 0.2 {}
C {pfet.sym} 3040 1000 0 0 {name=NH2B4 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 3060 970 0 1 {name=l179 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 3020 1000 0 0 {name=l180 sig_type=std_logic lab=band4}
C {lab_pin.sym} 3060 1030 0 1 {name=l181 sig_type=std_logic lab=bank2b4}
C {lab_pin.sym} 3060 1000 0 1 {name=l182 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 3000 1050 0 0 0.2 0.2 {}
C {cap.sym} 3200 1000 0 0 {name=CB2B5 value=448f}
C {lab_pin.sym} 3200 970 0 1 {name=l183 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 3200 1030 0 1 {name=l184 sig_type=std_logic lab=bank2b5}
T {Band bit 5, 32 units of 14 fF} 3160 1050 0 0 0.2 0.2 {}
C {nfet.sym} 3200 1120 0 0 {name=NS2B5 model=nmos_lvt nfin=1216 l=20n}
C {lab_pin.sym} 3220 1090 0 1 {name=l185 sig_type=std_logic lab=bank2b5}
C {lab_pin.sym} 3180 1120 0 0 {name=l186 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3220 1150 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1120 0 1 {name=l188 sig_type=std_logic lab=vss}
T {Switch of bit 5, a 2 ps time constant with its capacitor} 3160 1170 0 0 0.2 0.2 {}
C {pfet.sym} 3360 1000 0 0 {name=NH2B5 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3380 970 0 1 {name=l189 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 3340 1000 0 0 {name=l190 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3380 1030 0 1 {name=l191 sig_type=std_logic lab=bank2b5}
C {lab_pin.sym} 3380 1000 0 1 {name=l192 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 3320 1050 0 0 0.2 0.2 {}
C {pfet.sym} 3520 700 0 0 {name=NTP2 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3540 670 0 1 {name=l193 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} 3500 700 0 0 {name=l194 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 3540 730 0 1 {name=l195 sig_type=std_logic lab=dummy2}
C {lab_pin.sym} 3540 700 0 1 {name=l196 sig_type=std_logic lab=vddosc}
T {Dummy, gives this stage the same load as the tapped one} 3480 750 0 0 0.2 0.2 {}
C {nfet.sym} 3840 700 0 0 {name=NTN2 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 3860 670 0 1 {name=l197 sig_type=std_logic lab=dummy2}
C {lab_pin.sym} 3820 700 0 0 {name=l198 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 3860 730 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 700 0 1 {name=l200 sig_type=std_logic lab=vss}
T {Dummy, gives this stage the same load as the tapped one} 3800 750 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=NP3 model=pmos_lvt nfin=1026 l=20n}
C {lab_pin.sym} 20 1370 0 1 {name=l201 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} -20 1400 0 0 {name=l202 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 1430 0 1 {name=l203 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 20 1400 0 1 {name=l204 sig_type=std_logic lab=vddosc}
T {Ring pull-up, sized with the pull-down for about 4 mW at 6 GHz. A single device, because a stacked one stops the top band near 8 GHz} -40 1450 0 0 0.2 0.2 {}
C {nfet.sym} 320 1400 0 0 {name=NN3A model=nmos_lvt nfin=684 l=20n}
C {lab_pin.sym} 340 1370 0 1 {name=l205 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 300 1400 0 0 {name=l206 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 340 1430 0 1 {name=l207 sig_type=std_logic lab=down3}
C {lab_pin.sym} 340 1400 0 1 {name=l208 sig_type=std_logic lab=vss}
T {Ring pull-down into its own footer, wide so that the footer sets the falling edge} 280 1450 0 0 0.2 0.2 {}
C {nfet.sym} 320 1550 0 0 {name=NN3B model=nmos_lvt nfin=684 l=20n}
C {lab_pin.sym} 340 1520 0 1 {name=l209 sig_type=std_logic lab=down3}
C {lab_pin.sym} 300 1550 0 0 {name=l210 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 340 1580 0 1 {name=l211 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 340 1550 0 1 {name=l212 sig_type=std_logic lab=vss}
T {Lower half of the stack} 280 1600 0 0 0.2 0.2 {}
C {nfet.sym} 640 1400 0 0 {name=NB3A model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 660 1370 0 1 {name=l213 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 620 1400 0 0 {name=l214 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 1430 0 1 {name=l215 sig_type=std_logic lab=base3}
C {lab_pin.sym} 660 1400 0 1 {name=l216 sig_type=std_logic lab=vss}
T {Base footer on the filtered bias, carries most of the pull-down current. Stacked for flicker} 600 1450 0 0 0.2 0.2 {}
C {nfet.sym} 640 1550 0 0 {name=NB3B model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 660 1520 0 1 {name=l217 sig_type=std_logic lab=base3}
C {lab_pin.sym} 620 1550 0 0 {name=l218 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 1580 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1550 0 1 {name=l220 sig_type=std_logic lab=vss}
T {Lower half of the stack} 600 1600 0 0 0.2 0.2 {}
C {nfet.sym} 960 1400 0 0 {name=NI3A model=nmos_lvt nfin=108 l=20n}
C {lab_pin.sym} 980 1370 0 1 {name=l221 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 940 1400 0 0 {name=l222 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 1430 0 1 {name=l223 sig_type=std_logic lab=integral3}
C {lab_pin.sym} 980 1400 0 1 {name=l224 sig_type=std_logic lab=vss}
T {Integral footer, about 3 GHz/V at 6 GHz. Stacked for flicker} 920 1450 0 0 0.2 0.2 {}
C {nfet.sym} 960 1550 0 0 {name=NI3B model=nmos_lvt nfin=108 l=20n}
C {lab_pin.sym} 980 1520 0 1 {name=l225 sig_type=std_logic lab=integral3}
C {lab_pin.sym} 940 1550 0 0 {name=l226 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 1580 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1550 0 1 {name=l228 sig_type=std_logic lab=vss}
T {Lower half of the stack} 920 1600 0 0 0.2 0.2 {}
C {nfet.sym} 1280 1400 0 0 {name=NQ3 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1300 1370 0 1 {name=l229 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 1260 1400 0 0 {name=l230 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 1300 1430 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1400 0 1 {name=l232 sig_type=std_logic lab=vss}
T {Proportional footer, a quarter of the integral gain. A single device tracks the integral gain best over corners} 1240 1450 0 0 0.2 0.2 {}
C {cap.sym} 1600 1700 0 0 {name=CB3B0 value=14f}
C {lab_pin.sym} 1600 1670 0 1 {name=l233 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1600 1730 0 1 {name=l234 sig_type=std_logic lab=bank3b0}
T {Band bit 0, 1 unit of 14 fF} 1560 1750 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1820 0 0 {name=NS3B0 model=nmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 1620 1790 0 1 {name=l235 sig_type=std_logic lab=bank3b0}
C {lab_pin.sym} 1580 1820 0 0 {name=l236 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1620 1850 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1820 0 1 {name=l238 sig_type=std_logic lab=vss}
T {Switch of bit 0, a 2 ps time constant with its capacitor} 1560 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1760 1700 0 0 {name=NH3B0 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1780 1670 0 1 {name=l239 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1740 1700 0 0 {name=l240 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1780 1730 0 1 {name=l241 sig_type=std_logic lab=bank3b0}
C {lab_pin.sym} 1780 1700 0 1 {name=l242 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 1720 1750 0 0 0.2 0.2 {}
C {cap.sym} 1920 1700 0 0 {name=CB3B1 value=28f}
C {lab_pin.sym} 1920 1670 0 1 {name=l243 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1920 1730 0 1 {name=l244 sig_type=std_logic lab=bank3b1}
T {Band bit 1, 2 units of 14 fF} 1880 1750 0 0 0.2 0.2 {}
C {nfet.sym} 1920 1820 0 0 {name=NS3B1 model=nmos_lvt nfin=76 l=20n}
C {lab_pin.sym} 1940 1790 0 1 {name=l245 sig_type=std_logic lab=bank3b1}
C {lab_pin.sym} 1900 1820 0 0 {name=l246 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1940 1850 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1820 0 1 {name=l248 sig_type=std_logic lab=vss}
T {Switch of bit 1, a 2 ps time constant with its capacitor} 1880 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2080 1700 0 0 {name=NH3B1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2100 1670 0 1 {name=l249 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2060 1700 0 0 {name=l250 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2100 1730 0 1 {name=l251 sig_type=std_logic lab=bank3b1}
C {lab_pin.sym} 2100 1700 0 1 {name=l252 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2040 1750 0 0 0.2 0.2 {}
C {cap.sym} 2240 1700 0 0 {name=CB3B2 value=56f}
C {lab_pin.sym} 2240 1670 0 1 {name=l253 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2240 1730 0 1 {name=l254 sig_type=std_logic lab=bank3b2}
T {Band bit 2, 4 units of 14 fF} 2200 1750 0 0 0.2 0.2 {}
C {nfet.sym} 2240 1820 0 0 {name=NS3B2 model=nmos_lvt nfin=152 l=20n}
C {lab_pin.sym} 2260 1790 0 1 {name=l255 sig_type=std_logic lab=bank3b2}
C {lab_pin.sym} 2220 1820 0 0 {name=l256 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2260 1850 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1820 0 1 {name=l258 sig_type=std_logic lab=vss}
T {Switch of bit 2, a 2 ps time constant with its capacitor} 2200 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1700 0 0 {name=NH3B2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2420 1670 0 1 {name=l259 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2380 1700 0 0 {name=l260 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2420 1730 0 1 {name=l261 sig_type=std_logic lab=bank3b2}
C {lab_pin.sym} 2420 1700 0 1 {name=l262 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2360 1750 0 0 0.2 0.2 {}
C {cap.sym} 2560 1700 0 0 {name=CB3B3 value=112f}
C {lab_pin.sym} 2560 1670 0 1 {name=l263 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2560 1730 0 1 {name=l264 sig_type=std_logic lab=bank3b3}
T {Band bit 3, 8 units of 14 fF} 2520 1750 0 0 0.2 0.2 {}
C {nfet.sym} 2560 1820 0 0 {name=NS3B3 model=nmos_lvt nfin=304 l=20n}
C {lab_pin.sym} 2580 1790 0 1 {name=l265 sig_type=std_logic lab=bank3b3}
C {lab_pin.sym} 2540 1820 0 0 {name=l266 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2580 1850 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1820 0 1 {name=l268 sig_type=std_logic lab=vss}
T {Switch of bit 3, a 2 ps time constant with its capacitor} 2520 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1700 0 0 {name=NH3B3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2740 1670 0 1 {name=l269 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2700 1700 0 0 {name=l270 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2740 1730 0 1 {name=l271 sig_type=std_logic lab=bank3b3}
C {lab_pin.sym} 2740 1700 0 1 {name=l272 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 2680 1750 0 0 0.2 0.2 {}
C {cap.sym} 2880 1700 0 0 {name=CB3B4 value=224f}
C {lab_pin.sym} 2880 1670 0 1 {name=l273 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2880 1730 0 1 {name=l274 sig_type=std_logic lab=bank3b4}
T {Band bit 4, 16 units of 14 fF} 2840 1750 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1820 0 0 {name=NS3B4 model=nmos_lvt nfin=608 l=20n}
C {lab_pin.sym} 2900 1790 0 1 {name=l275 sig_type=std_logic lab=bank3b4}
C {lab_pin.sym} 2860 1820 0 0 {name=l276 sig_type=std_logic lab=band4}
C {lab_pin.sym} 2900 1850 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1820 0 1 {name=l278 sig_type=std_logic lab=vss}
T {Switch of bit 4, a 2 ps time constant with its capacitor} 2840 1870 0 0 0.2 0.2 {}
C {pfet.sym} 3040 1700 0 0 {name=NH3B4 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 3060 1670 0 1 {name=l279 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 3020 1700 0 0 {name=l280 sig_type=std_logic lab=band4}
C {lab_pin.sym} 3060 1730 0 1 {name=l281 sig_type=std_logic lab=bank3b4}
C {lab_pin.sym} 3060 1700 0 1 {name=l282 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 3000 1750 0 0 0.2 0.2 {}
C {cap.sym} 3200 1700 0 0 {name=CB3B5 value=448f}
C {lab_pin.sym} 3200 1670 0 1 {name=l283 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 3200 1730 0 1 {name=l284 sig_type=std_logic lab=bank3b5}
T {Band bit 5, 32 units of 14 fF} 3160 1750 0 0 0.2 0.2 {}
C {nfet.sym} 3200 1820 0 0 {name=NS3B5 model=nmos_lvt nfin=1216 l=20n}
C {lab_pin.sym} 3220 1790 0 1 {name=l285 sig_type=std_logic lab=bank3b5}
C {lab_pin.sym} 3180 1820 0 0 {name=l286 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3220 1850 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1820 0 1 {name=l288 sig_type=std_logic lab=vss}
T {Switch of bit 5, a 2 ps time constant with its capacitor} 3160 1870 0 0 0.2 0.2 {}
C {pfet.sym} 3360 1700 0 0 {name=NH3B5 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3380 1670 0 1 {name=l289 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 3340 1700 0 0 {name=l290 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3380 1730 0 1 {name=l291 sig_type=std_logic lab=bank3b5}
C {lab_pin.sym} 3380 1700 0 1 {name=l292 sig_type=std_logic lab=vddosc}
T {Holds an off capacitor's bottom plate near the stage's mean voltage, never floating. Weak, so the off capacitor still sees its switch in series} 3320 1750 0 0 0.2 0.2 {}
C {pfet.sym} 3520 1400 0 0 {name=NTP3 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3540 1370 0 1 {name=l293 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} 3500 1400 0 0 {name=l294 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 3540 1430 0 1 {name=l295 sig_type=std_logic lab=osc}
C {lab_pin.sym} 3540 1400 0 1 {name=l296 sig_type=std_logic lab=vddosc}
T {Tap to osc, drives the divider and the output buffer} 3480 1450 0 0 0.2 0.2 {}
C {nfet.sym} 3840 1400 0 0 {name=NTN3 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 3860 1370 0 1 {name=l297 sig_type=std_logic lab=osc}
C {lab_pin.sym} 3820 1400 0 0 {name=l298 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 3860 1430 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 1400 0 1 {name=l300 sig_type=std_logic lab=vss}
T {Tap to osc, drives the divider and the output buffer} 3800 1450 0 0 0.2 0.2 {}
C {res.sym} 0 2200 0 0 {name=RF value=10k}
C {lab_pin.sym} 0 2170 0 1 {name=l301 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} 0 2230 0 1 {name=l302 sig_type=std_logic lab=vbias}
T {With CF an 8 MHz low-pass against supply ripple, fast enough for a 100 ns start} -40 2250 0 0 0.2 0.2 {}
C {cap.sym} 320 2200 0 0 {name=CF value=2p}
C {lab_pin.sym} 320 2170 0 1 {name=l303 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 320 2230 0 1 {name=l304 sig_type=std_logic lab=vss}
T {Bias filter capacitor} 280 2250 0 0 0.2 0.2 {}
