v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Six 20 nm NMOS in series, gates tied: the drawable 120 nm device} -60 -260 0 0 0.3 0.3 {}
T {level 1 at the source} 160 140 0 0 0.2 0.2 {}
N -20 -150 -20 150 {lab=g}
N -60 0 -20 0 {lab=g}
N 20 -210 20 -180 {lab=d}
N 20 180 20 210 {lab=s}
N 20 -150 120 -150 {lab=b}
N 20 -90 120 -90 {lab=b}
N 20 -30 120 -30 {lab=b}
N 20 30 120 30 {lab=b}
N 20 90 120 90 {lab=b}
N 20 150 120 150 {lab=b}
N 120 -150 120 150 {lab=b}
N 120 0 150 0 {lab=b}
C {nfet.sym} 0 150 0 0 {name=Nlevel1 model=nmos_lvt nfin=fins l=20n}
C {nfet.sym} 0 90 0 0 {name=Nlevel2 model=nmos_lvt nfin=fins l=20n}
C {nfet.sym} 0 30 0 0 {name=Nlevel3 model=nmos_lvt nfin=fins l=20n}
C {nfet.sym} 0 -30 0 0 {name=Nlevel4 model=nmos_lvt nfin=fins l=20n}
C {nfet.sym} 0 -90 0 0 {name=Nlevel5 model=nmos_lvt nfin=fins l=20n}
C {nfet.sym} 0 -150 0 0 {name=Nlevel6 model=nmos_lvt nfin=fins l=20n}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=node5}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=node4}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=node3}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=node2}
C {lab_pin.sym} 20 120 0 1 {name=l1 lab=node1}
C {iopin.sym} 20 -210 3 0 {name=p1 lab=d}
C {ipin.sym} -60 0 0 0 {name=p2 lab=g}
C {iopin.sym} 20 210 1 0 {name=p3 lab=s}
C {iopin.sym} 150 0 0 0 {name=p4 lab=b}
