v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate select of one switched group} -100 -320 0 0 0.3 0.3 {}
T {A disabled group has its gates held at the rails, so no switch sits in series with a source} -100 -280 0 0 0.2 0.2 {}
T {Every device 2 fins, static} -100 -250 0 0 0.2 0.2 {}
N -100 -200 480 -200 {lab=vdd}
N -100 200 480 200 {lab=vss}
N 20 -200 20 -60 {lab=vdd}
N -100 0 -20 0 {lab=enable}
N -20 -60 -20 60 {lab=enable}
N 20 -30 20 30 {lab=disable}
N 20 0 120 0 {lab=disable}
N 20 60 20 200 {lab=vss}
N 200 -160 270 -160 {lab=bias_up}
N 270 -160 270 -130 {lab=bias_up}
N 270 -100 350 -100 {lab=vdd}
N 350 -200 350 -100 {lab=vdd}
N 480 -200 480 -100 {lab=vdd}
N 270 -70 270 -40 {lab=gate_up}
N 480 -70 480 -40 {lab=gate_up}
N 270 -40 580 -40 {lab=gate_up}
N 270 40 580 40 {lab=gate_down}
N 270 40 270 70 {lab=gate_down}
N 480 40 480 70 {lab=gate_down}
N 200 160 270 160 {lab=bias_down}
N 270 130 270 160 {lab=bias_down}
N 270 100 350 100 {lab=vss}
N 350 100 350 200 {lab=vss}
N 480 100 480 200 {lab=vss}
C {ipin.sym} -100 0 0 0 {name=p1 lab=enable}
C {ipin.sym} 200 -160 0 0 {name=p2 lab=bias_up}
C {ipin.sym} 200 160 0 0 {name=p3 lab=bias_down}
C {opin.sym} 580 -40 0 0 {name=p4 lab=gate_up}
C {opin.sym} 580 40 0 0 {name=p5 lab=gate_down}
C {iopin.sym} -100 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} -100 200 0 1 {name=p7 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=Ninverter_pmos model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 0 60 0 0 {name=Ninverter_nmos model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 250 -100 0 0 {name=Npass_up model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 460 -100 0 0 {name=Noff_up model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 250 100 0 0 {name=Npass_down model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 460 100 0 0 {name=Noff_down model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=disable}
C {lab_pin.sym} 230 -100 0 0 {name=l2 lab=disable}
C {lab_pin.sym} 440 -100 0 0 {name=l3 lab=enable}
C {lab_pin.sym} 230 100 0 0 {name=l4 lab=enable}
C {lab_pin.sym} 440 100 0 0 {name=l5 lab=disable}
