v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit 1 next state: next1b = not (q1 q0 + q1b q0b + tc ndiv1)} -160 -350 0 0 0.3 0.3 {}
T {1 fin: one gate level inside the cycle at 3.6 GHz ff and 2.4 GHz ss} -160 -310 0 0 0.2 0.2 {}
N -160 -260 620 -260 {lab=vdd}
N -160 240 620 240 {lab=vss}
N 20 -260 20 -230 {lab=vdd}
N 220 -260 220 -230 {lab=vdd}
N 20 -170 20 -150 {lab=upper}
N 220 -170 220 -150 {lab=upper}
N 20 -160 220 -160 {lab=upper}
N 20 -90 20 -70 {lab=lower}
N 220 -90 220 -70 {lab=lower}
N 20 -80 220 -80 {lab=lower}
N 20 -10 220 -10 {lab=next1b}
N 20 -10 20 20 {lab=next1b}
N 20 20 20 50 {lab=next1b}
N 20 20 220 20 {lab=next1b}
N 220 20 420 20 {lab=next1b}
N 220 20 220 50 {lab=next1b}
N 420 20 420 50 {lab=next1b}
N 420 20 580 20 {lab=next1b}
N 20 110 20 130 {lab=ones}
N 220 110 220 130 {lab=zeros}
N 420 110 420 130 {lab=load}
N 20 190 20 240 {lab=vss}
N 220 190 220 240 {lab=vss}
N 420 190 420 240 {lab=vss}
C {pfet.sym} 0 -200 0 0 {name=Nq1_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 -200 0 0 {name=Nq0_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 0 -120 0 0 {name=Nq1b_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 -120 0 0 {name=Nq0b_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 0 -40 0 0 {name=Ntc_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 -40 0 0 {name=Nndiv1_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 80 0 0 {name=Nq1_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 160 0 0 {name=Nq0_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 200 80 0 0 {name=Nq1b_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 200 160 0 0 {name=Nq0b_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 400 80 0 0 {name=Ntc_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 400 160 0 0 {name=Nndiv1_down model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -40 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -40 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=q1}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=q0}
C {lab_pin.sym} -20 -120 0 0 {name=l15 lab=q1b}
C {lab_pin.sym} 180 -120 0 0 {name=l16 lab=q0b}
C {lab_pin.sym} -20 -40 0 0 {name=l17 lab=tc}
C {lab_pin.sym} 180 -40 0 0 {name=l18 lab=ndiv1}
C {lab_pin.sym} -20 80 0 0 {name=l19 lab=q1}
C {lab_pin.sym} -20 160 0 0 {name=l20 lab=q0}
C {lab_pin.sym} 180 80 0 0 {name=l21 lab=q1b}
C {lab_pin.sym} 180 160 0 0 {name=l22 lab=q0b}
C {lab_pin.sym} 380 80 0 0 {name=l23 lab=tc}
C {lab_pin.sym} 380 160 0 0 {name=l24 lab=ndiv1}
C {lab_wire.sym} 180 -160 0 0 {name=l25 lab=upper}
C {lab_wire.sym} 180 -80 0 0 {name=l26 lab=lower}
C {lab_pin.sym} 20 120 0 1 {name=l27 lab=ones}
C {lab_pin.sym} 220 120 0 1 {name=l28 lab=zeros}
C {lab_pin.sym} 420 120 0 1 {name=l29 lab=load}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=q1}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=q0}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=q1b}
C {ipin.sym} -200 20 0 0 {name=p4 lab=q0b}
C {ipin.sym} -200 60 0 0 {name=p5 lab=tc}
C {ipin.sym} -200 100 0 0 {name=p6 lab=ndiv1}
C {opin.sym} 580 20 0 0 {name=p7 lab=next1b}
C {iopin.sym} -160 -260 0 1 {name=p8 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p9 lab=vss}
