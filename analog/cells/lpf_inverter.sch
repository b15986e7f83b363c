v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter of the preset logic, equal fins in both devices} -80 -200 0 0 0.3 0.3 {}
N -20 -60 -20 60 {lab=in}
N -80 0 -20 0 {lab=in}
N 20 -30 20 30 {lab=out}
N 20 0 100 0 {lab=out}
N 20 -140 20 -90 {lab=vdd}
N 20 -60 60 -60 {lab=vdd}
N 60 -140 60 -60 {lab=vdd}
N -20 -140 100 -140 {lab=vdd}
N 20 90 20 140 {lab=vss}
N 20 60 60 60 {lab=vss}
N 60 60 60 140 {lab=vss}
N -20 140 100 140 {lab=vss}
C {pfet.sym} 0 -60 0 0 {name=Npull_up model=pmos_lvt nfin=fins l=20n}
C {nfet.sym} 0 60 0 0 {name=Npull_down model=nmos_lvt nfin=fins l=20n}
C {ipin.sym} -80 0 0 0 {name=p1 lab=in}
C {opin.sym} 100 0 0 0 {name=p2 lab=out}
C {iopin.sym} 100 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} 100 140 0 0 {name=p4 lab=vss}
