v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band bank bit} -100 -230 0 0 0.4 0.4 {}
T {A capacitor of binary units from the stage node, switched to vss while its bit is high} -100 -190 0 0 0.2 0.2 {}
T {Binary units of 14 fF} 255 -70 0 0 0.2 0.2 {}
T {2.7 fins a fF, 2 ps with the capacitor} 75 90 0 0 0.2 0.2 {}
T {Weak hold of the off plate
at the stage's mean, a fin
for four units, at least one} 45 -60 0 0 0.2 0.2 {}
N 20 -140 300 -140 {lab=stage}
N 20 -140 20 -110 {lab=stage}
N 240 -140 240 -110 {lab=stage}
N 20 -80 100 -80 {lab=vddosc}
N -20 -80 -20 0 {lab=band}
N -20 0 -20 80 {lab=band}
N -100 0 -20 0 {lab=band}
N 20 -50 20 0 {lab=plate}
N 20 0 20 50 {lab=plate}
N 20 0 240 0 {lab=plate}
N 240 -50 240 0 {lab=plate}
N 20 110 20 140 {lab=vss}
N 20 140 300 140 {lab=vss}
N 20 80 60 80 {lab=vss}
N 60 80 60 140 {lab=vss}
C {pfet.sym} 0 -80 0 0 {name=Nhold model=pmos_lvt nfin=hold_fins l=20n}
C {cap.sym} 240 -80 0 0 {name=Cbank value=capacitance}
C {nfet.sym} 0 80 0 0 {name=Nswitch model=nmos_lvt nfin=switch_fins l=20n}
C {lab_pin.sym} 240 0 0 1 {name=l1 lab=plate}
C {iopin.sym} 300 -140 0 0 {name=p1 lab=stage}
C {ipin.sym} -100 0 0 0 {name=p2 lab=band}
C {iopin.sym} 300 140 0 0 {name=p3 lab=vss}
C {iopin.sym} 100 -80 0 0 {name=p4 lab=vddosc}
