v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring stage} -120 -500 0 0 0.5 0.5 {}
T {An inverter whose pull-down runs into a foot node of its own, three footers from the foot to vss, a binary band bank and the tap} -120 -440 0 0 0.25 0.25 {}
T {Inverter} 180 -290 0 0 0.3 0.3 {}
T {1026 fins: about 4 mW at 6 GHz with the pull-down.
Single: a stacked pull-up stops the top band near 8 GHz} 180 -250 0 0 0.2 0.2 {}
T {684 each: wide, so that the
footer sets the falling edge} 45 -20 0 0 0.2 0.2 {}
T {Footers} -120 90 0 0 0.3 0.3 {}
T {160 each: on the filtered bias,
most of the current, stacked
for flicker} 130 220 0 0 0.2 0.2 {}
T {108 each: about 3 GHz/V
at 6 GHz, stacked for flicker} 490 220 0 0 0.2 0.2 {}
T {12: a quarter of the integral
gain, single to track it
over corners} 810 220 0 0 0.2 0.2 {}
T {Band bank} 880 -110 0 0 0.3 0.3 {}
T {Bit b carries 2^b units of 14 fF} 880 -70 0 0 0.2 0.2 {}
T {Tap} 2700 -290 0 0 0.3 0.3 {}
T {8 and 6 fins: the tap to osc on
stage3, a dummy load on the others} 2860 110 0 0 0.2 0.2 {}
N 20 -320 2900 -320 {lab=vddosc}
N 20 340 2900 340 {lab=vss}
N 20 -320 20 -250 {lab=vddosc}
N 20 -220 160 -220 {lab=vddosc}
N 160 -320 160 -220 {lab=vddosc}
N 20 -190 20 -140 {lab=output}
N 20 -140 20 -90 {lab=output}
N 20 -140 2700 -140 {lab=output}
N 840 -140 840 -200 {lab=output}
N 840 -200 880 -200 {lab=output}
N -20 -220 -20 -140 {lab=input}
N -20 -140 -20 -60 {lab=input}
N -120 -140 -20 -140 {lab=input}
N 20 -60 160 -60 {lab=vss}
N 20 -30 20 60 {lab=foot}
N 20 60 380 60 {lab=foot}
N 380 60 740 60 {lab=foot}
N 20 60 20 170 {lab=foot}
N 20 230 20 340 {lab=vss}
N 20 200 120 200 {lab=vss}
N 120 200 120 340 {lab=vss}
N -100 200 -20 200 {lab=vbias}
N 380 60 380 170 {lab=foot}
N 380 230 380 340 {lab=vss}
N 380 200 480 200 {lab=vss}
N 480 200 480 340 {lab=vss}
N 260 200 340 200 {lab=vint}
N 740 60 740 170 {lab=foot}
N 740 230 740 340 {lab=vss}
N 740 200 800 200 {lab=vss}
N 800 200 800 340 {lab=vss}
N 620 200 700 200 {lab=vprop}
N 1000 0 1000 -140 {lab=output}
N 880 40 960 40 {lab=band0}
N 1000 80 1000 340 {lab=vss}
N 1280 0 1280 -140 {lab=output}
N 1160 40 1240 40 {lab=band1}
N 1280 80 1280 340 {lab=vss}
N 1560 0 1560 -140 {lab=output}
N 1440 40 1520 40 {lab=band2}
N 1560 80 1560 340 {lab=vss}
N 1840 0 1840 -140 {lab=output}
N 1720 40 1800 40 {lab=band3}
N 1840 80 1840 340 {lab=vss}
N 2120 0 2120 -140 {lab=output}
N 2000 40 2080 40 {lab=band4}
N 2120 80 2120 340 {lab=vss}
N 2400 0 2400 -140 {lab=output}
N 2280 40 2360 40 {lab=band5}
N 2400 80 2400 340 {lab=vss}
N 2700 -140 2700 -60 {lab=output}
N 2700 -60 2700 60 {lab=output}
N 2740 -320 2740 -90 {lab=vddosc}
N 2740 -60 2840 -60 {lab=vddosc}
N 2840 -320 2840 -60 {lab=vddosc}
N 2740 -30 2740 0 {lab=tap}
N 2740 0 2740 30 {lab=tap}
N 2740 0 2900 0 {lab=tap}
N 2740 90 2740 340 {lab=vss}
N 2740 60 2840 60 {lab=vss}
N 2840 60 2840 340 {lab=vss}
C {pfet.sym} 0 -220 0 0 {name=Npull_up model=pmos_lvt nfin=1026 l=20n}
C {nstack2.sym} 0 -60 0 0 {name=xpull_down fins=684}
C {nstack2.sym} 0 200 0 0 {name=xbase fins=160}
C {nstack2.sym} 360 200 0 0 {name=xintegral fins=108}
C {nfet.sym} 720 200 0 0 {name=Nproportional model=nmos_lvt nfin=12 l=20n}
C {ring_bank_bit.sym} 1000 40 0 0 {name=xbit0 capacitance=14f switch_fins=38 hold_fins=1}
C {ring_bank_bit.sym} 1280 40 0 0 {name=xbit1 capacitance=28f switch_fins=76 hold_fins=1}
C {ring_bank_bit.sym} 1560 40 0 0 {name=xbit2 capacitance=56f switch_fins=152 hold_fins=1}
C {ring_bank_bit.sym} 1840 40 0 0 {name=xbit3 capacitance=112f switch_fins=304 hold_fins=2}
C {ring_bank_bit.sym} 2120 40 0 0 {name=xbit4 capacitance=224f switch_fins=608 hold_fins=4}
C {ring_bank_bit.sym} 2400 40 0 0 {name=xbit5 capacitance=448f switch_fins=1216 hold_fins=8}
C {pfet.sym} 2720 -60 0 0 {name=Ntap_up model=pmos_lvt nfin=8 l=20n}
C {nfet.sym} 2720 60 0 0 {name=Ntap_down model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 160 -60 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 740 60 0 1 {name=l2 lab=foot}
C {lab_pin.sym} 1040 20 0 1 {name=l3 lab=vddosc}
C {lab_pin.sym} 1320 20 0 1 {name=l4 lab=vddosc}
C {lab_pin.sym} 1600 20 0 1 {name=l5 lab=vddosc}
C {lab_pin.sym} 1880 20 0 1 {name=l6 lab=vddosc}
C {lab_pin.sym} 2160 20 0 1 {name=l7 lab=vddosc}
C {lab_pin.sym} 2440 20 0 1 {name=l8 lab=vddosc}
C {ipin.sym} -120 -140 0 0 {name=p1 lab=input}
C {opin.sym} 880 -200 0 0 {name=p2 lab=output}
C {opin.sym} 2900 0 0 0 {name=p3 lab=tap}
C {ipin.sym} -100 200 0 0 {name=p4 lab=vbias}
C {ipin.sym} 260 200 0 0 {name=p5 lab=vint}
C {ipin.sym} 620 200 0 0 {name=p6 lab=vprop}
C {ipin.sym} 880 40 0 0 {name=p7 lab=band0}
C {ipin.sym} 1160 40 0 0 {name=p8 lab=band1}
C {ipin.sym} 1440 40 0 0 {name=p9 lab=band2}
C {ipin.sym} 1720 40 0 0 {name=p10 lab=band3}
C {ipin.sym} 2000 40 0 0 {name=p11 lab=band4}
C {ipin.sym} 2280 40 0 0 {name=p12 lab=band5}
C {iopin.sym} 2900 -320 0 0 {name=p13 lab=vddosc}
C {iopin.sym} 2900 340 0 0 {name=p14 lab=vss}
