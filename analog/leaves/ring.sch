v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring oscillator} -420 -400 0 0 0.5 0.5 {}
T {Three inverting stages in a ring on vddosc, each starved on its falling edge by footers on vbias, vint and vprop} -420 -340 0 0 0.25 0.25 {}
T {Bias filter} -420 -300 0 0 0.3 0.3 {}
T {8 MHz with Cfilter against
supply ripple, fast enough
for a 100 ns start} -385 -140 0 0 0.2 0.2 {}
T {Ring} -100 -300 0 0 0.3 0.3 {}
T {stage3 closes the ring into stage1, and its tap drives osc} -100 -270 0 0 0.2 0.2 {}
N -400 -220 1200 -220 {lab=vddosc}
N -400 300 1200 300 {lab=vss}
N -400 -220 -400 -180 {lab=vddosc}
N -400 -120 -400 0 {lab=vbias}
N -400 0 -400 70 {lab=vbias}
N -400 0 -100 0 {lab=vbias}
N -400 130 -400 300 {lab=vss}
N -200 20 -100 20 {lab=vint}
N -200 40 -100 40 {lab=vprop}
N -200 60 -100 60 {lab=band5}
N -200 80 -100 80 {lab=band4}
N -200 100 -100 100 {lab=band3}
N -200 120 -100 120 {lab=band2}
N -200 140 -100 140 {lab=band1}
N -200 160 -100 160 {lab=band0}
N -160 -60 -100 -60 {lab=stage3}
N 0 -220 0 -120 {lab=vddosc}
N 0 200 0 300 {lab=vss}
N 100 -60 400 -60 {lab=stage1}
N 100 40 160 40 {lab=dummy1}
N 500 -220 500 -120 {lab=vddosc}
N 500 200 500 300 {lab=vss}
N 600 -60 900 -60 {lab=stage2}
N 600 40 660 40 {lab=dummy2}
N 1000 -220 1000 -120 {lab=vddosc}
N 1000 200 1000 300 {lab=vss}
N 1100 -60 1160 -60 {lab=stage3}
N 1100 40 1200 40 {lab=osc}
C {res.sym} -400 -150 0 0 {name=Rfilter value=10k}
C {cap.sym} -400 100 0 0 {name=Cfilter value=2p}
C {lab_wire.sym} -240 0 0 0 {name=l1 lab=vbias}
C {ring_stage.sym} 0 0 0 0 {name=xstage1}
C {ring_stage.sym} 500 0 0 0 {name=xstage2}
C {ring_stage.sym} 1000 0 0 0 {name=xstage3}
C {lab_pin.sym} -160 -60 0 0 {name=l2 lab=stage3}
C {lab_wire.sym} 300 -60 0 0 {name=l3 lab=stage1}
C {lab_pin.sym} 160 40 0 1 {name=l4 lab=dummy1}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=vbias}
C {lab_pin.sym} 400 20 0 0 {name=l6 lab=vint}
C {lab_pin.sym} 400 40 0 0 {name=l7 lab=vprop}
C {lab_pin.sym} 400 60 0 0 {name=l8 lab=band5}
C {lab_pin.sym} 400 80 0 0 {name=l9 lab=band4}
C {lab_pin.sym} 400 100 0 0 {name=l10 lab=band3}
C {lab_pin.sym} 400 120 0 0 {name=l11 lab=band2}
C {lab_pin.sym} 400 140 0 0 {name=l12 lab=band1}
C {lab_pin.sym} 400 160 0 0 {name=l13 lab=band0}
C {lab_wire.sym} 800 -60 0 0 {name=l14 lab=stage2}
C {lab_pin.sym} 660 40 0 1 {name=l15 lab=dummy2}
C {lab_pin.sym} 900 0 0 0 {name=l16 lab=vbias}
C {lab_pin.sym} 900 20 0 0 {name=l17 lab=vint}
C {lab_pin.sym} 900 40 0 0 {name=l18 lab=vprop}
C {lab_pin.sym} 900 60 0 0 {name=l19 lab=band5}
C {lab_pin.sym} 900 80 0 0 {name=l20 lab=band4}
C {lab_pin.sym} 900 100 0 0 {name=l21 lab=band3}
C {lab_pin.sym} 900 120 0 0 {name=l22 lab=band2}
C {lab_pin.sym} 900 140 0 0 {name=l23 lab=band1}
C {lab_pin.sym} 900 160 0 0 {name=l24 lab=band0}
C {lab_pin.sym} 1160 -60 0 1 {name=l25 lab=stage3}
C {ipin.sym} -200 20 0 0 {name=p1 lab=vint}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vprop}
C {ipin.sym} -200 60 0 0 {name=p3 lab=band5}
C {ipin.sym} -200 80 0 0 {name=p4 lab=band4}
C {ipin.sym} -200 100 0 0 {name=p5 lab=band3}
C {ipin.sym} -200 120 0 0 {name=p6 lab=band2}
C {ipin.sym} -200 140 0 0 {name=p7 lab=band1}
C {ipin.sym} -200 160 0 0 {name=p8 lab=band0}
C {opin.sym} 1200 40 0 0 {name=p9 lab=osc}
C {iopin.sym} 1200 -220 0 0 {name=p10 lab=vddosc}
C {iopin.sym} 1200 300 0 0 {name=p11 lab=vss}
