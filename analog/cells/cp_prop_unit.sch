v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit source pair, 13 uA a side} -100 -200 0 0 0.3 0.3 {}
T {12 fins a device, 13 uA} 90 -80 0 0 0.2 0.2 {}
T {12 fins a device, 13 uA} 90 60 0 0 0.2 0.2 {}
N -60 -130 20 -130 {lab=vdd}
N 20 -130 20 -60 {lab=vdd}
N -60 -60 -20 -60 {lab=gate_up}
N 20 -30 20 -20 {lab=out_up}
N 20 -20 140 -20 {lab=out_up}
N 20 20 20 30 {lab=out_down}
N 20 20 140 20 {lab=out_down}
N -60 60 -20 60 {lab=gate_down}
N 20 60 20 130 {lab=vss}
N -60 130 20 130 {lab=vss}
C {ipin.sym} -60 -60 0 0 {name=p1 lab=gate_up}
C {ipin.sym} -60 60 0 0 {name=p2 lab=gate_down}
C {iopin.sym} 140 -20 0 0 {name=p3 lab=out_up}
C {iopin.sym} 140 20 0 0 {name=p4 lab=out_down}
C {iopin.sym} -60 -130 0 1 {name=p5 lab=vdd}
C {iopin.sym} -60 130 0 1 {name=p6 lab=vss}
C {pstack2.sym} 0 -60 0 0 {name=xup fins=12}
C {nstack2.sym} 0 60 0 0 {name=xdown fins=12}
