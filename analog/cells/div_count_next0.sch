v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit 0 next state: next0b = not (q0b + tc ndiv0)} -160 -350 0 0 0.3 0.3 {}
T {1 fin: one gate level inside the cycle at 3.6 GHz ff and 2.4 GHz ss} -160 -310 0 0 0.2 0.2 {}
N -160 -260 420 -260 {lab=vdd}
N -160 240 420 240 {lab=vss}
N 120 -260 120 -230 {lab=vdd}
N 120 -170 120 -160 {lab=upper}
N 20 -160 220 -160 {lab=upper}
N 20 -160 20 -150 {lab=upper}
N 220 -160 220 -150 {lab=upper}
N 20 -90 220 -90 {lab=next0b}
N 20 -90 20 20 {lab=next0b}
N 20 20 20 50 {lab=next0b}
N 20 20 220 20 {lab=next0b}
N 220 20 220 50 {lab=next0b}
N 220 20 380 20 {lab=next0b}
N 20 110 20 130 {lab=lower}
N 20 190 20 240 {lab=vss}
N 220 110 220 240 {lab=vss}
C {pfet.sym} 100 -200 0 0 {name=Nq0b_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 0 -120 0 0 {name=Ntc_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 200 -120 0 0 {name=Nndiv0_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 80 0 0 {name=Ntc_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 160 0 0 {name=Nndiv0_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 200 80 0 0 {name=Nq0b_down model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 -200 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 80 -200 0 0 {name=l7 lab=q0b}
C {lab_pin.sym} -20 -120 0 0 {name=l8 lab=tc}
C {lab_pin.sym} 180 -120 0 0 {name=l9 lab=ndiv0}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=tc}
C {lab_pin.sym} -20 160 0 0 {name=l11 lab=ndiv0}
C {lab_pin.sym} 180 80 0 0 {name=l12 lab=q0b}
C {lab_wire.sym} 115 -160 0 0 {name=l13 lab=upper}
C {lab_pin.sym} 20 120 0 1 {name=l14 lab=lower}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=q0b}
C {ipin.sym} -160 0 0 0 {name=p2 lab=tc}
C {ipin.sym} -160 40 0 0 {name=p3 lab=ndiv0}
C {opin.sym} 380 20 0 0 {name=p4 lab=next0b}
C {iopin.sym} -160 -260 0 1 {name=p5 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p6 lab=vss}
