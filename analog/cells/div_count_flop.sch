v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static C2MOS master-slave flip-flop on the rising clock: store holds the inverse of the captured data} -240 -420 0 0 0.35 0.35 {}
T {master, transparent while the clock is low} -100 -360 0 0 0.3 0.3 {}
T {slave, transparent while the clock is high} 800 -360 0 0 0.3 0.3 {}
T {input} -100 -310 0 0 0.25 0.25 {}
T {inverter} 260 -310 0 0 0.25 0.25 {}
T {keeper} 500 -310 0 0 0.25 0.25 {}
T {input} 800 -310 0 0 0.25 0.25 {}
T {inverter} 1160 -310 0 0 0.25 0.25 {}
T {keeper} 1400 -310 0 0 0.25 0.25 {}
T {1 fin: divides by 7
at 4 GHz at ss} -100 -280 0 0 0.2 0.2 {}
T {1 fin: as the input} 260 -280 0 0 0.2 0.2 {}
T {1 fin: holds the master
while the clock is high} 500 -280 0 0 0.2 0.2 {}
T {1 fin: divides by 7
at 4 GHz at ss} 800 -280 0 0 0.2 0.2 {}
T {1 fin: drives up to
three gate pairs} 1160 -280 0 0 0.2 0.2 {}
T {1 fin: holds the slave
while the clock is low} 1400 -280 0 0 0.2 0.2 {}
N -200 -230 1680 -230 {lab=vdd}
N -200 230 1680 230 {lab=vss}
N -200 0 -100 0 {lab=data}
N -100 -170 -100 0 {lab=data}
N -100 0 -100 150 {lab=data}
N -100 -170 -20 -170 {lab=data}
N -100 150 -20 150 {lab=data}
N 20 -230 20 -200 {lab=vdd}
N 20 -140 20 -120 {lab=input_upper}
N 20 -60 20 0 {lab=masterb}
N 20 0 20 40 {lab=masterb}
N 20 100 20 120 {lab=input_lower}
N 20 180 20 230 {lab=vss}
N 20 0 280 0 {lab=masterb}
N 280 -90 280 0 {lab=masterb}
N 280 0 280 70 {lab=masterb}
N 320 -230 320 -120 {lab=vdd}
N 320 -60 320 0 {lab=master}
N 320 0 320 40 {lab=master}
N 320 100 320 230 {lab=vss}
N 320 0 500 0 {lab=master}
N 500 -170 500 0 {lab=master}
N 500 0 500 150 {lab=master}
N 500 -170 580 -170 {lab=master}
N 500 150 580 150 {lab=master}
N 620 -230 620 -200 {lab=vdd}
N 620 -140 620 -120 {lab=master_keep_upper}
N 620 -60 620 40 {lab=masterb}
N 620 100 620 120 {lab=master_keep_lower}
N 620 180 620 230 {lab=vss}
N 800 -170 800 0 {lab=master}
N 800 0 800 150 {lab=master}
N 800 -170 880 -170 {lab=master}
N 800 150 880 150 {lab=master}
N 920 -230 920 -200 {lab=vdd}
N 920 -140 920 -120 {lab=transfer_upper}
N 920 -60 920 0 {lab=store}
N 920 0 920 40 {lab=store}
N 920 100 920 120 {lab=transfer_lower}
N 920 180 920 230 {lab=vss}
N 920 0 1180 0 {lab=store}
N 1180 -90 1180 0 {lab=store}
N 1180 0 1180 70 {lab=store}
N 1220 -230 1220 -120 {lab=vdd}
N 1220 -60 1220 0 {lab=output}
N 1220 0 1220 40 {lab=output}
N 1220 100 1220 230 {lab=vss}
N 1220 0 1400 0 {lab=output}
N 1400 -170 1400 0 {lab=output}
N 1400 0 1400 150 {lab=output}
N 1400 -170 1480 -170 {lab=output}
N 1400 150 1480 150 {lab=output}
N 1520 -230 1520 -200 {lab=vdd}
N 1520 -140 1520 -120 {lab=slave_keep_upper}
N 1520 -60 1520 0 {lab=store}
N 1520 0 1520 40 {lab=store}
N 1520 100 1520 120 {lab=slave_keep_lower}
N 1520 180 1520 230 {lab=vss}
N 1520 0 1640 0 {lab=store}
C {pfet.sym} 0 -170 0 0 {name=Ninput_data_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 0 -90 0 0 {name=Ninput_clock_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 70 0 0 {name=Ninput_clock_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 0 150 0 0 {name=Ninput_data_down model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 300 -90 0 0 {name=Nmaster_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 300 70 0 0 {name=Nmaster_down model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 600 -170 0 0 {name=Nmaster_keep_data_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 600 -90 0 0 {name=Nmaster_keep_clock_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 600 70 0 0 {name=Nmaster_keep_clock_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 600 150 0 0 {name=Nmaster_keep_data_down model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 900 -170 0 0 {name=Ntransfer_data_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 900 -90 0 0 {name=Ntransfer_clock_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 900 70 0 0 {name=Ntransfer_clock_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 900 150 0 0 {name=Ntransfer_data_down model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1200 -90 0 0 {name=Noutput_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1200 70 0 0 {name=Noutput_down model=nmos_lvt nfin=1 l=20n}
C {pfet.sym} 1500 -170 0 0 {name=Nslave_keep_data_up model=pmos_lvt nfin=1 l=20n}
C {pfet.sym} 1500 -90 0 0 {name=Nslave_keep_clock_up model=pmos_lvt nfin=1 l=20n}
C {nfet.sym} 1500 70 0 0 {name=Nslave_keep_clock_down model=nmos_lvt nfin=1 l=20n}
C {nfet.sym} 1500 150 0 0 {name=Nslave_keep_data_down model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 320 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 70 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 -170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -90 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 620 70 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 920 -170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 -90 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 920 70 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 70 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1520 -170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1520 -90 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1520 70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -20 -90 0 0 {name=l21 lab=clock}
C {lab_pin.sym} -20 70 0 0 {name=l22 lab=clockb}
C {lab_pin.sym} 580 -90 0 0 {name=l23 lab=clockb}
C {lab_pin.sym} 580 70 0 0 {name=l24 lab=clock}
C {lab_pin.sym} 880 -90 0 0 {name=l25 lab=clockb}
C {lab_pin.sym} 880 70 0 0 {name=l26 lab=clock}
C {lab_pin.sym} 1480 -90 0 0 {name=l27 lab=clock}
C {lab_pin.sym} 1480 70 0 0 {name=l28 lab=clockb}
C {lab_pin.sym} 20 -130 0 1 {name=l29 lab=input_upper}
C {lab_pin.sym} 20 110 0 1 {name=l30 lab=input_lower}
C {lab_pin.sym} 620 -130 0 1 {name=l31 lab=master_keep_upper}
C {lab_pin.sym} 620 110 0 1 {name=l32 lab=master_keep_lower}
C {lab_pin.sym} 920 -130 0 1 {name=l33 lab=transfer_upper}
C {lab_pin.sym} 920 110 0 1 {name=l34 lab=transfer_lower}
C {lab_pin.sym} 1520 -130 0 1 {name=l35 lab=slave_keep_upper}
C {lab_pin.sym} 1520 110 0 1 {name=l36 lab=slave_keep_lower}
C {lab_wire.sym} 150 0 0 0 {name=l37 lab=masterb}
C {lab_wire.sym} 440 0 0 0 {name=l38 lab=master}
C {lab_pin.sym} 620 0 0 1 {name=l39 lab=masterb}
C {lab_pin.sym} 800 0 0 0 {name=l40 lab=master}
C {lab_wire.sym} 1060 0 0 0 {name=l41 lab=store}
C {lab_wire.sym} 1340 0 0 0 {name=l42 lab=output}
C {ipin.sym} -200 0 0 0 {name=p1 lab=data}
C {ipin.sym} -240 -90 0 0 {name=p2 lab=clock}
C {ipin.sym} -240 70 0 0 {name=p3 lab=clockb}
C {opin.sym} 1640 0 0 0 {name=p4 lab=store}
C {opin.sym} 1640 80 0 0 {name=p5 lab=output}
C {iopin.sym} -200 -230 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 230 0 1 {name=p7 lab=vss}
