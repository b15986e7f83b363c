v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector flip-flop, a resettable edge latch with its aligned output pair} 0 -560 0 0 0.5 0.5 {}
T {Arming gate} 100 -470 0 0 0.4 0.4 {}
T {1 fin throughout,
arming is off the timing path} 100 -420 0 0 0.25 0.25 {}
T {State gate} 640 -470 0 0 0.4 0.4 {}
T {Set stack and reset pull-up 3 fins,
for a fast clock-to-state edge and t_on.
Hold devices 1 fin, they only hold the level} 640 -420 0 0 0.25 0.25 {}
T {State inverter and buffers} 1220 -470 0 0 0.4 0.4 {}
T {Inverter 2 fins, it drives the reset NAND.
Buffers of 2 and 4 fins keep the state node light} 1220 -420 0 0 0.25 0.25 {}
T {True branch and output} 1700 -470 0 0 0.4 0.4 {}
T {Inverter 4 fins to match the pass gate delay.
Output 8 fins into both pumps' switch gates} 1700 -420 0 0 0.25 0.25 {}
T {Pass gate} 2040 -470 0 0 0.4 0.4 {}
T {Always on,
3 fins match
one inverter} 2040 -420 0 0 0.25 0.25 {}
T {Keeper} 2220 -470 0 0 0.4 0.4 {}
T {1 fin, weak,
aligns the pair} 2220 -420 0 0 0.25 0.25 {}
T {Complement output} 2540 -470 0 0 0.4 0.4 {}
T {8 fins, and one NMOS fin more
so outb falls sooner and the
widths match at the pumps} 2540 -420 0 0 0.25 0.25 {}
N 0 -340 2700 -340 {lab=vdd}
N 0 340 2700 340 {lab=vss}
N 250 -340 250 -190 {lab=vdd}
N 160 -130 340 -130 {lab=ap}
N 250 -160 250 -130 {lab=ap}
N 160 -70 340 -70 {lab=a}
N 250 -70 250 70 {lab=a}
N 160 70 340 70 {lab=a}
N 160 130 160 160 {lab=an}
N 160 190 160 340 {lab=vss}
N 340 100 340 340 {lab=vss}
N 250 0 480 0 {lab=a}
N 520 -340 520 -100 {lab=vdd}
N 520 100 520 340 {lab=vss}
N 480 -100 480 100 {lab=a}
N 520 -70 520 70 {lab=ab}
N 520 0 560 0 {lab=ab}
N 760 130 760 160 {lab=qc}
N 940 130 940 220 {lab=qm}
N 760 220 940 220 {lab=qm}
N 850 220 850 250 {lab=qm}
N 850 280 850 340 {lab=vss}
N 760 -340 760 -190 {lab=vdd}
N 940 -340 940 -190 {lab=vdd}
N 760 -160 940 -160 {lab=qp}
N 940 -160 940 -130 {lab=qp}
N 1140 -340 1140 -100 {lab=vdd}
N 940 -70 1140 -70 {lab=qb}
N 940 -70 940 70 {lab=qb}
N 760 70 940 70 {lab=qb}
N 940 0 1240 0 {lab=qb}
N 1190 0 1190 -40 {lab=qb}
N 1280 -340 1280 -100 {lab=vdd}
N 1280 100 1280 340 {lab=vss}
N 1240 -100 1240 100 {lab=qb}
N 1280 -70 1280 70 {lab=q}
N 1280 0 1400 0 {lab=q}
N 1320 0 1320 40 {lab=q}
N 1440 -340 1440 -100 {lab=vdd}
N 1440 100 1440 340 {lab=vss}
N 1400 -100 1400 100 {lab=q}
N 1440 -70 1440 70 {lab=sb}
N 1440 0 1560 0 {lab=sb}
N 1500 0 1500 -40 {lab=sb}
N 1600 -340 1600 -100 {lab=vdd}
N 1600 100 1600 340 {lab=vss}
N 1560 -100 1560 100 {lab=sb}
N 1600 -70 1600 70 {lab=s}
N 1600 0 1720 0 {lab=s}
N 1660 0 1660 -40 {lab=s}
N 1760 -340 1760 -100 {lab=vdd}
N 1760 100 1760 340 {lab=vss}
N 1720 -100 1720 100 {lab=s}
N 1760 -70 1760 70 {lab=x}
N 1760 0 1880 0 {lab=x}
N 1820 0 1820 -40 {lab=x}
N 1920 -340 1920 -100 {lab=vdd}
N 1920 100 1920 340 {lab=vss}
N 1880 -100 1880 100 {lab=x}
N 1920 -70 1920 70 {lab=out}
N 1920 0 1980 0 {lab=out}
N 2120 -70 2120 70 {lab=y}
N 2120 0 2240 0 {lab=y}
N 2180 0 2180 -40 {lab=y}
N 2280 -340 2280 -100 {lab=vdd}
N 2280 100 2280 340 {lab=vss}
N 2240 -100 2240 100 {lab=y}
N 2280 -70 2280 70 {lab=x}
N 2280 0 2400 0 {lab=x}
N 2340 0 2340 -40 {lab=x}
N 2440 -340 2440 -100 {lab=vdd}
N 2440 100 2440 340 {lab=vss}
N 2400 -100 2400 100 {lab=x}
N 2440 -70 2440 70 {lab=y}
N 2440 0 2560 0 {lab=y}
N 2500 0 2500 -40 {lab=y}
N 2600 -340 2600 -100 {lab=vdd}
N 2600 100 2600 340 {lab=vss}
N 2560 -100 2560 100 {lab=y}
N 2600 -70 2600 70 {lab=outb}
N 2600 0 2660 0 {lab=outb}
C {iopin.sym} 0 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 340 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=clock}
C {ipin.sym} 0 0 0 0 {name=p4 lab=rst}
C {ipin.sym} 0 40 0 0 {name=p5 lab=rstb}
C {opin.sym} 1320 40 0 0 {name=p6 lab=q}
C {opin.sym} 1980 0 0 0 {name=p7 lab=out}
C {opin.sym} 2660 0 0 0 {name=p8 lab=outb}
C {lab_pin.sym} 340 -130 0 1 {name=l35 lab=ap}
C {lab_pin.sym} 160 130 0 0 {name=l36 lab=an}
C {lab_pin.sym} 760 130 0 0 {name=l37 lab=qc}
C {lab_pin.sym} 940 220 0 1 {name=l38 lab=qm}
C {lab_pin.sym} 760 -160 0 0 {name=l39 lab=qp}
C {lab_pin.sym} 1190 -40 0 1 {name=l40 lab=qb}
C {lab_pin.sym} 1500 -40 0 1 {name=l41 lab=sb}
C {nfet.sym} 320 100 0 0 {name=Narm_reset_low model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 300 100 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 250 0 0 0 {name=l10 lab=a}
C {nfet.sym} 180 100 0 1 {name=Narm_clock_low model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 200 100 0 1 {name=l6 lab=clock}
C {lab_pin.sym} 160 100 0 0 {name=l7 lab=vss}
C {nfet.sym} 180 190 0 1 {name=Narm_hold_low model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 200 190 0 1 {name=l8 lab=ab}
C {pfet.sym} 230 -190 0 0 {name=Narm_reset_high model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 210 -190 0 0 {name=l1 lab=rst}
C {pfet.sym} 180 -100 0 1 {name=Narm_clock_high model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 200 -100 0 1 {name=l2 lab=clock}
C {lab_pin.sym} 160 -100 0 0 {name=l3 lab=vdd}
C {pfet.sym} 320 -100 0 0 {name=Narm_hold_high model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 300 -100 0 0 {name=l4 lab=ab}
C {lab_pin.sym} 340 -100 0 1 {name=l5 lab=vdd}
C {pfet.sym} 500 -100 0 0 {name=Nfeedback_high model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 500 100 0 0 {name=Nfeedback_low model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 560 0 0 1 {name=l11 lab=ab}
C {nfet.sym} 780 100 0 1 {name=Nstate_clock_low model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 800 100 0 1 {name=l12 lab=clock}
C {lab_pin.sym} 760 100 0 0 {name=l13 lab=vss}
C {nfet.sym} 780 190 0 1 {name=Nstate_arm_low model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 800 190 0 1 {name=l14 lab=a}
C {lab_pin.sym} 760 190 0 0 {name=l15 lab=vss}
C {nfet.sym} 920 100 0 0 {name=Nstate_hold_low model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 100 0 0 {name=l16 lab=q}
C {lab_pin.sym} 940 100 0 1 {name=l17 lab=vss}
C {nfet.sym} 830 280 0 0 {name=Nstate_reset_low model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 810 280 0 0 {name=l18 lab=rstb}
C {pfet.sym} 1120 -100 0 0 {name=Nstate_reset_high model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1100 -100 0 0 {name=l23 lab=rstb}
C {pfet.sym} 780 -190 0 1 {name=Nstate_clock_high model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 800 -190 0 1 {name=l19 lab=clock}
C {pfet.sym} 920 -190 0 0 {name=Nstate_arm_high model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 -190 0 0 {name=l20 lab=a}
C {pfet.sym} 920 -100 0 0 {name=Nstate_hold_high model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 -100 0 0 {name=l21 lab=q}
C {lab_pin.sym} 940 -100 0 1 {name=l22 lab=vdd}
C {pfet.sym} 1260 -100 0 0 {name=Ninverter_high model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 1260 100 0 0 {name=Ninverter_low model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1420 -100 0 0 {name=Nbuffer1_high model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 1420 100 0 0 {name=Nbuffer1_low model=nmos_lvt nfin=2 l=20n}
C {pfet.sym} 1580 -100 0 0 {name=Nbuffer2_high model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 1580 100 0 0 {name=Nbuffer2_low model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1660 -40 0 1 {name=l24 lab=s}
C {pfet.sym} 1740 -100 0 0 {name=Ntrue_high model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 1740 100 0 0 {name=Ntrue_low model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1820 -40 0 1 {name=l25 lab=x}
C {nfet.sym} 2100 100 0 0 {name=Npass_low model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2080 100 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2120 100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2120 130 0 1 {name=l31 lab=s}
C {lab_pin.sym} 2180 -40 0 1 {name=l34 lab=y}
C {pfet.sym} 2100 -100 0 0 {name=Npass_high model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2080 -100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2120 -100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2120 -130 0 1 {name=l28 lab=s}
C {pfet.sym} 2260 -100 0 0 {name=Nkeep_x_high model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2260 100 0 0 {name=Nkeep_x_low model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2340 -40 0 1 {name=l32 lab=x}
C {pfet.sym} 2420 -100 0 0 {name=Nkeep_y_high model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 2420 100 0 0 {name=Nkeep_y_low model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2500 -40 0 1 {name=l33 lab=y}
C {pfet.sym} 1900 -100 0 0 {name=Noutput_high model=pmos_lvt nfin=8 l=20n}
C {nfet.sym} 1900 100 0 0 {name=Noutput_low model=nmos_lvt nfin=8 l=20n}
C {pfet.sym} 2580 -100 0 0 {name=Ncomplement_high model=pmos_lvt nfin=8 l=20n}
C {nfet.sym} 2580 100 0 0 {name=Ncomplement_low model=nmos_lvt nfin=9 l=20n}
