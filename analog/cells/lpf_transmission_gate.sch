v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate, equal fins in both devices} -200 -180 0 0 0.3 0.3 {}
N -200 -60 -100 -60 {lab=a}
N -100 -60 100 -60 {lab=a}
N -100 -60 -100 -30 {lab=a}
N 100 -60 100 -30 {lab=a}
N -100 60 100 60 {lab=b}
N -100 30 -100 60 {lab=b}
N 100 30 100 60 {lab=b}
N 100 60 200 60 {lab=b}
N -200 0 -140 0 {lab=on}
N 140 0 200 0 {lab=off}
N -100 0 -80 0 {lab=vss}
N 100 0 80 0 {lab=vdd}
C {pfet.sym} 120 0 2 0 {name=Npass_pmos model=pmos_lvt nfin=fins l=20n}
C {nfet.sym} -120 0 0 0 {name=Npass_nmos model=nmos_lvt nfin=fins l=20n}
C {lab_pin.sym} -80 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vdd}
C {iopin.sym} -200 -60 2 0 {name=p1 lab=a}
C {iopin.sym} 200 60 0 0 {name=p2 lab=b}
C {ipin.sym} 200 0 2 0 {name=p3 lab=off}
C {ipin.sym} -200 0 0 0 {name=p4 lab=on}
C {iopin.sym} 200 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 200 120 0 0 {name=p6 lab=vss}
