v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Programmable counter on ck4: fb is high for one ck4 period in every M = 4 + ndiv} 920 -130 0 0 0.4 0.4 {}
T {clock buffer} 500 -130 0 0 0.3 0.3 {}
T {2 fins: clock and clockb each drive
sixteen clock gates of the four flip-flops} 500 -95 0 0 0.2 0.2 {}
T {modulus select, static} 920 -70 0 0 0.3 0.3 {}
T {bit 0, sizes and reasons in the cells} -40 190 0 0 0.3 0.3 {}
T {bit 1} 920 190 0 0 0.3 0.3 {}
T {bit 2} -40 630 0 0 0.3 0.3 {}
T {terminal count, one state early} 920 630 0 0 0.3 0.3 {}
T {fb driver} 1540 630 0 0 0.3 0.3 {}
T {2 fins: light load
on tcb} 1630 700 0 0 0.2 0.2 {}
T {6 fins: fan-out
of three} 1830 700 0 0 0.2 0.2 {}
T {8 fins: fb edge at the PFD
input near the kit driver's
on ref, so the detector's
inputs match} 2030 690 0 0 0.2 0.2 {}
N -120 -150 480 -150 {lab=vdd}
N -120 150 480 150 {lab=vss}
N -120 0 80 0 {lab=ck4}
N 80 -70 80 0 {lab=ck4}
N 80 0 80 70 {lab=ck4}
N 120 -150 120 -100 {lab=vdd}
N 120 -40 120 0 {lab=clockb}
N 120 0 120 40 {lab=clockb}
N 120 100 120 150 {lab=vss}
N 120 0 280 0 {lab=clockb}
N 280 -70 280 0 {lab=clockb}
N 280 0 280 70 {lab=clockb}
N 320 -150 320 -100 {lab=vdd}
N 320 -40 320 0 {lab=clock}
N 320 0 320 40 {lab=clock}
N 320 100 320 150 {lab=vss}
N 320 0 440 0 {lab=clock}
N -40 230 1600 230 {lab=vdd}
N -40 570 1600 570 {lab=vss}
N 160 230 160 250 {lab=vdd}
N 160 550 160 570 {lab=vss}
N 250 400 380 400 {lab=next0b}
N 460 230 460 360 {lab=vdd}
N 460 520 460 570 {lab=vss}
N 1120 230 1120 250 {lab=vdd}
N 1120 550 1120 570 {lab=vss}
N 1210 400 1340 400 {lab=next1b}
N 1420 230 1420 360 {lab=vdd}
N 1420 520 1420 570 {lab=vss}
N -40 670 2060 670 {lab=vdd}
N -40 1010 2060 1010 {lab=vss}
N 160 670 160 690 {lab=vdd}
N 160 990 160 1010 {lab=vss}
N 250 840 380 840 {lab=next2b}
N 460 670 460 800 {lab=vdd}
N 460 960 460 1010 {lab=vss}
N 1120 670 1120 690 {lab=vdd}
N 1120 990 1120 1010 {lab=vss}
N 1210 840 1340 840 {lab=next_tcb}
N 1420 670 1420 800 {lab=vdd}
N 1420 960 1420 1010 {lab=vss}
N 1500 900 1580 900 {lab=tcb}
N 1580 830 1580 900 {lab=tcb}
N 1580 900 1580 970 {lab=tcb}
N 1620 670 1620 800 {lab=vdd}
N 1620 860 1620 900 {lab=fb_buffer1}
N 1620 900 1620 940 {lab=fb_buffer1}
N 1620 1000 1620 1010 {lab=vss}
N 1620 900 1780 900 {lab=fb_buffer1}
N 1780 830 1780 900 {lab=fb_buffer1}
N 1780 900 1780 970 {lab=fb_buffer1}
N 1820 670 1820 800 {lab=vdd}
N 1820 860 1820 900 {lab=fb_buffer2}
N 1820 900 1820 940 {lab=fb_buffer2}
N 1820 1000 1820 1010 {lab=vss}
N 1820 900 1980 900 {lab=fb_buffer2}
N 1980 830 1980 900 {lab=fb_buffer2}
N 1980 900 1980 970 {lab=fb_buffer2}
N 2020 670 2020 800 {lab=vdd}
N 2020 860 2020 900 {lab=fb}
N 2020 900 2020 940 {lab=fb}
N 2020 1000 2020 1010 {lab=vss}
N 2020 900 2120 900 {lab=fb}
C {ipin.sym} -120 0 0 0 {name=p1 lab=ck4}
C {ipin.sym} 1220 -60 0 0 {name=p2 lab=ndiv1}
C {ipin.sym} 1220 -20 0 0 {name=p3 lab=ndiv0}
C {opin.sym} 2120 900 0 0 {name=p4 lab=fb}
C {iopin.sym} -120 -150 0 1 {name=p5 lab=vdd}
C {iopin.sym} -120 150 0 1 {name=p6 lab=vss}
C {pfet.sym} 100 -70 0 0 {name=Nclockb_pull_up model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 100 70 0 0 {name=Nclockb_pull_down model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 300 -70 0 0 {name=Nclock_pull_up model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 300 70 0 0 {name=Nclock_pull_down model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 120 -70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 70 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 260 0 0 0 {name=l5 lab=clockb}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=clock}
C {div_count_next0.sym} 160 400 0 0 {name=xnext0}
C {div_count_flop.sym} 460 440 0 0 {name=xbit0}
C {lab_pin.sym} -40 230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -40 570 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 70 360 0 0 {name=l9 lab=q0b}
C {lab_pin.sym} 70 400 0 0 {name=l10 lab=tc}
C {lab_pin.sym} 70 440 0 0 {name=l11 lab=ndiv0}
C {lab_wire.sym} 350 400 0 0 {name=l12 lab=next0b}
C {lab_pin.sym} 380 440 0 0 {name=l13 lab=clock}
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=clockb}
C {lab_pin.sym} 540 420 0 1 {name=l15 lab=q0}
C {lab_pin.sym} 540 460 0 1 {name=l16 lab=q0b}
C {div_count_next1.sym} 1120 400 0 0 {name=xnext1}
C {div_count_flop.sym} 1420 440 0 0 {name=xbit1}
C {lab_pin.sym} 1030 300 0 0 {name=l19 lab=q1}
C {lab_pin.sym} 1030 340 0 0 {name=l20 lab=q0}
C {lab_pin.sym} 1030 380 0 0 {name=l21 lab=q1b}
C {lab_pin.sym} 1030 420 0 0 {name=l22 lab=q0b}
C {lab_pin.sym} 1030 460 0 0 {name=l23 lab=tc}
C {lab_pin.sym} 1030 500 0 0 {name=l24 lab=ndiv1}
C {lab_wire.sym} 1310 400 0 0 {name=l25 lab=next1b}
C {lab_pin.sym} 1340 440 0 0 {name=l26 lab=clock}
C {lab_pin.sym} 1340 480 0 0 {name=l27 lab=clockb}
C {lab_pin.sym} 1500 420 0 1 {name=l28 lab=q1}
C {lab_pin.sym} 1500 460 0 1 {name=l29 lab=q1b}
C {div_count_next2.sym} 160 840 0 0 {name=xnext2}
C {div_count_flop.sym} 460 880 0 0 {name=xbit2}
C {lab_pin.sym} -40 670 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -40 1010 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 70 780 0 0 {name=l32 lab=q2}
C {lab_pin.sym} 70 820 0 0 {name=l33 lab=q1}
C {lab_pin.sym} 70 860 0 0 {name=l34 lab=q0}
C {lab_pin.sym} 70 900 0 0 {name=l35 lab=tc}
C {lab_wire.sym} 350 840 0 0 {name=l36 lab=next2b}
C {lab_pin.sym} 380 880 0 0 {name=l37 lab=clock}
C {lab_pin.sym} 380 920 0 0 {name=l38 lab=clockb}
C {lab_pin.sym} 540 860 0 1 {name=l39 lab=q2}
C {lab_pin.sym} 540 900 0 1 {name=l40 lab=q2b}
C {div_count_next_tc.sym} 1120 840 0 0 {name=xnext_tc}
C {div_count_flop.sym} 1420 880 0 0 {name=xterminal}
C {pfet.sym} 1600 830 0 0 {name=Nfb_input_pull_up model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 1600 970 0 0 {name=Nfb_input_pull_down model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1800 830 0 0 {name=Nfb_middle_pull_up model=pmos_lvt nfin=6 l=20n}
C {nfet.sym} 1800 970 0 0 {name=Nfb_middle_pull_down model=nmos_lvt nfin=6 l=20n}
C {pfet.sym} 2000 830 0 0 {name=Nfb_pull_up model=pmos_lvt nfin=8 l=20n}
C {nfet.sym} 2000 970 0 0 {name=Nfb_pull_down model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1030 800 0 0 {name=l43 lab=q2b}
C {lab_pin.sym} 1030 840 0 0 {name=l44 lab=q1}
C {lab_pin.sym} 1030 880 0 0 {name=l45 lab=q0b}
C {lab_wire.sym} 1310 840 0 0 {name=l46 lab=next_tcb}
C {lab_pin.sym} 1340 880 0 0 {name=l47 lab=clock}
C {lab_pin.sym} 1340 920 0 0 {name=l48 lab=clockb}
C {lab_pin.sym} 1500 860 0 1 {name=l49 lab=tc}
C {lab_wire.sym} 1560 900 0 0 {name=l50 lab=tcb}
C {lab_pin.sym} 1620 830 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 970 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1820 830 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1820 970 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2020 830 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 970 0 1 {name=l56 lab=vss}
C {lab_wire.sym} 1720 900 0 0 {name=l57 lab=fb_buffer1}
C {lab_wire.sym} 1920 900 0 0 {name=l58 lab=fb_buffer2}
