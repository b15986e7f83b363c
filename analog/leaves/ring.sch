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
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt nfin=1026 l=40n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vddosc}
T {Ring pull-up, sized with the pull-down for about 4 mW at 6 GHz. Long channel for flicker} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 320 0 0 0 {name=NN1 model=nmos_lvt nfin=684 l=40n}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Ring pull-down into its own footer, wide so that the footer sets the falling edge} 280 50 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=NB1 model=nmos_lvt nfin=160 l=40n}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Base footer on the filtered bias, carries most of the pull-down current} 600 50 0 0 0.2 0.2 {}
C {nfet.sym} 960 0 0 0 {name=NI1 model=nmos_lvt nfin=108 l=40n}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Integral footer, about 3 GHz/V at 6 GHz. Long channel for flicker} 920 50 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=NQ1 model=nmos_lvt nfin=17 l=20n}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=foot1}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Proportional footer, a quarter of the integral gain. Minimum length tracks the integral gain best over corners} 1240 50 0 0 0.2 0.2 {}
C {cap.sym} 1600 300 0 0 {name=CB1B0 value=14f}
C {lab_pin.sym} 1600 270 0 1 {name=l21 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1600 330 0 1 {name=l22 sig_type=std_logic lab=bank1b0}
T {Band bit 0, 1 unit of 14 fF} 1560 350 0 0 0.2 0.2 {}
C {nfet.sym} 1600 420 0 0 {name=NS1B0 model=nmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 1620 390 0 1 {name=l23 sig_type=std_logic lab=bank1b0}
C {lab_pin.sym} 1580 420 0 0 {name=l24 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1620 450 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 420 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Switch of bit 0, a 2 ps time constant with its capacitor} 1560 470 0 0 0.2 0.2 {}
C {cap.sym} 1920 300 0 0 {name=CB1B1 value=28f}
C {lab_pin.sym} 1920 270 0 1 {name=l27 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1920 330 0 1 {name=l28 sig_type=std_logic lab=bank1b1}
T {Band bit 1, 2 units of 14 fF} 1880 350 0 0 0.2 0.2 {}
C {nfet.sym} 1920 420 0 0 {name=NS1B1 model=nmos_lvt nfin=76 l=20n}
C {lab_pin.sym} 1940 390 0 1 {name=l29 sig_type=std_logic lab=bank1b1}
C {lab_pin.sym} 1900 420 0 0 {name=l30 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1940 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Switch of bit 1, a 2 ps time constant with its capacitor} 1880 470 0 0 0.2 0.2 {}
C {cap.sym} 2240 300 0 0 {name=CB1B2 value=56f}
C {lab_pin.sym} 2240 270 0 1 {name=l33 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2240 330 0 1 {name=l34 sig_type=std_logic lab=bank1b2}
T {Band bit 2, 4 units of 14 fF} 2200 350 0 0 0.2 0.2 {}
C {nfet.sym} 2240 420 0 0 {name=NS1B2 model=nmos_lvt nfin=152 l=20n}
C {lab_pin.sym} 2260 390 0 1 {name=l35 sig_type=std_logic lab=bank1b2}
C {lab_pin.sym} 2220 420 0 0 {name=l36 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2260 450 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 420 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Switch of bit 2, a 2 ps time constant with its capacitor} 2200 470 0 0 0.2 0.2 {}
C {cap.sym} 2560 300 0 0 {name=CB1B3 value=112f}
C {lab_pin.sym} 2560 270 0 1 {name=l39 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2560 330 0 1 {name=l40 sig_type=std_logic lab=bank1b3}
T {Band bit 3, 8 units of 14 fF} 2520 350 0 0 0.2 0.2 {}
C {nfet.sym} 2560 420 0 0 {name=NS1B3 model=nmos_lvt nfin=304 l=20n}
C {lab_pin.sym} 2580 390 0 1 {name=l41 sig_type=std_logic lab=bank1b3}
C {lab_pin.sym} 2540 420 0 0 {name=l42 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2580 450 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 420 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Switch of bit 3, a 2 ps time constant with its capacitor} 2520 470 0 0 0.2 0.2 {}
C {cap.sym} 2880 300 0 0 {name=CB1B4 value=224f}
C {lab_pin.sym} 2880 270 0 1 {name=l45 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2880 330 0 1 {name=l46 sig_type=std_logic lab=bank1b4}
T {Band bit 4, 16 units of 14 fF} 2840 350 0 0 0.2 0.2 {}
C {nfet.sym} 2880 420 0 0 {name=NS1B4 model=nmos_lvt nfin=608 l=20n}
C {lab_pin.sym} 2900 390 0 1 {name=l47 sig_type=std_logic lab=bank1b4}
C {lab_pin.sym} 2860 420 0 0 {name=l48 sig_type=std_logic lab=band4}
C {lab_pin.sym} 2900 450 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 420 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Switch of bit 4, a 2 ps time constant with its capacitor} 2840 470 0 0 0.2 0.2 {}
C {cap.sym} 3200 300 0 0 {name=CB1B5 value=448f}
C {lab_pin.sym} 3200 270 0 1 {name=l51 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 3200 330 0 1 {name=l52 sig_type=std_logic lab=bank1b5}
T {Band bit 5, 32 units of 14 fF} 3160 350 0 0 0.2 0.2 {}
C {nfet.sym} 3200 420 0 0 {name=NS1B5 model=nmos_lvt nfin=1216 l=20n}
C {lab_pin.sym} 3220 390 0 1 {name=l53 sig_type=std_logic lab=bank1b5}
C {lab_pin.sym} 3180 420 0 0 {name=l54 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3220 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 420 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Switch of bit 5, a 2 ps time constant with its capacitor} 3160 470 0 0 0.2 0.2 {}
C {pfet.sym} 3520 0 0 0 {name=NTP1 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3540 -30 0 1 {name=l57 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} 3500 0 0 0 {name=l58 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 3540 30 0 1 {name=l59 sig_type=std_logic lab=dummy1}
C {lab_pin.sym} 3540 0 0 1 {name=l60 sig_type=std_logic lab=vddosc}
T {Dummy, gives this stage the same load as the tapped one} 3480 50 0 0 0.2 0.2 {}
C {nfet.sym} 3840 0 0 0 {name=NTN1 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 3860 -30 0 1 {name=l61 sig_type=std_logic lab=dummy1}
C {lab_pin.sym} 3820 0 0 0 {name=l62 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 3860 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Dummy, gives this stage the same load as the tapped one} 3800 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=NP2 model=pmos_lvt nfin=1026 l=40n}
C {lab_pin.sym} 20 570 0 1 {name=l65 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 630 0 1 {name=l67 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 600 0 1 {name=l68 sig_type=std_logic lab=vddosc}
T {Ring pull-up, sized with the pull-down for about 4 mW at 6 GHz. Long channel for flicker} -40 650 0 0 0.2 0.2 {}
C {nfet.sym} 320 600 0 0 {name=NN2 model=nmos_lvt nfin=684 l=40n}
C {lab_pin.sym} 340 570 0 1 {name=l69 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 300 600 0 0 {name=l70 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 340 630 0 1 {name=l71 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 340 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {Ring pull-down into its own footer, wide so that the footer sets the falling edge} 280 650 0 0 0.2 0.2 {}
C {nfet.sym} 640 600 0 0 {name=NB2 model=nmos_lvt nfin=160 l=40n}
C {lab_pin.sym} 660 570 0 1 {name=l73 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 620 600 0 0 {name=l74 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {Base footer on the filtered bias, carries most of the pull-down current} 600 650 0 0 0.2 0.2 {}
C {nfet.sym} 960 600 0 0 {name=NI2 model=nmos_lvt nfin=108 l=40n}
C {lab_pin.sym} 980 570 0 1 {name=l77 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 940 600 0 0 {name=l78 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Integral footer, about 3 GHz/V at 6 GHz. Long channel for flicker} 920 650 0 0 0.2 0.2 {}
C {nfet.sym} 1280 600 0 0 {name=NQ2 model=nmos_lvt nfin=17 l=20n}
C {lab_pin.sym} 1300 570 0 1 {name=l81 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 1260 600 0 0 {name=l82 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 1300 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Proportional footer, a quarter of the integral gain. Minimum length tracks the integral gain best over corners} 1240 650 0 0 0.2 0.2 {}
C {cap.sym} 1600 900 0 0 {name=CB2B0 value=14f}
C {lab_pin.sym} 1600 870 0 1 {name=l85 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1600 930 0 1 {name=l86 sig_type=std_logic lab=bank2b0}
T {Band bit 0, 1 unit of 14 fF} 1560 950 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1020 0 0 {name=NS2B0 model=nmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 1620 990 0 1 {name=l87 sig_type=std_logic lab=bank2b0}
C {lab_pin.sym} 1580 1020 0 0 {name=l88 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1620 1050 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1020 0 1 {name=l90 sig_type=std_logic lab=vss}
T {Switch of bit 0, a 2 ps time constant with its capacitor} 1560 1070 0 0 0.2 0.2 {}
C {cap.sym} 1920 900 0 0 {name=CB2B1 value=28f}
C {lab_pin.sym} 1920 870 0 1 {name=l91 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1920 930 0 1 {name=l92 sig_type=std_logic lab=bank2b1}
T {Band bit 1, 2 units of 14 fF} 1880 950 0 0 0.2 0.2 {}
C {nfet.sym} 1920 1020 0 0 {name=NS2B1 model=nmos_lvt nfin=76 l=20n}
C {lab_pin.sym} 1940 990 0 1 {name=l93 sig_type=std_logic lab=bank2b1}
C {lab_pin.sym} 1900 1020 0 0 {name=l94 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1940 1050 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1020 0 1 {name=l96 sig_type=std_logic lab=vss}
T {Switch of bit 1, a 2 ps time constant with its capacitor} 1880 1070 0 0 0.2 0.2 {}
C {cap.sym} 2240 900 0 0 {name=CB2B2 value=56f}
C {lab_pin.sym} 2240 870 0 1 {name=l97 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2240 930 0 1 {name=l98 sig_type=std_logic lab=bank2b2}
T {Band bit 2, 4 units of 14 fF} 2200 950 0 0 0.2 0.2 {}
C {nfet.sym} 2240 1020 0 0 {name=NS2B2 model=nmos_lvt nfin=152 l=20n}
C {lab_pin.sym} 2260 990 0 1 {name=l99 sig_type=std_logic lab=bank2b2}
C {lab_pin.sym} 2220 1020 0 0 {name=l100 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2260 1050 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1020 0 1 {name=l102 sig_type=std_logic lab=vss}
T {Switch of bit 2, a 2 ps time constant with its capacitor} 2200 1070 0 0 0.2 0.2 {}
C {cap.sym} 2560 900 0 0 {name=CB2B3 value=112f}
C {lab_pin.sym} 2560 870 0 1 {name=l103 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2560 930 0 1 {name=l104 sig_type=std_logic lab=bank2b3}
T {Band bit 3, 8 units of 14 fF} 2520 950 0 0 0.2 0.2 {}
C {nfet.sym} 2560 1020 0 0 {name=NS2B3 model=nmos_lvt nfin=304 l=20n}
C {lab_pin.sym} 2580 990 0 1 {name=l105 sig_type=std_logic lab=bank2b3}
C {lab_pin.sym} 2540 1020 0 0 {name=l106 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2580 1050 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1020 0 1 {name=l108 sig_type=std_logic lab=vss}
T {Switch of bit 3, a 2 ps time constant with its capacitor} 2520 1070 0 0 0.2 0.2 {}
C {cap.sym} 2880 900 0 0 {name=CB2B4 value=224f}
C {lab_pin.sym} 2880 870 0 1 {name=l109 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2880 930 0 1 {name=l110 sig_type=std_logic lab=bank2b4}
T {Band bit 4, 16 units of 14 fF} 2840 950 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1020 0 0 {name=NS2B4 model=nmos_lvt nfin=608 l=20n}
C {lab_pin.sym} 2900 990 0 1 {name=l111 sig_type=std_logic lab=bank2b4}
C {lab_pin.sym} 2860 1020 0 0 {name=l112 sig_type=std_logic lab=band4}
C {lab_pin.sym} 2900 1050 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1020 0 1 {name=l114 sig_type=std_logic lab=vss}
T {Switch of bit 4, a 2 ps time constant with its capacitor} 2840 1070 0 0 0.2 0.2 {}
C {cap.sym} 3200 900 0 0 {name=CB2B5 value=448f}
C {lab_pin.sym} 3200 870 0 1 {name=l115 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 3200 930 0 1 {name=l116 sig_type=std_logic lab=bank2b5}
T {Band bit 5, 32 units of 14 fF} 3160 950 0 0 0.2 0.2 {}
C {nfet.sym} 3200 1020 0 0 {name=NS2B5 model=nmos_lvt nfin=1216 l=20n}
C {lab_pin.sym} 3220 990 0 1 {name=l117 sig_type=std_logic lab=bank2b5}
C {lab_pin.sym} 3180 1020 0 0 {name=l118 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3220 1050 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1020 0 1 {name=l120 sig_type=std_logic lab=vss}
T {Switch of bit 5, a 2 ps time constant with its capacitor} 3160 1070 0 0 0.2 0.2 {}
C {pfet.sym} 3520 600 0 0 {name=NTP2 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3540 570 0 1 {name=l121 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} 3500 600 0 0 {name=l122 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 3540 630 0 1 {name=l123 sig_type=std_logic lab=dummy2}
C {lab_pin.sym} 3540 600 0 1 {name=l124 sig_type=std_logic lab=vddosc}
T {Dummy, gives this stage the same load as the tapped one} 3480 650 0 0 0.2 0.2 {}
C {nfet.sym} 3840 600 0 0 {name=NTN2 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 3860 570 0 1 {name=l125 sig_type=std_logic lab=dummy2}
C {lab_pin.sym} 3820 600 0 0 {name=l126 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 3860 630 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 600 0 1 {name=l128 sig_type=std_logic lab=vss}
T {Dummy, gives this stage the same load as the tapped one} 3800 650 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=NP3 model=pmos_lvt nfin=1026 l=40n}
C {lab_pin.sym} 20 1170 0 1 {name=l129 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 1230 0 1 {name=l131 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 20 1200 0 1 {name=l132 sig_type=std_logic lab=vddosc}
T {Ring pull-up, sized with the pull-down for about 4 mW at 6 GHz. Long channel for flicker} -40 1250 0 0 0.2 0.2 {}
C {nfet.sym} 320 1200 0 0 {name=NN3 model=nmos_lvt nfin=684 l=40n}
C {lab_pin.sym} 340 1170 0 1 {name=l133 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 300 1200 0 0 {name=l134 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 340 1230 0 1 {name=l135 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 340 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {Ring pull-down into its own footer, wide so that the footer sets the falling edge} 280 1250 0 0 0.2 0.2 {}
C {nfet.sym} 640 1200 0 0 {name=NB3 model=nmos_lvt nfin=160 l=40n}
C {lab_pin.sym} 660 1170 0 1 {name=l137 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 620 1200 0 0 {name=l138 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 1230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {Base footer on the filtered bias, carries most of the pull-down current} 600 1250 0 0 0.2 0.2 {}
C {nfet.sym} 960 1200 0 0 {name=NI3 model=nmos_lvt nfin=108 l=40n}
C {lab_pin.sym} 980 1170 0 1 {name=l141 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 940 1200 0 0 {name=l142 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 1230 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l144 sig_type=std_logic lab=vss}
T {Integral footer, about 3 GHz/V at 6 GHz. Long channel for flicker} 920 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1280 1200 0 0 {name=NQ3 model=nmos_lvt nfin=17 l=20n}
C {lab_pin.sym} 1300 1170 0 1 {name=l145 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 1260 1200 0 0 {name=l146 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 1300 1230 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1200 0 1 {name=l148 sig_type=std_logic lab=vss}
T {Proportional footer, a quarter of the integral gain. Minimum length tracks the integral gain best over corners} 1240 1250 0 0 0.2 0.2 {}
C {cap.sym} 1600 1500 0 0 {name=CB3B0 value=14f}
C {lab_pin.sym} 1600 1470 0 1 {name=l149 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1600 1530 0 1 {name=l150 sig_type=std_logic lab=bank3b0}
T {Band bit 0, 1 unit of 14 fF} 1560 1550 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1620 0 0 {name=NS3B0 model=nmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 1620 1590 0 1 {name=l151 sig_type=std_logic lab=bank3b0}
C {lab_pin.sym} 1580 1620 0 0 {name=l152 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1620 1650 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1620 0 1 {name=l154 sig_type=std_logic lab=vss}
T {Switch of bit 0, a 2 ps time constant with its capacitor} 1560 1670 0 0 0.2 0.2 {}
C {cap.sym} 1920 1500 0 0 {name=CB3B1 value=28f}
C {lab_pin.sym} 1920 1470 0 1 {name=l155 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1920 1530 0 1 {name=l156 sig_type=std_logic lab=bank3b1}
T {Band bit 1, 2 units of 14 fF} 1880 1550 0 0 0.2 0.2 {}
C {nfet.sym} 1920 1620 0 0 {name=NS3B1 model=nmos_lvt nfin=76 l=20n}
C {lab_pin.sym} 1940 1590 0 1 {name=l157 sig_type=std_logic lab=bank3b1}
C {lab_pin.sym} 1900 1620 0 0 {name=l158 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1940 1650 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1620 0 1 {name=l160 sig_type=std_logic lab=vss}
T {Switch of bit 1, a 2 ps time constant with its capacitor} 1880 1670 0 0 0.2 0.2 {}
C {cap.sym} 2240 1500 0 0 {name=CB3B2 value=56f}
C {lab_pin.sym} 2240 1470 0 1 {name=l161 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2240 1530 0 1 {name=l162 sig_type=std_logic lab=bank3b2}
T {Band bit 2, 4 units of 14 fF} 2200 1550 0 0 0.2 0.2 {}
C {nfet.sym} 2240 1620 0 0 {name=NS3B2 model=nmos_lvt nfin=152 l=20n}
C {lab_pin.sym} 2260 1590 0 1 {name=l163 sig_type=std_logic lab=bank3b2}
C {lab_pin.sym} 2220 1620 0 0 {name=l164 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2260 1650 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1620 0 1 {name=l166 sig_type=std_logic lab=vss}
T {Switch of bit 2, a 2 ps time constant with its capacitor} 2200 1670 0 0 0.2 0.2 {}
C {cap.sym} 2560 1500 0 0 {name=CB3B3 value=112f}
C {lab_pin.sym} 2560 1470 0 1 {name=l167 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2560 1530 0 1 {name=l168 sig_type=std_logic lab=bank3b3}
T {Band bit 3, 8 units of 14 fF} 2520 1550 0 0 0.2 0.2 {}
C {nfet.sym} 2560 1620 0 0 {name=NS3B3 model=nmos_lvt nfin=304 l=20n}
C {lab_pin.sym} 2580 1590 0 1 {name=l169 sig_type=std_logic lab=bank3b3}
C {lab_pin.sym} 2540 1620 0 0 {name=l170 sig_type=std_logic lab=band3}
C {lab_pin.sym} 2580 1650 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1620 0 1 {name=l172 sig_type=std_logic lab=vss}
T {Switch of bit 3, a 2 ps time constant with its capacitor} 2520 1670 0 0 0.2 0.2 {}
C {cap.sym} 2880 1500 0 0 {name=CB3B4 value=224f}
C {lab_pin.sym} 2880 1470 0 1 {name=l173 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 2880 1530 0 1 {name=l174 sig_type=std_logic lab=bank3b4}
T {Band bit 4, 16 units of 14 fF} 2840 1550 0 0 0.2 0.2 {}
C {nfet.sym} 2880 1620 0 0 {name=NS3B4 model=nmos_lvt nfin=608 l=20n}
C {lab_pin.sym} 2900 1590 0 1 {name=l175 sig_type=std_logic lab=bank3b4}
C {lab_pin.sym} 2860 1620 0 0 {name=l176 sig_type=std_logic lab=band4}
C {lab_pin.sym} 2900 1650 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1620 0 1 {name=l178 sig_type=std_logic lab=vss}
T {Switch of bit 4, a 2 ps time constant with its capacitor} 2840 1670 0 0 0.2 0.2 {}
C {cap.sym} 3200 1500 0 0 {name=CB3B5 value=448f}
C {lab_pin.sym} 3200 1470 0 1 {name=l179 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 3200 1530 0 1 {name=l180 sig_type=std_logic lab=bank3b5}
T {Band bit 5, 32 units of 14 fF} 3160 1550 0 0 0.2 0.2 {}
C {nfet.sym} 3200 1620 0 0 {name=NS3B5 model=nmos_lvt nfin=1216 l=20n}
C {lab_pin.sym} 3220 1590 0 1 {name=l181 sig_type=std_logic lab=bank3b5}
C {lab_pin.sym} 3180 1620 0 0 {name=l182 sig_type=std_logic lab=band5}
C {lab_pin.sym} 3220 1650 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1620 0 1 {name=l184 sig_type=std_logic lab=vss}
T {Switch of bit 5, a 2 ps time constant with its capacitor} 3160 1670 0 0 0.2 0.2 {}
C {pfet.sym} 3520 1200 0 0 {name=NTP3 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 3540 1170 0 1 {name=l185 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} 3500 1200 0 0 {name=l186 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 3540 1230 0 1 {name=l187 sig_type=std_logic lab=osc}
C {lab_pin.sym} 3540 1200 0 1 {name=l188 sig_type=std_logic lab=vddosc}
T {Tap to osc, drives the divider and the output buffer} 3480 1250 0 0 0.2 0.2 {}
C {nfet.sym} 3840 1200 0 0 {name=NTN3 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 3860 1170 0 1 {name=l189 sig_type=std_logic lab=osc}
C {lab_pin.sym} 3820 1200 0 0 {name=l190 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 3860 1230 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 1200 0 1 {name=l192 sig_type=std_logic lab=vss}
T {Tap to osc, drives the divider and the output buffer} 3800 1250 0 0 0.2 0.2 {}
C {res.sym} 0 1900 0 0 {name=RF value=200k}
C {lab_pin.sym} 0 1870 0 1 {name=l193 sig_type=std_logic lab=vddosc}
C {lab_pin.sym} 0 1930 0 1 {name=l194 sig_type=std_logic lab=vbias}
T {With CF a 0.4 MHz low-pass, so the base footers see no supply ripple} -40 1950 0 0 0.2 0.2 {}
C {cap.sym} 320 1900 0 0 {name=CF value=2p}
C {lab_pin.sym} 320 1870 0 1 {name=l195 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 320 1930 0 1 {name=l196 sig_type=std_logic lab=vss}
T {Bias filter capacitor} 280 1950 0 0 0.2 0.2 {}
