v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit 2 next state: next2b = not (q2 (q1 + q0) + tc)} -160 -350 0 0 0.3 0.3 {}
T {1 fin: one gate level inside the cycle at 3.6 GHz ff and 2.4 GHz ss} -160 -310 0 0 0.2 0.2 {}
N -160 -260 500 -260 {lab=vdd}
N -160 240 500 240 {lab=vss}
N 120 -260 120 -230 {lab=vdd}
N 120 -170 120 -160 {lab=upper}
N 20 -160 220 -160 {lab=upper}
N 20 -160 20 -150 {lab=upper}
N 220 -160 220 -150 {lab=upper}
N 220 -90 220 -70 {lab=series}
N 20 -90 20 20 {lab=next2b}
N 20 20 20 50 {lab=next2b}
N 220 -10 220 20 {lab=next2b}
N 20 20 220 20 {lab=next2b}
N 220 20 320 20 {lab=next2b}
N 320 20 320 50 {lab=next2b}
N 320 20 460 20 {lab=next2b}
N 20 110 20 130 {lab=lower}
N 20 120 220 120 {lab=lower}
N 220 120 220 130 {lab=lower}
N 20 190 20 240 {lab=vss}
N 220 190 220 240 {lab=vss}
N 320 110 320 240 {lab=vss}
C {pfet.sym} 100 -200 0 0 {name=Ntc_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 0 -120 0 0 {name=Nq2_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 -120 0 0 {name=Nq1_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 -40 0 0 {name=Nq0_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 80 0 0 {name=Nq2_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 160 0 0 {name=Nq1_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 200 160 0 0 {name=Nq0_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 300 80 0 0 {name=Ntc_down model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 -200 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -40 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 80 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 80 -200 0 0 {name=l9 lab=tc}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=q2}
C {lab_pin.sym} 180 -120 0 0 {name=l11 lab=q1}
C {lab_pin.sym} 180 -40 0 0 {name=l12 lab=q0}
C {lab_pin.sym} -20 80 0 0 {name=l13 lab=q2}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 180 160 0 0 {name=l15 lab=q0}
C {lab_pin.sym} 280 80 0 0 {name=l16 lab=tc}
C {lab_wire.sym} 115 -160 0 0 {name=l17 lab=upper}
C {lab_pin.sym} 220 -80 0 1 {name=l18 lab=series}
C {lab_wire.sym} 200 120 0 0 {name=l19 lab=lower}
C {ipin.sym} -160 -60 0 0 {name=p1 lab=q2}
C {ipin.sym} -160 -20 0 0 {name=p2 lab=q1}
C {ipin.sym} -160 20 0 0 {name=p3 lab=q0}
C {ipin.sym} -160 60 0 0 {name=p4 lab=tc}
C {opin.sym} 460 20 0 0 {name=p5 lab=next2b}
C {iopin.sym} -160 -260 0 1 {name=p6 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p7 lab=vss}
