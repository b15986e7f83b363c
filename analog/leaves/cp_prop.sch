v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/cp_prop.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {ipin.sym} -200 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -200 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -200 160 0 0 {name=p5 lab=icp2}
C {ipin.sym} -200 200 0 0 {name=p6 lab=icp1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=icp0}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vprop}
C {iopin.sym} -200 320 0 0 {name=p9 lab=ibias_prop}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nref_up model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias_prop}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_prop}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {24 fins at 40 nm, two units} -20 50 0 0 0.2 0.2 {}
C {pfet.sym} 420 0 0 0 {name=Ncopy model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=nref}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias_prop}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {24 fins at 40 nm, two units} 400 50 0 0 0.2 0.2 {}
C {nfet.sym} 840 0 0 0 {name=Nref_dn model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=nref}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {24 fins at 40 nm, two units} 820 50 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=Nunit_up1 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=xup}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias_prop}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 1} 1240 50 0 0 0.2 0.2 {}
C {nfet.sym} 1680 0 0 0 {name=Nunit_dn1 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=xdn}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {12 fins at 40 nm, 13 uA unit 1} 1660 50 0 0 0.2 0.2 {}
C {pfet.sym} 2100 0 0 0 {name=Nunit_up2 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=xup}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibias_prop}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 2} 2080 50 0 0 0.2 0.2 {}
C {nfet.sym} 2520 0 0 0 {name=Nunit_dn2 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=xdn}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 2540 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=vss}
T {12 fins at 40 nm, 13 uA unit 2} 2500 50 0 0 0.2 0.2 {}
C {pfet.sym} 2940 0 0 0 {name=Nunit_up3 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2960 30 0 1 {name=l29 lab=xup}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=ibias_prop}
C {lab_pin.sym} 2960 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 3} 2920 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=Nunit_dn3 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=xdn}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=nref}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
T {12 fins at 40 nm, 13 uA unit 3} -20 270 0 0 0.2 0.2 {}
C {pfet.sym} 420 220 0 0 {name=Nunit_up4 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 440 250 0 1 {name=l37 lab=xup}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=ibias_prop}
C {lab_pin.sym} 440 190 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l40 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 4} 400 270 0 0 0.2 0.2 {}
C {nfet.sym} 840 220 0 0 {name=Nunit_dn4 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 860 190 0 1 {name=l41 lab=xdn}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=nref}
C {lab_pin.sym} 860 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l44 lab=vss}
T {12 fins at 40 nm, 13 uA unit 4} 820 270 0 0 0.2 0.2 {}
C {pfet.sym} 1260 220 0 0 {name=Nunit_up5 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1280 250 0 1 {name=l45 lab=xup}
C {lab_pin.sym} 1240 220 0 0 {name=l46 lab=ibias_prop}
C {lab_pin.sym} 1280 190 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l48 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 5} 1240 270 0 0 0.2 0.2 {}
C {nfet.sym} 1680 220 0 0 {name=Nunit_dn5 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1700 190 0 1 {name=l49 lab=xdn}
C {lab_pin.sym} 1660 220 0 0 {name=l50 lab=nref}
C {lab_pin.sym} 1700 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l52 lab=vss}
T {12 fins at 40 nm, 13 uA unit 5} 1660 270 0 0 0.2 0.2 {}
C {pfet.sym} 2100 220 0 0 {name=Nunit_up6 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2120 250 0 1 {name=l53 lab=xup}
C {lab_pin.sym} 2080 220 0 0 {name=l54 lab=ibias_prop}
C {lab_pin.sym} 2120 190 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 220 0 1 {name=l56 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 6} 2080 270 0 0 0.2 0.2 {}
C {nfet.sym} 2520 220 0 0 {name=Nunit_dn6 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2540 190 0 1 {name=l57 lab=xdn}
C {lab_pin.sym} 2500 220 0 0 {name=l58 lab=nref}
C {lab_pin.sym} 2540 250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2540 220 0 1 {name=l60 lab=vss}
T {12 fins at 40 nm, 13 uA unit 6} 2500 270 0 0 0.2 0.2 {}
C {pfet.sym} 2940 220 0 0 {name=Nunit_up7 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2960 250 0 1 {name=l61 lab=xup}
C {lab_pin.sym} 2920 220 0 0 {name=l62 lab=ibias_prop}
C {lab_pin.sym} 2960 190 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2960 220 0 1 {name=l64 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 7} 2920 270 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=Nunit_dn7 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=xdn}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=nref}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vss}
T {12 fins at 40 nm, 13 uA unit 7} -20 490 0 0 0.2 0.2 {}
C {pfet.sym} 420 440 0 0 {name=Nunit_up8 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 440 470 0 1 {name=l69 lab=xup}
C {lab_pin.sym} 400 440 0 0 {name=l70 lab=pgate_icp0}
C {lab_pin.sym} 440 410 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l72 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 8} 400 490 0 0 0.2 0.2 {}
C {nfet.sym} 840 440 0 0 {name=Nunit_dn8 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 860 410 0 1 {name=l73 lab=xdn}
C {lab_pin.sym} 820 440 0 0 {name=l74 lab=ngate_icp0}
C {lab_pin.sym} 860 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 860 440 0 1 {name=l76 lab=vss}
T {12 fins at 40 nm, 13 uA unit 8} 820 490 0 0 0.2 0.2 {}
C {pfet.sym} 1260 440 0 0 {name=Nicp0_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 470 0 1 {name=l77 lab=icp0_b}
C {lab_pin.sym} 1240 440 0 0 {name=l78 lab=icp0}
C {lab_pin.sym} 1280 410 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1280 440 0 1 {name=l80 lab=vdd}
T {2 fins, static} 1240 490 0 0 0.2 0.2 {}
C {nfet.sym} 1680 440 0 0 {name=Nicp0_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 410 0 1 {name=l81 lab=icp0_b}
C {lab_pin.sym} 1660 440 0 0 {name=l82 lab=icp0}
C {lab_pin.sym} 1700 470 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l84 lab=vss}
T {2 fins, static} 1660 490 0 0 0.2 0.2 {}
C {pfet.sym} 2100 440 0 0 {name=Nicp0_pass_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 470 0 1 {name=l85 lab=pgate_icp0}
C {lab_pin.sym} 2080 440 0 0 {name=l86 lab=icp0_b}
C {lab_pin.sym} 2120 410 0 1 {name=l87 lab=ibias_prop}
C {lab_pin.sym} 2120 440 0 1 {name=l88 lab=vdd}
T {2 fins, static} 2080 490 0 0 0.2 0.2 {}
C {pfet.sym} 2520 440 0 0 {name=Nicp0_off_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2540 470 0 1 {name=l89 lab=pgate_icp0}
C {lab_pin.sym} 2500 440 0 0 {name=l90 lab=icp0}
C {lab_pin.sym} 2540 410 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2540 440 0 1 {name=l92 lab=vdd}
T {2 fins, static} 2500 490 0 0 0.2 0.2 {}
C {nfet.sym} 2940 440 0 0 {name=Nicp0_pass_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2960 410 0 1 {name=l93 lab=ngate_icp0}
C {lab_pin.sym} 2920 440 0 0 {name=l94 lab=icp0}
C {lab_pin.sym} 2960 470 0 1 {name=l95 lab=nref}
C {lab_pin.sym} 2960 440 0 1 {name=l96 lab=vss}
T {2 fins, static} 2920 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=Nicp0_off_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=ngate_icp0}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=icp0_b}
C {lab_pin.sym} 20 690 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=vss}
T {2 fins, static} -20 710 0 0 0.2 0.2 {}
C {pfet.sym} 420 660 0 0 {name=Nunit_up9 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 440 690 0 1 {name=l101 lab=xup}
C {lab_pin.sym} 400 660 0 0 {name=l102 lab=pgate_icp1}
C {lab_pin.sym} 440 630 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 440 660 0 1 {name=l104 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 9} 400 710 0 0 0.2 0.2 {}
C {nfet.sym} 840 660 0 0 {name=Nunit_dn9 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 860 630 0 1 {name=l105 lab=xdn}
C {lab_pin.sym} 820 660 0 0 {name=l106 lab=ngate_icp1}
C {lab_pin.sym} 860 690 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l108 lab=vss}
T {12 fins at 40 nm, 13 uA unit 9} 820 710 0 0 0.2 0.2 {}
C {pfet.sym} 1260 660 0 0 {name=Nunit_up10 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1280 690 0 1 {name=l109 lab=xup}
C {lab_pin.sym} 1240 660 0 0 {name=l110 lab=pgate_icp1}
C {lab_pin.sym} 1280 630 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 660 0 1 {name=l112 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 10} 1240 710 0 0 0.2 0.2 {}
C {nfet.sym} 1680 660 0 0 {name=Nunit_dn10 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1700 630 0 1 {name=l113 lab=xdn}
C {lab_pin.sym} 1660 660 0 0 {name=l114 lab=ngate_icp1}
C {lab_pin.sym} 1700 690 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l116 lab=vss}
T {12 fins at 40 nm, 13 uA unit 10} 1660 710 0 0 0.2 0.2 {}
C {pfet.sym} 2100 660 0 0 {name=Nicp1_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 690 0 1 {name=l117 lab=icp1_b}
C {lab_pin.sym} 2080 660 0 0 {name=l118 lab=icp1}
C {lab_pin.sym} 2120 630 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2120 660 0 1 {name=l120 lab=vdd}
T {2 fins, static} 2080 710 0 0 0.2 0.2 {}
C {nfet.sym} 2520 660 0 0 {name=Nicp1_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2540 630 0 1 {name=l121 lab=icp1_b}
C {lab_pin.sym} 2500 660 0 0 {name=l122 lab=icp1}
C {lab_pin.sym} 2540 690 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2540 660 0 1 {name=l124 lab=vss}
T {2 fins, static} 2500 710 0 0 0.2 0.2 {}
C {pfet.sym} 2940 660 0 0 {name=Nicp1_pass_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2960 690 0 1 {name=l125 lab=pgate_icp1}
C {lab_pin.sym} 2920 660 0 0 {name=l126 lab=icp1_b}
C {lab_pin.sym} 2960 630 0 1 {name=l127 lab=ibias_prop}
C {lab_pin.sym} 2960 660 0 1 {name=l128 lab=vdd}
T {2 fins, static} 2920 710 0 0 0.2 0.2 {}
C {pfet.sym} 0 880 0 0 {name=Nicp1_off_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 910 0 1 {name=l129 lab=pgate_icp1}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=icp1}
C {lab_pin.sym} 20 850 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l132 lab=vdd}
T {2 fins, static} -20 930 0 0 0.2 0.2 {}
C {nfet.sym} 420 880 0 0 {name=Nicp1_pass_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 850 0 1 {name=l133 lab=ngate_icp1}
C {lab_pin.sym} 400 880 0 0 {name=l134 lab=icp1}
C {lab_pin.sym} 440 910 0 1 {name=l135 lab=nref}
C {lab_pin.sym} 440 880 0 1 {name=l136 lab=vss}
T {2 fins, static} 400 930 0 0 0.2 0.2 {}
C {nfet.sym} 840 880 0 0 {name=Nicp1_off_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 850 0 1 {name=l137 lab=ngate_icp1}
C {lab_pin.sym} 820 880 0 0 {name=l138 lab=icp1_b}
C {lab_pin.sym} 860 910 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 860 880 0 1 {name=l140 lab=vss}
T {2 fins, static} 820 930 0 0 0.2 0.2 {}
C {pfet.sym} 1260 880 0 0 {name=Nunit_up11 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1280 910 0 1 {name=l141 lab=xup}
C {lab_pin.sym} 1240 880 0 0 {name=l142 lab=pgate_icp2}
C {lab_pin.sym} 1280 850 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1280 880 0 1 {name=l144 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 11} 1240 930 0 0 0.2 0.2 {}
C {nfet.sym} 1680 880 0 0 {name=Nunit_dn11 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1700 850 0 1 {name=l145 lab=xdn}
C {lab_pin.sym} 1660 880 0 0 {name=l146 lab=ngate_icp2}
C {lab_pin.sym} 1700 910 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1700 880 0 1 {name=l148 lab=vss}
T {12 fins at 40 nm, 13 uA unit 11} 1660 930 0 0 0.2 0.2 {}
C {pfet.sym} 2100 880 0 0 {name=Nunit_up12 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2120 910 0 1 {name=l149 lab=xup}
C {lab_pin.sym} 2080 880 0 0 {name=l150 lab=pgate_icp2}
C {lab_pin.sym} 2120 850 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2120 880 0 1 {name=l152 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 12} 2080 930 0 0 0.2 0.2 {}
C {nfet.sym} 2520 880 0 0 {name=Nunit_dn12 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2540 850 0 1 {name=l153 lab=xdn}
C {lab_pin.sym} 2500 880 0 0 {name=l154 lab=ngate_icp2}
C {lab_pin.sym} 2540 910 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2540 880 0 1 {name=l156 lab=vss}
T {12 fins at 40 nm, 13 uA unit 12} 2500 930 0 0 0.2 0.2 {}
C {pfet.sym} 2940 880 0 0 {name=Nunit_up13 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2960 910 0 1 {name=l157 lab=xup}
C {lab_pin.sym} 2920 880 0 0 {name=l158 lab=pgate_icp2}
C {lab_pin.sym} 2960 850 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2960 880 0 1 {name=l160 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 13} 2920 930 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=Nunit_dn13 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 20 1070 0 1 {name=l161 lab=xdn}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=ngate_icp2}
C {lab_pin.sym} 20 1130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l164 lab=vss}
T {12 fins at 40 nm, 13 uA unit 13} -20 1150 0 0 0.2 0.2 {}
C {pfet.sym} 420 1100 0 0 {name=Nunit_up14 model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 440 1130 0 1 {name=l165 lab=xup}
C {lab_pin.sym} 400 1100 0 0 {name=l166 lab=pgate_icp2}
C {lab_pin.sym} 440 1070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l168 lab=vdd}
T {12 fins at 40 nm, 13 uA unit 14} 400 1150 0 0 0.2 0.2 {}
C {nfet.sym} 840 1100 0 0 {name=Nunit_dn14 model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 860 1070 0 1 {name=l169 lab=xdn}
C {lab_pin.sym} 820 1100 0 0 {name=l170 lab=ngate_icp2}
C {lab_pin.sym} 860 1130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l172 lab=vss}
T {12 fins at 40 nm, 13 uA unit 14} 820 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1100 0 0 {name=Nicp2_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1130 0 1 {name=l173 lab=icp2_b}
C {lab_pin.sym} 1240 1100 0 0 {name=l174 lab=icp2}
C {lab_pin.sym} 1280 1070 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1280 1100 0 1 {name=l176 lab=vdd}
T {2 fins, static} 1240 1150 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1100 0 0 {name=Nicp2_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 1070 0 1 {name=l177 lab=icp2_b}
C {lab_pin.sym} 1660 1100 0 0 {name=l178 lab=icp2}
C {lab_pin.sym} 1700 1130 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1700 1100 0 1 {name=l180 lab=vss}
T {2 fins, static} 1660 1150 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1100 0 0 {name=Nicp2_pass_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 1130 0 1 {name=l181 lab=pgate_icp2}
C {lab_pin.sym} 2080 1100 0 0 {name=l182 lab=icp2_b}
C {lab_pin.sym} 2120 1070 0 1 {name=l183 lab=ibias_prop}
C {lab_pin.sym} 2120 1100 0 1 {name=l184 lab=vdd}
T {2 fins, static} 2080 1150 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1100 0 0 {name=Nicp2_off_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2540 1130 0 1 {name=l185 lab=pgate_icp2}
C {lab_pin.sym} 2500 1100 0 0 {name=l186 lab=icp2}
C {lab_pin.sym} 2540 1070 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2540 1100 0 1 {name=l188 lab=vdd}
T {2 fins, static} 2500 1150 0 0 0.2 0.2 {}
C {nfet.sym} 2940 1100 0 0 {name=Nicp2_pass_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2960 1070 0 1 {name=l189 lab=ngate_icp2}
C {lab_pin.sym} 2920 1100 0 0 {name=l190 lab=icp2}
C {lab_pin.sym} 2960 1130 0 1 {name=l191 lab=nref}
C {lab_pin.sym} 2960 1100 0 1 {name=l192 lab=vss}
T {2 fins, static} 2920 1150 0 0 0.2 0.2 {}
C {nfet.sym} 0 1320 0 0 {name=Nicp2_off_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1290 0 1 {name=l193 lab=ngate_icp2}
C {lab_pin.sym} -20 1320 0 0 {name=l194 lab=icp2_b}
C {lab_pin.sym} 20 1350 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l196 lab=vss}
T {2 fins, static} -20 1370 0 0 0.2 0.2 {}
C {pfet.sym} 420 1320 0 0 {name=Nswitch_up_p model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 1350 0 1 {name=l197 lab=vprop}
C {lab_pin.sym} 400 1320 0 0 {name=l198 lab=upb}
C {lab_pin.sym} 440 1290 0 1 {name=l199 lab=xup}
C {lab_pin.sym} 440 1320 0 1 {name=l200 lab=vdd}
T {24 fins: small drop at 238 uA, vprop near vdd/2} 400 1370 0 0 0.2 0.2 {}
C {nfet.sym} 840 1320 0 0 {name=Nswitch_up_n model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 1290 0 1 {name=l201 lab=vprop}
C {lab_pin.sym} 820 1320 0 0 {name=l202 lab=up}
C {lab_pin.sym} 860 1350 0 1 {name=l203 lab=xup}
C {lab_pin.sym} 860 1320 0 1 {name=l204 lab=vss}
T {24 fins: small drop at 238 uA, vprop near vdd/2} 820 1370 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1320 0 0 {name=Nswitch_dn_n model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1280 1290 0 1 {name=l205 lab=vprop}
C {lab_pin.sym} 1240 1320 0 0 {name=l206 lab=dn}
C {lab_pin.sym} 1280 1350 0 1 {name=l207 lab=xdn}
C {lab_pin.sym} 1280 1320 0 1 {name=l208 lab=vss}
T {24 fins: small drop at 238 uA, vprop near vdd/2} 1240 1370 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1320 0 0 {name=Nswitch_dn_p model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1700 1350 0 1 {name=l209 lab=vprop}
C {lab_pin.sym} 1660 1320 0 0 {name=l210 lab=dnb}
C {lab_pin.sym} 1700 1290 0 1 {name=l211 lab=xdn}
C {lab_pin.sym} 1700 1320 0 1 {name=l212 lab=vdd}
T {24 fins: small drop at 238 uA, vprop near vdd/2} 1660 1370 0 0 0.2 0.2 {}
