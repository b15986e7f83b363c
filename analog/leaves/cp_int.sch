v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch drive} 290 -1185 0 0 0.3 0.3 {}
T {Compensation} -50 -1185 0 0 0.3 0.3 {}
T {Sources} 700 -1185 0 0 0.3 0.3 {}
T {Steering switches} 1000 -1185 0 0 0.3 0.3 {}
C {ipin.sym} 320 -680 0 0 {name=p1 lab=upb}
C {ipin.sym} 320 -440 0 0 {name=p2 lab=dn}
C {ipin.sym} -460 -1070 0 0 {name=p3 lab=en}
C {iopin.sym} 1460 -560 0 0 {name=p4 lab=vint}
C {iopin.sym} 560 -1040 0 1 {name=p5 lab=ibias_int}
C {iopin.sym} -500 -1200 0 1 {name=p6 lab=vdd}
C {iopin.sym} -500 80 0 1 {name=p7 lab=vss}
N -500 -1200 1800 -1200 {lab=vdd}
N -500 80 1800 80 {lab=vss}
C {pstack6.sym} 680 -1100 0 1 {name=xref_up fins=288}
N 660 -1200 660 -1130 {lab=vdd}
N 660 -1130 660 -1100 {lab=vdd}
N 660 -1070 660 -1040 {lab=ibias_int}
N 660 -1040 760 -1040 {lab=ibias_int}
N 760 -1040 760 -1100 {lab=ibias_int}
N 660 -1040 560 -1040 {lab=ibias_int}
N 700 -1100 760 -1100 {lab=ibias_int}
N 760 -1100 820 -1100 {lab=ibias_int}
T {0.14 uA a fin,
subthreshold} 580 -1010 0 0 0.2 0.2 {}
C {pstack6.sym} 840 -1100 0 0 {name=xsource_up fins=288}
N 860 -1200 860 -1130 {lab=vdd}
N 860 -1130 860 -1100 {lab=vdd}
N 860 -1070 860 -800 {lab=xup}
T {1:1, saturated
down to 0.2 V} 890 -1090 0 0 0.2 0.2 {}
C {pstack6.sym} 220 -1100 0 0 {name=xcopy fins=333}
N 240 -1200 240 -1130 {lab=vdd}
N 240 -1130 240 -1100 {lab=vdd}
N 240 -1070 240 -100 {lab=nbias}
N 240 -100 240 -50 {lab=nbias}
T {DN diode current
plus the correction} 260 -1060 0 0 0.2 0.2 {}
C {nstack6.sym} 680 -20 0 1 {name=xref_dn fins=288}
N 660 -50 660 -100 {lab=nbias}
N 240 -100 440 -100 {lab=nbias}
N 440 -100 660 -100 {lab=nbias}
N 660 -100 740 -100 {lab=nbias}
N 740 -100 740 -20 {lab=nbias}
N 700 -20 740 -20 {lab=nbias}
N 740 -20 820 -20 {lab=nbias}
N 660 -20 660 10 {lab=vss}
N 660 10 660 80 {lab=vss}
C {lab_wire.sym} 380 -100 0 0 {name=l3 lab=nbias}
C {nstack6.sym} 840 -20 0 0 {name=xsource_dn fins=288}
N 860 -50 860 -340 {lab=xdn}
N 860 -20 860 10 {lab=vss}
N 860 10 860 80 {lab=vss}
T {1:1, saturated
down to 0.18 V} 890 -10 0 0 0.2 0.2 {}
C {pstack6.sym} -60 -1100 0 1 {name=xsense_bias fins=48}
N -80 -1200 -80 -1130 {lab=vdd}
N -80 -1130 -80 -1100 {lab=vdd}
N -80 -1070 -80 -640 {lab=sense}
N -80 -640 -80 -100 {lab=sense}
N -80 -100 -80 -80 {lab=sense}
N -80 -80 -80 -50 {lab=sense}
N -40 -1100 80 -1100 {lab=ibias_int}
N 80 -1100 200 -1100 {lab=ibias_int}
C {lab_wire.sym} 140 -1100 0 0 {name=l4 lab=ibias_int}
T {6.7 uA: sense diode
on at vint 0.20 V} -60 -1060 0 0 0.2 0.2 {}
C {res.sym} 60 -580 2 0 {name=R4 value=130k}
N 60 -610 60 -640 {lab=sense}
N 60 -640 -80 -640 {lab=sense}
N 60 -550 60 -520 {lab=dump}
C {lab_pin.sym} 60 -520 0 1 {name=l5 lab=dump}
T {cancels the slope
of Iup - Idn} 90 -600 0 0 0.2 0.2 {}
C {nstack6.sym} -60 -20 0 1 {name=xsense fins=24}
N -80 -20 -80 10 {lab=vss}
N -80 10 -80 80 {lab=vss}
N -80 -80 80 -80 {lab=sense}
N 80 -80 80 -20 {lab=sense}
N -40 -20 80 -20 {lab=sense}
N 80 -20 200 -20 {lab=sense}
C {lab_wire.sym} 40 -80 0 0 {name=l6 lab=sense}
C {nstack6.sym} 220 -20 0 0 {name=xcorrect fins=24}
N 240 -20 240 10 {lab=vss}
N 240 10 240 80 {lab=vss}
T {Vgs follows the DN diode,
1:1 copy out of nbias} -60 -170 0 0 0.2 0.2 {}
C {cp_int_drive.sym} 440 -680 0 0 {name=xup_drive pull_up=2 pull_down=8}
N 320 -680 360 -680 {lab=upb}
N 440 -760 440 -1200 {lab=vdd}
C {lab_pin.sym} 440 -600 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 -700 0 1 {name=l8 lab=up_gate_vint}
C {lab_pin.sym} 520 -660 0 1 {name=l9 lab=up_gate_dump}
T {slow rise: both UP
switches overlap on} 300 -610 0 0 0.2 0.2 {}
C {cp_int_drive.sym} 440 -440 0 0 {name=xdn_drive pull_up=8 pull_down=2}
N 320 -440 360 -440 {lab=dn}
C {lab_pin.sym} 440 -520 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 440 -360 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 520 -460 0 1 {name=l11 lab=dn_gate_vint}
C {lab_pin.sym} 520 -420 0 1 {name=l30 lab=dn_gate_dump}
T {slow fall: both DN
switches overlap on} 300 -370 0 0 0.2 0.2 {}
C {pfet.sym} 1280 -700 0 0 {name=Nswitch_up_vint model=pmos_lvt nfin=18 l=20n}
C {lab_pin.sym} 1260 -700 0 0 {name=l13 lab=up_gate_vint}
N 1300 -700 1340 -700 {lab=vdd}
N 1340 -700 1340 -680 {lab=vdd}
C {lab_pin.sym} 1340 -680 0 1 {name=l14 lab=vdd}
N 1300 -730 1300 -800 {lab=xup}
N 1300 -670 1300 -560 {lab=vint}
N 1300 -560 1300 -450 {lab=vint}
N 1300 -560 1460 -560 {lab=vint}
C {pfet.sym} 1000 -700 0 0 {name=Nswitch_up_dump model=pmos_lvt nfin=18 l=20n}
C {lab_pin.sym} 980 -700 0 0 {name=l15 lab=up_gate_dump}
N 1020 -700 1060 -700 {lab=vdd}
N 1060 -700 1060 -680 {lab=vdd}
C {lab_pin.sym} 1060 -680 0 1 {name=l16 lab=vdd}
N 860 -800 1020 -800 {lab=xup}
N 1020 -800 1300 -800 {lab=xup}
N 1020 -800 1020 -730 {lab=xup}
C {lab_wire.sym} 1180 -800 0 0 {name=l17 lab=xup}
N 1020 -670 1020 -560 {lab=dump}
N 1020 -560 1020 -450 {lab=dump}
N 1020 -560 1100 -560 {lab=dump}
C {lab_pin.sym} 1100 -560 0 1 {name=l18 lab=dump}
T {20 mV drop at vint 0.45 V} 1060 -850 0 0 0.2 0.2 {}
C {nfet.sym} 1280 -420 0 0 {name=Nswitch_dn_vint model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1260 -420 0 0 {name=l19 lab=dn_gate_vint}
N 1300 -420 1340 -420 {lab=vss}
N 1340 -420 1340 -400 {lab=vss}
C {lab_pin.sym} 1340 -400 0 1 {name=l20 lab=vss}
N 1300 -390 1300 -340 {lab=xdn}
C {nfet.sym} 1000 -420 0 0 {name=Nswitch_dn_dump model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 980 -420 0 0 {name=l21 lab=dn_gate_dump}
N 1020 -420 1060 -420 {lab=vss}
N 1060 -420 1060 -400 {lab=vss}
C {lab_pin.sym} 1060 -400 0 1 {name=l22 lab=vss}
N 860 -340 1020 -340 {lab=xdn}
N 1020 -340 1300 -340 {lab=xdn}
N 1020 -390 1020 -340 {lab=xdn}
C {lab_wire.sym} 1180 -340 0 0 {name=l23 lab=xdn}
T {balance DN charge at vint 0.20 V} 1060 -300 0 0 0.2 0.2 {}
T {Dump buffer} 1620 -1185 0 0 0.3 0.3 {}
C {cp_int_buffer.sym} 1640 -780 0 0 {name=xbuffer}
C {lab_pin.sym} 1540 -820 0 0 {name=l24 lab=vint}
C {lab_pin.sym} 1540 -740 0 0 {name=l25 lab=ibias_int}
C {lab_pin.sym} 1740 -780 0 1 {name=l26 lab=dump}
N 1640 -680 1640 -640 {lab=en}
C {lab_pin.sym} 1640 -640 0 1 {name=l27 lab=en}
N 1680 -680 1680 -600 {lab=enable_b}
C {lab_pin.sym} 1680 -600 0 1 {name=l28 lab=enable_b}
N 1600 -880 1600 -1200 {lab=vdd}
N 1600 -680 1600 80 {lab=vss}
T {Enable} -480 -1185 0 0 0.3 0.3 {}
C {pfet.sym} -360 -1100 0 0 {name=Nenable_inv_p model=pmos_lvt nfin=2 l=20n}
N -340 -1200 -340 -1130 {lab=vdd}
N -340 -1130 -340 -1100 {lab=vdd}
N -380 -1100 -380 -1070 {lab=en}
N -380 -1070 -380 -1040 {lab=en}
N -460 -1070 -380 -1070 {lab=en}
N -340 -1070 -280 -1070 {lab=enable_b}
N -280 -1070 -280 -20 {lab=enable_b}
C {lab_wire.sym} -280 -600 0 0 {name=l29 lab=enable_b}
C {nfet.sym} -360 -1040 0 0 {name=Nenable_inv_n model=nmos_lvt nfin=2 l=20n}
N -340 -1040 -340 -1010 {lab=vss}
N -340 -1010 -340 80 {lab=vss}
T {2 fins each, static} -460 -1000 0 0 0.2 0.2 {}
C {nfet.sym} 420 -20 0 0 {name=Ndisable_dn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 -20 0 0 {name=l1 lab=enable_b}
N 440 -50 440 -100 {lab=nbias}
N 440 -20 440 10 {lab=vss}
N 440 10 440 80 {lab=vss}
C {nfet.sym} -260 -20 0 0 {name=Ndisable_sense model=nmos_lvt nfin=2 l=20n}
N -240 -50 -240 -100 {lab=sense}
N -240 -100 -80 -100 {lab=sense}
N -240 -20 -240 10 {lab=vss}
N -240 10 -240 80 {lab=vss}
