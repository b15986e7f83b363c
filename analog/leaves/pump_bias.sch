v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/pump_bias.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ibias_int}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ibias_prop}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {res.sym} 0 0 0 0 {name=Rdivider_top value=500k}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=reference}
T {2/7 of vdd at the reference, 1 uA} -20 50 0 0 0.2 0.2 {}
C {res.sym} 420 0 0 0 {name=Rdivider_bottom value=200k}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=reference}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=divider_low}
T {2/7 of vdd at the reference, 1 uA} 400 50 0 0 0.2 0.2 {}
C {nfet.sym} 840 0 0 0 {name=Nenable_divider model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 -30 0 1 {name=l5 lab=divider_low}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=vss}
T {2 fins, off when disabled} 820 50 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=Ntail_diode_1 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1280 30 0 1 {name=l9 lab=tail_diode_stack1}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=tail_bias}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l12 lab=vdd}
T {4 fins, about 4 uA set by Rtail} 1240 50 0 0 0.2 0.2 {}
C {pfet.sym} 1680 0 0 0 {name=Ntail_diode_2 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=tail_bias}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=tail_bias}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=tail_diode_stack1}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=vdd}
T {4 fins, about 4 uA set by Rtail} 1660 50 0 0 0.2 0.2 {}
C {res.sym} 2100 0 0 0 {name=Rtail value=100k}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=tail_bias}
C {lab_pin.sym} 2100 30 0 1 {name=l18 lab=tail_low}
T {100k, the tail needs no precision} 2080 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=Nenable_tail model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=tail_low}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=en}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l22 lab=vss}
T {2 fins, off when disabled} -20 270 0 0 0.2 0.2 {}
C {pfet.sym} 420 220 0 0 {name=Ntail_1 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 440 250 0 1 {name=l23 lab=tail_stack1}
C {lab_pin.sym} 400 220 0 0 {name=l24 lab=tail_bias}
C {lab_pin.sym} 440 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l26 lab=vdd}
T {8 fins, about 8 uA} 400 270 0 0 0.2 0.2 {}
C {pfet.sym} 840 220 0 0 {name=Ntail_2 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 860 250 0 1 {name=l27 lab=amp_tail}
C {lab_pin.sym} 820 220 0 0 {name=l28 lab=tail_bias}
C {lab_pin.sym} 860 190 0 1 {name=l29 lab=tail_stack1}
C {lab_pin.sym} 860 220 0 1 {name=l30 lab=vdd}
T {8 fins, about 8 uA} 820 270 0 0 0.2 0.2 {}
C {pfet.sym} 1260 220 0 0 {name=Npair_reference_1 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1280 250 0 1 {name=l31 lab=pair_reference_stack1}
C {lab_pin.sym} 1240 220 0 0 {name=l32 lab=reference}
C {lab_pin.sym} 1280 190 0 1 {name=l33 lab=amp_tail}
C {lab_pin.sym} 1280 220 0 1 {name=l34 lab=vdd}
T {16 fins a device, input common mode 0.2 V} 1240 270 0 0 0.2 0.2 {}
C {pfet.sym} 1680 220 0 0 {name=Npair_reference_2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1700 250 0 1 {name=l35 lab=amp_mirror}
C {lab_pin.sym} 1660 220 0 0 {name=l36 lab=reference}
C {lab_pin.sym} 1700 190 0 1 {name=l37 lab=pair_reference_stack1}
C {lab_pin.sym} 1700 220 0 1 {name=l38 lab=vdd}
T {16 fins a device, input common mode 0.2 V} 1660 270 0 0 0.2 0.2 {}
C {pfet.sym} 2100 220 0 0 {name=Npair_feedback_1 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 2120 250 0 1 {name=l39 lab=pair_feedback_stack1}
C {lab_pin.sym} 2080 220 0 0 {name=l40 lab=feedback}
C {lab_pin.sym} 2120 190 0 1 {name=l41 lab=amp_tail}
C {lab_pin.sym} 2120 220 0 1 {name=l42 lab=vdd}
T {16 fins a device, matches its pair} 2080 270 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=Npair_feedback_2 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=amp_out}
C {lab_pin.sym} -20 440 0 0 {name=l44 lab=feedback}
C {lab_pin.sym} 20 410 0 1 {name=l45 lab=pair_feedback_stack1}
C {lab_pin.sym} 20 440 0 1 {name=l46 lab=vdd}
T {16 fins a device, matches its pair} -20 490 0 0 0.2 0.2 {}
C {nfet.sym} 420 440 0 0 {name=Nload_diode_1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 440 410 0 1 {name=l47 lab=load_diode_stack1}
C {lab_pin.sym} 400 440 0 0 {name=l48 lab=amp_mirror}
C {lab_pin.sym} 440 470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l50 lab=vss}
T {8 fins a device, mirror load} 400 490 0 0 0.2 0.2 {}
C {nfet.sym} 840 440 0 0 {name=Nload_diode_2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 860 410 0 1 {name=l51 lab=amp_mirror}
C {lab_pin.sym} 820 440 0 0 {name=l52 lab=amp_mirror}
C {lab_pin.sym} 860 470 0 1 {name=l53 lab=load_diode_stack1}
C {lab_pin.sym} 860 440 0 1 {name=l54 lab=vss}
T {8 fins a device, mirror load} 820 490 0 0 0.2 0.2 {}
C {nfet.sym} 1260 440 0 0 {name=Nload_out_1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1280 410 0 1 {name=l55 lab=load_out_stack1}
C {lab_pin.sym} 1240 440 0 0 {name=l56 lab=amp_mirror}
C {lab_pin.sym} 1280 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l58 lab=vss}
T {8 fins a device, mirror load} 1240 490 0 0 0.2 0.2 {}
C {nfet.sym} 1680 440 0 0 {name=Nload_out_2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1700 410 0 1 {name=l59 lab=amp_out}
C {lab_pin.sym} 1660 440 0 0 {name=l60 lab=amp_mirror}
C {lab_pin.sym} 1700 470 0 1 {name=l61 lab=load_out_stack1}
C {lab_pin.sym} 1700 440 0 1 {name=l62 lab=vss}
T {8 fins a device, mirror load} 1660 490 0 0 0.2 0.2 {}
C {cap.sym} 2100 440 0 0 {name=Ccompensation value=0.5p}
C {lab_pin.sym} 2100 410 0 1 {name=l63 lab=amp_out}
C {lab_pin.sym} 2100 470 0 1 {name=l64 lab=vss}
T {0.5 pF, dominant pole of the loop} 2080 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=Npass_1 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=pass_stack1}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=amp_out}
C {lab_pin.sym} 20 690 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l68 lab=vss}
T {8 fins a device, 10 uA} -20 710 0 0 0.2 0.2 {}
C {nfet.sym} 420 660 0 0 {name=Npass_2 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 440 630 0 1 {name=l69 lab=loop_diode}
C {lab_pin.sym} 400 660 0 0 {name=l70 lab=amp_out}
C {lab_pin.sym} 440 690 0 1 {name=l71 lab=pass_stack1}
C {lab_pin.sym} 440 660 0 1 {name=l72 lab=vss}
T {8 fins a device, 10 uA} 400 710 0 0 0.2 0.2 {}
C {pfet.sym} 840 660 0 0 {name=Nloop_diode_1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 690 0 1 {name=l73 lab=loop_diode_stack1}
C {lab_pin.sym} 820 660 0 0 {name=l74 lab=loop_diode}
C {lab_pin.sym} 860 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 860 660 0 1 {name=l76 lab=vdd}
T {24 fins a device, 10 uA} 820 710 0 0 0.2 0.2 {}
C {pfet.sym} 1260 660 0 0 {name=Nloop_diode_2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1280 690 0 1 {name=l77 lab=loop_diode}
C {lab_pin.sym} 1240 660 0 0 {name=l78 lab=loop_diode}
C {lab_pin.sym} 1280 630 0 1 {name=l79 lab=loop_diode_stack1}
C {lab_pin.sym} 1280 660 0 1 {name=l80 lab=vdd}
T {24 fins a device, 10 uA} 1240 710 0 0 0.2 0.2 {}
C {pfet.sym} 1680 660 0 0 {name=Nloop_mirror_1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1700 690 0 1 {name=l81 lab=loop_mirror_stack1}
C {lab_pin.sym} 1660 660 0 0 {name=l82 lab=loop_diode}
C {lab_pin.sym} 1700 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1700 660 0 1 {name=l84 lab=vdd}
T {24 fins a device, 10 uA into R0} 1660 710 0 0 0.2 0.2 {}
C {pfet.sym} 2100 660 0 0 {name=Nloop_mirror_2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 2120 690 0 1 {name=l85 lab=feedback}
C {lab_pin.sym} 2080 660 0 0 {name=l86 lab=loop_diode}
C {lab_pin.sym} 2120 630 0 1 {name=l87 lab=loop_mirror_stack1}
C {lab_pin.sym} 2120 660 0 1 {name=l88 lab=vdd}
T {24 fins a device, 10 uA into R0} 2080 710 0 0 0.2 0.2 {}
C {res.sym} 0 880 0 0 {name=R0 value=20k}
C {lab_pin.sym} 0 850 0 1 {name=l89 lab=feedback}
C {lab_pin.sym} 0 910 0 1 {name=l90 lab=vss}
T {20k: 2/7 vdd / R0, so Ip Rp carries no resistor spread} -20 930 0 0 0.2 0.2 {}
C {pfet.sym} 420 880 0 0 {name=Noutput_mirror_1 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 910 0 1 {name=l91 lab=output_mirror_stack1}
C {lab_pin.sym} 400 880 0 0 {name=l92 lab=loop_diode}
C {lab_pin.sym} 440 850 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l94 lab=vdd}
T {24 fins a device, 10 uA} 400 930 0 0 0.2 0.2 {}
C {pfet.sym} 840 880 0 0 {name=Noutput_mirror_2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 910 0 1 {name=l95 lab=output_bias}
C {lab_pin.sym} 820 880 0 0 {name=l96 lab=loop_diode}
C {lab_pin.sym} 860 850 0 1 {name=l97 lab=output_mirror_stack1}
C {lab_pin.sym} 860 880 0 1 {name=l98 lab=vdd}
T {24 fins a device, 10 uA} 820 930 0 0 0.2 0.2 {}
C {nfet.sym} 1260 880 0 0 {name=Noutput_diode_1 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1280 850 0 1 {name=l99 lab=output_diode_stack1}
C {lab_pin.sym} 1240 880 0 0 {name=l100 lab=output_bias}
C {lab_pin.sym} 1280 910 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l102 lab=vss}
T {10 fins a device, 10 uA} 1240 930 0 0 0.2 0.2 {}
C {nfet.sym} 1680 880 0 0 {name=Noutput_diode_2 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1700 850 0 1 {name=l103 lab=output_bias}
C {lab_pin.sym} 1660 880 0 0 {name=l104 lab=output_bias}
C {lab_pin.sym} 1700 910 0 1 {name=l105 lab=output_diode_stack1}
C {lab_pin.sym} 1700 880 0 1 {name=l106 lab=vss}
T {10 fins a device, 10 uA} 1660 930 0 0 0.2 0.2 {}
C {nfet.sym} 2100 880 0 0 {name=Noutput_int_1 model=nmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 2120 850 0 1 {name=l107 lab=output_int_stack1}
C {lab_pin.sym} 2080 880 0 0 {name=l108 lab=output_bias}
C {lab_pin.sym} 2120 910 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2120 880 0 1 {name=l110 lab=vss}
T {38 fins: 40 uA, less 5 percent for its higher drain voltage} 2080 930 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=Noutput_int_2 model=nmos_lvt nfin=38 l=20n}
C {lab_pin.sym} 20 1070 0 1 {name=l111 lab=ibias_int}
C {lab_pin.sym} -20 1100 0 0 {name=l112 lab=output_bias}
C {lab_pin.sym} 20 1130 0 1 {name=l113 lab=output_int_stack1}
C {lab_pin.sym} 20 1100 0 1 {name=l114 lab=vss}
T {38 fins: 40 uA, less 5 percent for its higher drain voltage} -20 1150 0 0 0.2 0.2 {}
C {nfet.sym} 420 1100 0 0 {name=Noutput_prop_1 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 440 1070 0 1 {name=l115 lab=output_prop_stack1}
C {lab_pin.sym} 400 1100 0 0 {name=l116 lab=output_bias}
C {lab_pin.sym} 440 1130 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l118 lab=vss}
T {25 fins: 26 uA, two units of the proportional pump} 400 1150 0 0 0.2 0.2 {}
C {nfet.sym} 840 1100 0 0 {name=Noutput_prop_2 model=nmos_lvt nfin=25 l=20n}
C {lab_pin.sym} 860 1070 0 1 {name=l119 lab=ibias_prop}
C {lab_pin.sym} 820 1100 0 0 {name=l120 lab=output_bias}
C {lab_pin.sym} 860 1130 0 1 {name=l121 lab=output_prop_stack1}
C {lab_pin.sym} 860 1100 0 1 {name=l122 lab=vss}
T {25 fins: 26 uA, two units of the proportional pump} 820 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1100 0 0 {name=Nenable_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1130 0 1 {name=l123 lab=enable_b}
C {lab_pin.sym} 1240 1100 0 0 {name=l124 lab=en}
C {lab_pin.sym} 1280 1070 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1280 1100 0 1 {name=l126 lab=vdd}
T {2 fins, static} 1240 1150 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1100 0 0 {name=Nenable_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 1070 0 1 {name=l127 lab=enable_b}
C {lab_pin.sym} 1660 1100 0 0 {name=l128 lab=en}
C {lab_pin.sym} 1700 1130 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1700 1100 0 1 {name=l130 lab=vss}
T {2 fins, static} 1660 1150 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1100 0 0 {name=Ndisable_amp model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 1070 0 1 {name=l131 lab=amp_out}
C {lab_pin.sym} 2080 1100 0 0 {name=l132 lab=enable_b}
C {lab_pin.sym} 2120 1130 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2120 1100 0 1 {name=l134 lab=vss}
T {2 fins, static} 2080 1150 0 0 0.2 0.2 {}
C {pfet.sym} 0 1320 0 0 {name=Ndisable_loop model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1350 0 1 {name=l135 lab=loop_diode}
C {lab_pin.sym} -20 1320 0 0 {name=l136 lab=en}
C {lab_pin.sym} 20 1290 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l138 lab=vdd}
T {2 fins, static} -20 1370 0 0 0.2 0.2 {}
C {nfet.sym} 420 1320 0 0 {name=Ndisable_out model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 1290 0 1 {name=l139 lab=output_bias}
C {lab_pin.sym} 400 1320 0 0 {name=l140 lab=enable_b}
C {lab_pin.sym} 440 1350 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 440 1320 0 1 {name=l142 lab=vss}
T {2 fins, static} 400 1370 0 0 0.2 0.2 {}
C {pfet.sym} 840 1320 0 0 {name=Ndisable_int model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 1350 0 1 {name=l143 lab=ibias_int}
C {lab_pin.sym} 820 1320 0 0 {name=l144 lab=en}
C {lab_pin.sym} 860 1290 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 860 1320 0 1 {name=l146 lab=vdd}
T {2 fins, turns the integral pump's sources fully off} 820 1370 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1320 0 0 {name=Ndisable_prop model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1350 0 1 {name=l147 lab=ibias_prop}
C {lab_pin.sym} 1240 1320 0 0 {name=l148 lab=en}
C {lab_pin.sym} 1280 1290 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1280 1320 0 1 {name=l150 lab=vdd}
T {2 fins, turns the proportional pump's sources fully off} 1240 1370 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1320 0 0 {name=Ndisable_tail model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 1350 0 1 {name=l151 lab=tail_bias}
C {lab_pin.sym} 1660 1320 0 0 {name=l152 lab=en}
C {lab_pin.sym} 1700 1290 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1700 1320 0 1 {name=l154 lab=vdd}
T {2 fins, holds the tail diode and the tail off} 1660 1370 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1320 0 0 {name=Ndisable_pair model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 1290 0 1 {name=l155 lab=amp_tail}
C {lab_pin.sym} 2080 1320 0 0 {name=l156 lab=enable_b}
C {lab_pin.sym} 2120 1350 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2120 1320 0 1 {name=l158 lab=vss}
T {2 fins, grounds the input pair's sources} 2080 1370 0 0 0.2 0.2 {}
C {nfet.sym} 0 1540 0 0 {name=Ndisable_mirror model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1510 0 1 {name=l159 lab=amp_mirror}
C {lab_pin.sym} -20 1540 0 0 {name=l160 lab=enable_b}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l162 lab=vss}
T {2 fins, holds the load mirror off} -20 1590 0 0 0.2 0.2 {}
