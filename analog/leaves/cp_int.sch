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
N -500 -1200 1760 -1200 {lab=vdd}
N -500 80 1760 80 {lab=vss}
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
C {res.sym} 60 -580 2 0 {name=Rslope value=130k}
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
T {Dump buffer} -500 260 0 0 0.3 0.3 {}
T {unity gain, both input pairs folded into one summing pair, Miller output stage} -500 300 0 0 0.2 0.2 {}
T {Tail bias} -240 360 0 0 0.25 0.25 {}
T {NMOS input pair, its folding and summing diodes} 40 360 0 0 0.25 0.25 {}
T {PMOS input pair, its folding and summing diodes} 760 360 0 0 0.25 0.25 {}
T {Output stage} 1460 360 0 0 0.25 0.25 {}
C {lab_pin.sym} -60 1000 0 0 {name=l31 lab=vint}
C {lab_pin.sym} 1700 800 0 1 {name=l32 lab=dump}
C {lab_pin.sym} -320 540 0 0 {name=l33 lab=ibias_int}
C {lab_pin.sym} -500 440 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -500 1280 0 0 {name=l35 lab=vss}
N -500 440 1760 440 {lab=vdd}
N -500 1280 1760 1280 {lab=vss}
C {pstack2.sym} -220 540 0 0 {name=xbuffer_bias_p fins=24}
N -320 540 -240 540 {lab=ibias_int}
N -200 440 -200 510 {lab=vdd}
N -200 510 -200 540 {lab=vdd}
N -200 570 -200 860 {lab=buffer_nbias}
N -200 860 -200 1120 {lab=buffer_nbias}
N -200 1120 -200 1150 {lab=buffer_nbias}
N -200 860 -160 860 {lab=buffer_nbias}
C {lab_pin.sym} -160 860 0 1 {name=l55 lab=buffer_nbias}
T {10 uA into
the tail diode} -170 580 0 0 0.2 0.2 {}
C {nstack2.sym} -180 1180 0 1 {name=xbuffer_bias_n fins=24}
N -200 1180 -200 1210 {lab=vss}
N -200 1210 -200 1280 {lab=vss}
N -200 1120 -80 1120 {lab=buffer_nbias}
N -80 1120 -80 1180 {lab=buffer_nbias}
N -160 1180 -80 1180 {lab=buffer_nbias}
N -80 1180 240 1180 {lab=buffer_nbias}
T {tail diode and 10 uA tail} -60 1090 0 0 0.2 0.2 {}
C {nstack2.sym} 260 1180 0 0 {name=xtail_n fins=24}
N 280 1180 280 1210 {lab=vss}
N 280 1210 280 1280 {lab=vss}
N 280 1150 280 1060 {lab=tail_n}
C {nfet.sym} 80 1000 0 0 {name=Npair_n_in model=nmos_lvt nfin=32 l=20n}
N -60 1000 60 1000 {lab=vint}
N 100 1030 100 1060 {lab=tail_n}
N 100 1060 280 1060 {lab=tail_n}
N 280 1060 460 1060 {lab=tail_n}
N 460 1060 460 1030 {lab=tail_n}
C {lab_wire.sym} 220 1060 0 0 {name=l57 lab=tail_n}
N 100 1000 460 1000 {lab=vss}
C {lab_wire.sym} 320 1000 0 0 {name=l58 lab=vss}
C {nfet.sym} 480 1000 0 1 {name=Npair_n_out model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 500 1000 0 1 {name=l59 lab=dump}
T {subthreshold, on
from vint 0.3 V up} 120 890 0 0 0.2 0.2 {}
C {pstack2.sym} 1020 540 0 0 {name=xtail_p fins=24}
C {lab_pin.sym} 1000 540 0 0 {name=l60 lab=ibias_int}
N 1040 440 1040 510 {lab=vdd}
N 1040 510 1040 540 {lab=vdd}
N 1040 570 1040 660 {lab=tail_p}
N 820 660 1040 660 {lab=tail_p}
N 1040 660 1260 660 {lab=tail_p}
N 820 660 820 690 {lab=tail_p}
N 1260 660 1260 690 {lab=tail_p}
C {lab_wire.sym} 960 660 0 0 {name=l61 lab=tail_p}
T {10 uA tail} 1060 575 0 0 0.2 0.2 {}
C {pfet.sym} 800 720 0 0 {name=Npair_p_in model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 780 720 0 0 {name=l62 lab=vint}
N 820 720 1260 720 {lab=vdd}
C {lab_wire.sym} 1120 720 0 0 {name=l63 lab=vdd}
C {pfet.sym} 1280 720 0 1 {name=Npair_p_out model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1300 720 0 1 {name=l64 lab=dump}
T {subthreshold, on
up to vint 0.35 V} 860 780 0 0 0.2 0.2 {}
C {pstack2.sym} 120 540 0 1 {name=xfold_p_in fins=12}
N 100 440 100 510 {lab=vdd}
N 100 510 100 540 {lab=vdd}
N 100 570 100 610 {lab=fold_p_in}
N 100 610 100 740 {lab=fold_p_in}
N 100 740 100 860 {lab=fold_p_in}
N 100 860 100 970 {lab=fold_p_in}
N 100 610 180 610 {lab=fold_p_in}
N 180 610 180 540 {lab=fold_p_in}
N 140 540 180 540 {lab=fold_p_in}
N 180 540 220 540 {lab=fold_p_in}
N 100 740 140 740 {lab=fold_p_in}
C {lab_pin.sym} 140 740 0 1 {name=l65 lab=fold_p_in}
T {folding mirror} 120 625 0 0 0.2 0.2 {}
C {pstack2.sym} 240 540 0 0 {name=xfold_p_cross fins=12}
N 260 440 260 510 {lab=vdd}
N 260 510 260 540 {lab=vdd}
N 260 570 260 690 {lab=fold_n_out}
C {lab_pin.sym} 260 690 0 0 {name=l66 lab=fold_n_out}
C {nstack2.sym} 840 1180 0 1 {name=xfold_n_in fins=12}
N 820 1180 820 1210 {lab=vss}
N 820 1210 820 1280 {lab=vss}
N 820 750 820 800 {lab=fold_n_in}
N 820 800 820 860 {lab=fold_n_in}
N 820 860 820 1120 {lab=fold_n_in}
N 820 1120 820 1150 {lab=fold_n_in}
N 820 1120 900 1120 {lab=fold_n_in}
N 900 1120 900 1180 {lab=fold_n_in}
N 860 1180 900 1180 {lab=fold_n_in}
N 900 1180 940 1180 {lab=fold_n_in}
N 820 800 780 800 {lab=fold_n_in}
C {lab_pin.sym} 780 800 0 0 {name=l67 lab=fold_n_in}
T {folding mirror} 840 1220 0 0 0.2 0.2 {}
C {nstack2.sym} 960 1180 0 0 {name=xfold_n_cross fins=12}
N 980 1180 980 1210 {lab=vss}
N 980 1210 980 1280 {lab=vss}
N 980 1150 980 1060 {lab=fold_p_out}
C {lab_pin.sym} 980 1060 0 0 {name=l68 lab=fold_p_out}
C {pstack2.sym} 480 540 0 1 {name=xfold_p_out fins=12}
N 460 440 460 510 {lab=vdd}
N 460 510 460 540 {lab=vdd}
N 460 570 460 610 {lab=fold_p_out}
N 460 610 460 740 {lab=fold_p_out}
N 460 740 460 860 {lab=fold_p_out}
N 460 860 460 970 {lab=fold_p_out}
N 460 610 540 610 {lab=fold_p_out}
N 540 610 540 540 {lab=fold_p_out}
N 500 540 540 540 {lab=fold_p_out}
N 540 540 580 540 {lab=fold_p_out}
N 460 740 500 740 {lab=fold_p_out}
C {lab_pin.sym} 500 740 0 1 {name=l69 lab=fold_p_out}
C {pstack2.sym} 600 540 0 0 {name=xfirst_up fins=12}
N 620 440 620 510 {lab=vdd}
N 620 510 620 540 {lab=vdd}
N 620 570 620 650 {lab=first}
C {lab_pin.sym} 620 650 0 1 {name=l70 lab=first}
T {summing diode,
first stage} 640 575 0 0 0.2 0.2 {}
C {nstack2.sym} 1280 1180 0 1 {name=xfold_n_out fins=12}
N 1260 1180 1260 1210 {lab=vss}
N 1260 1210 1260 1280 {lab=vss}
N 1260 750 1260 800 {lab=fold_n_out}
N 1260 800 1260 860 {lab=fold_n_out}
N 1260 860 1260 1120 {lab=fold_n_out}
N 1260 1120 1260 1150 {lab=fold_n_out}
N 1260 1120 1340 1120 {lab=fold_n_out}
N 1340 1120 1340 1180 {lab=fold_n_out}
N 1300 1180 1340 1180 {lab=fold_n_out}
N 1340 1180 1380 1180 {lab=fold_n_out}
N 1260 800 1300 800 {lab=fold_n_out}
C {lab_pin.sym} 1300 800 0 1 {name=l71 lab=fold_n_out}
C {nstack2.sym} 1400 1180 0 0 {name=xfirst_down fins=12}
N 1420 1180 1420 1210 {lab=vss}
N 1420 1210 1420 1280 {lab=vss}
N 1420 1150 1420 1100 {lab=first}
N 1420 1100 1540 1100 {lab=first}
C {lab_wire.sym} 1500 1100 0 0 {name=l72 lab=first}
T {summing diode, first stage} 1280 1220 0 0 0.2 0.2 {}
C {pfet.sym} 1620 540 0 0 {name=Noutput_p model=pmos_lvt nfin=120 l=20n}
C {lab_pin.sym} 1600 540 0 0 {name=l73 lab=ibias_int}
N 1640 440 1640 510 {lab=vdd}
N 1640 510 1640 540 {lab=vdd}
N 1640 570 1640 800 {lab=dump}
N 1640 800 1640 960 {lab=dump}
N 1640 960 1640 1150 {lab=dump}
N 1640 800 1700 800 {lab=dump}
T {60 uA: sources
Idn at ff} 1660 580 0 0 0.2 0.2 {}
C {nfet.sym} 1620 1180 0 0 {name=Noutput_n model=nmos_lvt nfin=32 l=20n}
N 1640 1180 1640 1210 {lab=vss}
N 1640 1210 1640 1280 {lab=vss}
N 1540 960 1540 1100 {lab=first}
N 1540 1100 1540 1180 {lab=first}
N 1540 1180 1600 1180 {lab=first}
T {sinks 60 uA
plus Iup at ff} 1660 1080 0 0 0.2 0.2 {}
C {cap.sym} 1570 960 3 0 {name=Cmiller value=50f}
N 1600 960 1640 960 {lab=dump}
T {20 uA step settles
in 0.5 ns} 1360 1000 0 0 0.2 0.2 {}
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
T {Enable clamps: 2 fins each, static} -500 1330 0 0 0.25 0.25 {}
C {nfet.sym} -400 1180 0 0 {name=Ndisable_buffer model=nmos_lvt nfin=2 l=20n}
N -500 1180 -420 1180 {lab=enable_b}
C {lab_pin.sym} -500 1180 0 0 {name=l36 lab=enable_b}
N -380 1150 -380 1120 {lab=buffer_nbias}
N -380 1120 -200 1120 {lab=buffer_nbias}
N -380 1180 -380 1210 {lab=vss}
N -380 1210 -380 1280 {lab=vss}
C {pfet.sym} 20 800 0 1 {name=Ndisable_fold_p_in model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 40 800 0 1 {name=l79 lab=en}
N 0 440 0 770 {lab=vdd}
N 0 770 0 800 {lab=vdd}
N 0 830 0 860 {lab=fold_p_in}
N 0 860 100 860 {lab=fold_p_in}
C {pfet.sym} 380 800 0 1 {name=Ndisable_fold_p_out model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 800 0 1 {name=l80 lab=en}
N 360 440 360 770 {lab=vdd}
N 360 770 360 800 {lab=vdd}
N 360 830 360 860 {lab=fold_p_out}
N 360 860 460 860 {lab=fold_p_out}
C {nfet.sym} 620 920 0 0 {name=Ndisable_fold_n_in model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 600 920 0 0 {name=l81 lab=enable_b}
N 640 890 640 860 {lab=fold_n_in}
N 640 860 820 860 {lab=fold_n_in}
N 640 920 640 950 {lab=vss}
N 640 950 640 1280 {lab=vss}
C {nfet.sym} 1080 920 0 0 {name=Ndisable_fold_n_out model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1060 920 0 0 {name=l82 lab=enable_b}
N 1100 890 1100 860 {lab=fold_n_out}
N 1100 860 1260 860 {lab=fold_n_out}
N 1100 920 1100 950 {lab=vss}
N 1100 950 1100 1280 {lab=vss}
C {pfet.sym} 1460 800 0 0 {name=Ndisable_first model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1440 800 0 0 {name=l83 lab=en}
N 1480 440 1480 770 {lab=vdd}
N 1480 770 1480 800 {lab=vdd}
N 1480 830 1480 960 {lab=first}
N 1480 960 1540 960 {lab=first}
