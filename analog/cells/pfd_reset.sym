v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=up dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=dn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=rst dir=out}
B 5 97.5 17.5 102.5 22.5 {name=rstb dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {up} -75 -26 0 0 0.2 0.2 {}
T {dn} -75 14 0 0 0.2 0.2 {}
T {rst} 75 -26 0 1 0.2 0.2 {}
T {rstb} 75 14 0 1 0.2 0.2 {}
T {vdd} 4 -46 0 0 0.2 0.2 {}
T {vss} 4 34 0 0 0.2 0.2 {}
T {@name} -80 -68 0 0 0.25 0.25 {}
T {@symname} -80 54 0 0 0.25 0.25 {}
