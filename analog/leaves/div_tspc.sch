v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring output divided by 4: two TSPC divide-by-2 stages and the ck4 buffer} -240 -330 0 0 0.35 0.35 {}
T {first stage} -50 -250 0 0 0.3 0.3 {}
T {second stage} 180 -250 0 0 0.3 0.3 {}
T {ck4 buffer} 520 -250 0 0 0.3 0.3 {}
T {sizes and reasons in the cell} 8 90 0 0 0.2 0.2 {}
T {runs at half the input rate} 258 90 0 0 0.2 0.2 {}
T {1 fin: one gate pair
on the dynamic output} 490 -170 0 0 0.2 0.2 {}
T {3 fins: 12 ps edges at tt
into the counter clock
and the logic input} 690 -180 0 0 0.2 0.2 {}
N -240 -200 840 -200 {lab=vdd}
N -240 200 840 200 {lab=vss}
N 0 -200 0 -60 {lab=vdd}
N 0 60 0 200 {lab=vss}
N 250 -200 250 -60 {lab=vdd}
N 250 60 250 200 {lab=vss}
N -200 0 -60 0 {lab=in}
N 60 0 190 0 {lab=half}
N 310 0 430 0 {lab=quarter}
N 430 -70 430 0 {lab=quarter}
N 430 0 430 70 {lab=quarter}
N 470 -200 470 -100 {lab=vdd}
N 470 -40 470 0 {lab=quarterb}
N 470 0 470 40 {lab=quarterb}
N 470 100 470 200 {lab=vss}
N 470 0 630 0 {lab=quarterb}
N 630 -70 630 0 {lab=quarterb}
N 630 0 630 70 {lab=quarterb}
N 670 -200 670 -100 {lab=vdd}
N 670 -40 670 0 {lab=ck4}
N 670 0 670 40 {lab=ck4}
N 670 100 670 200 {lab=vss}
N 670 0 760 0 {lab=ck4}
C {div_tspc_stage.sym} 0 0 0 0 {name=xstage1}
C {div_tspc_stage.sym} 250 0 0 0 {name=xstage2}
C {pfet.sym} 450 -70 0 0 {name=Nbuffer_pull_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 450 70 0 0 {name=Nbuffer_pull_down model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 650 -70 0 0 {name=Ndriver_pull_up model=pmos_lvt nfin=3 l=20n}
C {nfet.sym} 650 70 0 0 {name=Ndriver_pull_down model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 470 -70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 470 70 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 670 -70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 670 70 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 150 0 0 0 {name=l5 lab=half}
C {lab_wire.sym} 400 0 0 0 {name=l6 lab=quarter}
C {lab_wire.sym} 610 0 0 0 {name=l7 lab=quarterb}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 760 0 0 0 {name=p2 lab=ck4}
C {iopin.sym} -240 -200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -240 200 0 1 {name=p4 lab=vss}
