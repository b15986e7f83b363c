v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -50 -80 50 -80 {}
L 4 50 -80 50 80 {}
L 4 50 80 -50 80 {}
L 4 -50 80 -50 -80 {}
L 4 -70 -60 -50 -60 {}
L 4 -70 0 -50 0 {}
L 4 -70 60 -50 60 {}
L 4 50 -60 70 -60 {}
L 4 50 60 70 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=enable dir=in}
B 5 -72.5 -62.5 -67.5 -57.5 {name=bias_up dir=in}
B 5 -72.5 57.5 -67.5 62.5 {name=bias_down dir=in}
B 5 67.5 -62.5 72.5 -57.5 {name=gate_up dir=out}
B 5 67.5 57.5 72.5 62.5 {name=gate_down dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@name} -50 -100 0 0 0.2 0.2 {}
T {bias_up} -45 -66 0 0 0.15 0.15 {}
T {enable} -45 -6 0 0 0.15 0.15 {}
T {bias_down} -45 54 0 0 0.15 0.15 {}
T {gate_up} 45 -66 0 1 0.15 0.15 {}
T {gate_down} 45 54 0 1 0.15 0.15 {}
