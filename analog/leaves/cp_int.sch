v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/cp_int.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=upb}
C {ipin.sym} -200 40 0 0 {name=p2 lab=dn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vint}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ibias_int}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nref_up model=pmos_lvt nfin=96 l=40n}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias_int}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_int}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {96 fins at 40 nm, 0.42 uA a fin: low saturation voltage} -20 50 0 0 0.2 0.2 {}
C {pfet.sym} 420 0 0 0 {name=Nsource_up model=pmos_lvt nfin=96 l=40n}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=xup}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias_int}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {1:1 with its diode, saturated down to 0.2 V across it} 400 50 0 0 0.2 0.2 {}
C {pfet.sym} 840 0 0 0 {name=Ncopy model=pmos_lvt nfin=110 l=40n}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ibias_int}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {110 fins: the DN diode current plus what the correction takes} 820 50 0 0 0.2 0.2 {}
C {nfet.sym} 1260 0 0 0 {name=Nref_dn model=nmos_lvt nfin=96 l=40n}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {96 fins at 40 nm, 1:1 with the DN source} 1240 50 0 0 0.2 0.2 {}
C {nfet.sym} 1680 0 0 0 {name=Nsource_dn model=nmos_lvt nfin=96 l=40n}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=xdn}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {1:1 with its diode, saturated down to 0.18 V at vint 0.20 V} 1660 50 0 0 0.2 0.2 {}
C {pfet.sym} 2100 0 0 0 {name=Nsense_bias model=pmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibias_int}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {16 fins, 6.7 uA keeps the sense diode on at vint 0.20 V} 2080 50 0 0 0.2 0.2 {}
C {res.sym} 0 220 0 0 {name=R4 value=42k}
C {lab_pin.sym} 0 190 0 1 {name=l25 lab=dump}
C {lab_pin.sym} 0 250 0 1 {name=l26 lab=sense}
T {R4, 42k: delta V / R4 cancels the slope of Iup - Idn} -20 270 0 0 0.2 0.2 {}
C {nfet.sym} 420 220 0 0 {name=Nsense model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 440 190 0 1 {name=l27 lab=sense}
C {lab_pin.sym} 400 220 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 440 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 440 220 0 1 {name=l30 lab=vss}
T {8 fins, its Vgs follows the DN diode over corners} 400 270 0 0 0.2 0.2 {}
C {nfet.sym} 840 220 0 0 {name=Ncorrect model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 860 190 0 1 {name=l31 lab=nbias}
C {lab_pin.sym} 820 220 0 0 {name=l32 lab=sense}
C {lab_pin.sym} 860 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 860 220 0 1 {name=l34 lab=vss}
T {8 fins, 1:1 copy of the sense current out of nbias} 820 270 0 0 0.2 0.2 {}
C {pfet.sym} 1260 220 0 0 {name=Nup_inv_p model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1280 250 0 1 {name=l35 lab=up_inverted}
C {lab_pin.sym} 1240 220 0 0 {name=l36 lab=upb}
C {lab_pin.sym} 1280 190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l38 lab=vdd}
T {5/4 fins: delay matched to the pass gate on both edges} 1240 270 0 0 0.2 0.2 {}
C {nfet.sym} 1680 220 0 0 {name=Nup_inv_n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1700 190 0 1 {name=l39 lab=up_inverted}
C {lab_pin.sym} 1660 220 0 0 {name=l40 lab=upb}
C {lab_pin.sym} 1700 250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l42 lab=vss}
T {5/4 fins: delay matched to the pass gate on both edges} 1660 270 0 0 0.2 0.2 {}
C {nfet.sym} 2100 220 0 0 {name=Nup_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2120 190 0 1 {name=l43 lab=upb}
C {lab_pin.sym} 2080 220 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 2120 250 0 1 {name=l45 lab=up_passed}
C {lab_pin.sym} 2120 220 0 1 {name=l46 lab=vss}
T {1 N and 2 P fins: delay of the non-inverting path} 2080 270 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=Nup_pass_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=upb}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=up_passed}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=vdd}
T {1 N and 2 P fins: delay of the non-inverting path} -20 490 0 0 0.2 0.2 {}
C {pfet.sym} 420 440 0 0 {name=Nup_drive_vint_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 470 0 1 {name=l51 lab=up_gate_vint}
C {lab_pin.sym} 400 440 0 0 {name=l52 lab=up_inverted}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l54 lab=vdd}
T {2 P, 8 N fins: slow rise, so both UP switches overlap on} 400 490 0 0 0.2 0.2 {}
C {nfet.sym} 840 440 0 0 {name=Nup_drive_vint_n model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 860 410 0 1 {name=l55 lab=up_gate_vint}
C {lab_pin.sym} 820 440 0 0 {name=l56 lab=up_inverted}
C {lab_pin.sym} 860 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 860 440 0 1 {name=l58 lab=vss}
T {2 P, 8 N fins: slow rise, so both UP switches overlap on} 820 490 0 0 0.2 0.2 {}
C {pfet.sym} 1260 440 0 0 {name=Nup_drive_dump_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 470 0 1 {name=l59 lab=up_gate_dump}
C {lab_pin.sym} 1240 440 0 0 {name=l60 lab=up_passed}
C {lab_pin.sym} 1280 410 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 440 0 1 {name=l62 lab=vdd}
T {2 P, 8 N fins: slow rise, so both UP switches overlap on} 1240 490 0 0 0.2 0.2 {}
C {nfet.sym} 1680 440 0 0 {name=Nup_drive_dump_n model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1700 410 0 1 {name=l63 lab=up_gate_dump}
C {lab_pin.sym} 1660 440 0 0 {name=l64 lab=up_passed}
C {lab_pin.sym} 1700 470 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l66 lab=vss}
T {2 P, 8 N fins: slow rise, so both UP switches overlap on} 1660 490 0 0 0.2 0.2 {}
C {pfet.sym} 2100 440 0 0 {name=Ndn_inv_p model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 2120 470 0 1 {name=l67 lab=dn_inverted}
C {lab_pin.sym} 2080 440 0 0 {name=l68 lab=dn}
C {lab_pin.sym} 2120 410 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2120 440 0 1 {name=l70 lab=vdd}
T {5/4 fins: delay matched to the pass gate on both edges} 2080 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=Ndn_inv_n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=dn_inverted}
C {lab_pin.sym} -20 660 0 0 {name=l72 lab=dn}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l74 lab=vss}
T {5/4 fins: delay matched to the pass gate on both edges} -20 710 0 0 0.2 0.2 {}
C {nfet.sym} 420 660 0 0 {name=Ndn_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 440 630 0 1 {name=l75 lab=dn}
C {lab_pin.sym} 400 660 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 440 690 0 1 {name=l77 lab=dn_passed}
C {lab_pin.sym} 440 660 0 1 {name=l78 lab=vss}
T {1 N and 2 P fins: delay of the non-inverting path} 400 710 0 0 0.2 0.2 {}
C {pfet.sym} 840 660 0 0 {name=Ndn_pass_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 690 0 1 {name=l79 lab=dn}
C {lab_pin.sym} 820 660 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=dn_passed}
C {lab_pin.sym} 860 660 0 1 {name=l82 lab=vdd}
T {1 N and 2 P fins: delay of the non-inverting path} 820 710 0 0 0.2 0.2 {}
C {pfet.sym} 1260 660 0 0 {name=Ndn_drive_vint_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1280 690 0 1 {name=l83 lab=dn_gate_vint}
C {lab_pin.sym} 1240 660 0 0 {name=l84 lab=dn_inverted}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1280 660 0 1 {name=l86 lab=vdd}
T {8 P, 2 N fins: slow fall, so both DN switches overlap on} 1240 710 0 0 0.2 0.2 {}
C {nfet.sym} 1680 660 0 0 {name=Ndn_drive_vint_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 630 0 1 {name=l87 lab=dn_gate_vint}
C {lab_pin.sym} 1660 660 0 0 {name=l88 lab=dn_inverted}
C {lab_pin.sym} 1700 690 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l90 lab=vss}
T {8 P, 2 N fins: slow fall, so both DN switches overlap on} 1660 710 0 0 0.2 0.2 {}
C {pfet.sym} 2100 660 0 0 {name=Ndn_drive_dump_p model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 2120 690 0 1 {name=l91 lab=dn_gate_dump}
C {lab_pin.sym} 2080 660 0 0 {name=l92 lab=dn_passed}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2120 660 0 1 {name=l94 lab=vdd}
T {8 P, 2 N fins: slow fall, so both DN switches overlap on} 2080 710 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=Ndn_drive_dump_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 850 0 1 {name=l95 lab=dn_gate_dump}
C {lab_pin.sym} -20 880 0 0 {name=l96 lab=dn_passed}
C {lab_pin.sym} 20 910 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l98 lab=vss}
T {8 P, 2 N fins: slow fall, so both DN switches overlap on} -20 930 0 0 0.2 0.2 {}
C {pfet.sym} 420 880 0 0 {name=Nswitch_up_vint model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 440 910 0 1 {name=l99 lab=vint}
C {lab_pin.sym} 400 880 0 0 {name=l100 lab=up_gate_vint}
C {lab_pin.sym} 440 850 0 1 {name=l101 lab=xup}
C {lab_pin.sym} 440 880 0 1 {name=l102 lab=vdd}
T {24 fins: 20 mV drop at vint 0.45 V} 400 930 0 0 0.2 0.2 {}
C {pfet.sym} 840 880 0 0 {name=Nswitch_up_dump model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 860 910 0 1 {name=l103 lab=dump}
C {lab_pin.sym} 820 880 0 0 {name=l104 lab=up_gate_dump}
C {lab_pin.sym} 860 850 0 1 {name=l105 lab=xup}
C {lab_pin.sym} 860 880 0 1 {name=l106 lab=vdd}
T {24 fins, same as its pair} 820 930 0 0 0.2 0.2 {}
C {nfet.sym} 1260 880 0 0 {name=Nswitch_dn_vint model=nmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 1280 850 0 1 {name=l107 lab=vint}
C {lab_pin.sym} 1240 880 0 0 {name=l108 lab=dn_gate_vint}
C {lab_pin.sym} 1280 910 0 1 {name=l109 lab=xdn}
C {lab_pin.sym} 1280 880 0 1 {name=l110 lab=vss}
T {14 fins: balances DN charge at vint 0.20 V} 1240 930 0 0 0.2 0.2 {}
C {nfet.sym} 1680 880 0 0 {name=Nswitch_dn_dump model=nmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 1700 850 0 1 {name=l111 lab=dump}
C {lab_pin.sym} 1660 880 0 0 {name=l112 lab=dn_gate_dump}
C {lab_pin.sym} 1700 910 0 1 {name=l113 lab=xdn}
C {lab_pin.sym} 1700 880 0 1 {name=l114 lab=vss}
T {14 fins, same as its pair} 1660 930 0 0 0.2 0.2 {}
C {pfet.sym} 2100 880 0 0 {name=Nbuffer_bias_p model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 2120 910 0 1 {name=l115 lab=buffer_nbias}
C {lab_pin.sym} 2080 880 0 0 {name=l116 lab=ibias_int}
C {lab_pin.sym} 2120 850 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 880 0 1 {name=l118 lab=vdd}
T {24 fins, 10 uA into the tail diode} 2080 930 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=Nbuffer_bias_n model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 20 1070 0 1 {name=l119 lab=buffer_nbias}
C {lab_pin.sym} -20 1100 0 0 {name=l120 lab=buffer_nbias}
C {lab_pin.sym} 20 1130 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l122 lab=vss}
T {24 fins, tail diode} -20 1150 0 0 0.2 0.2 {}
C {nfet.sym} 420 1100 0 0 {name=Ntail_n model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 440 1070 0 1 {name=l123 lab=tail_n}
C {lab_pin.sym} 400 1100 0 0 {name=l124 lab=buffer_nbias}
C {lab_pin.sym} 440 1130 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l126 lab=vss}
T {24 fins, 10 uA tail} 400 1150 0 0 0.2 0.2 {}
C {nfet.sym} 840 1100 0 0 {name=Npair_n_in model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 860 1070 0 1 {name=l127 lab=fold_p_in}
C {lab_pin.sym} 820 1100 0 0 {name=l128 lab=vint}
C {lab_pin.sym} 860 1130 0 1 {name=l129 lab=tail_n}
C {lab_pin.sym} 860 1100 0 1 {name=l130 lab=vss}
T {32 fins, subthreshold: on from vint 0.3 V up} 820 1150 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1100 0 0 {name=Npair_n_out model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1280 1070 0 1 {name=l131 lab=fold_p_out}
C {lab_pin.sym} 1240 1100 0 0 {name=l132 lab=dump}
C {lab_pin.sym} 1280 1130 0 1 {name=l133 lab=tail_n}
C {lab_pin.sym} 1280 1100 0 1 {name=l134 lab=vss}
T {32 fins, matches its pair} 1240 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1680 1100 0 0 {name=Ntail_p model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 1700 1130 0 1 {name=l135 lab=tail_p}
C {lab_pin.sym} 1660 1100 0 0 {name=l136 lab=ibias_int}
C {lab_pin.sym} 1700 1070 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1700 1100 0 1 {name=l138 lab=vdd}
T {24 fins, 10 uA tail} 1660 1150 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1100 0 0 {name=Npair_p_in model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 2120 1130 0 1 {name=l139 lab=fold_n_in}
C {lab_pin.sym} 2080 1100 0 0 {name=l140 lab=vint}
C {lab_pin.sym} 2120 1070 0 1 {name=l141 lab=tail_p}
C {lab_pin.sym} 2120 1100 0 1 {name=l142 lab=vdd}
T {32 fins, subthreshold: on up to vint 0.35 V} 2080 1150 0 0 0.2 0.2 {}
C {pfet.sym} 0 1320 0 0 {name=Npair_p_out model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 1350 0 1 {name=l143 lab=fold_n_out}
C {lab_pin.sym} -20 1320 0 0 {name=l144 lab=dump}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=tail_p}
C {lab_pin.sym} 20 1320 0 1 {name=l146 lab=vdd}
T {32 fins, matches its pair} -20 1370 0 0 0.2 0.2 {}
C {pfet.sym} 420 1320 0 0 {name=Nfold_p_in model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 440 1350 0 1 {name=l147 lab=fold_p_in}
C {lab_pin.sym} 400 1320 0 0 {name=l148 lab=fold_p_in}
C {lab_pin.sym} 440 1290 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 440 1320 0 1 {name=l150 lab=vdd}
T {12 fins at 40 nm, folding mirror} 400 1370 0 0 0.2 0.2 {}
C {pfet.sym} 840 1320 0 0 {name=Nfold_p_cross model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 860 1350 0 1 {name=l151 lab=fold_n_out}
C {lab_pin.sym} 820 1320 0 0 {name=l152 lab=fold_p_in}
C {lab_pin.sym} 860 1290 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 860 1320 0 1 {name=l154 lab=vdd}
T {12 fins at 40 nm, folding mirror} 820 1370 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1320 0 0 {name=Nfold_n_in model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1280 1290 0 1 {name=l155 lab=fold_n_in}
C {lab_pin.sym} 1240 1320 0 0 {name=l156 lab=fold_n_in}
C {lab_pin.sym} 1280 1350 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l158 lab=vss}
T {12 fins at 40 nm, folding mirror} 1240 1370 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1320 0 0 {name=Nfold_n_cross model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 1700 1290 0 1 {name=l159 lab=fold_p_out}
C {lab_pin.sym} 1660 1320 0 0 {name=l160 lab=fold_n_in}
C {lab_pin.sym} 1700 1350 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1700 1320 0 1 {name=l162 lab=vss}
T {12 fins at 40 nm, folding mirror} 1660 1370 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1320 0 0 {name=Nfold_p_out model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 2120 1350 0 1 {name=l163 lab=fold_p_out}
C {lab_pin.sym} 2080 1320 0 0 {name=l164 lab=fold_p_out}
C {lab_pin.sym} 2120 1290 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2120 1320 0 1 {name=l166 lab=vdd}
T {12 fins at 40 nm, summing diode} 2080 1370 0 0 0.2 0.2 {}
C {pfet.sym} 0 1540 0 0 {name=Nfirst_up model=pmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 20 1570 0 1 {name=l167 lab=first}
C {lab_pin.sym} -20 1540 0 0 {name=l168 lab=fold_p_out}
C {lab_pin.sym} 20 1510 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l170 lab=vdd}
T {12 fins at 40 nm, first-stage output} -20 1590 0 0 0.2 0.2 {}
C {nfet.sym} 420 1540 0 0 {name=Nfold_n_out model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 440 1510 0 1 {name=l171 lab=fold_n_out}
C {lab_pin.sym} 400 1540 0 0 {name=l172 lab=fold_n_out}
C {lab_pin.sym} 440 1570 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l174 lab=vss}
T {12 fins at 40 nm, summing diode} 400 1590 0 0 0.2 0.2 {}
C {nfet.sym} 840 1540 0 0 {name=Nfirst_down model=nmos_lvt nfin=12 l=40n}
C {lab_pin.sym} 860 1510 0 1 {name=l175 lab=first}
C {lab_pin.sym} 820 1540 0 0 {name=l176 lab=fold_n_out}
C {lab_pin.sym} 860 1570 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 860 1540 0 1 {name=l178 lab=vss}
T {12 fins at 40 nm, first-stage output} 820 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1540 0 0 {name=Noutput_p model=pmos_lvt nfin=120 l=20n}
C {lab_pin.sym} 1280 1570 0 1 {name=l179 lab=dump}
C {lab_pin.sym} 1240 1540 0 0 {name=l180 lab=ibias_int}
C {lab_pin.sym} 1280 1510 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1280 1540 0 1 {name=l182 lab=vdd}
T {120 fins, 60 uA: sources Idn at ff} 1240 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1680 1540 0 0 {name=Noutput_n model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1700 1510 0 1 {name=l183 lab=dump}
C {lab_pin.sym} 1660 1540 0 0 {name=l184 lab=first}
C {lab_pin.sym} 1700 1570 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1700 1540 0 1 {name=l186 lab=vss}
T {32 fins: sinks 60 uA plus Iup at ff} 1660 1590 0 0 0.2 0.2 {}
C {cap.sym} 2100 1540 0 0 {name=Cmiller value=50f}
C {lab_pin.sym} 2100 1510 0 1 {name=l187 lab=first}
C {lab_pin.sym} 2100 1570 0 1 {name=l188 lab=dump}
T {50 fF: a 20 uA step settles in 0.5 ns, no overshoot} 2080 1590 0 0 0.2 0.2 {}
