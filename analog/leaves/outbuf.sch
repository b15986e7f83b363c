v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by scripts/schematics/outbuf.py; edit the script and rerun it} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=clkp}
C {opin.sym} -200 80 0 0 {name=p3 lab=clkn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {res.sym} 100 0 0 0 {name=Rin value=15k}
C {lab_pin.sym} 100 -30 0 0 {name=l_Rin_P lab=in}
C {lab_pin.sym} 100 30 0 0 {name=l_Rin_M lab=m}
T {with Cc and Cx, turns the input edges into ramps at x} 60 45 0 0 0.2 0.2 {}
C {cap.sym} 360 0 0 0 {name=Cc value=10f}
C {lab_pin.sym} 360 -30 0 0 {name=l_Cc_P lab=m}
C {lab_pin.sym} 360 30 0 0 {name=l_Cc_M lab=x}
T {AC coupling, drops the mean of the input} 320 45 0 0 0.2 0.2 {}
C {cap.sym} 620 0 0 0 {name=Cx value=7f}
C {lab_pin.sym} 620 -30 0 0 {name=l_Cx_P lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l_Cx_M lab=vss}
T {divides the coupled swing, sets the ramp amplitude at x} 580 45 0 0 0.2 0.2 {}
C {res.sym} 880 0 0 0 {name=Rf value=150k}
C {lab_pin.sym} 880 -30 0 0 {name=l_Rf_P lab=y}
C {lab_pin.sym} 880 30 0 0 {name=l_Rf_M lab=x}
T {self-bias, 150k settles in 10 cycles} 840 45 0 0 0.2 0.2 {}
C {nfet.sym} 1140 0 0 0 {name=N0n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1160 -30 0 0 {name=l_N0n_d lab=y}
C {lab_pin.sym} 1120 0 0 0 {name=l_N0n_g lab=x}
C {lab_pin.sym} 1160 30 0 0 {name=l_N0n_s lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l_N0n_b lab=vss}
T {self-biased stage, 4 fins for matching} 1100 45 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=N0p model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1420 -30 0 0 {name=l_N0p_s lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l_N0p_g lab=x}
C {lab_pin.sym} 1420 30 0 0 {name=l_N0p_d lab=y}
C {lab_pin.sym} 1420 0 0 0 {name=l_N0p_b lab=vdd}
T {self-biased stage, 4 fins for matching} 1360 45 0 0 0.2 0.2 {}
C {nfet.sym} 100 200 0 0 {name=Nan model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 120 170 0 0 {name=l_Nan_d lab=z}
C {lab_pin.sym} 80 200 0 0 {name=l_Nan_g lab=y}
C {lab_pin.sym} 120 230 0 0 {name=l_Nan_s lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l_Nan_b lab=vss}
T {gain, same ratio as the self-biased stage so it slices at its bias} 60 245 0 0 0.2 0.2 {}
C {pfet.sym} 360 200 0 0 {name=Nap model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 170 0 0 {name=l_Nap_s lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l_Nap_g lab=y}
C {lab_pin.sym} 380 230 0 0 {name=l_Nap_d lab=z}
C {lab_pin.sym} 380 200 0 0 {name=l_Nap_b lab=vdd}
T {gain, same ratio as the self-biased stage so it slices at its bias} 320 245 0 0 0.2 0.2 {}
C {nfet.sym} 620 200 0 0 {name=Nbn model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 640 170 0 0 {name=l_Nbn_d lab=w}
C {lab_pin.sym} 600 200 0 0 {name=l_Nbn_g lab=z}
C {lab_pin.sym} 640 230 0 0 {name=l_Nbn_s lab=vss}
C {lab_pin.sym} 640 200 0 0 {name=l_Nbn_b lab=vss}
T {gain, full swing before the split} 580 245 0 0 0.2 0.2 {}
C {pfet.sym} 880 200 0 0 {name=Nbp model=pmos_lvt nfin=7 l=20n}
C {lab_pin.sym} 900 170 0 0 {name=l_Nbp_s lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l_Nbp_g lab=z}
C {lab_pin.sym} 900 230 0 0 {name=l_Nbp_d lab=w}
C {lab_pin.sym} 900 200 0 0 {name=l_Nbp_b lab=vdd}
T {gain, full swing before the split} 840 245 0 0 0.2 0.2 {}
C {nfet.sym} 1140 200 0 0 {name=N1n model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1160 170 0 0 {name=l_N1n_d lab=p1}
C {lab_pin.sym} 1120 200 0 0 {name=l_N1n_g lab=w}
C {lab_pin.sym} 1160 230 0 0 {name=l_N1n_s lab=vss}
C {lab_pin.sym} 1160 200 0 0 {name=l_N1n_b lab=vss}
T {true chain, delay of the pass gate} 1100 245 0 0 0.2 0.2 {}
C {pfet.sym} 1400 200 0 0 {name=N1p model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1420 170 0 0 {name=l_N1p_s lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l_N1p_g lab=w}
C {lab_pin.sym} 1420 230 0 0 {name=l_N1p_d lab=p1}
C {lab_pin.sym} 1420 200 0 0 {name=l_N1p_b lab=vdd}
T {true chain, delay of the pass gate} 1360 245 0 0 0.2 0.2 {}
C {nfet.sym} 100 400 0 0 {name=Ntgn model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 120 370 0 0 {name=l_Ntgn_d lab=w}
C {lab_pin.sym} 80 400 0 0 {name=l_Ntgn_g lab=vdd}
C {lab_pin.sym} 120 430 0 0 {name=l_Ntgn_s lab=n1}
C {lab_pin.sym} 120 400 0 0 {name=l_Ntgn_b lab=vss}
T {complement pass gate, one inverter delay without inversion} 60 445 0 0 0.2 0.2 {}
C {pfet.sym} 360 400 0 0 {name=Ntgp model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 380 370 0 0 {name=l_Ntgp_s lab=w}
C {lab_pin.sym} 340 400 0 0 {name=l_Ntgp_g lab=vss}
C {lab_pin.sym} 380 430 0 0 {name=l_Ntgp_d lab=n1}
C {lab_pin.sym} 380 400 0 0 {name=l_Ntgp_b lab=vdd}
T {complement pass gate, one inverter delay without inversion} 320 445 0 0 0.2 0.2 {}
C {nfet.sym} 620 400 0 0 {name=N2pn model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 640 370 0 0 {name=l_N2pn_d lab=p2}
C {lab_pin.sym} 600 400 0 0 {name=l_N2pn_g lab=p1}
C {lab_pin.sym} 640 430 0 0 {name=l_N2pn_s lab=vss}
C {lab_pin.sym} 640 400 0 0 {name=l_N2pn_b lab=vss}
T {true chain, taper of 3} 580 445 0 0 0.2 0.2 {}
C {pfet.sym} 880 400 0 0 {name=N2pp model=pmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 900 370 0 0 {name=l_N2pp_s lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l_N2pp_g lab=p1}
C {lab_pin.sym} 900 430 0 0 {name=l_N2pp_d lab=p2}
C {lab_pin.sym} 900 400 0 0 {name=l_N2pp_b lab=vdd}
T {true chain, taper of 3} 840 445 0 0 0.2 0.2 {}
C {nfet.sym} 1140 400 0 0 {name=N2nn model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 1160 370 0 0 {name=l_N2nn_d lab=n2}
C {lab_pin.sym} 1120 400 0 0 {name=l_N2nn_g lab=n1}
C {lab_pin.sym} 1160 430 0 0 {name=l_N2nn_s lab=vss}
C {lab_pin.sym} 1160 400 0 0 {name=l_N2nn_b lab=vss}
T {complement chain, taper of 3} 1100 445 0 0 0.2 0.2 {}
C {pfet.sym} 1400 400 0 0 {name=N2np model=pmos_lvt nfin=14 l=20n}
C {lab_pin.sym} 1420 370 0 0 {name=l_N2np_s lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l_N2np_g lab=n1}
C {lab_pin.sym} 1420 430 0 0 {name=l_N2np_d lab=n2}
C {lab_pin.sym} 1420 400 0 0 {name=l_N2np_b lab=vdd}
T {complement chain, taper of 3} 1360 445 0 0 0.2 0.2 {}
C {nfet.sym} 100 600 0 0 {name=N3pn model=nmos_lvt nfin=36 l=20n}
C {lab_pin.sym} 120 570 0 0 {name=l_N3pn_d lab=clkp}
C {lab_pin.sym} 80 600 0 0 {name=l_N3pn_g lab=p2}
C {lab_pin.sym} 120 630 0 0 {name=l_N3pn_s lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l_N3pn_b lab=vss}
T {INVx3 and 20 fF at full swing at ss 7 GHz, p/n 1.2} 60 645 0 0 0.2 0.2 {}
C {pfet.sym} 360 600 0 0 {name=N3pp model=pmos_lvt nfin=44 l=20n}
C {lab_pin.sym} 380 570 0 0 {name=l_N3pp_s lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l_N3pp_g lab=p2}
C {lab_pin.sym} 380 630 0 0 {name=l_N3pp_d lab=clkp}
C {lab_pin.sym} 380 600 0 0 {name=l_N3pp_b lab=vdd}
T {INVx3 and 20 fF at full swing at ss 7 GHz, p/n 1.2} 320 645 0 0 0.2 0.2 {}
C {nfet.sym} 620 600 0 0 {name=N3nn model=nmos_lvt nfin=36 l=20n}
C {lab_pin.sym} 640 570 0 0 {name=l_N3nn_d lab=clkn}
C {lab_pin.sym} 600 600 0 0 {name=l_N3nn_g lab=n2}
C {lab_pin.sym} 640 630 0 0 {name=l_N3nn_s lab=vss}
C {lab_pin.sym} 640 600 0 0 {name=l_N3nn_b lab=vss}
T {INVx3 and 20 fF at full swing at ss 7 GHz, p/n 1.2} 580 645 0 0 0.2 0.2 {}
C {pfet.sym} 880 600 0 0 {name=N3np model=pmos_lvt nfin=44 l=20n}
C {lab_pin.sym} 900 570 0 0 {name=l_N3np_s lab=vdd}
C {lab_pin.sym} 860 600 0 0 {name=l_N3np_g lab=n2}
C {lab_pin.sym} 900 630 0 0 {name=l_N3np_d lab=clkn}
C {lab_pin.sym} 900 600 0 0 {name=l_N3np_b lab=vdd}
T {INVx3 and 20 fF at full swing at ss 7 GHz, p/n 1.2} 840 645 0 0 0.2 0.2 {}
C {nfet.sym} 1140 600 0 0 {name=Nx1an model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1160 570 0 0 {name=l_Nx1an_d lab=n1}
C {lab_pin.sym} 1120 600 0 0 {name=l_Nx1an_g lab=p1}
C {lab_pin.sym} 1160 630 0 0 {name=l_Nx1an_s lab=vss}
C {lab_pin.sym} 1160 600 0 0 {name=l_Nx1an_b lab=vss}
T {weak cross-coupling, two fins here upset the duty at ss} 1100 645 0 0 0.2 0.2 {}
C {pfet.sym} 1400 600 0 0 {name=Nx1ap model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1420 570 0 0 {name=l_Nx1ap_s lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l_Nx1ap_g lab=p1}
C {lab_pin.sym} 1420 630 0 0 {name=l_Nx1ap_d lab=n1}
C {lab_pin.sym} 1420 600 0 0 {name=l_Nx1ap_b lab=vdd}
T {weak cross-coupling, two fins here upset the duty at ss} 1360 645 0 0 0.2 0.2 {}
C {nfet.sym} 100 800 0 0 {name=Nx1bn model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 120 770 0 0 {name=l_Nx1bn_d lab=p1}
C {lab_pin.sym} 80 800 0 0 {name=l_Nx1bn_g lab=n1}
C {lab_pin.sym} 120 830 0 0 {name=l_Nx1bn_s lab=vss}
C {lab_pin.sym} 120 800 0 0 {name=l_Nx1bn_b lab=vss}
T {weak cross-coupling, two fins here upset the duty at ss} 60 845 0 0 0.2 0.2 {}
C {pfet.sym} 360 800 0 0 {name=Nx1bp model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 770 0 0 {name=l_Nx1bp_s lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l_Nx1bp_g lab=n1}
C {lab_pin.sym} 380 830 0 0 {name=l_Nx1bp_d lab=p1}
C {lab_pin.sym} 380 800 0 0 {name=l_Nx1bp_b lab=vdd}
T {weak cross-coupling, two fins here upset the duty at ss} 320 845 0 0 0.2 0.2 {}
C {nfet.sym} 620 800 0 0 {name=Nx2an model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 640 770 0 0 {name=l_Nx2an_d lab=n2}
C {lab_pin.sym} 600 800 0 0 {name=l_Nx2an_g lab=p2}
C {lab_pin.sym} 640 830 0 0 {name=l_Nx2an_s lab=vss}
C {lab_pin.sym} 640 800 0 0 {name=l_Nx2an_b lab=vss}
T {cross-coupling, aligns clkp and clkn} 580 845 0 0 0.2 0.2 {}
C {pfet.sym} 880 800 0 0 {name=Nx2ap model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 900 770 0 0 {name=l_Nx2ap_s lab=vdd}
C {lab_pin.sym} 860 800 0 0 {name=l_Nx2ap_g lab=p2}
C {lab_pin.sym} 900 830 0 0 {name=l_Nx2ap_d lab=n2}
C {lab_pin.sym} 900 800 0 0 {name=l_Nx2ap_b lab=vdd}
T {cross-coupling, aligns clkp and clkn} 840 845 0 0 0.2 0.2 {}
C {nfet.sym} 1140 800 0 0 {name=Nx2bn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1160 770 0 0 {name=l_Nx2bn_d lab=p2}
C {lab_pin.sym} 1120 800 0 0 {name=l_Nx2bn_g lab=n2}
C {lab_pin.sym} 1160 830 0 0 {name=l_Nx2bn_s lab=vss}
C {lab_pin.sym} 1160 800 0 0 {name=l_Nx2bn_b lab=vss}
T {cross-coupling, aligns clkp and clkn} 1100 845 0 0 0.2 0.2 {}
C {pfet.sym} 1400 800 0 0 {name=Nx2bp model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1420 770 0 0 {name=l_Nx2bp_s lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l_Nx2bp_g lab=n2}
C {lab_pin.sym} 1420 830 0 0 {name=l_Nx2bp_d lab=p2}
C {lab_pin.sym} 1420 800 0 0 {name=l_Nx2bp_b lab=vdd}
T {cross-coupling, aligns clkp and clkn} 1360 845 0 0 0.2 0.2 {}
