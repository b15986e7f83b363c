v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 5 -90 5 -62 {}
L 4 5 -58 5 -30 {}
L 4 5 -80 20 -80 {}
L 4 20 -90 20 -80 {}
L 4 5 -40 20 -40 {}
L 4 20 -40 20 -20 {}
L 4 -5 -75 -5 -45 {}
L 4 -20 -60 -5 -60 {}
L 4 10 -85 15 -80 {}
L 4 10 -75 15 -80 {}
L 4 5 30 5 58 {}
L 4 5 62 5 90 {}
L 4 5 80 20 80 {}
L 4 20 80 20 90 {}
L 4 5 40 20 40 {}
L 4 20 20 20 40 {}
L 4 -5 45 -5 75 {}
L 4 -20 60 -5 60 {}
L 4 10 75 15 80 {}
L 4 10 85 15 80 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=gate_up dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=gate_down dir=in}
B 5 17.5 -22.5 22.5 -17.5 {name=out_up dir=inout}
B 5 17.5 17.5 22.5 22.5 {name=out_down dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=vdd dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=vss dir=inout}
T {@name} -15 -6 0 0 0.2 0.2 {}
