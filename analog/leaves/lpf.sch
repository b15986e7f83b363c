v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap decode} 40 -1170 0 0 0.3 0.3 {}
T {1 fin: static level} 160 -905 0 0 0.2 0.2 {}
T {4 fins drive the 600-fin select} 400 -905 0 0 0.2 0.2 {}
T {Preset enable} 40 -430 0 0 0.3 0.3 {}
T {4 fins drive the 100-fin switch} 40 -400 0 0 0.2 0.2 {}
T {Preset switch} 1060 -1010 0 0 0.3 0.3 {}
T {100 fins: settling
against leakage} 1060 -970 0 0 0.2 0.2 {}
T {Tap select} 1340 -1170 0 0 0.3 0.3 {}
T {600 fins, off vint,
so size costs no leakage} 1340 -1130 0 0 0.2 0.2 {}
T {Preset ladder} 1600 -1190 0 0 0.3 0.3 {}
T {unit 47 Ohm, sets the preset settling} 1600 -1150 0 0 0.2 0.2 {}
T {12 units} 1570 -1090 0 0 0.2 0.2 {}
T {2 units to the 0.40 V tap} 1570 -890 0 0 0.2 0.2 {}
T {1 unit to vdd/2} 1570 -690 0 0 0.2 0.2 {}
T {3 units to the 0.325 V tap} 1570 -490 0 0 0.2 0.2 {}
T {10 units to the 0.25 V tap} 1570 -290 0 0 0.2 0.2 {}
T {Filter} 1720 -1060 0 0 0.3 0.3 {}
T {with the 329 Ohm of the
tap, the port sees 10k} 1850 -860 0 0 0.2 0.2 {}
T {pole near 240 MHz,
above the loop band} 1730 -700 0 0 0.2 0.2 {}
T {ripple pole at 7
times the crossover} 2195 -885 0 0 0.2 0.2 {}
N -40 -1200 1560 -1200 {lab=vdd}
N 0 -1200 0 -360 {lab=vdd}
N 0 -1080 620 -1080 {lab=vdd}
N 0 -840 620 -840 {lab=vdd}
N 0 -600 620 -600 {lab=vdd}
N 0 -360 440 -360 {lab=vdd}
N -40 -200 2180 -200 {lab=vss}
N 820 -920 820 -200 {lab=vss}
N 200 -920 820 -920 {lab=vss}
N 200 -680 820 -680 {lab=vss}
N 440 -440 820 -440 {lab=vss}
N 940 -800 1140 -800 {lab=vint}
N 1020 -800 1020 -630 {lab=vint}
N 1020 -570 1020 -200 {lab=vss}
N 1180 -840 1180 -860 {lab=enable_b}
N 1210 -840 1210 -860 {lab=vdd}
N 1180 -760 1180 -740 {lab=enable_on}
N 1210 -760 1210 -740 {lab=vss}
N 1220 -800 1300 -800 {lab=bus}
N 1300 -1000 1300 -400 {lab=bus}
N 1300 -1000 1340 -1000 {lab=bus}
N 1300 -600 1340 -600 {lab=bus}
N 1300 -400 1340 -400 {lab=bus}
N 1380 -1040 1380 -1060 {lab=high_b}
N 1410 -1040 1410 -1060 {lab=vdd}
N 1380 -960 1380 -940 {lab=high_on}
N 1410 -960 1410 -940 {lab=vss}
N 1380 -640 1380 -660 {lab=mid_b}
N 1410 -640 1410 -660 {lab=vdd}
N 1380 -560 1380 -540 {lab=mid_on}
N 1410 -560 1410 -540 {lab=vss}
N 1380 -440 1380 -460 {lab=low_b}
N 1410 -440 1410 -460 {lab=vdd}
N 1380 -360 1380 -340 {lab=low_on}
N 1410 -360 1410 -340 {lab=vss}
N 1420 -1000 1560 -1000 {lab=tap_high}
N 1420 -600 1560 -600 {lab=tap_mid}
N 1420 -400 1560 -400 {lab=tap_low}
N 1560 -1200 1560 -1130 {lab=vdd}
N 1560 -1070 1560 -930 {lab=tap_high}
N 1560 -870 1560 -730 {lab=vprop_ref}
N 1560 -670 1560 -530 {lab=tap_mid}
N 1560 -470 1560 -330 {lab=tap_low}
N 1560 -270 1560 -200 {lab=vss}
N 1560 -800 1840 -800 {lab=vprop_ref}
N 1720 -800 1720 -770 {lab=vprop_ref}
N 1720 -710 1720 -200 {lab=vss}
N 1840 -840 1840 -800 {lab=vprop_ref}
N 1840 -900 1840 -960 {lab=vprop}
N 1840 -960 2260 -960 {lab=vprop}
N 2180 -960 2180 -930 {lab=vprop}
N 2180 -870 2180 -200 {lab=vss}
N 120 -1000 160 -1000 {lab=preset_sel1}
N 240 -1000 400 -1000 {lab=sel1b}
N 480 -1000 580 -1000 {lab=high_on}
N 660 -1000 720 -1000 {lab=high_b}
N 200 -1040 200 -1080 {lab=vdd}
N 440 -1040 440 -1080 {lab=vdd}
N 620 -1040 620 -1080 {lab=vdd}
N 200 -960 200 -920 {lab=vss}
N 440 -960 440 -920 {lab=vss}
N 620 -960 620 -920 {lab=vss}
N 120 -760 160 -760 {lab=preset_sel0}
N 240 -760 280 -760 {lab=sel0b}
N 280 -760 280 -740 {lab=sel0b}
N 280 -740 380 -740 {lab=sel0b}
N 500 -760 580 -760 {lab=mid_on}
N 660 -760 720 -760 {lab=mid_b}
N 200 -800 200 -840 {lab=vdd}
N 440 -800 440 -840 {lab=vdd}
N 620 -800 620 -840 {lab=vdd}
N 200 -720 200 -680 {lab=vss}
N 440 -720 440 -680 {lab=vss}
N 620 -720 620 -680 {lab=vss}
N 160 -540 380 -540 {lab=preset_sel1}
N 160 -500 380 -500 {lab=preset_sel0}
N 500 -520 580 -520 {lab=low_on}
N 660 -520 720 -520 {lab=low_b}
N 440 -560 440 -600 {lab=vdd}
N 620 -560 620 -600 {lab=vdd}
N 440 -480 440 -440 {lab=vss}
N 620 -480 620 -440 {lab=vss}
N 120 -280 160 -280 {lab=preset_en}
N 240 -280 400 -280 {lab=enable_b}
N 480 -280 540 -280 {lab=enable_on}
N 200 -320 200 -360 {lab=vdd}
N 440 -320 440 -360 {lab=vdd}
N 200 -240 200 -200 {lab=vss}
N 440 -240 440 -200 {lab=vss}
C {cap.sym} 1020 -600 0 0 {name=Cintegral value=40p}
C {res.sym} 1840 -870 0 0 {name=Rproportional value=9.671k}
C {cap.sym} 2180 -900 0 0 {name=Cripple value=0.4p}
C {cap.sym} 1720 -740 0 0 {name=Cdecoupling value=2p}
C {res.sym} 1560 -300 0 0 {name=Rground value=470}
C {res.sym} 1560 -500 0 0 {name=Rlow_mid value=141}
C {res.sym} 1560 -700 0 0 {name=Rmid_reference value=47}
C {res.sym} 1560 -900 0 0 {name=Rreference_high value=94}
C {res.sym} 1560 -1100 0 0 {name=Rsupply value=564}
C {lpf_inverter.sym} 200 -1000 0 0 {name=xsel1_inverter fins=1}
C {lpf_inverter.sym} 200 -760 0 0 {name=xsel0_inverter fins=1}
C {lpf_nor.sym} 440 -520 0 0 {name=xlow_decode fins=4}
C {lpf_nor.sym} 440 -760 0 0 {name=xmid_decode fins=4}
C {lpf_inverter.sym} 440 -1000 0 0 {name=xhigh_decode fins=4}
C {lpf_inverter.sym} 620 -520 0 0 {name=xlow_complement fins=4}
C {lpf_inverter.sym} 620 -760 0 0 {name=xmid_complement fins=4}
C {lpf_inverter.sym} 620 -1000 0 0 {name=xhigh_complement fins=4}
C {lpf_inverter.sym} 200 -280 0 0 {name=xenable_inverter fins=4}
C {lpf_inverter.sym} 440 -280 0 0 {name=xenable_buffer fins=4}
C {lpf_transmission_gate.sym} 1180 -800 0 0 {name=xpreset fins=100}
C {lpf_transmission_gate.sym} 1380 -400 0 0 {name=xlow_select fins=600}
C {lpf_transmission_gate.sym} 1380 -600 0 0 {name=xmid_select fins=600}
C {lpf_transmission_gate.sym} 1380 -1000 0 0 {name=xhigh_select fins=600}
C {iopin.sym} 940 -800 2 0 {name=p1 lab=vint}
C {iopin.sym} 2260 -960 0 0 {name=p2 lab=vprop}
C {ipin.sym} 120 -280 0 0 {name=p3 lab=preset_en}
C {ipin.sym} 160 -540 0 0 {name=p4 lab=preset_sel1}
C {ipin.sym} 160 -500 0 0 {name=p5 lab=preset_sel0}
C {iopin.sym} -40 -1200 2 0 {name=p6 lab=vdd}
C {iopin.sym} -40 -200 2 0 {name=p7 lab=vss}
C {lab_pin.sym} 1180 -860 0 0 {name=l1 lab=enable_b}
C {lab_pin.sym} 1210 -860 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 1180 -740 0 0 {name=l3 lab=enable_on}
C {lab_pin.sym} 1210 -740 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 1290 -800 0 0 {name=l5 lab=bus}
C {lab_pin.sym} 1380 -1060 0 0 {name=l6 lab=high_b}
C {lab_pin.sym} 1410 -1060 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1380 -940 0 0 {name=l8 lab=high_on}
C {lab_pin.sym} 1410 -940 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1380 -660 0 0 {name=l10 lab=mid_b}
C {lab_pin.sym} 1410 -660 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1380 -540 0 0 {name=l12 lab=mid_on}
C {lab_pin.sym} 1410 -540 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1380 -460 0 0 {name=l14 lab=low_b}
C {lab_pin.sym} 1410 -460 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1380 -340 0 0 {name=l16 lab=low_on}
C {lab_pin.sym} 1410 -340 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 1550 -1000 0 0 {name=l18 lab=tap_high}
C {lab_wire.sym} 1550 -600 0 0 {name=l19 lab=tap_mid}
C {lab_wire.sym} 1550 -400 0 0 {name=l20 lab=tap_low}
C {lab_wire.sym} 1700 -800 0 0 {name=l21 lab=vprop_ref}
C {lab_pin.sym} 120 -1000 0 0 {name=l22 lab=preset_sel1}
C {lab_wire.sym} 330 -1000 0 0 {name=l23 lab=sel1b}
C {lab_wire.sym} 570 -1000 0 0 {name=l24 lab=high_on}
C {lab_pin.sym} 720 -1000 0 1 {name=l25 lab=high_b}
C {lab_pin.sym} 120 -760 0 0 {name=l26 lab=preset_sel0}
C {lab_wire.sym} 350 -740 0 0 {name=l27 lab=sel0b}
C {lab_pin.sym} 380 -780 0 0 {name=l28 lab=preset_sel1}
C {lab_wire.sym} 570 -760 0 0 {name=l29 lab=mid_on}
C {lab_pin.sym} 720 -760 0 1 {name=l30 lab=mid_b}
C {lab_wire.sym} 570 -520 0 0 {name=l31 lab=low_on}
C {lab_pin.sym} 720 -520 0 1 {name=l32 lab=low_b}
C {lab_wire.sym} 330 -280 0 0 {name=l33 lab=enable_b}
C {lab_pin.sym} 540 -280 0 1 {name=l34 lab=enable_on}
