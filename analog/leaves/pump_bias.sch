v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 2680 -140 0 0 {name=p1 lab=ibias_int}
C {iopin.sym} 2680 -40 0 0 {name=p2 lab=ibias_prop}
C {ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {iopin.sym} 0 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 300 0 1 {name=p5 lab=vss}
T {Pump bias: 2/7 of vdd across Rloop sets both pump currents} 0 -560 0 0 0.45 0.45 {}
T {Divider} 0 -470 0 0 0.35 0.35 {}
T {2/7 of vdd at the reference, 1 uA} 0 -420 0 0 0.25 0.25 {}
T {2 fins, off when disabled} 110 120 0 0 0.25 0.25 {}
T {2 fins, off when disabled} 430 120 0 0 0.25 0.25 {}
T {Amplifier} 400 -470 0 0 0.35 0.35 {}
T {Tail diode 4 fins, 4 uA from Rtail, no precision needed} 400 -420 0 0 0.25 0.25 {}
T {Tail 8 fins, 8 uA. Pair 16 fins, input common mode 0.2 V} 400 -395 0 0 0.25 0.25 {}
T {Loads 8 fins. Ccompensation 0.5 pF, the dominant pole} 400 -370 0 0 0.25 0.25 {}
T {Current loop} 1440 -470 0 0 0.35 0.35 {}
T {Pass 8 fins, diode and mirror 24, all 10 uA} 1440 -420 0 0 0.25 0.25 {}
T {Rloop 20k holds the reference, so Ip Rp} 1440 -395 0 0 0.25 0.25 {}
T {carries no resistor spread} 1440 -370 0 0 0.25 0.25 {}
T {Outputs} 2120 -470 0 0 0.35 0.35 {}
T {Mirror 24 fins, diode 10, both 10 uA} 2120 -420 0 0 0.25 0.25 {}
T {Ii 38 fins: 40 uA less 5 percent for its higher drain} 2120 -395 0 0 0.25 0.25 {}
T {Ip 25 fins: 26 uA, two proportional units} 2120 -370 0 0 0.25 0.25 {}
T {Enable} 0 370 0 0 0.35 0.35 {}
T {Every device 2 fins, static. With en low they hold each node at a rail, both outputs at vdd.} 0 410 0 0 0.25 0.25 {}
N 0 -300 2700 -300 {lab=vdd}
N 0 300 2700 300 {lab=vss}
N 100 -300 100 -230 {lab=vdd}
N 100 -170 100 -90 {lab=reference}
N 100 -130 160 -130 {lab=reference}
N 100 -30 100 50 {lab=divider_low}
N 100 80 100 300 {lab=vss}
N 0 80 60 80 {lab=en}
N 420 -300 420 -200 {lab=vdd}
N 420 -170 420 -90 {lab=tail_bias}
N 420 -140 500 -140 {lab=tail_bias}
N 500 -200 500 -140 {lab=tail_bias}
N 460 -200 740 -200 {lab=tail_bias}
N 420 -30 420 50 {lab=tail_low}
N 420 80 420 300 {lab=vss}
N 780 -300 780 -200 {lab=vdd}
N 780 -170 780 -130 {lab=amp_tail}
N 760 -130 1000 -130 {lab=amp_tail}
N 760 -130 760 -90 {lab=amp_tail}
N 1000 -130 1000 -90 {lab=amp_tail}
N 760 -60 800 -60 {lab=vdd}
N 960 -60 1000 -60 {lab=vdd}
N 760 -30 760 110 {lab=amp_mirror}
N 760 140 760 300 {lab=vss}
N 760 70 860 70 {lab=amp_mirror}
N 860 70 860 140 {lab=amp_mirror}
N 800 140 960 140 {lab=amp_mirror}
N 1000 140 1000 300 {lab=vss}
N 1000 -30 1000 110 {lab=amp_out}
N 1000 20 1520 20 {lab=amp_out}
N 1100 20 1100 50 {lab=amp_out}
N 1100 110 1100 300 {lab=vss}
N 1520 20 1520 100 {lab=amp_out}
N 1520 100 1540 100 {lab=amp_out}
N 1580 100 1580 300 {lab=vss}
N 1580 -300 1580 -200 {lab=vdd}
N 1580 -170 1580 70 {lab=loop_diode}
N 1580 -140 1650 -140 {lab=loop_diode}
N 1650 -200 1650 -140 {lab=loop_diode}
N 1620 -200 1700 -200 {lab=loop_diode}
N 1740 -300 1740 -200 {lab=vdd}
N 1740 -170 1740 -30 {lab=feedback}
N 1740 -100 1800 -100 {lab=feedback}
N 1740 30 1740 300 {lab=vss}
N 2190 -300 2190 -200 {lab=vdd}
N 2190 -170 2190 50 {lab=output_bias}
N 2190 80 2190 300 {lab=vss}
N 2190 0 2270 0 {lab=output_bias}
N 2270 0 2270 80 {lab=output_bias}
N 2230 80 2330 80 {lab=output_bias}
N 2370 80 2370 300 {lab=vss}
N 2370 50 2370 -140 {lab=ibias_int}
N 2370 -140 2680 -140 {lab=ibias_int}
N 2580 80 2580 300 {lab=vss}
N 2580 50 2580 -40 {lab=ibias_prop}
N 2580 -40 2680 -40 {lab=ibias_prop}
N 0 460 2400 460 {lab=vdd}
N 0 800 2400 800 {lab=vss}
N 120 460 120 560 {lab=vdd}
N 120 700 120 800 {lab=vss}
N 80 560 80 700 {lab=en}
N 40 630 80 630 {lab=en}
N 120 590 120 670 {lab=disable}
N 120 630 220 630 {lab=disable}
N 440 460 440 560 {lab=vdd}
N 440 590 440 630 {lab=tail_bias}
N 640 640 640 670 {lab=amp_tail}
N 640 700 640 800 {lab=vss}
N 840 640 840 670 {lab=amp_mirror}
N 840 700 840 800 {lab=vss}
N 1040 640 1040 670 {lab=amp_out}
N 1040 700 1040 800 {lab=vss}
N 1240 460 1240 560 {lab=vdd}
N 1240 590 1240 630 {lab=loop_diode}
N 1440 640 1440 670 {lab=output_bias}
N 1440 700 1440 800 {lab=vss}
N 1640 460 1640 560 {lab=vdd}
N 1640 590 1640 630 {lab=ibias_int}
N 1840 460 1840 560 {lab=vdd}
N 1840 590 1840 630 {lab=ibias_prop}
C {res.sym} 100 -200 0 0 {name=Rdivider_top value=500k}
C {res.sym} 100 -60 0 0 {name=Rdivider_bottom value=200k}
C {nfet.sym} 80 80 0 0 {name=Nenable_divider model=nmos_lvt nfin=2 l=20n}
C {pstack2.sym} 440 -200 0 1 {name=xtail_diode fins=4}
C {res.sym} 420 -60 0 0 {name=Rtail value=100k}
C {nfet.sym} 400 80 0 0 {name=Nenable_tail model=nmos_lvt nfin=2 l=20n}
C {pstack2.sym} 760 -200 0 0 {name=xtail fins=8}
C {pstack2.sym} 740 -60 0 0 {name=xpair_reference fins=16}
C {pstack2.sym} 1020 -60 0 1 {name=xpair_feedback fins=16}
C {nstack2.sym} 780 140 0 1 {name=xload_diode fins=8}
C {nstack2.sym} 980 140 0 0 {name=xload_out fins=8}
C {cap.sym} 1100 80 0 0 {name=Ccompensation value=0.5p}
C {nstack2.sym} 1560 100 0 0 {name=xpass fins=8}
C {pstack2.sym} 1600 -200 0 1 {name=xloop_diode fins=24}
C {pstack2.sym} 1720 -200 0 0 {name=xloop_mirror fins=24}
C {res.sym} 1740 0 0 0 {name=Rloop value=20k}
C {pstack2.sym} 2170 -200 0 0 {name=xoutput_mirror fins=24}
C {nstack2.sym} 2210 80 0 1 {name=xoutput_diode fins=10}
C {nstack2.sym} 2350 80 0 0 {name=xoutput_int fins=38}
C {nstack2.sym} 2560 80 0 0 {name=xoutput_prop fins=25}
C {pfet.sym} 100 560 0 0 {name=Nenable_pmos model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 100 700 0 0 {name=Nenable_nmos model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 1020 700 0 0 {name=Ndisable_amp model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1220 560 0 0 {name=Ndisable_loop model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 1420 700 0 0 {name=Ndisable_out model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1620 560 0 0 {name=Ndisable_int model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 1820 560 0 0 {name=Ndisable_prop model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 420 560 0 0 {name=Ndisable_tail model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 620 700 0 0 {name=Ndisable_pair model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 820 700 0 0 {name=Ndisable_mirror model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 160 -130 0 1 {name=l1 lab=reference}
C {lab_pin.sym} 380 80 0 0 {name=l2 lab=en}
C {lab_pin.sym} 800 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 960 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 720 -60 0 0 {name=l5 lab=reference}
C {lab_pin.sym} 1040 -60 0 1 {name=l6 lab=feedback}
C {lab_pin.sym} 1800 -100 0 1 {name=l7 lab=feedback}
C {lab_pin.sym} 2150 -200 0 0 {name=l8 lab=loop_diode}
C {lab_pin.sym} 2540 80 0 0 {name=l9 lab=output_bias}
C {lab_pin.sym} 0 460 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 0 800 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 40 630 0 0 {name=l12 lab=en}
C {lab_pin.sym} 220 630 0 1 {name=l13 lab=disable}
C {lab_pin.sym} 400 560 0 0 {name=l14 lab=en}
C {lab_pin.sym} 440 630 0 1 {name=l15 lab=tail_bias}
C {lab_pin.sym} 600 700 0 0 {name=l16 lab=disable}
C {lab_pin.sym} 640 640 0 1 {name=l17 lab=amp_tail}
C {lab_pin.sym} 800 700 0 0 {name=l18 lab=disable}
C {lab_pin.sym} 840 640 0 1 {name=l19 lab=amp_mirror}
C {lab_pin.sym} 1000 700 0 0 {name=l20 lab=disable}
C {lab_pin.sym} 1040 640 0 1 {name=l21 lab=amp_out}
C {lab_pin.sym} 1200 560 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1240 630 0 1 {name=l23 lab=loop_diode}
C {lab_pin.sym} 1400 700 0 0 {name=l24 lab=disable}
C {lab_pin.sym} 1440 640 0 1 {name=l25 lab=output_bias}
C {lab_pin.sym} 1600 560 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1640 630 0 1 {name=l27 lab=ibias_int}
C {lab_pin.sym} 1800 560 0 0 {name=l28 lab=en}
C {lab_pin.sym} 1840 630 0 1 {name=l29 lab=ibias_prop}
C {lab_pin.sym} 100 10 0 1 {name=l30 lab=divider_low}
C {lab_pin.sym} 420 10 0 1 {name=l31 lab=tail_low}
C {lab_pin.sym} 660 -200 0 0 {name=l32 lab=tail_bias}
C {lab_pin.sym} 900 -130 0 0 {name=l33 lab=amp_tail}
C {lab_pin.sym} 760 30 0 1 {name=l34 lab=amp_mirror}
C {lab_pin.sym} 1200 20 0 0 {name=l35 lab=amp_out}
C {lab_pin.sym} 1580 -40 0 1 {name=l36 lab=loop_diode}
C {lab_pin.sym} 2190 -80 0 1 {name=l37 lab=output_bias}
