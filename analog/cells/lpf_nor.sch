v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR of the tap decode: series PMOS, parallel NMOS} -100 -260 0 0 0.3 0.3 {}
N -100 -140 -20 -140 {lab=a}
N -100 -80 -20 -80 {lab=b}
N 20 -200 20 -170 {lab=vdd}
N 20 -140 140 -140 {lab=vdd}
N 20 -80 140 -80 {lab=vdd}
N 140 -200 140 -80 {lab=vdd}
N -100 -200 240 -200 {lab=vdd}
N 20 -50 20 30 {lab=out}
N 20 0 260 0 {lab=out}
N 220 0 220 30 {lab=out}
N 20 90 20 140 {lab=vss}
N 20 60 50 60 {lab=vss}
N 50 60 50 140 {lab=vss}
N 220 90 220 140 {lab=vss}
N 220 60 250 60 {lab=vss}
N 250 60 250 140 {lab=vss}
N -100 140 280 140 {lab=vss}
C {pfet.sym} 0 -140 0 0 {name=Npull_up_a model=pmos_lvt nfin=fins l=20n}
C {pfet.sym} 0 -80 0 0 {name=Npull_up_b model=pmos_lvt nfin=fins l=20n}
C {nfet.sym} 0 60 0 0 {name=Npull_down_a model=nmos_lvt nfin=fins l=20n}
C {nfet.sym} 200 60 0 0 {name=Npull_down_b model=nmos_lvt nfin=fins l=20n}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=middle}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 180 60 0 0 {name=l3 lab=b}
C {ipin.sym} -100 -140 0 0 {name=p1 lab=a}
C {ipin.sym} -100 -80 0 0 {name=p2 lab=b}
C {opin.sym} 260 0 0 0 {name=p3 lab=out}
C {iopin.sym} 240 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} 280 140 0 0 {name=p5 lab=vss}
