v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/lpf.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vint}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vprop}
C {ipin.sym} -200 80 0 0 {name=p3 lab=preset_en}
C {ipin.sym} -200 120 0 0 {name=p4 lab=preset_sel1}
C {ipin.sym} -200 160 0 0 {name=p5 lab=preset_sel0}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {Filter} 60 -90 0 0 0.4 0.4 {}
C {cap.sym} 100 0 0 0 {name=C1 value=40p}
C {lab_pin.sym} 100 -30 0 0 {name=l_C1_P lab=vint}
C {lab_pin.sym} 100 30 0 0 {name=l_C1_M lab=vss}
T {Ci, 40 pF integral capacitor} 60 45 0 0 0.2 0.2 {}
C {res.sym} 360 0 0 0 {name=R1 value=9.671k}
C {lab_pin.sym} 360 -30 0 0 {name=l_R1_P lab=vprop}
C {lab_pin.sym} 360 30 0 0 {name=l_R1_M lab=vprop_ref}
T {Rp, with the 329 Ohm of the vprop_ref tap the port sees 10k} 320 45 0 0 0.2 0.2 {}
C {cap.sym} 620 0 0 0 {name=C2 value=0.4p}
C {lab_pin.sym} 620 -30 0 0 {name=l_C2_P lab=vprop}
C {lab_pin.sym} 620 30 0 0 {name=l_C2_M lab=vss}
T {Cp, ripple pole at 7 times the crossover} 580 45 0 0 0.2 0.2 {}
C {cap.sym} 880 0 0 0 {name=C3 value=2p}
C {lab_pin.sym} 880 -30 0 0 {name=l_C3_P lab=vprop_ref}
C {lab_pin.sym} 880 30 0 0 {name=l_C3_M lab=vss}
T {decouples vprop_ref, pole near 240 MHz, above the loop band} 840 45 0 0 0.2 0.2 {}
T {Preset ladder} 60 110 0 0 0.4 0.4 {}
C {res.sym} 100 200 0 0 {name=R2 value=470}
C {lab_pin.sym} 100 170 0 0 {name=l_R2_P lab=tap_low}
C {lab_pin.sym} 100 230 0 0 {name=l_R2_M lab=vss}
T {ladder, 10 units to the 0.25 V tap, the unit sets preset settling} 60 245 0 0 0.2 0.2 {}
C {res.sym} 360 200 0 0 {name=R3 value=141}
C {lab_pin.sym} 360 170 0 0 {name=l_R3_P lab=tap_mid}
C {lab_pin.sym} 360 230 0 0 {name=l_R3_M lab=tap_low}
T {ladder, 3 units to the 0.325 V tap} 320 245 0 0 0.2 0.2 {}
C {res.sym} 620 200 0 0 {name=R4 value=47}
C {lab_pin.sym} 620 170 0 0 {name=l_R4_P lab=vprop_ref}
C {lab_pin.sym} 620 230 0 0 {name=l_R4_M lab=tap_mid}
T {ladder, 1 unit to vdd/2 (vprop_ref)} 580 245 0 0 0.2 0.2 {}
C {res.sym} 880 200 0 0 {name=R5 value=94}
C {lab_pin.sym} 880 170 0 0 {name=l_R5_P lab=tap_high}
C {lab_pin.sym} 880 230 0 0 {name=l_R5_M lab=vprop_ref}
T {ladder, 2 units to the 0.40 V tap} 840 245 0 0 0.2 0.2 {}
C {res.sym} 1140 200 0 0 {name=R6 value=564}
C {lab_pin.sym} 1140 170 0 0 {name=l_R6_P lab=vdd}
C {lab_pin.sym} 1140 230 0 0 {name=l_R6_M lab=tap_high}
T {ladder, 12 units to vdd} 1100 245 0 0 0.2 0.2 {}
T {Tap decode} 60 310 0 0 0.4 0.4 {}
C {pfet.sym} 100 400 0 0 {name=N1p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 370 0 1 {name=l_N1p_s lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l_N1p_g lab=preset_sel1}
C {lab_pin.sym} 120 430 0 1 {name=l_N1p_d lab=sel1b}
C {lab_pin.sym} 120 400 0 1 {name=l_N1p_b lab=vdd}
T {select inverter, 1 fin, static level} 60 445 0 0 0.2 0.2 {}
C {nfet.sym} 360 400 0 0 {name=N1n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 370 0 1 {name=l_N1n_d lab=sel1b}
C {lab_pin.sym} 340 400 0 0 {name=l_N1n_g lab=preset_sel1}
C {lab_pin.sym} 380 430 0 1 {name=l_N1n_s lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l_N1n_b lab=vss}
T {select inverter, 1 fin, static level} 320 445 0 0 0.2 0.2 {}
C {pfet.sym} 620 400 0 0 {name=N2p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 640 370 0 1 {name=l_N2p_s lab=vdd}
C {lab_pin.sym} 600 400 0 0 {name=l_N2p_g lab=preset_sel0}
C {lab_pin.sym} 640 430 0 1 {name=l_N2p_d lab=sel0b}
C {lab_pin.sym} 640 400 0 1 {name=l_N2p_b lab=vdd}
T {select inverter, 1 fin, static level} 580 445 0 0 0.2 0.2 {}
C {nfet.sym} 880 400 0 0 {name=N2n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 370 0 1 {name=l_N2n_d lab=sel0b}
C {lab_pin.sym} 860 400 0 0 {name=l_N2n_g lab=preset_sel0}
C {lab_pin.sym} 900 430 0 1 {name=l_N2n_s lab=vss}
C {lab_pin.sym} 900 400 0 1 {name=l_N2n_b lab=vss}
T {select inverter, 1 fin, static level} 840 445 0 0 0.2 0.2 {}
C {pfet.sym} 1140 400 0 0 {name=N3a model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1160 370 0 1 {name=l_N3a_s lab=vdd}
C {lab_pin.sym} 1120 400 0 0 {name=l_N3a_g lab=preset_sel1}
C {lab_pin.sym} 1160 430 0 1 {name=l_N3a_d lab=low_on_p1}
C {lab_pin.sym} 1160 400 0 1 {name=l_N3a_b lab=vdd}
T {code 00, 4 fins drive the 600-fin select} 1100 445 0 0 0.2 0.2 {}
C {pfet.sym} 1400 400 0 0 {name=N3b model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1420 370 0 1 {name=l_N3b_s lab=low_on_p1}
C {lab_pin.sym} 1380 400 0 0 {name=l_N3b_g lab=preset_sel0}
C {lab_pin.sym} 1420 430 0 1 {name=l_N3b_d lab=low_on}
C {lab_pin.sym} 1420 400 0 1 {name=l_N3b_b lab=vdd}
T {code 00, 4 fins drive the 600-fin select} 1360 445 0 0 0.2 0.2 {}
C {nfet.sym} 1660 400 0 0 {name=N3c model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1680 370 0 1 {name=l_N3c_d lab=low_on}
C {lab_pin.sym} 1640 400 0 0 {name=l_N3c_g lab=preset_sel1}
C {lab_pin.sym} 1680 430 0 1 {name=l_N3c_s lab=vss}
C {lab_pin.sym} 1680 400 0 1 {name=l_N3c_b lab=vss}
T {code 00, 4 fins drive the 600-fin select} 1620 445 0 0 0.2 0.2 {}
C {nfet.sym} 1920 400 0 0 {name=N3d model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1940 370 0 1 {name=l_N3d_d lab=low_on}
C {lab_pin.sym} 1900 400 0 0 {name=l_N3d_g lab=preset_sel0}
C {lab_pin.sym} 1940 430 0 1 {name=l_N3d_s lab=vss}
C {lab_pin.sym} 1940 400 0 1 {name=l_N3d_b lab=vss}
T {code 00, 4 fins drive the 600-fin select} 1880 445 0 0 0.2 0.2 {}
C {pfet.sym} 100 600 0 0 {name=N4a model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 120 570 0 1 {name=l_N4a_s lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l_N4a_g lab=preset_sel1}
C {lab_pin.sym} 120 630 0 1 {name=l_N4a_d lab=mid_on_p1}
C {lab_pin.sym} 120 600 0 1 {name=l_N4a_b lab=vdd}
T {code 01, 4 fins drive the 600-fin select} 60 645 0 0 0.2 0.2 {}
C {pfet.sym} 360 600 0 0 {name=N4b model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 380 570 0 1 {name=l_N4b_s lab=mid_on_p1}
C {lab_pin.sym} 340 600 0 0 {name=l_N4b_g lab=sel0b}
C {lab_pin.sym} 380 630 0 1 {name=l_N4b_d lab=mid_on}
C {lab_pin.sym} 380 600 0 1 {name=l_N4b_b lab=vdd}
T {code 01, 4 fins drive the 600-fin select} 320 645 0 0 0.2 0.2 {}
C {nfet.sym} 620 600 0 0 {name=N4c model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 640 570 0 1 {name=l_N4c_d lab=mid_on}
C {lab_pin.sym} 600 600 0 0 {name=l_N4c_g lab=preset_sel1}
C {lab_pin.sym} 640 630 0 1 {name=l_N4c_s lab=vss}
C {lab_pin.sym} 640 600 0 1 {name=l_N4c_b lab=vss}
T {code 01, 4 fins drive the 600-fin select} 580 645 0 0 0.2 0.2 {}
C {nfet.sym} 880 600 0 0 {name=N4d model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 900 570 0 1 {name=l_N4d_d lab=mid_on}
C {lab_pin.sym} 860 600 0 0 {name=l_N4d_g lab=sel0b}
C {lab_pin.sym} 900 630 0 1 {name=l_N4d_s lab=vss}
C {lab_pin.sym} 900 600 0 1 {name=l_N4d_b lab=vss}
T {code 01, 4 fins drive the 600-fin select} 840 645 0 0 0.2 0.2 {}
C {pfet.sym} 1140 600 0 0 {name=N5p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1160 570 0 1 {name=l_N5p_s lab=vdd}
C {lab_pin.sym} 1120 600 0 0 {name=l_N5p_g lab=sel1b}
C {lab_pin.sym} 1160 630 0 1 {name=l_N5p_d lab=high_on}
C {lab_pin.sym} 1160 600 0 1 {name=l_N5p_b lab=vdd}
T {codes 10 and 11, 4 fins drive the 600-fin select} 1100 645 0 0 0.2 0.2 {}
C {nfet.sym} 1400 600 0 0 {name=N5n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1420 570 0 1 {name=l_N5n_d lab=high_on}
C {lab_pin.sym} 1380 600 0 0 {name=l_N5n_g lab=sel1b}
C {lab_pin.sym} 1420 630 0 1 {name=l_N5n_s lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l_N5n_b lab=vss}
T {codes 10 and 11, 4 fins drive the 600-fin select} 1360 645 0 0 0.2 0.2 {}
C {pfet.sym} 1660 600 0 0 {name=N6p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1680 570 0 1 {name=l_N6p_s lab=vdd}
C {lab_pin.sym} 1640 600 0 0 {name=l_N6p_g lab=low_on}
C {lab_pin.sym} 1680 630 0 1 {name=l_N6p_d lab=low_b}
C {lab_pin.sym} 1680 600 0 1 {name=l_N6p_b lab=vdd}
T {complement for the select, 4 fins} 1620 645 0 0 0.2 0.2 {}
C {nfet.sym} 1920 600 0 0 {name=N6n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1940 570 0 1 {name=l_N6n_d lab=low_b}
C {lab_pin.sym} 1900 600 0 0 {name=l_N6n_g lab=low_on}
C {lab_pin.sym} 1940 630 0 1 {name=l_N6n_s lab=vss}
C {lab_pin.sym} 1940 600 0 1 {name=l_N6n_b lab=vss}
T {complement for the select, 4 fins} 1880 645 0 0 0.2 0.2 {}
C {pfet.sym} 100 800 0 0 {name=N7p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 120 770 0 1 {name=l_N7p_s lab=vdd}
C {lab_pin.sym} 80 800 0 0 {name=l_N7p_g lab=mid_on}
C {lab_pin.sym} 120 830 0 1 {name=l_N7p_d lab=mid_b}
C {lab_pin.sym} 120 800 0 1 {name=l_N7p_b lab=vdd}
T {complement for the select, 4 fins} 60 845 0 0 0.2 0.2 {}
C {nfet.sym} 360 800 0 0 {name=N7n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 380 770 0 1 {name=l_N7n_d lab=mid_b}
C {lab_pin.sym} 340 800 0 0 {name=l_N7n_g lab=mid_on}
C {lab_pin.sym} 380 830 0 1 {name=l_N7n_s lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l_N7n_b lab=vss}
T {complement for the select, 4 fins} 320 845 0 0 0.2 0.2 {}
C {pfet.sym} 620 800 0 0 {name=N8p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 640 770 0 1 {name=l_N8p_s lab=vdd}
C {lab_pin.sym} 600 800 0 0 {name=l_N8p_g lab=high_on}
C {lab_pin.sym} 640 830 0 1 {name=l_N8p_d lab=high_b}
C {lab_pin.sym} 640 800 0 1 {name=l_N8p_b lab=vdd}
T {complement for the select, 4 fins} 580 845 0 0 0.2 0.2 {}
C {nfet.sym} 880 800 0 0 {name=N8n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 900 770 0 1 {name=l_N8n_d lab=high_b}
C {lab_pin.sym} 860 800 0 0 {name=l_N8n_g lab=high_on}
C {lab_pin.sym} 900 830 0 1 {name=l_N8n_s lab=vss}
C {lab_pin.sym} 900 800 0 1 {name=l_N8n_b lab=vss}
T {complement for the select, 4 fins} 840 845 0 0 0.2 0.2 {}
C {pfet.sym} 1140 800 0 0 {name=N9p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1160 770 0 1 {name=l_N9p_s lab=vdd}
C {lab_pin.sym} 1120 800 0 0 {name=l_N9p_g lab=preset_en}
C {lab_pin.sym} 1160 830 0 1 {name=l_N9p_d lab=enable_b}
C {lab_pin.sym} 1160 800 0 1 {name=l_N9p_b lab=vdd}
T {complement for the preset switch, 4 fins} 1100 845 0 0 0.2 0.2 {}
C {nfet.sym} 1400 800 0 0 {name=N9n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1420 770 0 1 {name=l_N9n_d lab=enable_b}
C {lab_pin.sym} 1380 800 0 0 {name=l_N9n_g lab=preset_en}
C {lab_pin.sym} 1420 830 0 1 {name=l_N9n_s lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l_N9n_b lab=vss}
T {complement for the preset switch, 4 fins} 1360 845 0 0 0.2 0.2 {}
C {pfet.sym} 1660 800 0 0 {name=N10p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1680 770 0 1 {name=l_N10p_s lab=vdd}
C {lab_pin.sym} 1640 800 0 0 {name=l_N10p_g lab=enable_b}
C {lab_pin.sym} 1680 830 0 1 {name=l_N10p_d lab=enable_on}
C {lab_pin.sym} 1680 800 0 1 {name=l_N10p_b lab=vdd}
T {drives the preset switch, 4 fins} 1620 845 0 0 0.2 0.2 {}
C {nfet.sym} 1920 800 0 0 {name=N10n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1940 770 0 1 {name=l_N10n_d lab=enable_on}
C {lab_pin.sym} 1900 800 0 0 {name=l_N10n_g lab=enable_b}
C {lab_pin.sym} 1940 830 0 1 {name=l_N10n_s lab=vss}
C {lab_pin.sym} 1940 800 0 1 {name=l_N10n_b lab=vss}
T {drives the preset switch, 4 fins} 1880 845 0 0 0.2 0.2 {}
T {Preset switch and tap select} 60 910 0 0 0.4 0.4 {}
C {nfet.sym} 100 1000 0 0 {name=N11n model=nmos_lvt nfin=100 l=20n}
C {lab_pin.sym} 120 970 0 1 {name=l_N11n_d lab=vint}
C {lab_pin.sym} 80 1000 0 0 {name=l_N11n_g lab=enable_on}
C {lab_pin.sym} 120 1030 0 1 {name=l_N11n_s lab=bus}
C {lab_pin.sym} 120 1000 0 1 {name=l_N11n_b lab=vss}
T {preset switch, 100 fins set settling against leakage} 60 1045 0 0 0.2 0.2 {}
C {pfet.sym} 360 1000 0 0 {name=N11p model=pmos_lvt nfin=100 l=20n}
C {lab_pin.sym} 380 970 0 1 {name=l_N11p_s lab=bus}
C {lab_pin.sym} 340 1000 0 0 {name=l_N11p_g lab=enable_b}
C {lab_pin.sym} 380 1030 0 1 {name=l_N11p_d lab=vint}
C {lab_pin.sym} 380 1000 0 1 {name=l_N11p_b lab=vdd}
T {preset switch, 100 fins set settling against leakage} 320 1045 0 0 0.2 0.2 {}
C {nfet.sym} 620 1000 0 0 {name=N12n model=nmos_lvt nfin=600 l=20n}
C {lab_pin.sym} 640 970 0 1 {name=l_N12n_d lab=bus}
C {lab_pin.sym} 600 1000 0 0 {name=l_N12n_g lab=low_on}
C {lab_pin.sym} 640 1030 0 1 {name=l_N12n_s lab=tap_low}
C {lab_pin.sym} 640 1000 0 1 {name=l_N12n_b lab=vss}
T {tap select, 600 fins, off vint, so size costs no leakage} 580 1045 0 0 0.2 0.2 {}
C {pfet.sym} 880 1000 0 0 {name=N12p model=pmos_lvt nfin=600 l=20n}
C {lab_pin.sym} 900 970 0 1 {name=l_N12p_s lab=tap_low}
C {lab_pin.sym} 860 1000 0 0 {name=l_N12p_g lab=low_b}
C {lab_pin.sym} 900 1030 0 1 {name=l_N12p_d lab=bus}
C {lab_pin.sym} 900 1000 0 1 {name=l_N12p_b lab=vdd}
T {tap select, 600 fins, off vint, so size costs no leakage} 840 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1000 0 0 {name=N13n model=nmos_lvt nfin=600 l=20n}
C {lab_pin.sym} 1160 970 0 1 {name=l_N13n_d lab=bus}
C {lab_pin.sym} 1120 1000 0 0 {name=l_N13n_g lab=mid_on}
C {lab_pin.sym} 1160 1030 0 1 {name=l_N13n_s lab=tap_mid}
C {lab_pin.sym} 1160 1000 0 1 {name=l_N13n_b lab=vss}
T {tap select, 600 fins, off vint, so size costs no leakage} 1100 1045 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1000 0 0 {name=N13p model=pmos_lvt nfin=600 l=20n}
C {lab_pin.sym} 1420 970 0 1 {name=l_N13p_s lab=tap_mid}
C {lab_pin.sym} 1380 1000 0 0 {name=l_N13p_g lab=mid_b}
C {lab_pin.sym} 1420 1030 0 1 {name=l_N13p_d lab=bus}
C {lab_pin.sym} 1420 1000 0 1 {name=l_N13p_b lab=vdd}
T {tap select, 600 fins, off vint, so size costs no leakage} 1360 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1000 0 0 {name=N14n model=nmos_lvt nfin=600 l=20n}
C {lab_pin.sym} 1680 970 0 1 {name=l_N14n_d lab=bus}
C {lab_pin.sym} 1640 1000 0 0 {name=l_N14n_g lab=high_on}
C {lab_pin.sym} 1680 1030 0 1 {name=l_N14n_s lab=tap_high}
C {lab_pin.sym} 1680 1000 0 1 {name=l_N14n_b lab=vss}
T {tap select, 600 fins, off vint, so size costs no leakage} 1620 1045 0 0 0.2 0.2 {}
C {pfet.sym} 1920 1000 0 0 {name=N14p model=pmos_lvt nfin=600 l=20n}
C {lab_pin.sym} 1940 970 0 1 {name=l_N14p_s lab=tap_high}
C {lab_pin.sym} 1900 1000 0 0 {name=l_N14p_g lab=high_b}
C {lab_pin.sym} 1940 1030 0 1 {name=l_N14p_d lab=bus}
C {lab_pin.sym} 1940 1000 0 1 {name=l_N14p_b lab=vdd}
T {tap select, 600 fins, off vint, so size costs no leakage} 1880 1045 0 0 0.2 0.2 {}
