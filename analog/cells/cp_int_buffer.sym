v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 -40 -100 -40 -60 {}
L 4 -40 60 -40 100 {}
L 4 0 40 0 100 {}
L 4 40 20 40 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vint dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=dump dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias_int dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=en dir=in}
B 5 37.5 97.5 42.5 102.5 {name=enable_b dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
T {@name} -20 -105 0 0 0.2 0.2 {}
T {x1} -30 -8 0 0 0.25 0.25 {}
T {vint} -75 -50 0 0 0.15 0.15 {}
T {ibias_int} -75 30 0 0 0.15 0.15 {}
T {en} 4 80 0 0 0.15 0.15 {}
T {enable_b} 44 80 0 0 0.15 0.15 {}
