v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input ramp} -960 -360 0 0 0.3 0.3 {}
T {Rinput with Ccoupling and Cshunt
turns the input edges into ramps at x
Ccoupling: drops the input mean
Cshunt: divides the coupled swing,
sets the ramp amplitude at x} -960 -320 0 0 0.2 0.2 {}
T {Self-biased slicer} -640 -360 0 0 0.3 0.3 {}
T {4 fins for matching
Rfeedback: 150k settles in 10 cycles} -640 -320 0 0 0.2 0.2 {}
T {Gain} -340 -360 0 0 0.3 0.3 {}
T {xgain1: the slicer's p/n ratio,
so it slices at the slicer's bias
xgain2: full swing before the split} -340 -320 0 0 0.2 0.2 {}
T {True and complement chains} -40 -400 0 0 0.3 0.3 {}
T {xtrue1: delay of the pass gate
pass gate: one inverter delay without inversion
xtrue2, xcomplement2: taper of 3
xtrue3, xcomplement3: INVx3 and 20 fF
at full swing at ss 7 GHz, p/n 1.2} -40 -360 0 0 0.2 0.2 {}
T {Cross-coupling} 420 -360 0 0 0.3 0.3 {}
T {xcross_n1, xcross_p1: weak, two fins
here upset the duty at ss
xcross_n2, xcross_p2: align clkp and clkn} 420 -320 0 0 0.2 0.2 {}
N -1000 -200 820 -200 {lab=vdd}
N -1000 440 820 440 {lab=vss}
N -960 0 -930 0 {lab=in}
N -870 0 -830 0 {lab=m}
N -770 0 -620 0 {lab=x}
N -720 0 -720 30 {lab=x}
N -720 90 -720 440 {lab=vss}
N -620 -80 -620 80 {lab=x}
N -580 -50 -400 -50 {lab=y}
N -400 -50 -400 50 {lab=y}
N -400 50 -580 50 {lab=y}
N -540 -30 -400 -30 {lab=y}
N -540 30 -620 30 {lab=x}
N -580 -110 -580 -200 {lab=vdd}
N -580 -80 -440 -80 {lab=vdd}
N -440 -80 -440 -200 {lab=vdd}
N -580 110 -580 440 {lab=vss}
N -580 80 -440 80 {lab=vss}
N -440 80 -440 440 {lab=vss}
N -400 0 -340 0 {lab=y}
N -300 -40 -300 -200 {lab=vdd}
N -300 40 -300 440 {lab=vss}
N -260 0 -220 0 {lab=z}
N -180 -40 -180 -200 {lab=vdd}
N -180 40 -180 440 {lab=vss}
N -140 0 60 0 {lab=w}
N -80 0 -80 170 {lab=w}
N -80 140 120 140 {lab=w}
N 120 140 120 170 {lab=w}
N -80 200 -60 200 {lab=vss}
N 120 200 100 200 {lab=vdd}
N -80 230 -80 280 {lab=n1}
N 120 230 120 280 {lab=n1}
N -80 280 440 280 {lab=n1}
N 100 -40 100 -200 {lab=vdd}
N 140 0 440 0 {lab=p1}
N 240 0 240 200 {lab=p1}
N 240 80 280 80 {lab=p1}
N 240 200 280 200 {lab=p1}
N 360 80 400 80 {lab=n1}
N 360 200 400 200 {lab=n1}
N 400 80 400 280 {lab=n1}
N 480 -40 480 -200 {lab=vdd}
N 480 320 480 440 {lab=vss}
N 520 0 780 0 {lab=p2}
N 520 280 780 280 {lab=n2}
N 580 0 580 200 {lab=p2}
N 580 80 620 80 {lab=p2}
N 580 200 620 200 {lab=p2}
N 700 80 740 80 {lab=n2}
N 700 200 740 200 {lab=n2}
N 740 80 740 280 {lab=n2}
N 820 -40 820 -200 {lab=vdd}
N 820 320 820 440 {lab=vss}
N 860 0 920 0 {lab=clkp}
N 860 280 920 280 {lab=clkn}
C {res.sym} -900 0 3 0 {name=Rinput value=15k}
C {cap.sym} -800 0 3 0 {name=Ccoupling value=10f}
C {cap.sym} -720 60 0 0 {name=Cshunt value=7f}
C {res.sym} -540 0 0 0 {name=Rfeedback value=150k}
C {nfet.sym} -600 80 0 0 {name=Nslicer_pull_down model=nmos_lvt nfin=4 l=20n}
C {pfet.sym} -600 -80 0 0 {name=Nslicer_pull_up model=pmos_lvt nfin=4 l=20n}
C {outbuf_inverter.sym} -300 0 0 0 {name=xgain1 pfins=2 nfins=2}
C {outbuf_inverter.sym} -180 0 0 0 {name=xgain2 pfins=7 nfins=6}
C {outbuf_inverter.sym} 100 0 0 0 {name=xtrue1 pfins=5 nfins=4}
C {nfet.sym} -100 200 0 0 {name=Npass_nmos model=nmos_lvt nfin=4 l=20n}
C {pfet.sym} 140 200 0 1 {name=Npass_pmos model=pmos_lvt nfin=5 l=20n}
C {outbuf_inverter.sym} 480 0 0 0 {name=xtrue2 pfins=14 nfins=12}
C {outbuf_inverter.sym} 480 280 0 0 {name=xcomplement2 pfins=14 nfins=12}
C {outbuf_inverter.sym} 820 0 0 0 {name=xtrue3 pfins=44 nfins=36}
C {outbuf_inverter.sym} 820 280 0 0 {name=xcomplement3 pfins=44 nfins=36}
C {outbuf_inverter.sym} 320 80 0 0 {name=xcross_n1 pfins=1 nfins=1}
C {outbuf_inverter.sym} 320 200 0 1 {name=xcross_p1 pfins=1 nfins=1}
C {outbuf_inverter.sym} 660 80 0 0 {name=xcross_n2 pfins=2 nfins=2}
C {outbuf_inverter.sym} 660 200 0 1 {name=xcross_p2 pfins=2 nfins=2}
C {ipin.sym} -960 0 0 0 {name=p1 lab=in}
C {opin.sym} 920 0 0 0 {name=p2 lab=clkp}
C {opin.sym} 920 280 0 0 {name=p3 lab=clkn}
C {iopin.sym} -1000 -200 2 0 {name=p4 lab=vdd}
C {iopin.sym} -1000 440 2 0 {name=p5 lab=vss}
C {lab_wire.sym} -840 0 0 0 {name=l1 lab=m}
C {lab_wire.sym} -650 0 0 0 {name=l2 lab=x}
C {lab_wire.sym} -350 0 0 0 {name=l3 lab=y}
C {lab_wire.sym} -230 0 0 0 {name=l4 lab=z}
C {lab_wire.sym} -90 0 0 0 {name=l5 lab=w}
C {lab_wire.sym} 190 0 0 0 {name=l6 lab=p1}
C {lab_wire.sym} 190 280 0 0 {name=l7 lab=n1}
C {lab_wire.sym} 560 0 0 0 {name=l8 lab=p2}
C {lab_wire.sym} 560 280 0 0 {name=l9 lab=n2}
C {lab_pin.sym} -120 200 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 160 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -60 200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 100 200 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 100 40 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 480 40 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 40 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 480 240 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 240 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 320 40 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 120 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 240 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 660 40 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 660 120 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 660 160 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 660 240 0 1 {name=l26 lab=vss}
