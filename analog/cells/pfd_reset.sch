v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector reset, the NAND of both states and its two drivers} 0 -460 0 0 0.5 0.5 {}
T {Reset NAND} 100 -390 0 0 0.4 0.4 {}
T {1 fin throughout. Two stacks with the
inputs swapped, so that both states see
the same load and the same reset timing} 100 -340 0 0 0.25 0.25 {}
T {Drivers} 520 -390 0 0 0.4 0.4 {}
T {2 fins each, part of t_on} 520 -340 0 0 0.25 0.25 {}
N 0 -280 840 -280 {lab=vdd}
N 0 280 840 280 {lab=vss}
N 200 -280 200 -100 {lab=vdd}
N 420 -280 420 -100 {lab=vdd}
N 160 -100 160 100 {lab=up}
N 0 0 160 0 {lab=up}
N 200 -70 200 70 {lab=nand}
N 420 -70 420 70 {lab=nand}
N 200 0 420 0 {lab=nand}
N 420 0 540 0 {lab=nand}
N 300 0 300 -40 {lab=nand}
N 200 130 200 160 {lab=up_middle}
N 420 130 420 160 {lab=dn_middle}
N 200 190 200 280 {lab=vss}
N 420 190 420 280 {lab=vss}
N 580 -280 580 -100 {lab=vdd}
N 580 100 580 280 {lab=vss}
N 540 -100 540 100 {lab=nand}
N 580 -70 580 70 {lab=rst}
N 580 0 700 0 {lab=rst}
N 620 0 620 40 {lab=rst}
N 740 -280 740 -100 {lab=vdd}
N 740 100 740 280 {lab=vss}
N 700 -100 700 100 {lab=rst}
N 740 -70 740 70 {lab=rstb}
N 740 0 800 0 {lab=rstb}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 280 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=up}
C {ipin.sym} 0 60 0 0 {name=p4 lab=dn}
C {opin.sym} 620 40 0 0 {name=p5 lab=rst}
C {opin.sym} 800 0 0 0 {name=p6 lab=rstb}
C {nfet.sym} 180 100 0 0 {name=Nnand_up_top model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 200 100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=up_middle}
C {nfet.sym} 180 190 0 0 {name=Nnand_dn_bottom model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 160 190 0 0 {name=l3 lab=dn}
C {nfet.sym} 400 100 0 0 {name=Nnand_dn_top model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 100 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 420 100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=dn_middle}
C {nfet.sym} 400 190 0 0 {name=Nnand_up_bottom model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 190 0 0 {name=l8 lab=up}
C {lab_pin.sym} 300 -40 0 1 {name=l9 lab=nand}
C {pfet.sym} 180 -100 0 0 {name=Nnand_up_high model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 400 -100 0 0 {name=Nnand_dn_high model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 -100 0 0 {name=l4 lab=dn}
C {pfet.sym} 560 -100 0 0 {name=Ndriver_high model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 560 100 0 0 {name=Ndriver_low model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 720 -100 0 0 {name=Ncomplement_high model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 720 100 0 0 {name=Ncomplement_low model=nmos_lvt nfin=2 l=20n}
