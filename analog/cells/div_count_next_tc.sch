v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Terminal count one state early: next_tcb = not (q2b q1 q0b)} -160 -350 0 0 0.3 0.3 {}
T {1 fin: one gate level inside the cycle at 3.6 GHz ff and 2.4 GHz ss} -160 -310 0 0 0.2 0.2 {}
N -160 -260 600 -260 {lab=vdd}
N -160 240 600 240 {lab=vss}
N 20 -260 20 -150 {lab=vdd}
N 220 -260 220 -150 {lab=vdd}
N 420 -260 420 -150 {lab=vdd}
N 20 -90 220 -90 {lab=next_tcb}
N 220 -90 420 -90 {lab=next_tcb}
N 20 -90 20 -30 {lab=next_tcb}
N 420 -90 420 20 {lab=next_tcb}
N 420 20 560 20 {lab=next_tcb}
N 20 30 20 50 {lab=upper}
N 20 110 20 130 {lab=lower}
N 20 190 20 240 {lab=vss}
C {pfet.sym} 0 -120 0 0 {name=Nq2b_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 -120 0 0 {name=Nq1_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 400 -120 0 0 {name=Nq0b_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 0 0 0 {name=Nq2b_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 80 0 0 {name=Nq1_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 160 0 0 {name=Nq0b_down model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -120 0 0 {name=l7 lab=q2b}
C {lab_pin.sym} 180 -120 0 0 {name=l8 lab=q1}
C {lab_pin.sym} 380 -120 0 0 {name=l9 lab=q0b}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=q2b}
C {lab_pin.sym} -20 80 0 0 {name=l11 lab=q1}
C {lab_pin.sym} -20 160 0 0 {name=l12 lab=q0b}
C {lab_pin.sym} 20 40 0 1 {name=l13 lab=upper}
C {lab_pin.sym} 20 120 0 1 {name=l14 lab=lower}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=q2b}
C {ipin.sym} -160 0 0 0 {name=p2 lab=q1}
C {ipin.sym} -160 40 0 0 {name=p3 lab=q0b}
C {opin.sym} 560 20 0 0 {name=p4 lab=next_tcb}
C {iopin.sym} -160 -260 0 1 {name=p5 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p6 lab=vss}
