v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two 20 nm NMOS in series, gates tied: the drawable 40 nm device} -60 -140 0 0 0.3 0.3 {}
N -20 -30 -20 30 {lab=g}
N -60 0 -20 0 {lab=g}
N 20 -90 20 -60 {lab=d}
N 20 60 20 90 {lab=s}
N 20 -30 60 -30 {lab=b}
N 20 30 60 30 {lab=b}
N 60 -30 60 30 {lab=b}
N 60 0 90 0 {lab=b}
C {nfet.sym} 0 30 0 0 {name=Nlower model=nmos_lvt nfin=fins l=20n}
C {nfet.sym} 0 -30 0 0 {name=Nupper model=nmos_lvt nfin=fins l=20n}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=middle}
C {iopin.sym} 20 -90 3 0 {name=p1 lab=d}
C {ipin.sym} -60 0 0 0 {name=p2 lab=g}
C {iopin.sym} 20 90 1 0 {name=p3 lab=s}
C {iopin.sym} 90 0 0 0 {name=p4 lab=b}
