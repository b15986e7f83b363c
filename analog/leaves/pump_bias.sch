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
C {pfet.sym} 1260 0 0 0 {name=Ntail_diode model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 1280 30 0 1 {name=l9 lab=tail_bias}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=tail_bias}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l12 lab=vdd}
T {4 fins, about 4 uA set by Rtail} 1240 50 0 0 0.2 0.2 {}
C {res.sym} 1680 0 0 0 {name=Rtail value=100k}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 lab=tail_bias}
C {lab_pin.sym} 1680 30 0 1 {name=l14 lab=tail_low}
T {100k, the tail needs no precision} 1660 50 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=Nenable_tail model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=tail_low}
C {lab_pin.sym} 2080 0 0 0 {name=l16 lab=en}
C {lab_pin.sym} 2120 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l18 lab=vss}
T {2 fins, off when disabled} 2080 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=Ntail model=pmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=amp_tail}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=tail_bias}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l22 lab=vdd}
T {8 fins, about 8 uA} -20 270 0 0 0.2 0.2 {}
C {pfet.sym} 420 220 0 0 {name=Npair_reference model=pmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 440 250 0 1 {name=l23 lab=amp_mirror}
C {lab_pin.sym} 400 220 0 0 {name=l24 lab=reference}
C {lab_pin.sym} 440 190 0 1 {name=l25 lab=amp_tail}
C {lab_pin.sym} 440 220 0 1 {name=l26 lab=vdd}
T {16 fins at 40 nm, input common mode 0.2 V} 400 270 0 0 0.2 0.2 {}
C {pfet.sym} 840 220 0 0 {name=Npair_feedback model=pmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 860 250 0 1 {name=l27 lab=amp_out}
C {lab_pin.sym} 820 220 0 0 {name=l28 lab=feedback}
C {lab_pin.sym} 860 190 0 1 {name=l29 lab=amp_tail}
C {lab_pin.sym} 860 220 0 1 {name=l30 lab=vdd}
T {16 fins at 40 nm, matches its pair} 820 270 0 0 0.2 0.2 {}
C {nfet.sym} 1260 220 0 0 {name=Nload_diode model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1280 190 0 1 {name=l31 lab=amp_mirror}
C {lab_pin.sym} 1240 220 0 0 {name=l32 lab=amp_mirror}
C {lab_pin.sym} 1280 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1280 220 0 1 {name=l34 lab=vss}
T {8 fins at 40 nm, mirror load} 1240 270 0 0 0.2 0.2 {}
C {nfet.sym} 1680 220 0 0 {name=Nload_out model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 1700 190 0 1 {name=l35 lab=amp_out}
C {lab_pin.sym} 1660 220 0 0 {name=l36 lab=amp_mirror}
C {lab_pin.sym} 1700 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l38 lab=vss}
T {8 fins at 40 nm, mirror load} 1660 270 0 0 0.2 0.2 {}
C {cap.sym} 2100 220 0 0 {name=Ccompensation value=0.5p}
C {lab_pin.sym} 2100 190 0 1 {name=l39 lab=amp_out}
C {lab_pin.sym} 2100 250 0 1 {name=l40 lab=vss}
T {0.5 pF, dominant pole of the loop} 2080 270 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=Npass model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=loop_diode}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=amp_out}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vss}
T {8 fins at 40 nm, 10 uA} -20 490 0 0 0.2 0.2 {}
C {pfet.sym} 420 440 0 0 {name=Nloop_diode model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 440 470 0 1 {name=l45 lab=loop_diode}
C {lab_pin.sym} 400 440 0 0 {name=l46 lab=loop_diode}
C {lab_pin.sym} 440 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l48 lab=vdd}
T {24 fins at 40 nm, 10 uA} 400 490 0 0 0.2 0.2 {}
C {pfet.sym} 840 440 0 0 {name=Nloop_mirror model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 860 470 0 1 {name=l49 lab=feedback}
C {lab_pin.sym} 820 440 0 0 {name=l50 lab=loop_diode}
C {lab_pin.sym} 860 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 860 440 0 1 {name=l52 lab=vdd}
T {24 fins at 40 nm, 10 uA into R0} 820 490 0 0 0.2 0.2 {}
C {res.sym} 1260 440 0 0 {name=R0 value=20k}
C {lab_pin.sym} 1260 410 0 1 {name=l53 lab=feedback}
C {lab_pin.sym} 1260 470 0 1 {name=l54 lab=vss}
T {20k: 2/7 vdd / R0, so Ip Rp carries no resistor spread} 1240 490 0 0 0.2 0.2 {}
C {pfet.sym} 1680 440 0 0 {name=Noutput_mirror model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} 1700 470 0 1 {name=l55 lab=output_bias}
C {lab_pin.sym} 1660 440 0 0 {name=l56 lab=loop_diode}
C {lab_pin.sym} 1700 410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1700 440 0 1 {name=l58 lab=vdd}
T {24 fins at 40 nm, 10 uA} 1660 490 0 0 0.2 0.2 {}
C {nfet.sym} 2100 440 0 0 {name=Noutput_diode model=nmos_lvt nfin=10 l=40n}
C {lab_pin.sym} 2120 410 0 1 {name=l59 lab=output_bias}
C {lab_pin.sym} 2080 440 0 0 {name=l60 lab=output_bias}
C {lab_pin.sym} 2120 470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2120 440 0 1 {name=l62 lab=vss}
T {10 fins at 40 nm, 10 uA} 2080 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=Noutput_int model=nmos_lvt nfin=38 l=40n}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=ibias_int}
C {lab_pin.sym} -20 660 0 0 {name=l64 lab=output_bias}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l66 lab=vss}
T {38 fins: 40 uA, less 5 percent for its higher drain voltage} -20 710 0 0 0.2 0.2 {}
C {nfet.sym} 420 660 0 0 {name=Noutput_prop model=nmos_lvt nfin=25 l=40n}
C {lab_pin.sym} 440 630 0 1 {name=l67 lab=ibias_prop}
C {lab_pin.sym} 400 660 0 0 {name=l68 lab=output_bias}
C {lab_pin.sym} 440 690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l70 lab=vss}
T {25 fins: 26 uA, two units of the proportional pump} 400 710 0 0 0.2 0.2 {}
C {pfet.sym} 840 660 0 0 {name=Nenable_inv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 690 0 1 {name=l71 lab=enable_b}
C {lab_pin.sym} 820 660 0 0 {name=l72 lab=en}
C {lab_pin.sym} 860 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860 660 0 1 {name=l74 lab=vdd}
T {2 fins, static} 820 710 0 0 0.2 0.2 {}
C {nfet.sym} 1260 660 0 0 {name=Nenable_inv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 630 0 1 {name=l75 lab=enable_b}
C {lab_pin.sym} 1240 660 0 0 {name=l76 lab=en}
C {lab_pin.sym} 1280 690 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l78 lab=vss}
T {2 fins, static} 1240 710 0 0 0.2 0.2 {}
C {nfet.sym} 1680 660 0 0 {name=Ndisable_amp model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1700 630 0 1 {name=l79 lab=amp_out}
C {lab_pin.sym} 1660 660 0 0 {name=l80 lab=enable_b}
C {lab_pin.sym} 1700 690 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l82 lab=vss}
T {2 fins, static} 1660 710 0 0 0.2 0.2 {}
C {pfet.sym} 2100 660 0 0 {name=Ndisable_loop model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2120 690 0 1 {name=l83 lab=loop_diode}
C {lab_pin.sym} 2080 660 0 0 {name=l84 lab=en}
C {lab_pin.sym} 2120 630 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2120 660 0 1 {name=l86 lab=vdd}
T {2 fins, static} 2080 710 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=Ndisable_out model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 850 0 1 {name=l87 lab=output_bias}
C {lab_pin.sym} -20 880 0 0 {name=l88 lab=enable_b}
C {lab_pin.sym} 20 910 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l90 lab=vss}
T {2 fins, static} -20 930 0 0 0.2 0.2 {}
C {pfet.sym} 420 880 0 0 {name=Ndisable_int model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 440 910 0 1 {name=l91 lab=ibias_int}
C {lab_pin.sym} 400 880 0 0 {name=l92 lab=en}
C {lab_pin.sym} 440 850 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l94 lab=vdd}
T {2 fins, turns the integral pump's sources fully off} 400 930 0 0 0.2 0.2 {}
C {pfet.sym} 840 880 0 0 {name=Ndisable_prop model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 910 0 1 {name=l95 lab=ibias_prop}
C {lab_pin.sym} 820 880 0 0 {name=l96 lab=en}
C {lab_pin.sym} 860 850 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l98 lab=vdd}
T {2 fins, turns the proportional pump's sources fully off} 820 930 0 0 0.2 0.2 {}
