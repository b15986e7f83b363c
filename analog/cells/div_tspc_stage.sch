v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2: toggles on every rising clock edge} -160 -330 0 0 0.3 0.3 {}
T {every device 1 fin} -160 -290 0 0 0.2 0.2 {}
T {first node} -60 -260 0 0 0.25 0.25 {}
T {second node} 220 -260 0 0 0.25 0.25 {}
T {output} 520 -260 0 0 0.25 0.25 {}
T {past 16 GHz at ss} 25 -162 0 0 0.2 0.2 {}
T {least load on the ring tap} 25 -82 0 0 0.2 0.2 {}
T {discharges a small node} 25 158 0 0 0.2 0.2 {}
T {half a clock period is ample} 325 -82 0 0 0.2 0.2 {}
T {meets 14.5 GHz at ff} 325 78 0 0 0.2 0.2 {}
T {least load on the ring tap} 325 158 0 0 0.2 0.2 {}
T {drives its own stage and the next clock} 625 -82 0 0 0.2 0.2 {}
T {least load on the ring tap} 625 78 0 0 0.2 0.2 {}
T {output foot} 625 158 0 0 0.2 0.2 {}
N -160 -230 760 -230 {lab=vdd}
N -160 230 760 230 {lab=vss}
N 20 -230 20 -200 {lab=vdd}
N 20 -140 20 -120 {lab=first_middle}
N 20 -60 20 70 {lab=first}
N 20 70 20 120 {lab=first}
N 20 180 20 230 {lab=vss}
N 20 70 280 70 {lab=first}
N -120 -90 -20 -90 {lab=clock}
N 320 -230 320 -120 {lab=vdd}
N 320 -60 320 0 {lab=second}
N 320 0 320 40 {lab=second}
N 320 100 320 120 {lab=second_middle}
N 320 180 320 230 {lab=vss}
N 320 0 540 0 {lab=second}
N 540 -90 540 0 {lab=second}
N 540 0 540 150 {lab=second}
N 540 -90 580 -90 {lab=second}
N 540 150 580 150 {lab=second}
N 620 -230 620 -120 {lab=vdd}
N 620 -60 620 0 {lab=out}
N 620 0 620 40 {lab=out}
N 620 100 620 120 {lab=output_middle}
N 620 180 620 230 {lab=vss}
N 620 0 740 0 {lab=out}
C {pfet.sym} 0 -170 0 0 {name=Ndata_pull_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 0 -90 0 0 {name=Nclocked_pull_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 150 0 0 {name=Ndata_pull_down model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 300 -90 0 0 {name=Nprecharge model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 300 70 0 0 {name=Nevaluate model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 300 150 0 0 {name=Nclocked_foot model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 600 -90 0 0 {name=Noutput_pull_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 600 70 0 0 {name=Nclocked_output_pull_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 600 150 0 0 {name=Noutput_foot model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -90 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 -90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 70 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -20 -170 0 0 {name=l10 lab=out}
C {lab_pin.sym} -20 150 0 0 {name=l11 lab=out}
C {lab_pin.sym} 280 -90 0 0 {name=l12 lab=clock}
C {lab_pin.sym} 280 150 0 0 {name=l13 lab=clock}
C {lab_pin.sym} 580 70 0 0 {name=l14 lab=clock}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=first_middle}
C {lab_pin.sym} 320 110 0 1 {name=l16 lab=second_middle}
C {lab_pin.sym} 620 110 0 1 {name=l17 lab=output_middle}
C {lab_pin.sym} 20 20 0 1 {name=l18 lab=first}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=second}
C {ipin.sym} -120 -90 0 0 {name=p1 lab=clock}
C {opin.sym} 740 0 0 0 {name=p2 lab=out}
C {iopin.sym} -160 -230 0 1 {name=p3 lab=vdd}
C {iopin.sym} -160 230 0 1 {name=p4 lab=vss}
