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
C {ipin.sym} -200 280 0 0 {name=p8 lab=en}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vprop}
C {iopin.sym} -200 360 0 0 {name=p10 lab=ibias_prop}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 440 0 0 {name=p12 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nref_up_1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ref_up_stack1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_prop}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {24 fins a device, two units} -20 50 0 0 0.2 0.2 {}
C {pfet.sym} 420 0 0 0 {name=Nref_up_2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=ibias_prop}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias_prop}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=ref_up_stack1}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {24 fins a device, two units} 400 50 0 0 0.2 0.2 {}
C {pfet.sym} 840 0 0 0 {name=Ncopy_1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=copy_stack1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ibias_prop}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {24 fins a device, two units} 820 50 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=Ncopy_2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=nref}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias_prop}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=copy_stack1}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {24 fins a device, two units} 1240 50 0 0 0.2 0.2 {}
C {nfet.sym} 1680 0 0 0 {name=Nref_dn_1 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=ref_dn_stack1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {24 fins a device, two units} 1660 50 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=Nref_dn_2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=nref}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=ref_dn_stack1}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {24 fins a device, two units} 2080 50 0 0 0.2 0.2 {}
C {pfet.sym} 2520 0 0 0 {name=Nunit_up1_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2540 30 0 1 {name=l25 lab=unit_up1_stack1}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=ibias_prop}
C {lab_pin.sym} 2540 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=vdd}
T {12 fins a device, 13 uA unit 1} 2500 50 0 0 0.2 0.2 {}
C {pfet.sym} 2940 0 0 0 {name=Nunit_up1_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2960 30 0 1 {name=l29 lab=xup}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=ibias_prop}
C {lab_pin.sym} 2960 -30 0 1 {name=l31 lab=unit_up1_stack1}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=vdd}
T {12 fins a device, 13 uA unit 1} 2920 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=Nunit_dn1_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=unit_dn1_stack1}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=nref}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
T {12 fins a device, 13 uA unit 1} -20 270 0 0 0.2 0.2 {}
C {nfet.sym} 420 220 0 0 {name=Nunit_dn1_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 190 0 1 {name=l37 lab=xdn}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=nref}
C {lab_pin.sym} 440 250 0 1 {name=l39 lab=unit_dn1_stack1}
C {lab_pin.sym} 440 220 0 1 {name=l40 lab=vss}
T {12 fins a device, 13 uA unit 1} 400 270 0 0 0.2 0.2 {}
C {pfet.sym} 840 220 0 0 {name=Nunit_up2_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 250 0 1 {name=l41 lab=unit_up2_stack1}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=ibias_prop}
C {lab_pin.sym} 860 190 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 860 220 0 1 {name=l44 lab=vdd}
T {12 fins a device, 13 uA unit 2} 820 270 0 0 0.2 0.2 {}
C {pfet.sym} 1260 220 0 0 {name=Nunit_up2_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 250 0 1 {name=l45 lab=xup}
C {lab_pin.sym} 1240 220 0 0 {name=l46 lab=ibias_prop}
C {lab_pin.sym} 1280 190 0 1 {name=l47 lab=unit_up2_stack1}
C {lab_pin.sym} 1280 220 0 1 {name=l48 lab=vdd}
T {12 fins a device, 13 uA unit 2} 1240 270 0 0 0.2 0.2 {}
C {nfet.sym} 1680 220 0 0 {name=Nunit_dn2_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 190 0 1 {name=l49 lab=unit_dn2_stack1}
C {lab_pin.sym} 1660 220 0 0 {name=l50 lab=nref}
C {lab_pin.sym} 1700 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l52 lab=vss}
T {12 fins a device, 13 uA unit 2} 1660 270 0 0 0.2 0.2 {}
C {nfet.sym} 2100 220 0 0 {name=Nunit_dn2_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 190 0 1 {name=l53 lab=xdn}
C {lab_pin.sym} 2080 220 0 0 {name=l54 lab=nref}
C {lab_pin.sym} 2120 250 0 1 {name=l55 lab=unit_dn2_stack1}
C {lab_pin.sym} 2120 220 0 1 {name=l56 lab=vss}
T {12 fins a device, 13 uA unit 2} 2080 270 0 0 0.2 0.2 {}
C {pfet.sym} 2520 220 0 0 {name=Nunit_up3_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2540 250 0 1 {name=l57 lab=unit_up3_stack1}
C {lab_pin.sym} 2500 220 0 0 {name=l58 lab=ibias_prop}
C {lab_pin.sym} 2540 190 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2540 220 0 1 {name=l60 lab=vdd}
T {12 fins a device, 13 uA unit 3} 2500 270 0 0 0.2 0.2 {}
C {pfet.sym} 2940 220 0 0 {name=Nunit_up3_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2960 250 0 1 {name=l61 lab=xup}
C {lab_pin.sym} 2920 220 0 0 {name=l62 lab=ibias_prop}
C {lab_pin.sym} 2960 190 0 1 {name=l63 lab=unit_up3_stack1}
C {lab_pin.sym} 2960 220 0 1 {name=l64 lab=vdd}
T {12 fins a device, 13 uA unit 3} 2920 270 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=Nunit_dn3_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=unit_dn3_stack1}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=nref}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vss}
T {12 fins a device, 13 uA unit 3} -20 490 0 0 0.2 0.2 {}
C {nfet.sym} 420 440 0 0 {name=Nunit_dn3_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 410 0 1 {name=l69 lab=xdn}
C {lab_pin.sym} 400 440 0 0 {name=l70 lab=nref}
C {lab_pin.sym} 440 470 0 1 {name=l71 lab=unit_dn3_stack1}
C {lab_pin.sym} 440 440 0 1 {name=l72 lab=vss}
T {12 fins a device, 13 uA unit 3} 400 490 0 0 0.2 0.2 {}
C {pfet.sym} 840 440 0 0 {name=Nunit_up4_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 470 0 1 {name=l73 lab=unit_up4_stack1}
C {lab_pin.sym} 820 440 0 0 {name=l74 lab=ibias_prop}
C {lab_pin.sym} 860 410 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 860 440 0 1 {name=l76 lab=vdd}
T {12 fins a device, 13 uA unit 4} 820 490 0 0 0.2 0.2 {}
C {pfet.sym} 1260 440 0 0 {name=Nunit_up4_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 470 0 1 {name=l77 lab=xup}
C {lab_pin.sym} 1240 440 0 0 {name=l78 lab=ibias_prop}
C {lab_pin.sym} 1280 410 0 1 {name=l79 lab=unit_up4_stack1}
C {lab_pin.sym} 1280 440 0 1 {name=l80 lab=vdd}
T {12 fins a device, 13 uA unit 4} 1240 490 0 0 0.2 0.2 {}
C {nfet.sym} 1680 440 0 0 {name=Nunit_dn4_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 410 0 1 {name=l81 lab=unit_dn4_stack1}
C {lab_pin.sym} 1660 440 0 0 {name=l82 lab=nref}
C {lab_pin.sym} 1700 470 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l84 lab=vss}
T {12 fins a device, 13 uA unit 4} 1660 490 0 0 0.2 0.2 {}
C {nfet.sym} 2100 440 0 0 {name=Nunit_dn4_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 410 0 1 {name=l85 lab=xdn}
C {lab_pin.sym} 2080 440 0 0 {name=l86 lab=nref}
C {lab_pin.sym} 2120 470 0 1 {name=l87 lab=unit_dn4_stack1}
C {lab_pin.sym} 2120 440 0 1 {name=l88 lab=vss}
T {12 fins a device, 13 uA unit 4} 2080 490 0 0 0.2 0.2 {}
C {pfet.sym} 2520 440 0 0 {name=Nunit_up5_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2540 470 0 1 {name=l89 lab=unit_up5_stack1}
C {lab_pin.sym} 2500 440 0 0 {name=l90 lab=ibias_prop}
C {lab_pin.sym} 2540 410 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2540 440 0 1 {name=l92 lab=vdd}
T {12 fins a device, 13 uA unit 5} 2500 490 0 0 0.2 0.2 {}
C {pfet.sym} 2940 440 0 0 {name=Nunit_up5_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2960 470 0 1 {name=l93 lab=xup}
C {lab_pin.sym} 2920 440 0 0 {name=l94 lab=ibias_prop}
C {lab_pin.sym} 2960 410 0 1 {name=l95 lab=unit_up5_stack1}
C {lab_pin.sym} 2960 440 0 1 {name=l96 lab=vdd}
T {12 fins a device, 13 uA unit 5} 2920 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=Nunit_dn5_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=unit_dn5_stack1}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=nref}
C {lab_pin.sym} 20 690 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=vss}
T {12 fins a device, 13 uA unit 5} -20 710 0 0 0.2 0.2 {}
C {nfet.sym} 420 660 0 0 {name=Nunit_dn5_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 630 0 1 {name=l101 lab=xdn}
C {lab_pin.sym} 400 660 0 0 {name=l102 lab=nref}
C {lab_pin.sym} 440 690 0 1 {name=l103 lab=unit_dn5_stack1}
C {lab_pin.sym} 440 660 0 1 {name=l104 lab=vss}
T {12 fins a device, 13 uA unit 5} 400 710 0 0 0.2 0.2 {}
C {pfet.sym} 840 660 0 0 {name=Nunit_up6_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 690 0 1 {name=l105 lab=unit_up6_stack1}
C {lab_pin.sym} 820 660 0 0 {name=l106 lab=ibias_prop}
C {lab_pin.sym} 860 630 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 660 0 1 {name=l108 lab=vdd}
T {12 fins a device, 13 uA unit 6} 820 710 0 0 0.2 0.2 {}
C {pfet.sym} 1260 660 0 0 {name=Nunit_up6_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 690 0 1 {name=l109 lab=xup}
C {lab_pin.sym} 1240 660 0 0 {name=l110 lab=ibias_prop}
C {lab_pin.sym} 1280 630 0 1 {name=l111 lab=unit_up6_stack1}
C {lab_pin.sym} 1280 660 0 1 {name=l112 lab=vdd}
T {12 fins a device, 13 uA unit 6} 1240 710 0 0 0.2 0.2 {}
C {nfet.sym} 1680 660 0 0 {name=Nunit_dn6_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 630 0 1 {name=l113 lab=unit_dn6_stack1}
C {lab_pin.sym} 1660 660 0 0 {name=l114 lab=nref}
C {lab_pin.sym} 1700 690 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l116 lab=vss}
T {12 fins a device, 13 uA unit 6} 1660 710 0 0 0.2 0.2 {}
C {nfet.sym} 2100 660 0 0 {name=Nunit_dn6_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 630 0 1 {name=l117 lab=xdn}
C {lab_pin.sym} 2080 660 0 0 {name=l118 lab=nref}
C {lab_pin.sym} 2120 690 0 1 {name=l119 lab=unit_dn6_stack1}
C {lab_pin.sym} 2120 660 0 1 {name=l120 lab=vss}
T {12 fins a device, 13 uA unit 6} 2080 710 0 0 0.2 0.2 {}
C {pfet.sym} 2520 660 0 0 {name=Nunit_up7_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2540 690 0 1 {name=l121 lab=unit_up7_stack1}
C {lab_pin.sym} 2500 660 0 0 {name=l122 lab=ibias_prop}
C {lab_pin.sym} 2540 630 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2540 660 0 1 {name=l124 lab=vdd}
T {12 fins a device, 13 uA unit 7} 2500 710 0 0 0.2 0.2 {}
C {pfet.sym} 2940 660 0 0 {name=Nunit_up7_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2960 690 0 1 {name=l125 lab=xup}
C {lab_pin.sym} 2920 660 0 0 {name=l126 lab=ibias_prop}
C {lab_pin.sym} 2960 630 0 1 {name=l127 lab=unit_up7_stack1}
C {lab_pin.sym} 2960 660 0 1 {name=l128 lab=vdd}
T {12 fins a device, 13 uA unit 7} 2920 710 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=Nunit_dn7_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 850 0 1 {name=l129 lab=unit_dn7_stack1}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=nref}
C {lab_pin.sym} 20 910 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l132 lab=vss}
T {12 fins a device, 13 uA unit 7} -20 930 0 0 0.2 0.2 {}
C {nfet.sym} 420 880 0 0 {name=Nunit_dn7_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 850 0 1 {name=l133 lab=xdn}
C {lab_pin.sym} 400 880 0 0 {name=l134 lab=nref}
C {lab_pin.sym} 440 910 0 1 {name=l135 lab=unit_dn7_stack1}
C {lab_pin.sym} 440 880 0 1 {name=l136 lab=vss}
T {12 fins a device, 13 uA unit 7} 400 930 0 0 0.2 0.2 {}
C {pfet.sym} 840 880 0 0 {name=Nunit_up8_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 910 0 1 {name=l137 lab=unit_up8_stack1}
C {lab_pin.sym} 820 880 0 0 {name=l138 lab=pgate_icp0}
C {lab_pin.sym} 860 850 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l140 lab=vdd}
T {12 fins a device, 13 uA unit 8} 820 930 0 0 0.2 0.2 {}
C {pfet.sym} 1260 880 0 0 {name=Nunit_up8_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 910 0 1 {name=l141 lab=xup}
C {lab_pin.sym} 1240 880 0 0 {name=l142 lab=pgate_icp0}
C {lab_pin.sym} 1280 850 0 1 {name=l143 lab=unit_up8_stack1}
C {lab_pin.sym} 1280 880 0 1 {name=l144 lab=vdd}
T {12 fins a device, 13 uA unit 8} 1240 930 0 0 0.2 0.2 {}
C {nfet.sym} 1680 880 0 0 {name=Nunit_dn8_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 850 0 1 {name=l145 lab=unit_dn8_stack1}
C {lab_pin.sym} 1660 880 0 0 {name=l146 lab=ngate_icp0}
C {lab_pin.sym} 1700 910 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1700 880 0 1 {name=l148 lab=vss}
T {12 fins a device, 13 uA unit 8} 1660 930 0 0 0.2 0.2 {}
C {nfet.sym} 2100 880 0 0 {name=Nunit_dn8_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 850 0 1 {name=l149 lab=xdn}
C {lab_pin.sym} 2080 880 0 0 {name=l150 lab=ngate_icp0}
C {lab_pin.sym} 2120 910 0 1 {name=l151 lab=unit_dn8_stack1}
C {lab_pin.sym} 2120 880 0 1 {name=l152 lab=vss}
T {12 fins a device, 13 uA unit 8} 2080 930 0 0 0.2 0.2 {}
C {pfet.sym} 2520 880 0 0 {name=Nicp0_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2540 910 0 1 {name=l153 lab=icp0_b}
C {lab_pin.sym} 2500 880 0 0 {name=l154 lab=icp0}
C {lab_pin.sym} 2540 850 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2540 880 0 1 {name=l156 lab=vdd}
T {2 fins, static} 2500 930 0 0 0.2 0.2 {}
C {nfet.sym} 2940 880 0 0 {name=Nicp0_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2960 850 0 1 {name=l157 lab=icp0_b}
C {lab_pin.sym} 2920 880 0 0 {name=l158 lab=icp0}
C {lab_pin.sym} 2960 910 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2960 880 0 1 {name=l160 lab=vss}
T {2 fins, static} 2920 930 0 0 0.2 0.2 {}
C {pfet.sym} 0 1100 0 0 {name=Nicp0_pass_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1130 0 1 {name=l161 lab=pgate_icp0}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=icp0_b}
C {lab_pin.sym} 20 1070 0 1 {name=l163 lab=ibias_prop}
C {lab_pin.sym} 20 1100 0 1 {name=l164 lab=vdd}
T {2 fins, static} -20 1150 0 0 0.2 0.2 {}
C {pfet.sym} 420 1100 0 0 {name=Nicp0_off_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 1130 0 1 {name=l165 lab=pgate_icp0}
C {lab_pin.sym} 400 1100 0 0 {name=l166 lab=icp0}
C {lab_pin.sym} 440 1070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 440 1100 0 1 {name=l168 lab=vdd}
T {2 fins, static} 400 1150 0 0 0.2 0.2 {}
C {nfet.sym} 840 1100 0 0 {name=Nicp0_pass_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 1070 0 1 {name=l169 lab=ngate_icp0}
C {lab_pin.sym} 820 1100 0 0 {name=l170 lab=icp0}
C {lab_pin.sym} 860 1130 0 1 {name=l171 lab=nref}
C {lab_pin.sym} 860 1100 0 1 {name=l172 lab=vss}
T {2 fins, static} 820 1150 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1100 0 0 {name=Nicp0_off_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1070 0 1 {name=l173 lab=ngate_icp0}
C {lab_pin.sym} 1240 1100 0 0 {name=l174 lab=icp0_b}
C {lab_pin.sym} 1280 1130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1280 1100 0 1 {name=l176 lab=vss}
T {2 fins, static} 1240 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1100 0 0 {name=Nunit_up9_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 1130 0 1 {name=l177 lab=unit_up9_stack1}
C {lab_pin.sym} 1660 1100 0 0 {name=l178 lab=pgate_icp1}
C {lab_pin.sym} 1700 1070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1700 1100 0 1 {name=l180 lab=vdd}
T {12 fins a device, 13 uA unit 9} 1660 1150 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1100 0 0 {name=Nunit_up9_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 1130 0 1 {name=l181 lab=xup}
C {lab_pin.sym} 2080 1100 0 0 {name=l182 lab=pgate_icp1}
C {lab_pin.sym} 2120 1070 0 1 {name=l183 lab=unit_up9_stack1}
C {lab_pin.sym} 2120 1100 0 1 {name=l184 lab=vdd}
T {12 fins a device, 13 uA unit 9} 2080 1150 0 0 0.2 0.2 {}
C {nfet.sym} 2520 1100 0 0 {name=Nunit_dn9_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2540 1070 0 1 {name=l185 lab=unit_dn9_stack1}
C {lab_pin.sym} 2500 1100 0 0 {name=l186 lab=ngate_icp1}
C {lab_pin.sym} 2540 1130 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2540 1100 0 1 {name=l188 lab=vss}
T {12 fins a device, 13 uA unit 9} 2500 1150 0 0 0.2 0.2 {}
C {nfet.sym} 2940 1100 0 0 {name=Nunit_dn9_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2960 1070 0 1 {name=l189 lab=xdn}
C {lab_pin.sym} 2920 1100 0 0 {name=l190 lab=ngate_icp1}
C {lab_pin.sym} 2960 1130 0 1 {name=l191 lab=unit_dn9_stack1}
C {lab_pin.sym} 2960 1100 0 1 {name=l192 lab=vss}
T {12 fins a device, 13 uA unit 9} 2920 1150 0 0 0.2 0.2 {}
C {pfet.sym} 0 1320 0 0 {name=Nunit_up10_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 1350 0 1 {name=l193 lab=unit_up10_stack1}
C {lab_pin.sym} -20 1320 0 0 {name=l194 lab=pgate_icp1}
C {lab_pin.sym} 20 1290 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l196 lab=vdd}
T {12 fins a device, 13 uA unit 10} -20 1370 0 0 0.2 0.2 {}
C {pfet.sym} 420 1320 0 0 {name=Nunit_up10_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 1350 0 1 {name=l197 lab=xup}
C {lab_pin.sym} 400 1320 0 0 {name=l198 lab=pgate_icp1}
C {lab_pin.sym} 440 1290 0 1 {name=l199 lab=unit_up10_stack1}
C {lab_pin.sym} 440 1320 0 1 {name=l200 lab=vdd}
T {12 fins a device, 13 uA unit 10} 400 1370 0 0 0.2 0.2 {}
C {nfet.sym} 840 1320 0 0 {name=Nunit_dn10_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 1290 0 1 {name=l201 lab=unit_dn10_stack1}
C {lab_pin.sym} 820 1320 0 0 {name=l202 lab=ngate_icp1}
C {lab_pin.sym} 860 1350 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 860 1320 0 1 {name=l204 lab=vss}
T {12 fins a device, 13 uA unit 10} 820 1370 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1320 0 0 {name=Nunit_dn10_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 1290 0 1 {name=l205 lab=xdn}
C {lab_pin.sym} 1240 1320 0 0 {name=l206 lab=ngate_icp1}
C {lab_pin.sym} 1280 1350 0 1 {name=l207 lab=unit_dn10_stack1}
C {lab_pin.sym} 1280 1320 0 1 {name=l208 lab=vss}
T {12 fins a device, 13 uA unit 10} 1240 1370 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1320 0 0 {name=Nicp1_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 1350 0 1 {name=l209 lab=icp1_b}
C {lab_pin.sym} 1660 1320 0 0 {name=l210 lab=icp1}
C {lab_pin.sym} 1700 1290 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1700 1320 0 1 {name=l212 lab=vdd}
T {2 fins, static} 1660 1370 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1320 0 0 {name=Nicp1_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 1290 0 1 {name=l213 lab=icp1_b}
C {lab_pin.sym} 2080 1320 0 0 {name=l214 lab=icp1}
C {lab_pin.sym} 2120 1350 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2120 1320 0 1 {name=l216 lab=vss}
T {2 fins, static} 2080 1370 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1320 0 0 {name=Nicp1_pass_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2540 1350 0 1 {name=l217 lab=pgate_icp1}
C {lab_pin.sym} 2500 1320 0 0 {name=l218 lab=icp1_b}
C {lab_pin.sym} 2540 1290 0 1 {name=l219 lab=ibias_prop}
C {lab_pin.sym} 2540 1320 0 1 {name=l220 lab=vdd}
T {2 fins, static} 2500 1370 0 0 0.2 0.2 {}
C {pfet.sym} 2940 1320 0 0 {name=Nicp1_off_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2960 1350 0 1 {name=l221 lab=pgate_icp1}
C {lab_pin.sym} 2920 1320 0 0 {name=l222 lab=icp1}
C {lab_pin.sym} 2960 1290 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2960 1320 0 1 {name=l224 lab=vdd}
T {2 fins, static} 2920 1370 0 0 0.2 0.2 {}
C {nfet.sym} 0 1540 0 0 {name=Nicp1_pass_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1510 0 1 {name=l225 lab=ngate_icp1}
C {lab_pin.sym} -20 1540 0 0 {name=l226 lab=icp1}
C {lab_pin.sym} 20 1570 0 1 {name=l227 lab=nref}
C {lab_pin.sym} 20 1540 0 1 {name=l228 lab=vss}
T {2 fins, static} -20 1590 0 0 0.2 0.2 {}
C {nfet.sym} 420 1540 0 0 {name=Nicp1_off_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 1510 0 1 {name=l229 lab=ngate_icp1}
C {lab_pin.sym} 400 1540 0 0 {name=l230 lab=icp1_b}
C {lab_pin.sym} 440 1570 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l232 lab=vss}
T {2 fins, static} 400 1590 0 0 0.2 0.2 {}
C {pfet.sym} 840 1540 0 0 {name=Nunit_up11_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 1570 0 1 {name=l233 lab=unit_up11_stack1}
C {lab_pin.sym} 820 1540 0 0 {name=l234 lab=pgate_icp2}
C {lab_pin.sym} 860 1510 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 860 1540 0 1 {name=l236 lab=vdd}
T {12 fins a device, 13 uA unit 11} 820 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1540 0 0 {name=Nunit_up11_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 1570 0 1 {name=l237 lab=xup}
C {lab_pin.sym} 1240 1540 0 0 {name=l238 lab=pgate_icp2}
C {lab_pin.sym} 1280 1510 0 1 {name=l239 lab=unit_up11_stack1}
C {lab_pin.sym} 1280 1540 0 1 {name=l240 lab=vdd}
T {12 fins a device, 13 uA unit 11} 1240 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1540 0 0 {name=Nunit_dn11_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 1510 0 1 {name=l241 lab=unit_dn11_stack1}
C {lab_pin.sym} 1660 1540 0 0 {name=l242 lab=ngate_icp2}
C {lab_pin.sym} 1700 1570 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1700 1540 0 1 {name=l244 lab=vss}
T {12 fins a device, 13 uA unit 11} 1660 1590 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1540 0 0 {name=Nunit_dn11_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 1510 0 1 {name=l245 lab=xdn}
C {lab_pin.sym} 2080 1540 0 0 {name=l246 lab=ngate_icp2}
C {lab_pin.sym} 2120 1570 0 1 {name=l247 lab=unit_dn11_stack1}
C {lab_pin.sym} 2120 1540 0 1 {name=l248 lab=vss}
T {12 fins a device, 13 uA unit 11} 2080 1590 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1540 0 0 {name=Nunit_up12_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2540 1570 0 1 {name=l249 lab=unit_up12_stack1}
C {lab_pin.sym} 2500 1540 0 0 {name=l250 lab=pgate_icp2}
C {lab_pin.sym} 2540 1510 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2540 1540 0 1 {name=l252 lab=vdd}
T {12 fins a device, 13 uA unit 12} 2500 1590 0 0 0.2 0.2 {}
C {pfet.sym} 2940 1540 0 0 {name=Nunit_up12_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2960 1570 0 1 {name=l253 lab=xup}
C {lab_pin.sym} 2920 1540 0 0 {name=l254 lab=pgate_icp2}
C {lab_pin.sym} 2960 1510 0 1 {name=l255 lab=unit_up12_stack1}
C {lab_pin.sym} 2960 1540 0 1 {name=l256 lab=vdd}
T {12 fins a device, 13 uA unit 12} 2920 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=Nunit_dn12_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 1730 0 1 {name=l257 lab=unit_dn12_stack1}
C {lab_pin.sym} -20 1760 0 0 {name=l258 lab=ngate_icp2}
C {lab_pin.sym} 20 1790 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l260 lab=vss}
T {12 fins a device, 13 uA unit 12} -20 1810 0 0 0.2 0.2 {}
C {nfet.sym} 420 1760 0 0 {name=Nunit_dn12_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 1730 0 1 {name=l261 lab=xdn}
C {lab_pin.sym} 400 1760 0 0 {name=l262 lab=ngate_icp2}
C {lab_pin.sym} 440 1790 0 1 {name=l263 lab=unit_dn12_stack1}
C {lab_pin.sym} 440 1760 0 1 {name=l264 lab=vss}
T {12 fins a device, 13 uA unit 12} 400 1810 0 0 0.2 0.2 {}
C {pfet.sym} 840 1760 0 0 {name=Nunit_up13_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 1790 0 1 {name=l265 lab=unit_up13_stack1}
C {lab_pin.sym} 820 1760 0 0 {name=l266 lab=pgate_icp2}
C {lab_pin.sym} 860 1730 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 860 1760 0 1 {name=l268 lab=vdd}
T {12 fins a device, 13 uA unit 13} 820 1810 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1760 0 0 {name=Nunit_up13_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 1790 0 1 {name=l269 lab=xup}
C {lab_pin.sym} 1240 1760 0 0 {name=l270 lab=pgate_icp2}
C {lab_pin.sym} 1280 1730 0 1 {name=l271 lab=unit_up13_stack1}
C {lab_pin.sym} 1280 1760 0 1 {name=l272 lab=vdd}
T {12 fins a device, 13 uA unit 13} 1240 1810 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1760 0 0 {name=Nunit_dn13_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 1730 0 1 {name=l273 lab=unit_dn13_stack1}
C {lab_pin.sym} 1660 1760 0 0 {name=l274 lab=ngate_icp2}
C {lab_pin.sym} 1700 1790 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1700 1760 0 1 {name=l276 lab=vss}
T {12 fins a device, 13 uA unit 13} 1660 1810 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1760 0 0 {name=Nunit_dn13_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 1730 0 1 {name=l277 lab=xdn}
C {lab_pin.sym} 2080 1760 0 0 {name=l278 lab=ngate_icp2}
C {lab_pin.sym} 2120 1790 0 1 {name=l279 lab=unit_dn13_stack1}
C {lab_pin.sym} 2120 1760 0 1 {name=l280 lab=vss}
T {12 fins a device, 13 uA unit 13} 2080 1810 0 0 0.2 0.2 {}
C {pfet.sym} 2520 1760 0 0 {name=Nunit_up14_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2540 1790 0 1 {name=l281 lab=unit_up14_stack1}
C {lab_pin.sym} 2500 1760 0 0 {name=l282 lab=pgate_icp2}
C {lab_pin.sym} 2540 1730 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2540 1760 0 1 {name=l284 lab=vdd}
T {12 fins a device, 13 uA unit 14} 2500 1810 0 0 0.2 0.2 {}
C {pfet.sym} 2940 1760 0 0 {name=Nunit_up14_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2960 1790 0 1 {name=l285 lab=xup}
C {lab_pin.sym} 2920 1760 0 0 {name=l286 lab=pgate_icp2}
C {lab_pin.sym} 2960 1730 0 1 {name=l287 lab=unit_up14_stack1}
C {lab_pin.sym} 2960 1760 0 1 {name=l288 lab=vdd}
T {12 fins a device, 13 uA unit 14} 2920 1810 0 0 0.2 0.2 {}
C {nfet.sym} 0 1980 0 0 {name=Nunit_dn14_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 1950 0 1 {name=l289 lab=unit_dn14_stack1}
C {lab_pin.sym} -20 1980 0 0 {name=l290 lab=ngate_icp2}
C {lab_pin.sym} 20 2010 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l292 lab=vss}
T {12 fins a device, 13 uA unit 14} -20 2030 0 0 0.2 0.2 {}
C {nfet.sym} 420 1980 0 0 {name=Nunit_dn14_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 1950 0 1 {name=l293 lab=xdn}
C {lab_pin.sym} 400 1980 0 0 {name=l294 lab=ngate_icp2}
C {lab_pin.sym} 440 2010 0 1 {name=l295 lab=unit_dn14_stack1}
C {lab_pin.sym} 440 1980 0 1 {name=l296 lab=vss}
T {12 fins a device, 13 uA unit 14} 400 2030 0 0 0.2 0.2 {}
C {pfet.sym} 840 1980 0 0 {name=Nicp2_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 2010 0 1 {name=l297 lab=icp2_b}
C {lab_pin.sym} 820 1980 0 0 {name=l298 lab=icp2}
C {lab_pin.sym} 860 1950 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 860 1980 0 1 {name=l300 lab=vdd}
T {2 fins, static} 820 2030 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1980 0 0 {name=Nicp2_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1950 0 1 {name=l301 lab=icp2_b}
C {lab_pin.sym} 1240 1980 0 0 {name=l302 lab=icp2}
C {lab_pin.sym} 1280 2010 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1280 1980 0 1 {name=l304 lab=vss}
T {2 fins, static} 1240 2030 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1980 0 0 {name=Nicp2_pass_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 2010 0 1 {name=l305 lab=pgate_icp2}
C {lab_pin.sym} 1660 1980 0 0 {name=l306 lab=icp2_b}
C {lab_pin.sym} 1700 1950 0 1 {name=l307 lab=ibias_prop}
C {lab_pin.sym} 1700 1980 0 1 {name=l308 lab=vdd}
T {2 fins, static} 1660 2030 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1980 0 0 {name=Nicp2_off_up model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 2010 0 1 {name=l309 lab=pgate_icp2}
C {lab_pin.sym} 2080 1980 0 0 {name=l310 lab=icp2}
C {lab_pin.sym} 2120 1950 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 2120 1980 0 1 {name=l312 lab=vdd}
T {2 fins, static} 2080 2030 0 0 0.2 0.2 {}
C {nfet.sym} 2520 1980 0 0 {name=Nicp2_pass_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2540 1950 0 1 {name=l313 lab=ngate_icp2}
C {lab_pin.sym} 2500 1980 0 0 {name=l314 lab=icp2}
C {lab_pin.sym} 2540 2010 0 1 {name=l315 lab=nref}
C {lab_pin.sym} 2540 1980 0 1 {name=l316 lab=vss}
T {2 fins, static} 2500 2030 0 0 0.2 0.2 {}
C {nfet.sym} 2940 1980 0 0 {name=Nicp2_off_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2960 1950 0 1 {name=l317 lab=ngate_icp2}
C {lab_pin.sym} 2920 1980 0 0 {name=l318 lab=icp2_b}
C {lab_pin.sym} 2960 2010 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2960 1980 0 1 {name=l320 lab=vss}
T {2 fins, static} 2920 2030 0 0 0.2 0.2 {}
C {pfet.sym} 0 2200 0 0 {name=Nswitch_up_p model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 2230 0 1 {name=l321 lab=vprop}
C {lab_pin.sym} -20 2200 0 0 {name=l322 lab=upb}
C {lab_pin.sym} 20 2170 0 1 {name=l323 lab=xup}
C {lab_pin.sym} 20 2200 0 1 {name=l324 lab=vdd}
T {12 fins: small drop at 238 uA, vprop near vdd/2} -20 2250 0 0 0.2 0.2 {}
C {nfet.sym} 420 2200 0 0 {name=Nswitch_up_n model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 2170 0 1 {name=l325 lab=vprop}
C {lab_pin.sym} 400 2200 0 0 {name=l326 lab=up}
C {lab_pin.sym} 440 2230 0 1 {name=l327 lab=xup}
C {lab_pin.sym} 440 2200 0 1 {name=l328 lab=vss}
T {12 fins: small drop at 238 uA, vprop near vdd/2} 400 2250 0 0 0.2 0.2 {}
C {pfet.sym} 840 2200 0 0 {name=Ndump_up_p model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 2230 0 1 {name=l329 lab=dump}
C {lab_pin.sym} 820 2200 0 0 {name=l330 lab=up}
C {lab_pin.sym} 860 2170 0 1 {name=l331 lab=xup}
C {lab_pin.sym} 860 2200 0 1 {name=l332 lab=vdd}
T {12 fins: small drop at 238 uA, vprop near vdd/2} 820 2250 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2200 0 0 {name=Ndump_up_n model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 2170 0 1 {name=l333 lab=dump}
C {lab_pin.sym} 1240 2200 0 0 {name=l334 lab=upb}
C {lab_pin.sym} 1280 2230 0 1 {name=l335 lab=xup}
C {lab_pin.sym} 1280 2200 0 1 {name=l336 lab=vss}
T {12 fins: small drop at 238 uA, vprop near vdd/2} 1240 2250 0 0 0.2 0.2 {}
C {nfet.sym} 1680 2200 0 0 {name=Nswitch_dn_n model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 2170 0 1 {name=l337 lab=vprop}
C {lab_pin.sym} 1660 2200 0 0 {name=l338 lab=dn}
C {lab_pin.sym} 1700 2230 0 1 {name=l339 lab=xdn}
C {lab_pin.sym} 1700 2200 0 1 {name=l340 lab=vss}
T {12 fins: small drop at 238 uA, vprop near vdd/2} 1660 2250 0 0 0.2 0.2 {}
C {pfet.sym} 2100 2200 0 0 {name=Nswitch_dn_p model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 2230 0 1 {name=l341 lab=vprop}
C {lab_pin.sym} 2080 2200 0 0 {name=l342 lab=dnb}
C {lab_pin.sym} 2120 2170 0 1 {name=l343 lab=xdn}
C {lab_pin.sym} 2120 2200 0 1 {name=l344 lab=vdd}
T {12 fins: small drop at 238 uA, vprop near vdd/2} 2080 2250 0 0 0.2 0.2 {}
C {nfet.sym} 2520 2200 0 0 {name=Ndump_dn_n model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2540 2170 0 1 {name=l345 lab=dump}
C {lab_pin.sym} 2500 2200 0 0 {name=l346 lab=dnb}
C {lab_pin.sym} 2540 2230 0 1 {name=l347 lab=xdn}
C {lab_pin.sym} 2540 2200 0 1 {name=l348 lab=vss}
T {12 fins: small drop at 238 uA, vprop near vdd/2} 2500 2250 0 0 0.2 0.2 {}
C {pfet.sym} 2940 2200 0 0 {name=Ndump_dn_p model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2960 2230 0 1 {name=l349 lab=dump}
C {lab_pin.sym} 2920 2200 0 0 {name=l350 lab=dn}
C {lab_pin.sym} 2960 2170 0 1 {name=l351 lab=xdn}
C {lab_pin.sym} 2960 2200 0 1 {name=l352 lab=vdd}
T {12 fins: small drop at 238 uA, vprop near vdd/2} 2920 2250 0 0 0.2 0.2 {}
C {pfet.sym} 0 2420 0 0 {name=Nholder_p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 2450 0 1 {name=l353 lab=dump}
C {lab_pin.sym} -20 2420 0 0 {name=l354 lab=dump}
C {lab_pin.sym} 20 2390 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 20 2420 0 1 {name=l356 lab=vdd}
T {4 fins, self-biased} -20 2470 0 0 0.2 0.2 {}
C {nfet.sym} 420 2420 0 0 {name=Nholder_n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 440 2390 0 1 {name=l357 lab=dump}
C {lab_pin.sym} 400 2420 0 0 {name=l358 lab=dump}
C {lab_pin.sym} 440 2450 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 440 2420 0 1 {name=l360 lab=vss}
T {4 fins, self-biased} 400 2470 0 0 0.2 0.2 {}
C {cap.sym} 840 2420 0 0 {name=Cdump value=50f}
C {lab_pin.sym} 840 2390 0 1 {name=l361 lab=dump}
C {lab_pin.sym} 840 2450 0 1 {name=l362 lab=vss}
T {50f: takes one pulse's charge} 820 2470 0 0 0.2 0.2 {}
C {pfet.sym} 1260 2420 0 0 {name=Nenable_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 2450 0 1 {name=l363 lab=enable_b}
C {lab_pin.sym} 1240 2420 0 0 {name=l364 lab=en}
C {lab_pin.sym} 1280 2390 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 1280 2420 0 1 {name=l366 lab=vdd}
T {2 fins, static} 1240 2470 0 0 0.2 0.2 {}
C {nfet.sym} 1680 2420 0 0 {name=Nenable_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 2390 0 1 {name=l367 lab=enable_b}
C {lab_pin.sym} 1660 2420 0 0 {name=l368 lab=en}
C {lab_pin.sym} 1700 2450 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 1700 2420 0 1 {name=l370 lab=vss}
T {2 fins, static} 1660 2470 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2420 0 0 {name=Ndisable_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 2390 0 1 {name=l371 lab=nref}
C {lab_pin.sym} 2080 2420 0 0 {name=l372 lab=enable_b}
C {lab_pin.sym} 2120 2450 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 2120 2420 0 1 {name=l374 lab=vss}
T {2 fins, holds every DN unit off} 2080 2470 0 0 0.2 0.2 {}
