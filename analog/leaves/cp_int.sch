v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/cp_int.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=upb}
C {ipin.sym} -200 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vint}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ibias_int}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nref_up_1 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ref_up_stack1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_int}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {288 fins a device, six high: 0.14 uA a fin, subthreshold} -20 50 0 0 0.2 0.2 {}
C {pfet.sym} 420 0 0 0 {name=Nref_up_2 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=ref_up_stack2}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias_int}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=ref_up_stack1}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {288 fins a device, six high: 0.14 uA a fin, subthreshold} 400 50 0 0 0.2 0.2 {}
C {pfet.sym} 840 0 0 0 {name=Nref_up_3 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=ref_up_stack3}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ibias_int}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=ref_up_stack2}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {288 fins a device, six high: 0.14 uA a fin, subthreshold} 820 50 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=Nref_up_4 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=ref_up_stack4}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias_int}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=ref_up_stack3}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {288 fins a device, six high: 0.14 uA a fin, subthreshold} 1240 50 0 0 0.2 0.2 {}
C {pfet.sym} 1680 0 0 0 {name=Nref_up_5 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=ref_up_stack5}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ibias_int}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=ref_up_stack4}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {288 fins a device, six high: 0.14 uA a fin, subthreshold} 1660 50 0 0 0.2 0.2 {}
C {pfet.sym} 2100 0 0 0 {name=Nref_up_6 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=ibias_int}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibias_int}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=ref_up_stack5}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {288 fins a device, six high: 0.14 uA a fin, subthreshold} 2080 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=Nsource_up_1 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=source_up_stack1}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=ibias_int}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {1:1 with its diode, saturated down to 0.2 V across the stack} -20 270 0 0 0.2 0.2 {}
C {pfet.sym} 420 220 0 0 {name=Nsource_up_2 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 440 250 0 1 {name=l29 lab=source_up_stack2}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=ibias_int}
C {lab_pin.sym} 440 190 0 1 {name=l31 lab=source_up_stack1}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=vdd}
T {1:1 with its diode, saturated down to 0.2 V across the stack} 400 270 0 0 0.2 0.2 {}
C {pfet.sym} 840 220 0 0 {name=Nsource_up_3 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 860 250 0 1 {name=l33 lab=source_up_stack3}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=ibias_int}
C {lab_pin.sym} 860 190 0 1 {name=l35 lab=source_up_stack2}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=vdd}
T {1:1 with its diode, saturated down to 0.2 V across the stack} 820 270 0 0 0.2 0.2 {}
C {pfet.sym} 1260 220 0 0 {name=Nsource_up_4 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 1280 250 0 1 {name=l37 lab=source_up_stack4}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=ibias_int}
C {lab_pin.sym} 1280 190 0 1 {name=l39 lab=source_up_stack3}
C {lab_pin.sym} 1280 220 0 1 {name=l40 lab=vdd}
T {1:1 with its diode, saturated down to 0.2 V across the stack} 1240 270 0 0 0.2 0.2 {}
C {pfet.sym} 1680 220 0 0 {name=Nsource_up_5 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 1700 250 0 1 {name=l41 lab=source_up_stack5}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=ibias_int}
C {lab_pin.sym} 1700 190 0 1 {name=l43 lab=source_up_stack4}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=vdd}
T {1:1 with its diode, saturated down to 0.2 V across the stack} 1660 270 0 0 0.2 0.2 {}
C {pfet.sym} 2100 220 0 0 {name=Nsource_up_6 model=pmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 2120 250 0 1 {name=l45 lab=xup}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=ibias_int}
C {lab_pin.sym} 2120 190 0 1 {name=l47 lab=source_up_stack5}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=vdd}
T {1:1 with its diode, saturated down to 0.2 V across the stack} 2080 270 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=Ncopy_1 model=pmos_lvt nfin=333 l=20n}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=copy_stack1}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=ibias_int}
C {lab_pin.sym} 20 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
T {333 fins: the DN diode current plus what the correction takes} -20 490 0 0 0.2 0.2 {}
C {pfet.sym} 420 440 0 0 {name=Ncopy_2 model=pmos_lvt nfin=333 l=20n}
C {lab_pin.sym} 440 470 0 1 {name=l53 lab=copy_stack2}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=ibias_int}
C {lab_pin.sym} 440 410 0 1 {name=l55 lab=copy_stack1}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=vdd}
T {333 fins: the DN diode current plus what the correction takes} 400 490 0 0 0.2 0.2 {}
C {pfet.sym} 840 440 0 0 {name=Ncopy_3 model=pmos_lvt nfin=333 l=20n}
C {lab_pin.sym} 860 470 0 1 {name=l57 lab=copy_stack3}
C {lab_pin.sym} 820 440 0 0 {name=l58 lab=ibias_int}
C {lab_pin.sym} 860 410 0 1 {name=l59 lab=copy_stack2}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=vdd}
T {333 fins: the DN diode current plus what the correction takes} 820 490 0 0 0.2 0.2 {}
C {pfet.sym} 1260 440 0 0 {name=Ncopy_4 model=pmos_lvt nfin=333 l=20n}
C {lab_pin.sym} 1280 470 0 1 {name=l61 lab=copy_stack4}
C {lab_pin.sym} 1240 440 0 0 {name=l62 lab=ibias_int}
C {lab_pin.sym} 1280 410 0 1 {name=l63 lab=copy_stack3}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=vdd}
T {333 fins: the DN diode current plus what the correction takes} 1240 490 0 0 0.2 0.2 {}
C {pfet.sym} 1680 440 0 0 {name=Ncopy_5 model=pmos_lvt nfin=333 l=20n}
C {lab_pin.sym} 1700 470 0 1 {name=l65 lab=copy_stack5}
C {lab_pin.sym} 1660 440 0 0 {name=l66 lab=ibias_int}
C {lab_pin.sym} 1700 410 0 1 {name=l67 lab=copy_stack4}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=vdd}
T {333 fins: the DN diode current plus what the correction takes} 1660 490 0 0 0.2 0.2 {}
C {pfet.sym} 2100 440 0 0 {name=Ncopy_6 model=pmos_lvt nfin=333 l=20n}
C {lab_pin.sym} 2120 470 0 1 {name=l69 lab=nbias}
C {lab_pin.sym} 2080 440 0 0 {name=l70 lab=ibias_int}
C {lab_pin.sym} 2120 410 0 1 {name=l71 lab=copy_stack5}
C {lab_pin.sym} 2120 440 0 1 {name=l72 lab=vdd}
T {333 fins: the DN diode current plus what the correction takes} 2080 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=Nref_dn_1 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=ref_dn_stack1}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=vss}
T {288 fins a device, 1:1 with the DN source} -20 710 0 0 0.2 0.2 {}
C {nfet.sym} 420 660 0 0 {name=Nref_dn_2 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=ref_dn_stack2}
C {lab_pin.sym} 400 660 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 440 690 0 1 {name=l79 lab=ref_dn_stack1}
C {lab_pin.sym} 440 660 0 1 {name=l80 lab=vss}
T {288 fins a device, 1:1 with the DN source} 400 710 0 0 0.2 0.2 {}
C {nfet.sym} 840 660 0 0 {name=Nref_dn_3 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=ref_dn_stack3}
C {lab_pin.sym} 820 660 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 860 690 0 1 {name=l83 lab=ref_dn_stack2}
C {lab_pin.sym} 860 660 0 1 {name=l84 lab=vss}
T {288 fins a device, 1:1 with the DN source} 820 710 0 0 0.2 0.2 {}
C {nfet.sym} 1260 660 0 0 {name=Nref_dn_4 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=ref_dn_stack4}
C {lab_pin.sym} 1240 660 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1280 690 0 1 {name=l87 lab=ref_dn_stack3}
C {lab_pin.sym} 1280 660 0 1 {name=l88 lab=vss}
T {288 fins a device, 1:1 with the DN source} 1240 710 0 0 0.2 0.2 {}
C {nfet.sym} 1680 660 0 0 {name=Nref_dn_5 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=ref_dn_stack5}
C {lab_pin.sym} 1660 660 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 1700 690 0 1 {name=l91 lab=ref_dn_stack4}
C {lab_pin.sym} 1700 660 0 1 {name=l92 lab=vss}
T {288 fins a device, 1:1 with the DN source} 1660 710 0 0 0.2 0.2 {}
C {nfet.sym} 2100 660 0 0 {name=Nref_dn_6 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=nbias}
C {lab_pin.sym} 2080 660 0 0 {name=l94 lab=nbias}
C {lab_pin.sym} 2120 690 0 1 {name=l95 lab=ref_dn_stack5}
C {lab_pin.sym} 2120 660 0 1 {name=l96 lab=vss}
T {288 fins a device, 1:1 with the DN source} 2080 710 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=Nsource_dn_1 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=source_dn_stack1}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vss}
T {1:1 with its diode, saturated down to 0.18 V across the stack} -20 930 0 0 0.2 0.2 {}
C {nfet.sym} 420 880 0 0 {name=Nsource_dn_2 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 440 850 0 1 {name=l101 lab=source_dn_stack2}
C {lab_pin.sym} 400 880 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 440 910 0 1 {name=l103 lab=source_dn_stack1}
C {lab_pin.sym} 440 880 0 1 {name=l104 lab=vss}
T {1:1 with its diode, saturated down to 0.18 V across the stack} 400 930 0 0 0.2 0.2 {}
C {nfet.sym} 840 880 0 0 {name=Nsource_dn_3 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 860 850 0 1 {name=l105 lab=source_dn_stack3}
C {lab_pin.sym} 820 880 0 0 {name=l106 lab=nbias}
C {lab_pin.sym} 860 910 0 1 {name=l107 lab=source_dn_stack2}
C {lab_pin.sym} 860 880 0 1 {name=l108 lab=vss}
T {1:1 with its diode, saturated down to 0.18 V across the stack} 820 930 0 0 0.2 0.2 {}
C {nfet.sym} 1260 880 0 0 {name=Nsource_dn_4 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 1280 850 0 1 {name=l109 lab=source_dn_stack4}
C {lab_pin.sym} 1240 880 0 0 {name=l110 lab=nbias}
C {lab_pin.sym} 1280 910 0 1 {name=l111 lab=source_dn_stack3}
C {lab_pin.sym} 1280 880 0 1 {name=l112 lab=vss}
T {1:1 with its diode, saturated down to 0.18 V across the stack} 1240 930 0 0 0.2 0.2 {}
C {nfet.sym} 1680 880 0 0 {name=Nsource_dn_5 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 1700 850 0 1 {name=l113 lab=source_dn_stack5}
C {lab_pin.sym} 1660 880 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 1700 910 0 1 {name=l115 lab=source_dn_stack4}
C {lab_pin.sym} 1700 880 0 1 {name=l116 lab=vss}
T {1:1 with its diode, saturated down to 0.18 V across the stack} 1660 930 0 0 0.2 0.2 {}
C {nfet.sym} 2100 880 0 0 {name=Nsource_dn_6 model=nmos_lvt nfin=288 l=20n}
C {lab_pin.sym} 2120 850 0 1 {name=l117 lab=xdn}
C {lab_pin.sym} 2080 880 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 2120 910 0 1 {name=l119 lab=source_dn_stack5}
C {lab_pin.sym} 2120 880 0 1 {name=l120 lab=vss}
T {1:1 with its diode, saturated down to 0.18 V across the stack} 2080 930 0 0 0.2 0.2 {}
C {pfet.sym} 0 1100 0 0 {name=Nsense_bias_1 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 20 1130 0 1 {name=l121 lab=sense_bias_stack1}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=ibias_int}
C {lab_pin.sym} 20 1070 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vdd}
T {48 fins, 6.7 uA keeps the sense diode on at vint 0.20 V} -20 1150 0 0 0.2 0.2 {}
C {pfet.sym} 420 1100 0 0 {name=Nsense_bias_2 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 440 1130 0 1 {name=l125 lab=sense_bias_stack2}
C {lab_pin.sym} 400 1100 0 0 {name=l126 lab=ibias_int}
C {lab_pin.sym} 440 1070 0 1 {name=l127 lab=sense_bias_stack1}
C {lab_pin.sym} 440 1100 0 1 {name=l128 lab=vdd}
T {48 fins, 6.7 uA keeps the sense diode on at vint 0.20 V} 400 1150 0 0 0.2 0.2 {}
C {pfet.sym} 840 1100 0 0 {name=Nsense_bias_3 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 860 1130 0 1 {name=l129 lab=sense_bias_stack3}
C {lab_pin.sym} 820 1100 0 0 {name=l130 lab=ibias_int}
C {lab_pin.sym} 860 1070 0 1 {name=l131 lab=sense_bias_stack2}
C {lab_pin.sym} 860 1100 0 1 {name=l132 lab=vdd}
T {48 fins, 6.7 uA keeps the sense diode on at vint 0.20 V} 820 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1100 0 0 {name=Nsense_bias_4 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1280 1130 0 1 {name=l133 lab=sense_bias_stack4}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 lab=ibias_int}
C {lab_pin.sym} 1280 1070 0 1 {name=l135 lab=sense_bias_stack3}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 lab=vdd}
T {48 fins, 6.7 uA keeps the sense diode on at vint 0.20 V} 1240 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1100 0 0 {name=Nsense_bias_5 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 1700 1130 0 1 {name=l137 lab=sense_bias_stack5}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 lab=ibias_int}
C {lab_pin.sym} 1700 1070 0 1 {name=l139 lab=sense_bias_stack4}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 lab=vdd}
T {48 fins, 6.7 uA keeps the sense diode on at vint 0.20 V} 1660 1150 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1100 0 0 {name=Nsense_bias_6 model=pmos_lvt nfin=48 l=20n}
C {lab_pin.sym} 2120 1130 0 1 {name=l141 lab=sense}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 lab=ibias_int}
C {lab_pin.sym} 2120 1070 0 1 {name=l143 lab=sense_bias_stack5}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 lab=vdd}
T {48 fins, 6.7 uA keeps the sense diode on at vint 0.20 V} 2080 1150 0 0 0.2 0.2 {}
C {res.sym} 0 1320 0 0 {name=R4 value=130k}
C {lab_pin.sym} 0 1290 0 1 {name=l145 lab=dump}
C {lab_pin.sym} 0 1350 0 1 {name=l146 lab=sense}
T {R4, 130k: delta V / R4 cancels the slope of Iup - Idn} -20 1370 0 0 0.2 0.2 {}
C {nfet.sym} 420 1320 0 0 {name=Nsense_1 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 1290 0 1 {name=l147 lab=sense_stack1}
C {lab_pin.sym} 400 1320 0 0 {name=l148 lab=sense}
C {lab_pin.sym} 440 1350 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 440 1320 0 1 {name=l150 lab=vss}
T {24 fins, its Vgs follows the DN diode over corners} 400 1370 0 0 0.2 0.2 {}
C {nfet.sym} 840 1320 0 0 {name=Nsense_2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 1290 0 1 {name=l151 lab=sense_stack2}
C {lab_pin.sym} 820 1320 0 0 {name=l152 lab=sense}
C {lab_pin.sym} 860 1350 0 1 {name=l153 lab=sense_stack1}
C {lab_pin.sym} 860 1320 0 1 {name=l154 lab=vss}
T {24 fins, its Vgs follows the DN diode over corners} 820 1370 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1320 0 0 {name=Nsense_3 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1280 1290 0 1 {name=l155 lab=sense_stack3}
C {lab_pin.sym} 1240 1320 0 0 {name=l156 lab=sense}
C {lab_pin.sym} 1280 1350 0 1 {name=l157 lab=sense_stack2}
C {lab_pin.sym} 1280 1320 0 1 {name=l158 lab=vss}
T {24 fins, its Vgs follows the DN diode over corners} 1240 1370 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1320 0 0 {name=Nsense_4 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1700 1290 0 1 {name=l159 lab=sense_stack4}
C {lab_pin.sym} 1660 1320 0 0 {name=l160 lab=sense}
C {lab_pin.sym} 1700 1350 0 1 {name=l161 lab=sense_stack3}
C {lab_pin.sym} 1700 1320 0 1 {name=l162 lab=vss}
T {24 fins, its Vgs follows the DN diode over corners} 1660 1370 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1320 0 0 {name=Nsense_5 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 2120 1290 0 1 {name=l163 lab=sense_stack5}
C {lab_pin.sym} 2080 1320 0 0 {name=l164 lab=sense}
C {lab_pin.sym} 2120 1350 0 1 {name=l165 lab=sense_stack4}
C {lab_pin.sym} 2120 1320 0 1 {name=l166 lab=vss}
T {24 fins, its Vgs follows the DN diode over corners} 2080 1370 0 0 0.2 0.2 {}
C {nfet.sym} 0 1540 0 0 {name=Nsense_6 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 1510 0 1 {name=l167 lab=sense}
C {lab_pin.sym} -20 1540 0 0 {name=l168 lab=sense}
C {lab_pin.sym} 20 1570 0 1 {name=l169 lab=sense_stack5}
C {lab_pin.sym} 20 1540 0 1 {name=l170 lab=vss}
T {24 fins, its Vgs follows the DN diode over corners} -20 1590 0 0 0.2 0.2 {}
C {nfet.sym} 420 1540 0 0 {name=Ncorrect_1 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 1510 0 1 {name=l171 lab=correct_stack1}
C {lab_pin.sym} 400 1540 0 0 {name=l172 lab=sense}
C {lab_pin.sym} 440 1570 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l174 lab=vss}
T {24 fins, 1:1 copy of the sense current out of nbias} 400 1590 0 0 0.2 0.2 {}
C {nfet.sym} 840 1540 0 0 {name=Ncorrect_2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 1510 0 1 {name=l175 lab=correct_stack2}
C {lab_pin.sym} 820 1540 0 0 {name=l176 lab=sense}
C {lab_pin.sym} 860 1570 0 1 {name=l177 lab=correct_stack1}
C {lab_pin.sym} 860 1540 0 1 {name=l178 lab=vss}
T {24 fins, 1:1 copy of the sense current out of nbias} 820 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1540 0 0 {name=Ncorrect_3 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1280 1510 0 1 {name=l179 lab=correct_stack3}
C {lab_pin.sym} 1240 1540 0 0 {name=l180 lab=sense}
C {lab_pin.sym} 1280 1570 0 1 {name=l181 lab=correct_stack2}
C {lab_pin.sym} 1280 1540 0 1 {name=l182 lab=vss}
T {24 fins, 1:1 copy of the sense current out of nbias} 1240 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1540 0 0 {name=Ncorrect_4 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1700 1510 0 1 {name=l183 lab=correct_stack4}
C {lab_pin.sym} 1660 1540 0 0 {name=l184 lab=sense}
C {lab_pin.sym} 1700 1570 0 1 {name=l185 lab=correct_stack3}
C {lab_pin.sym} 1700 1540 0 1 {name=l186 lab=vss}
T {24 fins, 1:1 copy of the sense current out of nbias} 1660 1590 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1540 0 0 {name=Ncorrect_5 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 2120 1510 0 1 {name=l187 lab=correct_stack5}
C {lab_pin.sym} 2080 1540 0 0 {name=l188 lab=sense}
C {lab_pin.sym} 2120 1570 0 1 {name=l189 lab=correct_stack4}
C {lab_pin.sym} 2120 1540 0 1 {name=l190 lab=vss}
T {24 fins, 1:1 copy of the sense current out of nbias} 2080 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=Ncorrect_6 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 1730 0 1 {name=l191 lab=nbias}
C {lab_pin.sym} -20 1760 0 0 {name=l192 lab=sense}
C {lab_pin.sym} 20 1790 0 1 {name=l193 lab=correct_stack5}
C {lab_pin.sym} 20 1760 0 1 {name=l194 lab=vss}
T {24 fins, 1:1 copy of the sense current out of nbias} -20 1810 0 0 0.2 0.2 {}
C {pfet.sym} 420 1760 0 0 {name=Nup_inv_p model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 440 1790 0 1 {name=l195 lab=up_inverted}
C {lab_pin.sym} 400 1760 0 0 {name=l196 lab=upb}
C {lab_pin.sym} 440 1730 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 440 1760 0 1 {name=l198 lab=vdd}
T {5/4 fins: delay matched to the pass gate on both edges} 400 1810 0 0 0.2 0.2 {}
C {nfet.sym} 840 1760 0 0 {name=Nup_inv_n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 860 1730 0 1 {name=l199 lab=up_inverted}
C {lab_pin.sym} 820 1760 0 0 {name=l200 lab=upb}
C {lab_pin.sym} 860 1790 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 860 1760 0 1 {name=l202 lab=vss}
T {5/4 fins: delay matched to the pass gate on both edges} 820 1810 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1760 0 0 {name=Nup_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1280 1730 0 1 {name=l203 lab=upb}
C {lab_pin.sym} 1240 1760 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 1280 1790 0 1 {name=l205 lab=up_passed}
C {lab_pin.sym} 1280 1760 0 1 {name=l206 lab=vss}
T {1 N and 2 P fins: delay of the non-inverting path} 1240 1810 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1760 0 0 {name=Nup_pass_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 1790 0 1 {name=l207 lab=upb}
C {lab_pin.sym} 1660 1760 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 1700 1730 0 1 {name=l209 lab=up_passed}
C {lab_pin.sym} 1700 1760 0 1 {name=l210 lab=vdd}
T {1 N and 2 P fins: delay of the non-inverting path} 1660 1810 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1760 0 0 {name=Nup_drive_vint_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 1790 0 1 {name=l211 lab=up_gate_vint}
C {lab_pin.sym} 2080 1760 0 0 {name=l212 lab=up_inverted}
C {lab_pin.sym} 2120 1730 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 2120 1760 0 1 {name=l214 lab=vdd}
T {2 P, 8 N fins: slow rise, so both UP switches overlap on} 2080 1810 0 0 0.2 0.2 {}
C {nfet.sym} 0 1980 0 0 {name=Nup_drive_vint_n model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 1950 0 1 {name=l215 lab=up_gate_vint}
C {lab_pin.sym} -20 1980 0 0 {name=l216 lab=up_inverted}
C {lab_pin.sym} 20 2010 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l218 lab=vss}
T {2 P, 8 N fins: slow rise, so both UP switches overlap on} -20 2030 0 0 0.2 0.2 {}
C {pfet.sym} 420 1980 0 0 {name=Nup_drive_dump_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 2010 0 1 {name=l219 lab=up_gate_dump}
C {lab_pin.sym} 400 1980 0 0 {name=l220 lab=up_passed}
C {lab_pin.sym} 440 1950 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 440 1980 0 1 {name=l222 lab=vdd}
T {2 P, 8 N fins: slow rise, so both UP switches overlap on} 400 2030 0 0 0.2 0.2 {}
C {nfet.sym} 840 1980 0 0 {name=Nup_drive_dump_n model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 860 1950 0 1 {name=l223 lab=up_gate_dump}
C {lab_pin.sym} 820 1980 0 0 {name=l224 lab=up_passed}
C {lab_pin.sym} 860 2010 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 860 1980 0 1 {name=l226 lab=vss}
T {2 P, 8 N fins: slow rise, so both UP switches overlap on} 820 2030 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1980 0 0 {name=Ndn_inv_p model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1280 2010 0 1 {name=l227 lab=dn_inverted}
C {lab_pin.sym} 1240 1980 0 0 {name=l228 lab=dn}
C {lab_pin.sym} 1280 1950 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1280 1980 0 1 {name=l230 lab=vdd}
T {5/4 fins: delay matched to the pass gate on both edges} 1240 2030 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1980 0 0 {name=Ndn_inv_n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1700 1950 0 1 {name=l231 lab=dn_inverted}
C {lab_pin.sym} 1660 1980 0 0 {name=l232 lab=dn}
C {lab_pin.sym} 1700 2010 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1700 1980 0 1 {name=l234 lab=vss}
T {5/4 fins: delay matched to the pass gate on both edges} 1660 2030 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1980 0 0 {name=Ndn_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2120 1950 0 1 {name=l235 lab=dn}
C {lab_pin.sym} 2080 1980 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 2120 2010 0 1 {name=l237 lab=dn_passed}
C {lab_pin.sym} 2120 1980 0 1 {name=l238 lab=vss}
T {1 N and 2 P fins: delay of the non-inverting path} 2080 2030 0 0 0.2 0.2 {}
C {pfet.sym} 0 2200 0 0 {name=Ndn_pass_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 2230 0 1 {name=l239 lab=dn}
C {lab_pin.sym} -20 2200 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 20 2170 0 1 {name=l241 lab=dn_passed}
C {lab_pin.sym} 20 2200 0 1 {name=l242 lab=vdd}
T {1 N and 2 P fins: delay of the non-inverting path} -20 2250 0 0 0.2 0.2 {}
C {pfet.sym} 420 2200 0 0 {name=Ndn_drive_vint_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 440 2230 0 1 {name=l243 lab=dn_gate_vint}
C {lab_pin.sym} 400 2200 0 0 {name=l244 lab=dn_inverted}
C {lab_pin.sym} 440 2170 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 440 2200 0 1 {name=l246 lab=vdd}
T {8 P, 2 N fins: slow fall, so both DN switches overlap on} 400 2250 0 0 0.2 0.2 {}
C {nfet.sym} 840 2200 0 0 {name=Ndn_drive_vint_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 2170 0 1 {name=l247 lab=dn_gate_vint}
C {lab_pin.sym} 820 2200 0 0 {name=l248 lab=dn_inverted}
C {lab_pin.sym} 860 2230 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 860 2200 0 1 {name=l250 lab=vss}
T {8 P, 2 N fins: slow fall, so both DN switches overlap on} 820 2250 0 0 0.2 0.2 {}
C {pfet.sym} 1260 2200 0 0 {name=Ndn_drive_dump_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1280 2230 0 1 {name=l251 lab=dn_gate_dump}
C {lab_pin.sym} 1240 2200 0 0 {name=l252 lab=dn_passed}
C {lab_pin.sym} 1280 2170 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1280 2200 0 1 {name=l254 lab=vdd}
T {8 P, 2 N fins: slow fall, so both DN switches overlap on} 1240 2250 0 0 0.2 0.2 {}
C {nfet.sym} 1680 2200 0 0 {name=Ndn_drive_dump_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 2170 0 1 {name=l255 lab=dn_gate_dump}
C {lab_pin.sym} 1660 2200 0 0 {name=l256 lab=dn_passed}
C {lab_pin.sym} 1700 2230 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 1700 2200 0 1 {name=l258 lab=vss}
T {8 P, 2 N fins: slow fall, so both DN switches overlap on} 1660 2250 0 0 0.2 0.2 {}
C {pfet.sym} 2100 2200 0 0 {name=Nswitch_up_vint model=pmos_lvt nfin=18 l=20n}
C {lab_pin.sym} 2120 2230 0 1 {name=l259 lab=vint}
C {lab_pin.sym} 2080 2200 0 0 {name=l260 lab=up_gate_vint}
C {lab_pin.sym} 2120 2170 0 1 {name=l261 lab=xup}
C {lab_pin.sym} 2120 2200 0 1 {name=l262 lab=vdd}
T {18 fins: 20 mV drop at vint 0.45 V} 2080 2250 0 0 0.2 0.2 {}
C {pfet.sym} 0 2420 0 0 {name=Nswitch_up_dump model=pmos_lvt nfin=18 l=20n}
C {lab_pin.sym} 20 2450 0 1 {name=l263 lab=dump}
C {lab_pin.sym} -20 2420 0 0 {name=l264 lab=up_gate_dump}
C {lab_pin.sym} 20 2390 0 1 {name=l265 lab=xup}
C {lab_pin.sym} 20 2420 0 1 {name=l266 lab=vdd}
T {18 fins, same as its pair} -20 2470 0 0 0.2 0.2 {}
C {nfet.sym} 420 2420 0 0 {name=Nswitch_dn_vint model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 2390 0 1 {name=l267 lab=vint}
C {lab_pin.sym} 400 2420 0 0 {name=l268 lab=dn_gate_vint}
C {lab_pin.sym} 440 2450 0 1 {name=l269 lab=xdn}
C {lab_pin.sym} 440 2420 0 1 {name=l270 lab=vss}
T {12 fins: balances DN charge at vint 0.20 V} 400 2470 0 0 0.2 0.2 {}
C {nfet.sym} 840 2420 0 0 {name=Nswitch_dn_dump model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 2390 0 1 {name=l271 lab=dump}
C {lab_pin.sym} 820 2420 0 0 {name=l272 lab=dn_gate_dump}
C {lab_pin.sym} 860 2450 0 1 {name=l273 lab=xdn}
C {lab_pin.sym} 860 2420 0 1 {name=l274 lab=vss}
T {12 fins, same as its pair} 820 2470 0 0 0.2 0.2 {}
C {pfet.sym} 1260 2420 0 0 {name=Nbuffer_bias_p_1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1280 2450 0 1 {name=l275 lab=buffer_bias_p_stack1}
C {lab_pin.sym} 1240 2420 0 0 {name=l276 lab=ibias_int}
C {lab_pin.sym} 1280 2390 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1280 2420 0 1 {name=l278 lab=vdd}
T {24 fins, 10 uA into the tail diode} 1240 2470 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2420 0 0 {name=Nbuffer_bias_p_2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1700 2450 0 1 {name=l279 lab=buffer_nbias}
C {lab_pin.sym} 1660 2420 0 0 {name=l280 lab=ibias_int}
C {lab_pin.sym} 1700 2390 0 1 {name=l281 lab=buffer_bias_p_stack1}
C {lab_pin.sym} 1700 2420 0 1 {name=l282 lab=vdd}
T {24 fins, 10 uA into the tail diode} 1660 2470 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2420 0 0 {name=Nbuffer_bias_n_1 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 2120 2390 0 1 {name=l283 lab=buffer_bias_n_stack1}
C {lab_pin.sym} 2080 2420 0 0 {name=l284 lab=buffer_nbias}
C {lab_pin.sym} 2120 2450 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 2120 2420 0 1 {name=l286 lab=vss}
T {24 fins, tail diode} 2080 2470 0 0 0.2 0.2 {}
C {nfet.sym} 0 2640 0 0 {name=Nbuffer_bias_n_2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 2610 0 1 {name=l287 lab=buffer_nbias}
C {lab_pin.sym} -20 2640 0 0 {name=l288 lab=buffer_nbias}
C {lab_pin.sym} 20 2670 0 1 {name=l289 lab=buffer_bias_n_stack1}
C {lab_pin.sym} 20 2640 0 1 {name=l290 lab=vss}
T {24 fins, tail diode} -20 2690 0 0 0.2 0.2 {}
C {nfet.sym} 420 2640 0 0 {name=Ntail_n_1 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 2610 0 1 {name=l291 lab=tail_n_stack1}
C {lab_pin.sym} 400 2640 0 0 {name=l292 lab=buffer_nbias}
C {lab_pin.sym} 440 2670 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 440 2640 0 1 {name=l294 lab=vss}
T {24 fins, 10 uA tail} 400 2690 0 0 0.2 0.2 {}
C {nfet.sym} 840 2640 0 0 {name=Ntail_n_2 model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 2610 0 1 {name=l295 lab=tail_n}
C {lab_pin.sym} 820 2640 0 0 {name=l296 lab=buffer_nbias}
C {lab_pin.sym} 860 2670 0 1 {name=l297 lab=tail_n_stack1}
C {lab_pin.sym} 860 2640 0 1 {name=l298 lab=vss}
T {24 fins, 10 uA tail} 820 2690 0 0 0.2 0.2 {}
C {nfet.sym} 1260 2640 0 0 {name=Npair_n_in model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1280 2610 0 1 {name=l299 lab=fold_p_in}
C {lab_pin.sym} 1240 2640 0 0 {name=l300 lab=vint}
C {lab_pin.sym} 1280 2670 0 1 {name=l301 lab=tail_n}
C {lab_pin.sym} 1280 2640 0 1 {name=l302 lab=vss}
T {32 fins, subthreshold: on from vint 0.3 V up} 1240 2690 0 0 0.2 0.2 {}
C {nfet.sym} 1680 2640 0 0 {name=Npair_n_out model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1700 2610 0 1 {name=l303 lab=fold_p_out}
C {lab_pin.sym} 1660 2640 0 0 {name=l304 lab=dump}
C {lab_pin.sym} 1700 2670 0 1 {name=l305 lab=tail_n}
C {lab_pin.sym} 1700 2640 0 1 {name=l306 lab=vss}
T {32 fins, matches its pair} 1660 2690 0 0 0.2 0.2 {}
C {pfet.sym} 2100 2640 0 0 {name=Ntail_p_1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 2120 2670 0 1 {name=l307 lab=tail_p_stack1}
C {lab_pin.sym} 2080 2640 0 0 {name=l308 lab=ibias_int}
C {lab_pin.sym} 2120 2610 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 2120 2640 0 1 {name=l310 lab=vdd}
T {24 fins, 10 uA tail} 2080 2690 0 0 0.2 0.2 {}
C {pfet.sym} 0 2860 0 0 {name=Ntail_p_2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 20 2890 0 1 {name=l311 lab=tail_p}
C {lab_pin.sym} -20 2860 0 0 {name=l312 lab=ibias_int}
C {lab_pin.sym} 20 2830 0 1 {name=l313 lab=tail_p_stack1}
C {lab_pin.sym} 20 2860 0 1 {name=l314 lab=vdd}
T {24 fins, 10 uA tail} -20 2910 0 0 0.2 0.2 {}
C {pfet.sym} 420 2860 0 0 {name=Npair_p_in model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 440 2890 0 1 {name=l315 lab=fold_n_in}
C {lab_pin.sym} 400 2860 0 0 {name=l316 lab=vint}
C {lab_pin.sym} 440 2830 0 1 {name=l317 lab=tail_p}
C {lab_pin.sym} 440 2860 0 1 {name=l318 lab=vdd}
T {32 fins, subthreshold: on up to vint 0.35 V} 400 2910 0 0 0.2 0.2 {}
C {pfet.sym} 840 2860 0 0 {name=Npair_p_out model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 860 2890 0 1 {name=l319 lab=fold_n_out}
C {lab_pin.sym} 820 2860 0 0 {name=l320 lab=dump}
C {lab_pin.sym} 860 2830 0 1 {name=l321 lab=tail_p}
C {lab_pin.sym} 860 2860 0 1 {name=l322 lab=vdd}
T {32 fins, matches its pair} 820 2910 0 0 0.2 0.2 {}
C {pfet.sym} 1260 2860 0 0 {name=Nfold_p_in_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 2890 0 1 {name=l323 lab=fold_p_in_stack1}
C {lab_pin.sym} 1240 2860 0 0 {name=l324 lab=fold_p_in}
C {lab_pin.sym} 1280 2830 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 1280 2860 0 1 {name=l326 lab=vdd}
T {12 fins a device, folding mirror} 1240 2910 0 0 0.2 0.2 {}
C {pfet.sym} 1680 2860 0 0 {name=Nfold_p_in_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 2890 0 1 {name=l327 lab=fold_p_in}
C {lab_pin.sym} 1660 2860 0 0 {name=l328 lab=fold_p_in}
C {lab_pin.sym} 1700 2830 0 1 {name=l329 lab=fold_p_in_stack1}
C {lab_pin.sym} 1700 2860 0 1 {name=l330 lab=vdd}
T {12 fins a device, folding mirror} 1660 2910 0 0 0.2 0.2 {}
C {pfet.sym} 2100 2860 0 0 {name=Nfold_p_cross_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 2890 0 1 {name=l331 lab=fold_p_cross_stack1}
C {lab_pin.sym} 2080 2860 0 0 {name=l332 lab=fold_p_in}
C {lab_pin.sym} 2120 2830 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 2120 2860 0 1 {name=l334 lab=vdd}
T {12 fins a device, folding mirror} 2080 2910 0 0 0.2 0.2 {}
C {pfet.sym} 0 3080 0 0 {name=Nfold_p_cross_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 3110 0 1 {name=l335 lab=fold_n_out}
C {lab_pin.sym} -20 3080 0 0 {name=l336 lab=fold_p_in}
C {lab_pin.sym} 20 3050 0 1 {name=l337 lab=fold_p_cross_stack1}
C {lab_pin.sym} 20 3080 0 1 {name=l338 lab=vdd}
T {12 fins a device, folding mirror} -20 3130 0 0 0.2 0.2 {}
C {nfet.sym} 420 3080 0 0 {name=Nfold_n_in_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 3050 0 1 {name=l339 lab=fold_n_in_stack1}
C {lab_pin.sym} 400 3080 0 0 {name=l340 lab=fold_n_in}
C {lab_pin.sym} 440 3110 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 440 3080 0 1 {name=l342 lab=vss}
T {12 fins a device, folding mirror} 400 3130 0 0 0.2 0.2 {}
C {nfet.sym} 840 3080 0 0 {name=Nfold_n_in_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 3050 0 1 {name=l343 lab=fold_n_in}
C {lab_pin.sym} 820 3080 0 0 {name=l344 lab=fold_n_in}
C {lab_pin.sym} 860 3110 0 1 {name=l345 lab=fold_n_in_stack1}
C {lab_pin.sym} 860 3080 0 1 {name=l346 lab=vss}
T {12 fins a device, folding mirror} 820 3130 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3080 0 0 {name=Nfold_n_cross_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 3050 0 1 {name=l347 lab=fold_n_cross_stack1}
C {lab_pin.sym} 1240 3080 0 0 {name=l348 lab=fold_n_in}
C {lab_pin.sym} 1280 3110 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 1280 3080 0 1 {name=l350 lab=vss}
T {12 fins a device, folding mirror} 1240 3130 0 0 0.2 0.2 {}
C {nfet.sym} 1680 3080 0 0 {name=Nfold_n_cross_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 3050 0 1 {name=l351 lab=fold_p_out}
C {lab_pin.sym} 1660 3080 0 0 {name=l352 lab=fold_n_in}
C {lab_pin.sym} 1700 3110 0 1 {name=l353 lab=fold_n_cross_stack1}
C {lab_pin.sym} 1700 3080 0 1 {name=l354 lab=vss}
T {12 fins a device, folding mirror} 1660 3130 0 0 0.2 0.2 {}
C {pfet.sym} 2100 3080 0 0 {name=Nfold_p_out_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 3110 0 1 {name=l355 lab=fold_p_out_stack1}
C {lab_pin.sym} 2080 3080 0 0 {name=l356 lab=fold_p_out}
C {lab_pin.sym} 2120 3050 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 2120 3080 0 1 {name=l358 lab=vdd}
T {12 fins a device, summing diode} 2080 3130 0 0 0.2 0.2 {}
C {pfet.sym} 0 3300 0 0 {name=Nfold_p_out_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 3330 0 1 {name=l359 lab=fold_p_out}
C {lab_pin.sym} -20 3300 0 0 {name=l360 lab=fold_p_out}
C {lab_pin.sym} 20 3270 0 1 {name=l361 lab=fold_p_out_stack1}
C {lab_pin.sym} 20 3300 0 1 {name=l362 lab=vdd}
T {12 fins a device, summing diode} -20 3350 0 0 0.2 0.2 {}
C {pfet.sym} 420 3300 0 0 {name=Nfirst_up_1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 440 3330 0 1 {name=l363 lab=first_up_stack1}
C {lab_pin.sym} 400 3300 0 0 {name=l364 lab=fold_p_out}
C {lab_pin.sym} 440 3270 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 440 3300 0 1 {name=l366 lab=vdd}
T {12 fins a device, first-stage output} 400 3350 0 0 0.2 0.2 {}
C {pfet.sym} 840 3300 0 0 {name=Nfirst_up_2 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 860 3330 0 1 {name=l367 lab=first}
C {lab_pin.sym} 820 3300 0 0 {name=l368 lab=fold_p_out}
C {lab_pin.sym} 860 3270 0 1 {name=l369 lab=first_up_stack1}
C {lab_pin.sym} 860 3300 0 1 {name=l370 lab=vdd}
T {12 fins a device, first-stage output} 820 3350 0 0 0.2 0.2 {}
C {nfet.sym} 1260 3300 0 0 {name=Nfold_n_out_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1280 3270 0 1 {name=l371 lab=fold_n_out_stack1}
C {lab_pin.sym} 1240 3300 0 0 {name=l372 lab=fold_n_out}
C {lab_pin.sym} 1280 3330 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 1280 3300 0 1 {name=l374 lab=vss}
T {12 fins a device, summing diode} 1240 3350 0 0 0.2 0.2 {}
C {nfet.sym} 1680 3300 0 0 {name=Nfold_n_out_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1700 3270 0 1 {name=l375 lab=fold_n_out}
C {lab_pin.sym} 1660 3300 0 0 {name=l376 lab=fold_n_out}
C {lab_pin.sym} 1700 3330 0 1 {name=l377 lab=fold_n_out_stack1}
C {lab_pin.sym} 1700 3300 0 1 {name=l378 lab=vss}
T {12 fins a device, summing diode} 1660 3350 0 0 0.2 0.2 {}
C {nfet.sym} 2100 3300 0 0 {name=Nfirst_down_1 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 2120 3270 0 1 {name=l379 lab=first_down_stack1}
C {lab_pin.sym} 2080 3300 0 0 {name=l380 lab=fold_n_out}
C {lab_pin.sym} 2120 3330 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 2120 3300 0 1 {name=l382 lab=vss}
T {12 fins a device, first-stage output} 2080 3350 0 0 0.2 0.2 {}
C {nfet.sym} 0 3520 0 0 {name=Nfirst_down_2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 20 3490 0 1 {name=l383 lab=first}
C {lab_pin.sym} -20 3520 0 0 {name=l384 lab=fold_n_out}
C {lab_pin.sym} 20 3550 0 1 {name=l385 lab=first_down_stack1}
C {lab_pin.sym} 20 3520 0 1 {name=l386 lab=vss}
T {12 fins a device, first-stage output} -20 3570 0 0 0.2 0.2 {}
C {pfet.sym} 420 3520 0 0 {name=Noutput_p model=pmos_lvt nfin=120 l=20n}
C {lab_pin.sym} 440 3550 0 1 {name=l387 lab=dump}
C {lab_pin.sym} 400 3520 0 0 {name=l388 lab=ibias_int}
C {lab_pin.sym} 440 3490 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 440 3520 0 1 {name=l390 lab=vdd}
T {120 fins, 60 uA: sources Idn at ff} 400 3570 0 0 0.2 0.2 {}
C {nfet.sym} 840 3520 0 0 {name=Noutput_n model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 860 3490 0 1 {name=l391 lab=dump}
C {lab_pin.sym} 820 3520 0 0 {name=l392 lab=first}
C {lab_pin.sym} 860 3550 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 860 3520 0 1 {name=l394 lab=vss}
T {32 fins: sinks 60 uA plus Iup at ff} 820 3570 0 0 0.2 0.2 {}
C {cap.sym} 1260 3520 0 0 {name=Cmiller value=50f}
C {lab_pin.sym} 1260 3490 0 1 {name=l395 lab=first}
C {lab_pin.sym} 1260 3550 0 1 {name=l396 lab=dump}
T {50 fF: a 20 uA step settles in 0.5 ns, no overshoot} 1240 3570 0 0 0.2 0.2 {}
C {pfet.sym} 1680 3520 0 0 {name=Nenable_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 3550 0 1 {name=l397 lab=enable_b}
C {lab_pin.sym} 1660 3520 0 0 {name=l398 lab=en}
C {lab_pin.sym} 1700 3490 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 1700 3520 0 1 {name=l400 lab=vdd}
T {2 fins, static} 1660 3570 0 0 0.2 0.2 {}
C {nfet.sym} 2100 3520 0 0 {name=Nenable_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 3490 0 1 {name=l401 lab=enable_b}
C {lab_pin.sym} 2080 3520 0 0 {name=l402 lab=en}
C {lab_pin.sym} 2120 3550 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 2120 3520 0 1 {name=l404 lab=vss}
T {2 fins, static} 2080 3570 0 0 0.2 0.2 {}
C {nfet.sym} 0 3740 0 0 {name=Ndisable_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3710 0 1 {name=l405 lab=nbias}
C {lab_pin.sym} -20 3740 0 0 {name=l406 lab=enable_b}
C {lab_pin.sym} 20 3770 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 20 3740 0 1 {name=l408 lab=vss}
T {2 fins, holds the DN mirror off} -20 3790 0 0 0.2 0.2 {}
C {nfet.sym} 420 3740 0 0 {name=Ndisable_sense model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 3710 0 1 {name=l409 lab=sense}
C {lab_pin.sym} 400 3740 0 0 {name=l410 lab=enable_b}
C {lab_pin.sym} 440 3770 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 440 3740 0 1 {name=l412 lab=vss}
T {2 fins, holds the sense pair off and ends R4 at vss} 400 3790 0 0 0.2 0.2 {}
C {nfet.sym} 840 3740 0 0 {name=Ndisable_buffer model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 3710 0 1 {name=l413 lab=buffer_nbias}
C {lab_pin.sym} 820 3740 0 0 {name=l414 lab=enable_b}
C {lab_pin.sym} 860 3770 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 860 3740 0 1 {name=l416 lab=vss}
T {2 fins, holds the buffer's NMOS tail off} 820 3790 0 0 0.2 0.2 {}
C {pfet.sym} 1260 3740 0 0 {name=Ndisable_fold_p_in model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 3770 0 1 {name=l417 lab=fold_p_in}
C {lab_pin.sym} 1240 3740 0 0 {name=l418 lab=en}
C {lab_pin.sym} 1280 3710 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 1280 3740 0 1 {name=l420 lab=vdd}
T {2 fins, folding mirror off} 1240 3790 0 0 0.2 0.2 {}
C {pfet.sym} 1680 3740 0 0 {name=Ndisable_fold_p_out model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 3770 0 1 {name=l421 lab=fold_p_out}
C {lab_pin.sym} 1660 3740 0 0 {name=l422 lab=en}
C {lab_pin.sym} 1700 3710 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 1700 3740 0 1 {name=l424 lab=vdd}
T {2 fins, summing diode off} 1660 3790 0 0 0.2 0.2 {}
C {nfet.sym} 2100 3740 0 0 {name=Ndisable_fold_n_in model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 3710 0 1 {name=l425 lab=fold_n_in}
C {lab_pin.sym} 2080 3740 0 0 {name=l426 lab=enable_b}
C {lab_pin.sym} 2120 3770 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 2120 3740 0 1 {name=l428 lab=vss}
T {2 fins, folding mirror off} 2080 3790 0 0 0.2 0.2 {}
C {nfet.sym} 0 3960 0 0 {name=Ndisable_fold_n_out model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 3930 0 1 {name=l429 lab=fold_n_out}
C {lab_pin.sym} -20 3960 0 0 {name=l430 lab=enable_b}
C {lab_pin.sym} 20 3990 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 20 3960 0 1 {name=l432 lab=vss}
T {2 fins, summing diode off} -20 4010 0 0 0.2 0.2 {}
C {pfet.sym} 420 3960 0 0 {name=Ndisable_first model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 3990 0 1 {name=l433 lab=first}
C {lab_pin.sym} 400 3960 0 0 {name=l434 lab=en}
C {lab_pin.sym} 440 3930 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 440 3960 0 1 {name=l436 lab=vdd}
T {2 fins: the output NMOS then holds dump at vss} 400 4010 0 0 0.2 0.2 {}
