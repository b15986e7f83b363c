v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 2220 -60 0 0 {name=p1 lab=up}
C {ipin.sym} 2220 -20 0 0 {name=p2 lab=upb}
C {ipin.sym} 2220 20 0 0 {name=p3 lab=dn}
C {ipin.sym} 2220 60 0 0 {name=p4 lab=dnb}
C {ipin.sym} 1800 0 0 0 {name=p5 lab=icp2}
C {ipin.sym} 1440 0 0 0 {name=p6 lab=icp1}
C {ipin.sym} 1080 0 0 0 {name=p7 lab=icp0}
C {ipin.sym} 700 0 0 0 {name=p8 lab=en}
C {iopin.sym} 3180 500 0 0 {name=p9 lab=vprop}
C {iopin.sym} 0 -30 0 1 {name=p10 lab=ibias_prop}
C {iopin.sym} 0 -160 0 1 {name=p11 lab=vdd}
C {iopin.sym} 0 160 0 1 {name=p12 lab=vss}
T {Proportional pump: Ip = (7 + icp) x 13 uA a side} 0 -360 0 0 0.45 0.45 {}
T {Reference mirror} 0 -270 0 0 0.35 0.35 {}
T {24 fins a device, two units} 0 -220 0 0 0.25 0.25 {}
T {2 fins, holds every DN unit off} 440 110 0 0 0.25 0.25 {}
T {Enable} 700 -270 0 0 0.35 0.35 {}
T {2 fins, static} 830 100 0 0 0.25 0.25 {}
T {Gate select, a cell a switched group} 1100 -270 0 0 0.35 0.35 {}
T {Unit sources, 12 fins a device, 13 uA a side} 0 210 0 0 0.35 0.35 {}
T {Fixed, seven} 120 280 0 0 0.25 0.25 {}
T {icp0, one} 1260 280 0 0 0.25 0.25 {}
T {icp1, two} 1420 280 0 0 0.25 0.25 {}
T {icp2, four} 1740 280 0 0 0.25 0.25 {}
T {Dump holder} 2300 -270 0 0 0.35 0.35 {}
T {Steering switches} 2480 210 0 0 0.35 0.35 {}
T {Holder 4 fins a device, self-biased} 2300 -225 0 0 0.25 0.25 {}
T {Cdump 50f: one pulse's charge} 2300 -200 0 0 0.25 0.25 {}
T {12 fins a device: small drop at 238 uA, vprop near vdd/2} 2480 250 0 0 0.25 0.25 {}
T {Pulse inputs} 2160 -120 0 0 0.25 0.25 {}
N 0 -160 2600 -160 {lab=vdd}
N 0 160 2600 160 {lab=vss}
N 80 -160 80 -90 {lab=vdd}
N 80 -60 80 -30 {lab=ibias_prop}
N 0 -30 150 -30 {lab=ibias_prop}
N 150 -90 150 -30 {lab=ibias_prop}
N 120 -90 180 -90 {lab=ibias_prop}
N 220 -160 220 -90 {lab=vdd}
N 220 -60 220 60 {lab=nref}
N 220 30 500 30 {lab=nref}
N 290 30 290 90 {lab=nref}
N 260 90 290 90 {lab=nref}
N 220 90 220 160 {lab=vss}
N 420 30 420 60 {lab=nref}
N 420 90 420 160 {lab=vss}
N 700 0 780 0 {lab=en}
N 780 -60 780 60 {lab=en}
N 820 -160 820 -60 {lab=vdd}
N 820 -30 820 30 {lab=disable}
N 820 0 920 0 {lab=disable}
N 820 60 820 160 {lab=vss}
N 1080 0 1130 0 {lab=icp0}
N 1200 -160 1200 -100 {lab=vdd}
N 1200 100 1200 160 {lab=vss}
N 1440 0 1490 0 {lab=icp1}
N 1560 -160 1560 -100 {lab=vdd}
N 1560 100 1560 160 {lab=vss}
N 1800 0 1850 0 {lab=icp2}
N 1920 -160 1920 -100 {lab=vdd}
N 1920 100 1920 160 {lab=vss}
N 0 340 3200 340 {lab=vdd}
N 0 660 3200 660 {lab=vss}
N 220 340 220 410 {lab=vdd}
N 380 340 380 410 {lab=vdd}
N 540 340 540 410 {lab=vdd}
N 700 340 700 410 {lab=vdd}
N 860 340 860 410 {lab=vdd}
N 1020 340 1020 410 {lab=vdd}
N 1180 340 1180 410 {lab=vdd}
N 1340 340 1340 410 {lab=vdd}
N 1500 340 1500 410 {lab=vdd}
N 1660 340 1660 410 {lab=vdd}
N 1820 340 1820 410 {lab=vdd}
N 1980 340 1980 410 {lab=vdd}
N 2140 340 2140 410 {lab=vdd}
N 2300 340 2300 410 {lab=vdd}
N 220 590 220 660 {lab=vss}
N 380 590 380 660 {lab=vss}
N 540 590 540 660 {lab=vss}
N 700 590 700 660 {lab=vss}
N 860 590 860 660 {lab=vss}
N 1020 590 1020 660 {lab=vss}
N 1180 590 1180 660 {lab=vss}
N 1340 590 1340 660 {lab=vss}
N 1500 590 1500 660 {lab=vss}
N 1660 590 1660 660 {lab=vss}
N 1820 590 1820 660 {lab=vss}
N 1980 590 1980 660 {lab=vss}
N 2140 590 2140 660 {lab=vss}
N 2300 590 2300 660 {lab=vss}
N 220 480 2440 480 {lab=xup}
N 2440 380 2440 480 {lab=xup}
N 220 520 2440 520 {lab=xdn}
N 2440 520 2440 620 {lab=xdn}
N 2340 0 2340 30 {lab=dump}
N 2340 90 2340 160 {lab=vss}
N 2460 -160 2460 -60 {lab=vdd}
N 2460 60 2460 160 {lab=vss}
N 2460 -30 2460 30 {lab=dump}
N 2420 -60 2420 60 {lab=dump}
N 2340 0 2420 0 {lab=dump}
N 2420 0 2460 0 {lab=dump}
N 2460 0 2540 0 {lab=dump}
N 2440 380 3080 380 {lab=xup}
N 2440 620 3080 620 {lab=xdn}
N 2560 380 2560 400 {lab=xup}
N 2720 380 2720 400 {lab=xup}
N 2920 380 2920 400 {lab=xup}
N 3080 380 3080 400 {lab=xup}
N 2560 600 2560 620 {lab=xdn}
N 2720 600 2720 620 {lab=xdn}
N 2920 600 2920 620 {lab=xdn}
N 3080 600 3080 620 {lab=xdn}
N 2560 460 2560 540 {lab=dump}
N 2720 460 2720 540 {lab=dump}
N 2560 500 2720 500 {lab=dump}
N 2920 460 2920 540 {lab=vprop}
N 3080 460 3080 540 {lab=vprop}
N 2920 500 3080 500 {lab=vprop}
N 3080 500 3180 500 {lab=vprop}
C {pstack2.sym} 100 -90 0 1 {name=xreference_up fins=24}
C {pstack2.sym} 200 -90 0 0 {name=xcopy fins=24}
C {nstack2.sym} 240 90 0 1 {name=xreference_down fins=24}
C {cp_prop_unit.sym} 200 500 0 0 {name=xunit1}
C {cp_prop_unit.sym} 360 500 0 0 {name=xunit2}
C {cp_prop_unit.sym} 520 500 0 0 {name=xunit3}
C {cp_prop_unit.sym} 680 500 0 0 {name=xunit4}
C {cp_prop_unit.sym} 840 500 0 0 {name=xunit5}
C {cp_prop_unit.sym} 1000 500 0 0 {name=xunit6}
C {cp_prop_unit.sym} 1160 500 0 0 {name=xunit7}
C {cp_prop_unit.sym} 1320 500 0 0 {name=xunit8}
C {cp_prop_select.sym} 1200 0 0 0 {name=xselect0}
C {cp_prop_unit.sym} 1480 500 0 0 {name=xunit9}
C {cp_prop_unit.sym} 1640 500 0 0 {name=xunit10}
C {cp_prop_select.sym} 1560 0 0 0 {name=xselect1}
C {cp_prop_unit.sym} 1800 500 0 0 {name=xunit11}
C {cp_prop_unit.sym} 1960 500 0 0 {name=xunit12}
C {cp_prop_unit.sym} 2120 500 0 0 {name=xunit13}
C {cp_prop_unit.sym} 2280 500 0 0 {name=xunit14}
C {cp_prop_select.sym} 1920 0 0 0 {name=xselect2}
C {pfet.sym} 2900 430 0 0 {name=Nswitch_up_pmos model=pmos_lvt nfin=12 l=20n}
C {nfet.sym} 3060 430 2 1 {name=Nswitch_up_nmos model=nmos_lvt nfin=12 l=20n}
C {pfet.sym} 2540 430 0 0 {name=Ndump_up_pmos model=pmos_lvt nfin=12 l=20n}
C {nfet.sym} 2700 430 2 1 {name=Ndump_up_nmos model=nmos_lvt nfin=12 l=20n}
C {nfet.sym} 2900 570 0 0 {name=Nswitch_down_nmos model=nmos_lvt nfin=12 l=20n}
C {pfet.sym} 3060 570 2 1 {name=Nswitch_down_pmos model=pmos_lvt nfin=12 l=20n}
C {nfet.sym} 2540 570 0 0 {name=Ndump_down_nmos model=nmos_lvt nfin=12 l=20n}
C {pfet.sym} 2700 570 2 1 {name=Ndump_down_pmos model=pmos_lvt nfin=12 l=20n}
C {pfet.sym} 2440 -60 0 0 {name=Nholder_pmos model=pmos_lvt nfin=4 l=20n}
C {nfet.sym} 2440 60 0 0 {name=Nholder_nmos model=nmos_lvt nfin=4 l=20n}
C {cap.sym} 2340 60 0 0 {name=Cdump value=50f}
C {pfet.sym} 800 -60 0 0 {name=Nenable_pmos model=pmos_lvt nfin=2 l=20n}
C {nfet.sym} 800 60 0 0 {name=Nenable_nmos model=nmos_lvt nfin=2 l=20n}
C {nfet.sym} 400 90 0 0 {name=Ndisable_down model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 90 0 0 {name=l1 lab=disable}
C {lab_pin.sym} 500 30 0 1 {name=l2 lab=nref}
C {lab_pin.sym} 920 0 0 1 {name=l3 lab=disable}
C {lab_pin.sym} 1130 -60 0 0 {name=l4 lab=ibias_prop}
C {lab_pin.sym} 1130 60 0 0 {name=l5 lab=nref}
C {lab_pin.sym} 1270 -60 0 1 {name=l6 lab=gate_up0}
C {lab_pin.sym} 1270 60 0 1 {name=l7 lab=gate_down0}
C {lab_pin.sym} 1490 -60 0 0 {name=l8 lab=ibias_prop}
C {lab_pin.sym} 1490 60 0 0 {name=l9 lab=nref}
C {lab_pin.sym} 1630 -60 0 1 {name=l10 lab=gate_up1}
C {lab_pin.sym} 1630 60 0 1 {name=l11 lab=gate_down1}
C {lab_pin.sym} 1850 -60 0 0 {name=l12 lab=ibias_prop}
C {lab_pin.sym} 1850 60 0 0 {name=l13 lab=nref}
C {lab_pin.sym} 1990 -60 0 1 {name=l14 lab=gate_up2}
C {lab_pin.sym} 1990 60 0 1 {name=l15 lab=gate_down2}
C {lab_pin.sym} 0 340 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 0 660 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 180 440 0 0 {name=l18 lab=ibias_prop}
C {lab_pin.sym} 340 440 0 0 {name=l19 lab=ibias_prop}
C {lab_pin.sym} 500 440 0 0 {name=l20 lab=ibias_prop}
C {lab_pin.sym} 660 440 0 0 {name=l21 lab=ibias_prop}
C {lab_pin.sym} 820 440 0 0 {name=l22 lab=ibias_prop}
C {lab_pin.sym} 980 440 0 0 {name=l23 lab=ibias_prop}
C {lab_pin.sym} 1140 440 0 0 {name=l24 lab=ibias_prop}
C {lab_pin.sym} 1300 440 0 0 {name=l25 lab=gate_up0}
C {lab_pin.sym} 1460 440 0 0 {name=l26 lab=gate_up1}
C {lab_pin.sym} 1620 440 0 0 {name=l27 lab=gate_up1}
C {lab_pin.sym} 1780 440 0 0 {name=l28 lab=gate_up2}
C {lab_pin.sym} 1940 440 0 0 {name=l29 lab=gate_up2}
C {lab_pin.sym} 2100 440 0 0 {name=l30 lab=gate_up2}
C {lab_pin.sym} 2260 440 0 0 {name=l31 lab=gate_up2}
C {lab_pin.sym} 180 560 0 0 {name=l32 lab=nref}
C {lab_pin.sym} 340 560 0 0 {name=l33 lab=nref}
C {lab_pin.sym} 500 560 0 0 {name=l34 lab=nref}
C {lab_pin.sym} 660 560 0 0 {name=l35 lab=nref}
C {lab_pin.sym} 820 560 0 0 {name=l36 lab=nref}
C {lab_pin.sym} 980 560 0 0 {name=l37 lab=nref}
C {lab_pin.sym} 1140 560 0 0 {name=l38 lab=nref}
C {lab_pin.sym} 1300 560 0 0 {name=l39 lab=gate_down0}
C {lab_pin.sym} 1460 560 0 0 {name=l40 lab=gate_down1}
C {lab_pin.sym} 1620 560 0 0 {name=l41 lab=gate_down1}
C {lab_pin.sym} 1780 560 0 0 {name=l42 lab=gate_down2}
C {lab_pin.sym} 1940 560 0 0 {name=l43 lab=gate_down2}
C {lab_pin.sym} 2100 560 0 0 {name=l44 lab=gate_down2}
C {lab_pin.sym} 2260 560 0 0 {name=l45 lab=gate_down2}
C {lab_pin.sym} 2440 380 0 0 {name=l46 lab=xup}
C {lab_pin.sym} 2440 620 0 0 {name=l47 lab=xdn}
C {lab_pin.sym} 2540 0 0 1 {name=l50 lab=dump}
C {lab_pin.sym} 2640 500 0 0 {name=l51 lab=dump}
C {lab_pin.sym} 2520 430 0 0 {name=l53 lab=up}
C {lab_pin.sym} 2680 430 0 0 {name=l54 lab=upb}
C {lab_pin.sym} 2880 430 0 0 {name=l55 lab=upb}
C {lab_pin.sym} 3040 430 0 0 {name=l56 lab=up}
C {lab_pin.sym} 2520 570 0 0 {name=l57 lab=dnb}
C {lab_pin.sym} 2680 570 0 0 {name=l58 lab=dn}
C {lab_pin.sym} 2880 570 0 0 {name=l59 lab=dn}
C {lab_pin.sym} 3040 570 0 0 {name=l60 lab=dnb}
C {lab_pin.sym} 2560 430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2720 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2920 430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3080 430 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2560 570 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2720 570 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2920 570 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3080 570 0 1 {name=l68 lab=vdd}
