v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dump buffer: unity gain, both input pairs folded into one summing pair, Miller output stage} -560 -120 0 0 0.3 0.3 {}
T {Tail bias} -300 -40 0 0 0.25 0.25 {}
T {NMOS input pair, its folding and summing diodes} -20 -40 0 0 0.25 0.25 {}
T {PMOS input pair, its folding and summing diodes} 700 -40 0 0 0.25 0.25 {}
T {Output stage} 1400 -40 0 0 0.25 0.25 {}
T {Enable clamps: 2 fins each, static} -560 930 0 0 0.25 0.25 {}
C {ipin.sym} -120 600 0 0 {name=p1 lab=vint}
C {opin.sym} 1640 400 0 0 {name=p2 lab=dump}
C {ipin.sym} -380 140 0 0 {name=p3 lab=ibias_int}
C {ipin.sym} -560 400 0 0 {name=p4 lab=en}
C {ipin.sym} -560 780 0 0 {name=p5 lab=enable_b}
C {iopin.sym} -560 40 0 1 {name=p6 lab=vdd}
C {iopin.sym} -560 880 0 1 {name=p7 lab=vss}
N -560 40 1700 40 {lab=vdd}
N -560 880 1700 880 {lab=vss}
C {pstack2.sym} -280 140 0 0 {name=xbias_p fins=24}
N -380 140 -300 140 {lab=ibias_int}
N -260 40 -260 110 {lab=vdd}
N -260 110 -260 140 {lab=vdd}
N -260 170 -260 460 {lab=nbias}
N -260 460 -260 720 {lab=nbias}
N -260 720 -260 750 {lab=nbias}
N -260 460 -220 460 {lab=nbias}
C {lab_pin.sym} -220 460 0 1 {name=l25 lab=nbias}
T {10 uA into
the tail diode} -230 180 0 0 0.2 0.2 {}
C {nstack2.sym} -240 780 0 1 {name=xbias_n fins=24}
N -260 780 -260 810 {lab=vss}
N -260 810 -260 880 {lab=vss}
N -260 720 -140 720 {lab=nbias}
N -140 720 -140 780 {lab=nbias}
N -220 780 -140 780 {lab=nbias}
N -140 780 180 780 {lab=nbias}
T {tail diode and 10 uA tail} -120 690 0 0 0.2 0.2 {}
C {nstack2.sym} 200 780 0 0 {name=xtail_n fins=24}
N 220 780 220 810 {lab=vss}
N 220 810 220 880 {lab=vss}
N 220 750 220 660 {lab=tail_n}
C {nfet.sym} 20 600 0 0 {name=Npair_n_in model=nmos_lvt nfin=32 l=20n}
N -120 600 0 600 {lab=vint}
N 40 630 40 660 {lab=tail_n}
N 40 660 220 660 {lab=tail_n}
N 220 660 400 660 {lab=tail_n}
N 400 660 400 630 {lab=tail_n}
C {lab_wire.sym} 160 660 0 0 {name=l27 lab=tail_n}
N 40 600 400 600 {lab=vss}
C {lab_wire.sym} 260 600 0 0 {name=l28 lab=vss}
C {nfet.sym} 420 600 0 1 {name=Npair_n_out model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 440 600 0 1 {name=l29 lab=dump}
T {subthreshold, on
from vint 0.3 V up} 60 490 0 0 0.2 0.2 {}
C {pstack2.sym} 960 140 0 0 {name=xtail_p fins=24}
C {lab_pin.sym} 940 140 0 0 {name=l30 lab=ibias_int}
N 980 40 980 110 {lab=vdd}
N 980 110 980 140 {lab=vdd}
N 980 170 980 260 {lab=tail_p}
N 760 260 980 260 {lab=tail_p}
N 980 260 1200 260 {lab=tail_p}
N 760 260 760 290 {lab=tail_p}
N 1200 260 1200 290 {lab=tail_p}
C {lab_wire.sym} 900 260 0 0 {name=l31 lab=tail_p}
T {10 uA tail} 1000 175 0 0 0.2 0.2 {}
C {pfet.sym} 740 320 0 0 {name=Npair_p_in model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 720 320 0 0 {name=l32 lab=vint}
N 760 320 1200 320 {lab=vdd}
C {lab_wire.sym} 1060 320 0 0 {name=l33 lab=vdd}
C {pfet.sym} 1220 320 0 1 {name=Npair_p_out model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 1240 320 0 1 {name=l34 lab=dump}
T {subthreshold, on
up to vint 0.35 V} 800 380 0 0 0.2 0.2 {}
C {pstack2.sym} 60 140 0 1 {name=xfold_p_in fins=12}
N 40 40 40 110 {lab=vdd}
N 40 110 40 140 {lab=vdd}
N 40 170 40 210 {lab=fold_p_in}
N 40 210 40 340 {lab=fold_p_in}
N 40 340 40 460 {lab=fold_p_in}
N 40 460 40 570 {lab=fold_p_in}
N 40 210 120 210 {lab=fold_p_in}
N 120 210 120 140 {lab=fold_p_in}
N 80 140 120 140 {lab=fold_p_in}
N 120 140 160 140 {lab=fold_p_in}
N 40 340 80 340 {lab=fold_p_in}
C {lab_pin.sym} 80 340 0 1 {name=l35 lab=fold_p_in}
T {folding mirror} 60 225 0 0 0.2 0.2 {}
C {pstack2.sym} 180 140 0 0 {name=xfold_p_cross fins=12}
N 200 40 200 110 {lab=vdd}
N 200 110 200 140 {lab=vdd}
N 200 170 200 290 {lab=fold_n_out}
C {lab_pin.sym} 200 290 0 0 {name=l36 lab=fold_n_out}
C {nstack2.sym} 780 780 0 1 {name=xfold_n_in fins=12}
N 760 780 760 810 {lab=vss}
N 760 810 760 880 {lab=vss}
N 760 350 760 400 {lab=fold_n_in}
N 760 400 760 460 {lab=fold_n_in}
N 760 460 760 720 {lab=fold_n_in}
N 760 720 760 750 {lab=fold_n_in}
N 760 720 840 720 {lab=fold_n_in}
N 840 720 840 780 {lab=fold_n_in}
N 800 780 840 780 {lab=fold_n_in}
N 840 780 880 780 {lab=fold_n_in}
N 760 400 720 400 {lab=fold_n_in}
C {lab_pin.sym} 720 400 0 0 {name=l37 lab=fold_n_in}
T {folding mirror} 780 820 0 0 0.2 0.2 {}
C {nstack2.sym} 900 780 0 0 {name=xfold_n_cross fins=12}
N 920 780 920 810 {lab=vss}
N 920 810 920 880 {lab=vss}
N 920 750 920 660 {lab=fold_p_out}
C {lab_pin.sym} 920 660 0 0 {name=l38 lab=fold_p_out}
C {pstack2.sym} 420 140 0 1 {name=xfold_p_out fins=12}
N 400 40 400 110 {lab=vdd}
N 400 110 400 140 {lab=vdd}
N 400 170 400 210 {lab=fold_p_out}
N 400 210 400 340 {lab=fold_p_out}
N 400 340 400 460 {lab=fold_p_out}
N 400 460 400 570 {lab=fold_p_out}
N 400 210 480 210 {lab=fold_p_out}
N 480 210 480 140 {lab=fold_p_out}
N 440 140 480 140 {lab=fold_p_out}
N 480 140 520 140 {lab=fold_p_out}
N 400 340 440 340 {lab=fold_p_out}
C {lab_pin.sym} 440 340 0 1 {name=l39 lab=fold_p_out}
C {pstack2.sym} 540 140 0 0 {name=xfirst_up fins=12}
N 560 40 560 110 {lab=vdd}
N 560 110 560 140 {lab=vdd}
N 560 170 560 250 {lab=first}
C {lab_pin.sym} 560 250 0 1 {name=l40 lab=first}
T {summing diode,
first stage} 580 175 0 0 0.2 0.2 {}
C {nstack2.sym} 1220 780 0 1 {name=xfold_n_out fins=12}
N 1200 780 1200 810 {lab=vss}
N 1200 810 1200 880 {lab=vss}
N 1200 350 1200 400 {lab=fold_n_out}
N 1200 400 1200 460 {lab=fold_n_out}
N 1200 460 1200 720 {lab=fold_n_out}
N 1200 720 1200 750 {lab=fold_n_out}
N 1200 720 1280 720 {lab=fold_n_out}
N 1280 720 1280 780 {lab=fold_n_out}
N 1240 780 1280 780 {lab=fold_n_out}
N 1280 780 1320 780 {lab=fold_n_out}
N 1200 400 1240 400 {lab=fold_n_out}
C {lab_pin.sym} 1240 400 0 1 {name=l41 lab=fold_n_out}
C {nstack2.sym} 1340 780 0 0 {name=xfirst_down fins=12}
N 1360 780 1360 810 {lab=vss}
N 1360 810 1360 880 {lab=vss}
N 1360 750 1360 700 {lab=first}
N 1360 700 1480 700 {lab=first}
C {lab_wire.sym} 1440 700 0 0 {name=l42 lab=first}
T {summing diode, first stage} 1220 820 0 0 0.2 0.2 {}
C {pfet.sym} 1560 140 0 0 {name=Noutput_p model=pmos_lvt nfin=120 l=20n}
C {lab_pin.sym} 1540 140 0 0 {name=l43 lab=ibias_int}
N 1580 40 1580 110 {lab=vdd}
N 1580 110 1580 140 {lab=vdd}
N 1580 170 1580 400 {lab=dump}
N 1580 400 1580 560 {lab=dump}
N 1580 560 1580 750 {lab=dump}
N 1580 400 1640 400 {lab=dump}
T {60 uA: sources
Idn at ff} 1600 180 0 0 0.2 0.2 {}
C {nfet.sym} 1560 780 0 0 {name=Noutput_n model=nmos_lvt nfin=32 l=20n}
N 1580 780 1580 810 {lab=vss}
N 1580 810 1580 880 {lab=vss}
N 1480 560 1480 700 {lab=first}
N 1480 700 1480 780 {lab=first}
N 1480 780 1540 780 {lab=first}
T {sinks 60 uA
plus Iup at ff} 1600 680 0 0 0.2 0.2 {}
C {cap.sym} 1510 560 3 0 {name=Cmiller value=50f}
N 1540 560 1580 560 {lab=dump}
T {20 uA step settles
in 0.5 ns} 1300 600 0 0 0.2 0.2 {}
C {nfet.sym} -460 780 0 0 {name=Ndisable_nbias model=nmos_lvt nfin=2 l=20n}
N -560 780 -480 780 {lab=enable_b}
N -440 750 -440 720 {lab=nbias}
N -440 720 -260 720 {lab=nbias}
N -440 780 -440 810 {lab=vss}
N -440 810 -440 880 {lab=vss}
C {pfet.sym} -40 400 0 1 {name=Ndisable_fold_p_in model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -20 400 0 1 {name=l49 lab=en}
N -60 40 -60 370 {lab=vdd}
N -60 370 -60 400 {lab=vdd}
N -60 430 -60 460 {lab=fold_p_in}
N -60 460 40 460 {lab=fold_p_in}
C {pfet.sym} 320 400 0 1 {name=Ndisable_fold_p_out model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 340 400 0 1 {name=l50 lab=en}
N 300 40 300 370 {lab=vdd}
N 300 370 300 400 {lab=vdd}
N 300 430 300 460 {lab=fold_p_out}
N 300 460 400 460 {lab=fold_p_out}
C {nfet.sym} 560 520 0 0 {name=Ndisable_fold_n_in model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 520 0 0 {name=l51 lab=enable_b}
N 580 490 580 460 {lab=fold_n_in}
N 580 460 760 460 {lab=fold_n_in}
N 580 520 580 550 {lab=vss}
N 580 550 580 880 {lab=vss}
C {nfet.sym} 1020 520 0 0 {name=Ndisable_fold_n_out model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1000 520 0 0 {name=l52 lab=enable_b}
N 1040 490 1040 460 {lab=fold_n_out}
N 1040 460 1200 460 {lab=fold_n_out}
N 1040 520 1040 550 {lab=vss}
N 1040 550 1040 880 {lab=vss}
C {pfet.sym} 1400 400 0 0 {name=Ndisable_first model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1380 400 0 0 {name=l53 lab=en}
N 1420 40 1420 370 {lab=vdd}
N 1420 370 1420 400 {lab=vdd}
N 1420 430 1420 560 {lab=first}
N 1420 560 1480 560 {lab=first}
