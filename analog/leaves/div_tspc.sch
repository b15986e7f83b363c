v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/div_tspc.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 60 0 0 {name=p2 lab=ck4}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=NA1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ax}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: data pull-up of the first node, toggles past 16 GHz at ss} -40 50 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=NA2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=aa}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=ax}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin: clocked pull-up, smallest load on the ring tap} 280 50 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=NA3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=aa}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=half}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: data pull-down, discharges only a small node} 600 50 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=NA4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=ab}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: precharge of the second node, half a clock period is ample} 920 50 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=NA5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=aa}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=ay}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: evaluate device, minimum fin count meets 12.5 GHz at ff} 1240 50 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=NA6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=ay}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 fin: clocked foot, smallest load on the ring tap} 1560 50 0 0 0.2 0.2 {}
C {pfet.sym} 1920 0 0 0 {name=NA7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 30 0 1 {name=l25 sig_type=std_logic lab=half}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1940 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: output pull-up, drives only its own stage and the next clock} 1880 50 0 0 0.2 0.2 {}
C {nfet.sym} 2240 0 0 0 {name=NA8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 sig_type=std_logic lab=half}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 2260 30 0 1 {name=l31 sig_type=std_logic lab=az}
C {lab_pin.sym} 2260 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: clocked output pull-down, smallest load on the ring tap} 2200 50 0 0 0.2 0.2 {}
C {nfet.sym} 2560 0 0 0 {name=NA9 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2580 -30 0 1 {name=l33 sig_type=std_logic lab=az}
C {lab_pin.sym} 2540 0 0 0 {name=l34 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2580 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1 fin: output pull-down foot} 2520 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=NB1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 270 0 1 {name=l37 sig_type=std_logic lab=bx}
C {lab_pin.sym} -20 240 0 0 {name=l38 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 20 210 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: second stage runs at half the input rate} -40 290 0 0 0.2 0.2 {}
C {pfet.sym} 320 240 0 0 {name=NB2 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 270 0 1 {name=l41 sig_type=std_logic lab=ba}
C {lab_pin.sym} 300 240 0 0 {name=l42 sig_type=std_logic lab=half}
C {lab_pin.sym} 340 210 0 1 {name=l43 sig_type=std_logic lab=bx}
C {lab_pin.sym} 340 240 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: second stage runs at half the input rate} 280 290 0 0 0.2 0.2 {}
C {nfet.sym} 640 240 0 0 {name=NB3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 660 210 0 1 {name=l45 sig_type=std_logic lab=ba}
C {lab_pin.sym} 620 240 0 0 {name=l46 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 660 270 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 240 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: second stage runs at half the input rate} 600 290 0 0 0.2 0.2 {}
C {pfet.sym} 960 240 0 0 {name=NB4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 270 0 1 {name=l49 sig_type=std_logic lab=bb}
C {lab_pin.sym} 940 240 0 0 {name=l50 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 210 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 240 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1 fin: second stage runs at half the input rate} 920 290 0 0 0.2 0.2 {}
C {nfet.sym} 1280 240 0 0 {name=NB5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1300 210 0 1 {name=l53 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1260 240 0 0 {name=l54 sig_type=std_logic lab=ba}
C {lab_pin.sym} 1300 270 0 1 {name=l55 sig_type=std_logic lab=by}
C {lab_pin.sym} 1300 240 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: second stage runs at half the input rate} 1240 290 0 0 0.2 0.2 {}
C {nfet.sym} 1600 240 0 0 {name=NB6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 210 0 1 {name=l57 sig_type=std_logic lab=by}
C {lab_pin.sym} 1580 240 0 0 {name=l58 sig_type=std_logic lab=half}
C {lab_pin.sym} 1620 270 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: second stage runs at half the input rate} 1560 290 0 0 0.2 0.2 {}
C {pfet.sym} 1920 240 0 0 {name=NB7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 270 0 1 {name=l61 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1900 240 0 0 {name=l62 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1940 210 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 240 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: second stage runs at half the input rate} 1880 290 0 0 0.2 0.2 {}
C {nfet.sym} 2240 240 0 0 {name=NB8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2260 210 0 1 {name=l65 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 2220 240 0 0 {name=l66 sig_type=std_logic lab=half}
C {lab_pin.sym} 2260 270 0 1 {name=l67 sig_type=std_logic lab=bz}
C {lab_pin.sym} 2260 240 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1 fin: second stage runs at half the input rate} 2200 290 0 0 0.2 0.2 {}
C {nfet.sym} 2560 240 0 0 {name=NB9 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2580 210 0 1 {name=l69 sig_type=std_logic lab=bz}
C {lab_pin.sym} 2540 240 0 0 {name=l70 sig_type=std_logic lab=bb}
C {lab_pin.sym} 2580 270 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 240 0 1 {name=l72 sig_type=std_logic lab=vss}
T {1 fin: second stage runs at half the input rate} 2520 290 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=NC1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 510 0 1 {name=l73 sig_type=std_logic lab=quarterb}
C {lab_pin.sym} -20 480 0 0 {name=l74 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 20 450 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {1 fin: keeps the load on the dynamic output to one gate pair} -40 530 0 0 0.2 0.2 {}
C {nfet.sym} 320 480 0 0 {name=NC2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 340 450 0 1 {name=l77 sig_type=std_logic lab=quarterb}
C {lab_pin.sym} 300 480 0 0 {name=l78 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 340 510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 480 0 1 {name=l80 sig_type=std_logic lab=vss}
T {1 fin: keeps the load on the dynamic output to one gate pair} 280 530 0 0 0.2 0.2 {}
C {pfet.sym} 640 480 0 0 {name=NC3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 660 510 0 1 {name=l81 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 620 480 0 0 {name=l82 sig_type=std_logic lab=quarterb}
C {lab_pin.sym} 660 450 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 480 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {3 fins: 12 ps edges at tt into the counter clock and the logic input} 600 530 0 0 0.2 0.2 {}
C {nfet.sym} 960 480 0 0 {name=NC4 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 980 450 0 1 {name=l85 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 940 480 0 0 {name=l86 sig_type=std_logic lab=quarterb}
C {lab_pin.sym} 980 510 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l88 sig_type=std_logic lab=vss}
T {3 fins: 12 ps edges at tt into the counter clock and the logic input} 920 530 0 0 0.2 0.2 {}
