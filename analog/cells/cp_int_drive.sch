v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch drive: an inverting and a non-inverting path of equal delay, each into its own driver} -180 -380 0 0 0.3 0.3 {}
T {Inverting path} -40 -310 0 0 0.25 0.25 {}
T {Non-inverting path} -40 40 0 0 0.25 0.25 {}
T {5 P, 4 N fins: delay matched
to the pass gate on both edges} -40 -60 0 0 0.2 0.2 {}
T {1 N, 2 P fins, always on:
delay of the non-inverting path} -40 240 0 0 0.2 0.2 {}
T {Drivers: pull_up P and pull_down N fins,
set by the instance} 250 -30 0 0 0.2 0.2 {}
C {ipin.sym} -160 -170 0 0 {name=p1 lab=data}
C {opin.sym} 380 -170 0 0 {name=p2 lab=gate_vint}
C {opin.sym} 380 170 0 0 {name=p3 lab=gate_dump}
C {iopin.sym} 380 -260 0 0 {name=p4 lab=vdd}
C {iopin.sym} 380 -80 0 0 {name=p5 lab=vss}
N -40 -260 380 -260 {lab=vdd}
N -40 -80 380 -80 {lab=vss}
N 260 80 380 80 {lab=vdd}
N 260 260 380 260 {lab=vss}
C {lab_pin.sym} 380 80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 380 260 0 1 {name=l2 lab=vss}
N -160 -170 -100 -170 {lab=data}
N -100 -170 -20 -170 {lab=data}
N -100 -170 -100 140 {lab=data}
N -100 140 20 140 {lab=data}
N 20 140 160 140 {lab=data}
C {pfet.sym} 0 -200 0 0 {name=Ninverter_p model=pmos_lvt nfin=5 l=20n}
C {nfet.sym} 0 -140 0 0 {name=Ninverter_n model=nmos_lvt nfin=4 l=20n}
N -20 -200 -20 -170 {lab=data}
N -20 -170 -20 -140 {lab=data}
N 20 -260 20 -230 {lab=vdd}
N 20 -230 20 -200 {lab=vdd}
N 20 -140 20 -110 {lab=vss}
N 20 -110 20 -80 {lab=vss}
N 20 -170 280 -170 {lab=inverted}
C {lab_wire.sym} 240 -170 0 0 {name=l3 lab=inverted}
N 280 -200 280 -170 {lab=inverted}
N 280 -170 280 -140 {lab=inverted}
N 320 -260 320 -230 {lab=vdd}
N 320 -230 320 -200 {lab=vdd}
N 320 -140 320 -110 {lab=vss}
N 320 -110 320 -80 {lab=vss}
N 320 -170 380 -170 {lab=gate_vint}
C {nfet.sym} 0 170 0 0 {name=Npass_n model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 140 170 2 1 {name=Npass_p model=pmos_lvt nfin=2 l=20n}
C {pfet.sym} 300 -200 0 0 {name=Nvint_p model=pmos_lvt nfin=pull_up l=20n}
C {nfet.sym} 300 -140 0 0 {name=Nvint_n model=nmos_lvt nfin=pull_down l=20n}
C {lab_pin.sym} -20 170 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 160 170 0 1 {name=l7 lab=vdd}
N 20 200 160 200 {lab=passed}
N 160 200 280 200 {lab=passed}
C {lab_wire.sym} 250 200 0 0 {name=l8 lab=passed}
C {pfet.sym} 300 140 0 0 {name=Ndump_p model=pmos_lvt nfin=pull_up l=20n}
C {nfet.sym} 300 200 0 0 {name=Ndump_n model=nmos_lvt nfin=pull_down l=20n}
N 280 140 280 170 {lab=passed}
N 280 170 280 200 {lab=passed}
N 320 80 320 110 {lab=vdd}
N 320 110 320 140 {lab=vdd}
N 320 200 320 230 {lab=vss}
N 320 230 320 260 {lab=vss}
N 320 170 380 170 {lab=gate_dump}
