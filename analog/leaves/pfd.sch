v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} 600 -295 0 0 0.45 0.45 {}
T {Reference half, sets up} 300 -80 0 0 0.3 0.3 {}
T {Feedback half, sets dn} 300 50 0 0 0.3 0.3 {}
T {Two copies of one cell,
so up and dn stay in step} 640 -150 0 0 0.2 0.2 {}
T {Its own delay sets t_on} 640 110 0 0 0.2 0.2 {}
N 160 -240 300 -240 {lab=ref}
N 160 240 300 240 {lab=fb}
N 500 -160 560 -160 {lab=up_q}
N 560 -160 560 -20 {lab=up_q}
N 560 -20 620 -20 {lab=up_q}
N 500 160 560 160 {lab=dn_q}
N 560 160 560 20 {lab=dn_q}
N 560 20 620 20 {lab=dn_q}
N 500 -240 960 -240 {lab=up}
N 500 -200 960 -200 {lab=upb}
N 500 240 960 240 {lab=dn}
N 500 200 960 200 {lab=dnb}
C {ipin.sym} 160 -240 0 0 {name=p1 lab=ref}
C {ipin.sym} 160 240 0 0 {name=p2 lab=fb}
C {opin.sym} 960 -240 0 0 {name=p3 lab=up}
C {opin.sym} 960 -200 0 0 {name=p4 lab=upb}
C {opin.sym} 960 240 0 0 {name=p5 lab=dn}
C {opin.sym} 960 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} 160 -20 0 1 {name=p7 lab=vdd}
C {iopin.sym} 160 20 0 1 {name=p8 lab=vss}
C {pfd_flop.sym} 400 -200 0 0 {name=xup}
C {lab_pin.sym} 300 -200 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 300 -160 0 0 {name=l2 lab=rstb}
C {lab_pin.sym} 400 -290 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -110 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 560 -160 0 1 {name=l5 lab=up_q}
C {pfd_flop.sym} 400 200 2 1 {name=xdn}
C {lab_pin.sym} 300 200 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 300 160 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 400 290 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 400 110 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 560 160 0 1 {name=l10 lab=dn_q}
C {pfd_reset.sym} 720 0 0 0 {name=xreset}
C {lab_pin.sym} 820 -20 0 1 {name=l11 lab=rst}
C {lab_pin.sym} 820 20 0 1 {name=l12 lab=rstb}
C {lab_pin.sym} 720 -70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 720 70 0 1 {name=l14 lab=vss}
