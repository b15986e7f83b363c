v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/pfd.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=fb}
C {opin.sym} -200 80 0 0 {name=p3 lab=up}
C {opin.sym} -200 120 0 0 {name=p4 lab=upb}
C {opin.sym} -200 160 0 0 {name=p5 lab=dn}
C {opin.sym} -200 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
T {Reference latch and UP outputs} 60 -90 0 0 0.4 0.4 {}
C {nfet.sym} 100 0 0 0 {name=Nup1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 -30 0 1 {name=l_Nup1_d lab=a_up}
C {lab_pin.sym} 80 0 0 0 {name=l_Nup1_g lab=rst}
C {lab_pin.sym} 120 30 0 1 {name=l_Nup1_s lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l_Nup1_b lab=vss}
T {arming reset, 1 fin, arming is off the timing path} 60 45 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=Nup2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 -30 0 1 {name=l_Nup2_d lab=a_up}
C {lab_pin.sym} 340 0 0 0 {name=l_Nup2_g lab=ref}
C {lab_pin.sym} 380 30 0 1 {name=l_Nup2_s lab=an_up}
C {lab_pin.sym} 380 0 0 1 {name=l_Nup2_b lab=vss}
T {arming hold, 1 fin, off the timing path} 320 45 0 0 0.2 0.2 {}
C {nfet.sym} 620 0 0 0 {name=Nup3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 640 -30 0 1 {name=l_Nup3_d lab=an_up}
C {lab_pin.sym} 600 0 0 0 {name=l_Nup3_g lab=ab_up}
C {lab_pin.sym} 640 30 0 1 {name=l_Nup3_s lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l_Nup3_b lab=vss}
T {arming hold, 1 fin, off the timing path} 580 45 0 0 0.2 0.2 {}
C {pfet.sym} 880 0 0 0 {name=Nup4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 -30 0 1 {name=l_Nup4_s lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l_Nup4_g lab=rst}
C {lab_pin.sym} 900 30 0 1 {name=l_Nup4_d lab=ap_up}
C {lab_pin.sym} 900 0 0 1 {name=l_Nup4_b lab=vdd}
T {arming pull-up, 1 fin, off the timing path} 840 45 0 0 0.2 0.2 {}
C {pfet.sym} 1140 0 0 0 {name=Nup5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 -30 0 1 {name=l_Nup5_s lab=ap_up}
C {lab_pin.sym} 1120 0 0 0 {name=l_Nup5_g lab=ref}
C {lab_pin.sym} 1160 30 0 1 {name=l_Nup5_d lab=a_up}
C {lab_pin.sym} 1160 0 0 1 {name=l_Nup5_b lab=vdd}
T {arms while the clock is low, 1 fin} 1100 45 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=Nup6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1420 -30 0 1 {name=l_Nup6_s lab=ap_up}
C {lab_pin.sym} 1380 0 0 0 {name=l_Nup6_g lab=ab_up}
C {lab_pin.sym} 1420 30 0 1 {name=l_Nup6_d lab=a_up}
C {lab_pin.sym} 1420 0 0 1 {name=l_Nup6_b lab=vdd}
T {arming hold, 1 fin, off the timing path} 1360 45 0 0 0.2 0.2 {}
C {pfet.sym} 1660 0 0 0 {name=Nup7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 -30 0 1 {name=l_Nup7_s lab=vdd}
C {lab_pin.sym} 1640 0 0 0 {name=l_Nup7_g lab=a_up}
C {lab_pin.sym} 1680 30 0 1 {name=l_Nup7_d lab=ab_up}
C {lab_pin.sym} 1680 0 0 1 {name=l_Nup7_b lab=vdd}
T {arming feedback, 1 fin} 1620 45 0 0 0.2 0.2 {}
C {nfet.sym} 1920 0 0 0 {name=Nup8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 -30 0 1 {name=l_Nup8_d lab=ab_up}
C {lab_pin.sym} 1900 0 0 0 {name=l_Nup8_g lab=a_up}
C {lab_pin.sym} 1940 30 0 1 {name=l_Nup8_s lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l_Nup8_b lab=vss}
T {arming feedback, 1 fin} 1880 45 0 0 0.2 0.2 {}
C {nfet.sym} 2180 0 0 0 {name=Nup9 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2200 -30 0 1 {name=l_Nup9_d lab=qb_up}
C {lab_pin.sym} 2160 0 0 0 {name=l_Nup9_g lab=ref}
C {lab_pin.sym} 2200 30 0 1 {name=l_Nup9_s lab=qc_up}
C {lab_pin.sym} 2200 0 0 1 {name=l_Nup9_b lab=vss}
T {set stack, 3 fins for a fast clock-to-state edge} 2140 45 0 0 0.2 0.2 {}
C {nfet.sym} 2440 0 0 0 {name=Nup10 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2460 -30 0 1 {name=l_Nup10_d lab=qc_up}
C {lab_pin.sym} 2420 0 0 0 {name=l_Nup10_g lab=a_up}
C {lab_pin.sym} 2460 30 0 1 {name=l_Nup10_s lab=qm_up}
C {lab_pin.sym} 2460 0 0 1 {name=l_Nup10_b lab=vss}
T {set stack, 3 fins for a fast clock-to-state edge} 2400 45 0 0 0.2 0.2 {}
C {nfet.sym} 100 200 0 0 {name=Nup11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 170 0 1 {name=l_Nup11_d lab=qb_up}
C {lab_pin.sym} 80 200 0 0 {name=l_Nup11_g lab=q_up}
C {lab_pin.sym} 120 230 0 1 {name=l_Nup11_s lab=qm_up}
C {lab_pin.sym} 120 200 0 1 {name=l_Nup11_b lab=vss}
T {state hold, 1 fin, only holds the level} 60 245 0 0 0.2 0.2 {}
C {nfet.sym} 360 200 0 0 {name=Nup12 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 380 170 0 1 {name=l_Nup12_d lab=qm_up}
C {lab_pin.sym} 340 200 0 0 {name=l_Nup12_g lab=rstb}
C {lab_pin.sym} 380 230 0 1 {name=l_Nup12_s lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l_Nup12_b lab=vss}
T {foot of set and hold, 3 fins, in the set stack} 320 245 0 0 0.2 0.2 {}
C {pfet.sym} 620 200 0 0 {name=Nup13 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 640 170 0 1 {name=l_Nup13_s lab=vdd}
C {lab_pin.sym} 600 200 0 0 {name=l_Nup13_g lab=rstb}
C {lab_pin.sym} 640 230 0 1 {name=l_Nup13_d lab=qb_up}
C {lab_pin.sym} 640 200 0 1 {name=l_Nup13_b lab=vdd}
T {state reset, 3 fins, part of t_on} 580 245 0 0 0.2 0.2 {}
C {pfet.sym} 880 200 0 0 {name=Nup14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 170 0 1 {name=l_Nup14_s lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l_Nup14_g lab=ref}
C {lab_pin.sym} 900 230 0 1 {name=l_Nup14_d lab=qp_up}
C {lab_pin.sym} 900 200 0 1 {name=l_Nup14_b lab=vdd}
T {state hold, 1 fin, only holds the level} 840 245 0 0 0.2 0.2 {}
C {pfet.sym} 1140 200 0 0 {name=Nup15 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 170 0 1 {name=l_Nup15_s lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l_Nup15_g lab=a_up}
C {lab_pin.sym} 1160 230 0 1 {name=l_Nup15_d lab=qp_up}
C {lab_pin.sym} 1160 200 0 1 {name=l_Nup15_b lab=vdd}
T {state hold, 1 fin, only holds the level} 1100 245 0 0 0.2 0.2 {}
C {pfet.sym} 1400 200 0 0 {name=Nup16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1420 170 0 1 {name=l_Nup16_s lab=qp_up}
C {lab_pin.sym} 1380 200 0 0 {name=l_Nup16_g lab=q_up}
C {lab_pin.sym} 1420 230 0 1 {name=l_Nup16_d lab=qb_up}
C {lab_pin.sym} 1420 200 0 1 {name=l_Nup16_b lab=vdd}
T {state hold, 1 fin, only holds the level} 1360 245 0 0 0.2 0.2 {}
C {pfet.sym} 1660 200 0 0 {name=Nup17 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 170 0 1 {name=l_Nup17_s lab=vdd}
C {lab_pin.sym} 1640 200 0 0 {name=l_Nup17_g lab=qb_up}
C {lab_pin.sym} 1680 230 0 1 {name=l_Nup17_d lab=q_up}
C {lab_pin.sym} 1680 200 0 1 {name=l_Nup17_b lab=vdd}
T {state inverter, 2 fins, drives the reset NAND} 1620 245 0 0 0.2 0.2 {}
C {nfet.sym} 1920 200 0 0 {name=Nup18 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1940 170 0 1 {name=l_Nup18_d lab=q_up}
C {lab_pin.sym} 1900 200 0 0 {name=l_Nup18_g lab=qb_up}
C {lab_pin.sym} 1940 230 0 1 {name=l_Nup18_s lab=vss}
C {lab_pin.sym} 1940 200 0 1 {name=l_Nup18_b lab=vss}
T {state inverter, 2 fins, drives the reset NAND} 1880 245 0 0 0.2 0.2 {}
C {pfet.sym} 2180 200 0 0 {name=Nup19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2200 170 0 1 {name=l_Nup19_s lab=vdd}
C {lab_pin.sym} 2160 200 0 0 {name=l_Nup19_g lab=q_up}
C {lab_pin.sym} 2200 230 0 1 {name=l_Nup19_d lab=sb_up}
C {lab_pin.sym} 2200 200 0 1 {name=l_Nup19_b lab=vdd}
T {buffer, 2 fins keep the state node light} 2140 245 0 0 0.2 0.2 {}
C {nfet.sym} 2440 200 0 0 {name=Nup20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2460 170 0 1 {name=l_Nup20_d lab=sb_up}
C {lab_pin.sym} 2420 200 0 0 {name=l_Nup20_g lab=q_up}
C {lab_pin.sym} 2460 230 0 1 {name=l_Nup20_s lab=vss}
C {lab_pin.sym} 2460 200 0 1 {name=l_Nup20_b lab=vss}
T {buffer, 2 fins keep the state node light} 2400 245 0 0 0.2 0.2 {}
C {pfet.sym} 100 400 0 0 {name=Nup21 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 120 370 0 1 {name=l_Nup21_s lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l_Nup21_g lab=sb_up}
C {lab_pin.sym} 120 430 0 1 {name=l_Nup21_d lab=s_up}
C {lab_pin.sym} 120 400 0 1 {name=l_Nup21_b lab=vdd}
T {buffer, 4 fins drive the phase splitter} 60 445 0 0 0.2 0.2 {}
C {nfet.sym} 360 400 0 0 {name=Nup22 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 380 370 0 1 {name=l_Nup22_d lab=s_up}
C {lab_pin.sym} 340 400 0 0 {name=l_Nup22_g lab=sb_up}
C {lab_pin.sym} 380 430 0 1 {name=l_Nup22_s lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l_Nup22_b lab=vss}
T {buffer, 4 fins drive the phase splitter} 320 445 0 0 0.2 0.2 {}
C {pfet.sym} 620 400 0 0 {name=Nup23 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 640 370 0 1 {name=l_Nup23_s lab=vdd}
C {lab_pin.sym} 600 400 0 0 {name=l_Nup23_g lab=s_up}
C {lab_pin.sym} 640 430 0 1 {name=l_Nup23_d lab=x_up}
C {lab_pin.sym} 640 400 0 1 {name=l_Nup23_b lab=vdd}
T {true branch, 4 fins match the pass gate delay} 580 445 0 0 0.2 0.2 {}
C {nfet.sym} 880 400 0 0 {name=Nup24 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 900 370 0 1 {name=l_Nup24_d lab=x_up}
C {lab_pin.sym} 860 400 0 0 {name=l_Nup24_g lab=s_up}
C {lab_pin.sym} 900 430 0 1 {name=l_Nup24_s lab=vss}
C {lab_pin.sym} 900 400 0 1 {name=l_Nup24_b lab=vss}
T {true branch, 4 fins match the pass gate delay} 840 445 0 0 0.2 0.2 {}
C {nfet.sym} 1140 400 0 0 {name=Nup25 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1160 370 0 1 {name=l_Nup25_d lab=y_up}
C {lab_pin.sym} 1120 400 0 0 {name=l_Nup25_g lab=vdd}
C {lab_pin.sym} 1160 430 0 1 {name=l_Nup25_s lab=s_up}
C {lab_pin.sym} 1160 400 0 1 {name=l_Nup25_b lab=vss}
T {always-on pass gate, 3 fins match one inverter} 1100 445 0 0 0.2 0.2 {}
C {pfet.sym} 1400 400 0 0 {name=Nup26 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1420 370 0 1 {name=l_Nup26_s lab=s_up}
C {lab_pin.sym} 1380 400 0 0 {name=l_Nup26_g lab=vss}
C {lab_pin.sym} 1420 430 0 1 {name=l_Nup26_d lab=y_up}
C {lab_pin.sym} 1420 400 0 1 {name=l_Nup26_b lab=vdd}
T {always-on pass gate, 3 fins match one inverter} 1360 445 0 0 0.2 0.2 {}
C {pfet.sym} 1660 400 0 0 {name=Nup27 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 370 0 1 {name=l_Nup27_s lab=vdd}
C {lab_pin.sym} 1640 400 0 0 {name=l_Nup27_g lab=y_up}
C {lab_pin.sym} 1680 430 0 1 {name=l_Nup27_d lab=x_up}
C {lab_pin.sym} 1680 400 0 1 {name=l_Nup27_b lab=vdd}
T {cross-coupling, 1 fin, weak, aligns the pair} 1620 445 0 0 0.2 0.2 {}
C {nfet.sym} 1920 400 0 0 {name=Nup28 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 370 0 1 {name=l_Nup28_d lab=x_up}
C {lab_pin.sym} 1900 400 0 0 {name=l_Nup28_g lab=y_up}
C {lab_pin.sym} 1940 430 0 1 {name=l_Nup28_s lab=vss}
C {lab_pin.sym} 1940 400 0 1 {name=l_Nup28_b lab=vss}
T {cross-coupling, 1 fin, weak, aligns the pair} 1880 445 0 0 0.2 0.2 {}
C {pfet.sym} 2180 400 0 0 {name=Nup29 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2200 370 0 1 {name=l_Nup29_s lab=vdd}
C {lab_pin.sym} 2160 400 0 0 {name=l_Nup29_g lab=x_up}
C {lab_pin.sym} 2200 430 0 1 {name=l_Nup29_d lab=y_up}
C {lab_pin.sym} 2200 400 0 1 {name=l_Nup29_b lab=vdd}
T {cross-coupling, 1 fin, weak, aligns the pair} 2140 445 0 0 0.2 0.2 {}
C {nfet.sym} 2440 400 0 0 {name=Nup30 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2460 370 0 1 {name=l_Nup30_d lab=y_up}
C {lab_pin.sym} 2420 400 0 0 {name=l_Nup30_g lab=x_up}
C {lab_pin.sym} 2460 430 0 1 {name=l_Nup30_s lab=vss}
C {lab_pin.sym} 2460 400 0 1 {name=l_Nup30_b lab=vss}
T {cross-coupling, 1 fin, weak, aligns the pair} 2400 445 0 0 0.2 0.2 {}
C {pfet.sym} 100 600 0 0 {name=Nup31 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 120 570 0 1 {name=l_Nup31_s lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l_Nup31_g lab=x_up}
C {lab_pin.sym} 120 630 0 1 {name=l_Nup31_d lab=up}
C {lab_pin.sym} 120 600 0 1 {name=l_Nup31_b lab=vdd}
T {output, 8 fins into both pumps' switch gates} 60 645 0 0 0.2 0.2 {}
C {nfet.sym} 360 600 0 0 {name=Nup32 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 380 570 0 1 {name=l_Nup32_d lab=up}
C {lab_pin.sym} 340 600 0 0 {name=l_Nup32_g lab=x_up}
C {lab_pin.sym} 380 630 0 1 {name=l_Nup32_s lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l_Nup32_b lab=vss}
T {output, 8 fins into both pumps' switch gates} 320 645 0 0 0.2 0.2 {}
C {pfet.sym} 620 600 0 0 {name=Nup33 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 640 570 0 1 {name=l_Nup33_s lab=vdd}
C {lab_pin.sym} 600 600 0 0 {name=l_Nup33_g lab=y_up}
C {lab_pin.sym} 640 630 0 1 {name=l_Nup33_d lab=upb}
C {lab_pin.sym} 640 600 0 1 {name=l_Nup33_b lab=vdd}
T {complement output, 8/9 fins, upb falls sooner to match dn's width} 580 645 0 0 0.2 0.2 {}
C {nfet.sym} 880 600 0 0 {name=Nup34 model=nmos_lvt nfin=9 l=20n}
C {lab_pin.sym} 900 570 0 1 {name=l_Nup34_d lab=upb}
C {lab_pin.sym} 860 600 0 0 {name=l_Nup34_g lab=y_up}
C {lab_pin.sym} 900 630 0 1 {name=l_Nup34_s lab=vss}
C {lab_pin.sym} 900 600 0 1 {name=l_Nup34_b lab=vss}
T {complement output, 8/9 fins, upb falls sooner to match dn's width} 840 645 0 0 0.2 0.2 {}
T {Feedback latch and DN outputs} 60 710 0 0 0.4 0.4 {}
C {nfet.sym} 100 800 0 0 {name=Ndn1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 770 0 1 {name=l_Ndn1_d lab=a_dn}
C {lab_pin.sym} 80 800 0 0 {name=l_Ndn1_g lab=rst}
C {lab_pin.sym} 120 830 0 1 {name=l_Ndn1_s lab=vss}
C {lab_pin.sym} 120 800 0 1 {name=l_Ndn1_b lab=vss}
T {arming reset, 1 fin, arming is off the timing path} 60 845 0 0 0.2 0.2 {}
C {nfet.sym} 360 800 0 0 {name=Ndn2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 770 0 1 {name=l_Ndn2_d lab=a_dn}
C {lab_pin.sym} 340 800 0 0 {name=l_Ndn2_g lab=fb}
C {lab_pin.sym} 380 830 0 1 {name=l_Ndn2_s lab=an_dn}
C {lab_pin.sym} 380 800 0 1 {name=l_Ndn2_b lab=vss}
T {arming hold, 1 fin, off the timing path} 320 845 0 0 0.2 0.2 {}
C {nfet.sym} 620 800 0 0 {name=Ndn3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 640 770 0 1 {name=l_Ndn3_d lab=an_dn}
C {lab_pin.sym} 600 800 0 0 {name=l_Ndn3_g lab=ab_dn}
C {lab_pin.sym} 640 830 0 1 {name=l_Ndn3_s lab=vss}
C {lab_pin.sym} 640 800 0 1 {name=l_Ndn3_b lab=vss}
T {arming hold, 1 fin, off the timing path} 580 845 0 0 0.2 0.2 {}
C {pfet.sym} 880 800 0 0 {name=Ndn4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 770 0 1 {name=l_Ndn4_s lab=vdd}
C {lab_pin.sym} 860 800 0 0 {name=l_Ndn4_g lab=rst}
C {lab_pin.sym} 900 830 0 1 {name=l_Ndn4_d lab=ap_dn}
C {lab_pin.sym} 900 800 0 1 {name=l_Ndn4_b lab=vdd}
T {arming pull-up, 1 fin, off the timing path} 840 845 0 0 0.2 0.2 {}
C {pfet.sym} 1140 800 0 0 {name=Ndn5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 770 0 1 {name=l_Ndn5_s lab=ap_dn}
C {lab_pin.sym} 1120 800 0 0 {name=l_Ndn5_g lab=fb}
C {lab_pin.sym} 1160 830 0 1 {name=l_Ndn5_d lab=a_dn}
C {lab_pin.sym} 1160 800 0 1 {name=l_Ndn5_b lab=vdd}
T {arms while the clock is low, 1 fin} 1100 845 0 0 0.2 0.2 {}
C {pfet.sym} 1400 800 0 0 {name=Ndn6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1420 770 0 1 {name=l_Ndn6_s lab=ap_dn}
C {lab_pin.sym} 1380 800 0 0 {name=l_Ndn6_g lab=ab_dn}
C {lab_pin.sym} 1420 830 0 1 {name=l_Ndn6_d lab=a_dn}
C {lab_pin.sym} 1420 800 0 1 {name=l_Ndn6_b lab=vdd}
T {arming hold, 1 fin, off the timing path} 1360 845 0 0 0.2 0.2 {}
C {pfet.sym} 1660 800 0 0 {name=Ndn7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 770 0 1 {name=l_Ndn7_s lab=vdd}
C {lab_pin.sym} 1640 800 0 0 {name=l_Ndn7_g lab=a_dn}
C {lab_pin.sym} 1680 830 0 1 {name=l_Ndn7_d lab=ab_dn}
C {lab_pin.sym} 1680 800 0 1 {name=l_Ndn7_b lab=vdd}
T {arming feedback, 1 fin} 1620 845 0 0 0.2 0.2 {}
C {nfet.sym} 1920 800 0 0 {name=Ndn8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 770 0 1 {name=l_Ndn8_d lab=ab_dn}
C {lab_pin.sym} 1900 800 0 0 {name=l_Ndn8_g lab=a_dn}
C {lab_pin.sym} 1940 830 0 1 {name=l_Ndn8_s lab=vss}
C {lab_pin.sym} 1940 800 0 1 {name=l_Ndn8_b lab=vss}
T {arming feedback, 1 fin} 1880 845 0 0 0.2 0.2 {}
C {nfet.sym} 2180 800 0 0 {name=Ndn9 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2200 770 0 1 {name=l_Ndn9_d lab=qb_dn}
C {lab_pin.sym} 2160 800 0 0 {name=l_Ndn9_g lab=fb}
C {lab_pin.sym} 2200 830 0 1 {name=l_Ndn9_s lab=qc_dn}
C {lab_pin.sym} 2200 800 0 1 {name=l_Ndn9_b lab=vss}
T {set stack, 3 fins for a fast clock-to-state edge} 2140 845 0 0 0.2 0.2 {}
C {nfet.sym} 2440 800 0 0 {name=Ndn10 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2460 770 0 1 {name=l_Ndn10_d lab=qc_dn}
C {lab_pin.sym} 2420 800 0 0 {name=l_Ndn10_g lab=a_dn}
C {lab_pin.sym} 2460 830 0 1 {name=l_Ndn10_s lab=qm_dn}
C {lab_pin.sym} 2460 800 0 1 {name=l_Ndn10_b lab=vss}
T {set stack, 3 fins for a fast clock-to-state edge} 2400 845 0 0 0.2 0.2 {}
C {nfet.sym} 100 1000 0 0 {name=Ndn11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 970 0 1 {name=l_Ndn11_d lab=qb_dn}
C {lab_pin.sym} 80 1000 0 0 {name=l_Ndn11_g lab=q_dn}
C {lab_pin.sym} 120 1030 0 1 {name=l_Ndn11_s lab=qm_dn}
C {lab_pin.sym} 120 1000 0 1 {name=l_Ndn11_b lab=vss}
T {state hold, 1 fin, only holds the level} 60 1045 0 0 0.2 0.2 {}
C {nfet.sym} 360 1000 0 0 {name=Ndn12 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 380 970 0 1 {name=l_Ndn12_d lab=qm_dn}
C {lab_pin.sym} 340 1000 0 0 {name=l_Ndn12_g lab=rstb}
C {lab_pin.sym} 380 1030 0 1 {name=l_Ndn12_s lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l_Ndn12_b lab=vss}
T {foot of set and hold, 3 fins, in the set stack} 320 1045 0 0 0.2 0.2 {}
C {pfet.sym} 620 1000 0 0 {name=Ndn13 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 640 970 0 1 {name=l_Ndn13_s lab=vdd}
C {lab_pin.sym} 600 1000 0 0 {name=l_Ndn13_g lab=rstb}
C {lab_pin.sym} 640 1030 0 1 {name=l_Ndn13_d lab=qb_dn}
C {lab_pin.sym} 640 1000 0 1 {name=l_Ndn13_b lab=vdd}
T {state reset, 3 fins, part of t_on} 580 1045 0 0 0.2 0.2 {}
C {pfet.sym} 880 1000 0 0 {name=Ndn14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 970 0 1 {name=l_Ndn14_s lab=vdd}
C {lab_pin.sym} 860 1000 0 0 {name=l_Ndn14_g lab=fb}
C {lab_pin.sym} 900 1030 0 1 {name=l_Ndn14_d lab=qp_dn}
C {lab_pin.sym} 900 1000 0 1 {name=l_Ndn14_b lab=vdd}
T {state hold, 1 fin, only holds the level} 840 1045 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1000 0 0 {name=Ndn15 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 970 0 1 {name=l_Ndn15_s lab=vdd}
C {lab_pin.sym} 1120 1000 0 0 {name=l_Ndn15_g lab=a_dn}
C {lab_pin.sym} 1160 1030 0 1 {name=l_Ndn15_d lab=qp_dn}
C {lab_pin.sym} 1160 1000 0 1 {name=l_Ndn15_b lab=vdd}
T {state hold, 1 fin, only holds the level} 1100 1045 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1000 0 0 {name=Ndn16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1420 970 0 1 {name=l_Ndn16_s lab=qp_dn}
C {lab_pin.sym} 1380 1000 0 0 {name=l_Ndn16_g lab=q_dn}
C {lab_pin.sym} 1420 1030 0 1 {name=l_Ndn16_d lab=qb_dn}
C {lab_pin.sym} 1420 1000 0 1 {name=l_Ndn16_b lab=vdd}
T {state hold, 1 fin, only holds the level} 1360 1045 0 0 0.2 0.2 {}
C {pfet.sym} 1660 1000 0 0 {name=Ndn17 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 970 0 1 {name=l_Ndn17_s lab=vdd}
C {lab_pin.sym} 1640 1000 0 0 {name=l_Ndn17_g lab=qb_dn}
C {lab_pin.sym} 1680 1030 0 1 {name=l_Ndn17_d lab=q_dn}
C {lab_pin.sym} 1680 1000 0 1 {name=l_Ndn17_b lab=vdd}
T {state inverter, 2 fins, drives the reset NAND} 1620 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1920 1000 0 0 {name=Ndn18 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1940 970 0 1 {name=l_Ndn18_d lab=q_dn}
C {lab_pin.sym} 1900 1000 0 0 {name=l_Ndn18_g lab=qb_dn}
C {lab_pin.sym} 1940 1030 0 1 {name=l_Ndn18_s lab=vss}
C {lab_pin.sym} 1940 1000 0 1 {name=l_Ndn18_b lab=vss}
T {state inverter, 2 fins, drives the reset NAND} 1880 1045 0 0 0.2 0.2 {}
C {pfet.sym} 2180 1000 0 0 {name=Ndn19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2200 970 0 1 {name=l_Ndn19_s lab=vdd}
C {lab_pin.sym} 2160 1000 0 0 {name=l_Ndn19_g lab=q_dn}
C {lab_pin.sym} 2200 1030 0 1 {name=l_Ndn19_d lab=sb_dn}
C {lab_pin.sym} 2200 1000 0 1 {name=l_Ndn19_b lab=vdd}
T {buffer, 2 fins keep the state node light} 2140 1045 0 0 0.2 0.2 {}
C {nfet.sym} 2440 1000 0 0 {name=Ndn20 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2460 970 0 1 {name=l_Ndn20_d lab=sb_dn}
C {lab_pin.sym} 2420 1000 0 0 {name=l_Ndn20_g lab=q_dn}
C {lab_pin.sym} 2460 1030 0 1 {name=l_Ndn20_s lab=vss}
C {lab_pin.sym} 2460 1000 0 1 {name=l_Ndn20_b lab=vss}
T {buffer, 2 fins keep the state node light} 2400 1045 0 0 0.2 0.2 {}
C {pfet.sym} 100 1200 0 0 {name=Ndn21 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 120 1170 0 1 {name=l_Ndn21_s lab=vdd}
C {lab_pin.sym} 80 1200 0 0 {name=l_Ndn21_g lab=sb_dn}
C {lab_pin.sym} 120 1230 0 1 {name=l_Ndn21_d lab=s_dn}
C {lab_pin.sym} 120 1200 0 1 {name=l_Ndn21_b lab=vdd}
T {buffer, 4 fins drive the phase splitter} 60 1245 0 0 0.2 0.2 {}
C {nfet.sym} 360 1200 0 0 {name=Ndn22 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 380 1170 0 1 {name=l_Ndn22_d lab=s_dn}
C {lab_pin.sym} 340 1200 0 0 {name=l_Ndn22_g lab=sb_dn}
C {lab_pin.sym} 380 1230 0 1 {name=l_Ndn22_s lab=vss}
C {lab_pin.sym} 380 1200 0 1 {name=l_Ndn22_b lab=vss}
T {buffer, 4 fins drive the phase splitter} 320 1245 0 0 0.2 0.2 {}
C {pfet.sym} 620 1200 0 0 {name=Ndn23 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 640 1170 0 1 {name=l_Ndn23_s lab=vdd}
C {lab_pin.sym} 600 1200 0 0 {name=l_Ndn23_g lab=s_dn}
C {lab_pin.sym} 640 1230 0 1 {name=l_Ndn23_d lab=x_dn}
C {lab_pin.sym} 640 1200 0 1 {name=l_Ndn23_b lab=vdd}
T {true branch, 4 fins match the pass gate delay} 580 1245 0 0 0.2 0.2 {}
C {nfet.sym} 880 1200 0 0 {name=Ndn24 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 900 1170 0 1 {name=l_Ndn24_d lab=x_dn}
C {lab_pin.sym} 860 1200 0 0 {name=l_Ndn24_g lab=s_dn}
C {lab_pin.sym} 900 1230 0 1 {name=l_Ndn24_s lab=vss}
C {lab_pin.sym} 900 1200 0 1 {name=l_Ndn24_b lab=vss}
T {true branch, 4 fins match the pass gate delay} 840 1245 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1200 0 0 {name=Ndn25 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1160 1170 0 1 {name=l_Ndn25_d lab=y_dn}
C {lab_pin.sym} 1120 1200 0 0 {name=l_Ndn25_g lab=vdd}
C {lab_pin.sym} 1160 1230 0 1 {name=l_Ndn25_s lab=s_dn}
C {lab_pin.sym} 1160 1200 0 1 {name=l_Ndn25_b lab=vss}
T {always-on pass gate, 3 fins match one inverter} 1100 1245 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1200 0 0 {name=Ndn26 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1420 1170 0 1 {name=l_Ndn26_s lab=s_dn}
C {lab_pin.sym} 1380 1200 0 0 {name=l_Ndn26_g lab=vss}
C {lab_pin.sym} 1420 1230 0 1 {name=l_Ndn26_d lab=y_dn}
C {lab_pin.sym} 1420 1200 0 1 {name=l_Ndn26_b lab=vdd}
T {always-on pass gate, 3 fins match one inverter} 1360 1245 0 0 0.2 0.2 {}
C {pfet.sym} 1660 1200 0 0 {name=Ndn27 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1680 1170 0 1 {name=l_Ndn27_s lab=vdd}
C {lab_pin.sym} 1640 1200 0 0 {name=l_Ndn27_g lab=y_dn}
C {lab_pin.sym} 1680 1230 0 1 {name=l_Ndn27_d lab=x_dn}
C {lab_pin.sym} 1680 1200 0 1 {name=l_Ndn27_b lab=vdd}
T {cross-coupling, 1 fin, weak, aligns the pair} 1620 1245 0 0 0.2 0.2 {}
C {nfet.sym} 1920 1200 0 0 {name=Ndn28 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1940 1170 0 1 {name=l_Ndn28_d lab=x_dn}
C {lab_pin.sym} 1900 1200 0 0 {name=l_Ndn28_g lab=y_dn}
C {lab_pin.sym} 1940 1230 0 1 {name=l_Ndn28_s lab=vss}
C {lab_pin.sym} 1940 1200 0 1 {name=l_Ndn28_b lab=vss}
T {cross-coupling, 1 fin, weak, aligns the pair} 1880 1245 0 0 0.2 0.2 {}
C {pfet.sym} 2180 1200 0 0 {name=Ndn29 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2200 1170 0 1 {name=l_Ndn29_s lab=vdd}
C {lab_pin.sym} 2160 1200 0 0 {name=l_Ndn29_g lab=x_dn}
C {lab_pin.sym} 2200 1230 0 1 {name=l_Ndn29_d lab=y_dn}
C {lab_pin.sym} 2200 1200 0 1 {name=l_Ndn29_b lab=vdd}
T {cross-coupling, 1 fin, weak, aligns the pair} 2140 1245 0 0 0.2 0.2 {}
C {nfet.sym} 2440 1200 0 0 {name=Ndn30 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2460 1170 0 1 {name=l_Ndn30_d lab=y_dn}
C {lab_pin.sym} 2420 1200 0 0 {name=l_Ndn30_g lab=x_dn}
C {lab_pin.sym} 2460 1230 0 1 {name=l_Ndn30_s lab=vss}
C {lab_pin.sym} 2460 1200 0 1 {name=l_Ndn30_b lab=vss}
T {cross-coupling, 1 fin, weak, aligns the pair} 2400 1245 0 0 0.2 0.2 {}
C {pfet.sym} 100 1400 0 0 {name=Ndn31 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 120 1370 0 1 {name=l_Ndn31_s lab=vdd}
C {lab_pin.sym} 80 1400 0 0 {name=l_Ndn31_g lab=x_dn}
C {lab_pin.sym} 120 1430 0 1 {name=l_Ndn31_d lab=dn}
C {lab_pin.sym} 120 1400 0 1 {name=l_Ndn31_b lab=vdd}
T {output, 8 fins into both pumps' switch gates} 60 1445 0 0 0.2 0.2 {}
C {nfet.sym} 360 1400 0 0 {name=Ndn32 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 380 1370 0 1 {name=l_Ndn32_d lab=dn}
C {lab_pin.sym} 340 1400 0 0 {name=l_Ndn32_g lab=x_dn}
C {lab_pin.sym} 380 1430 0 1 {name=l_Ndn32_s lab=vss}
C {lab_pin.sym} 380 1400 0 1 {name=l_Ndn32_b lab=vss}
T {output, 8 fins into both pumps' switch gates} 320 1445 0 0 0.2 0.2 {}
C {pfet.sym} 620 1400 0 0 {name=Ndn33 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 640 1370 0 1 {name=l_Ndn33_s lab=vdd}
C {lab_pin.sym} 600 1400 0 0 {name=l_Ndn33_g lab=y_dn}
C {lab_pin.sym} 640 1430 0 1 {name=l_Ndn33_d lab=dnb}
C {lab_pin.sym} 640 1400 0 1 {name=l_Ndn33_b lab=vdd}
T {complement output, 8/9 fins, upb falls sooner to match dn's width} 580 1445 0 0 0.2 0.2 {}
C {nfet.sym} 880 1400 0 0 {name=Ndn34 model=nmos_lvt nfin=9 l=20n}
C {lab_pin.sym} 900 1370 0 1 {name=l_Ndn34_d lab=dnb}
C {lab_pin.sym} 860 1400 0 0 {name=l_Ndn34_g lab=y_dn}
C {lab_pin.sym} 900 1430 0 1 {name=l_Ndn34_s lab=vss}
C {lab_pin.sym} 900 1400 0 1 {name=l_Ndn34_b lab=vss}
T {complement output, 8/9 fins, upb falls sooner to match dn's width} 840 1445 0 0 0.2 0.2 {}
T {Reset NAND and drivers} 60 1510 0 0 0.4 0.4 {}
C {nfet.sym} 100 1600 0 0 {name=Nr1 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 1570 0 1 {name=l_Nr1_d lab=rd0}
C {lab_pin.sym} 80 1600 0 0 {name=l_Nr1_g lab=q_up}
C {lab_pin.sym} 120 1630 0 1 {name=l_Nr1_s lab=rn1}
C {lab_pin.sym} 120 1600 0 1 {name=l_Nr1_b lab=vss}
T {reset NAND, up on top, 1 fin, stacks mirrored} 60 1645 0 0 0.2 0.2 {}
C {nfet.sym} 360 1600 0 0 {name=Nr2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1570 0 1 {name=l_Nr2_d lab=rn1}
C {lab_pin.sym} 340 1600 0 0 {name=l_Nr2_g lab=q_dn}
C {lab_pin.sym} 380 1630 0 1 {name=l_Nr2_s lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=l_Nr2_b lab=vss}
T {reset NAND, up on top, 1 fin, stacks mirrored} 320 1645 0 0 0.2 0.2 {}
C {nfet.sym} 620 1600 0 0 {name=Nr3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 640 1570 0 1 {name=l_Nr3_d lab=rd0}
C {lab_pin.sym} 600 1600 0 0 {name=l_Nr3_g lab=q_dn}
C {lab_pin.sym} 640 1630 0 1 {name=l_Nr3_s lab=rn2}
C {lab_pin.sym} 640 1600 0 1 {name=l_Nr3_b lab=vss}
T {reset NAND, dn on top, 1 fin, stacks mirrored} 580 1645 0 0 0.2 0.2 {}
C {nfet.sym} 880 1600 0 0 {name=Nr4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 900 1570 0 1 {name=l_Nr4_d lab=rn2}
C {lab_pin.sym} 860 1600 0 0 {name=l_Nr4_g lab=q_up}
C {lab_pin.sym} 900 1630 0 1 {name=l_Nr4_s lab=vss}
C {lab_pin.sym} 900 1600 0 1 {name=l_Nr4_b lab=vss}
T {reset NAND, dn on top, 1 fin, stacks mirrored} 840 1645 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1600 0 0 {name=Nr5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 1570 0 1 {name=l_Nr5_s lab=vdd}
C {lab_pin.sym} 1120 1600 0 0 {name=l_Nr5_g lab=q_up}
C {lab_pin.sym} 1160 1630 0 1 {name=l_Nr5_d lab=rd0}
C {lab_pin.sym} 1160 1600 0 1 {name=l_Nr5_b lab=vdd}
T {reset NAND pull-up, 1 fin, release edge} 1100 1645 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1600 0 0 {name=Nr6 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1420 1570 0 1 {name=l_Nr6_s lab=vdd}
C {lab_pin.sym} 1380 1600 0 0 {name=l_Nr6_g lab=q_dn}
C {lab_pin.sym} 1420 1630 0 1 {name=l_Nr6_d lab=rd0}
C {lab_pin.sym} 1420 1600 0 1 {name=l_Nr6_b lab=vdd}
T {reset NAND pull-up, 1 fin, release edge} 1360 1645 0 0 0.2 0.2 {}
C {pfet.sym} 1660 1600 0 0 {name=Nr7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1680 1570 0 1 {name=l_Nr7_s lab=vdd}
C {lab_pin.sym} 1640 1600 0 0 {name=l_Nr7_g lab=rd0}
C {lab_pin.sym} 1680 1630 0 1 {name=l_Nr7_d lab=rst}
C {lab_pin.sym} 1680 1600 0 1 {name=l_Nr7_b lab=vdd}
T {reset driver, 2 fins, part of t_on} 1620 1645 0 0 0.2 0.2 {}
C {nfet.sym} 1920 1600 0 0 {name=Nr8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1940 1570 0 1 {name=l_Nr8_d lab=rst}
C {lab_pin.sym} 1900 1600 0 0 {name=l_Nr8_g lab=rd0}
C {lab_pin.sym} 1940 1630 0 1 {name=l_Nr8_s lab=vss}
C {lab_pin.sym} 1940 1600 0 1 {name=l_Nr8_b lab=vss}
T {reset driver, 2 fins, part of t_on} 1880 1645 0 0 0.2 0.2 {}
C {pfet.sym} 2180 1600 0 0 {name=Nr9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2200 1570 0 1 {name=l_Nr9_s lab=vdd}
C {lab_pin.sym} 2160 1600 0 0 {name=l_Nr9_g lab=rst}
C {lab_pin.sym} 2200 1630 0 1 {name=l_Nr9_d lab=rstb}
C {lab_pin.sym} 2200 1600 0 1 {name=l_Nr9_b lab=vdd}
T {reset driver, 2 fins, part of t_on} 2140 1645 0 0 0.2 0.2 {}
C {nfet.sym} 2440 1600 0 0 {name=Nr10 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2460 1570 0 1 {name=l_Nr10_d lab=rstb}
C {lab_pin.sym} 2420 1600 0 0 {name=l_Nr10_g lab=rst}
C {lab_pin.sym} 2460 1630 0 1 {name=l_Nr10_s lab=vss}
C {lab_pin.sym} 2460 1600 0 1 {name=l_Nr10_b lab=vss}
T {reset driver, 2 fins, part of t_on} 2400 1645 0 0 0.2 0.2 {}
