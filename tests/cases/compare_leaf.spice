* inverter: a two-stage leaf in the netlist step's form, for the netgen comparison's tests
.param cwire_inverter=0.15f
.subckt inverter in out vdd vss
Npull_up out in vdd vdd pmos_lvt nfin=3 l=20n asej={3*1.76e-16} adej={3*1.76e-16} psej={3*6.7e-08} pdej={3*6.7e-08}
Npull_down mid in vss vss nmos_lvt nfin=2 l=20n asej={2*1.76e-16} adej={2*1.76e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nfoot out in mid vss nmos_lvt nfin=2 l=20n asej={2*1.76e-16} adej={2*1.76e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Rload out vss {10k*rscale}
* wire loads
Cwire0 in vss {cwire_inverter}
Cwire1 out vss {cwire_inverter}
Cwire2 vdd vss {cwire_inverter}
Cwire3 mid vss {cwire_inverter}
.ends
