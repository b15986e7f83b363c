v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -70 -130 70 -130 {}
L 4 70 -130 70 130 {}
L 4 70 130 -70 130 {}
L 4 -70 130 -70 -130 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 0 -70 0 {}
L 4 -90 40 -70 40 {}
L 4 70 0 90 0 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=q0b dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=tc dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=ndiv0 dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=next0b dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
T {@name} 75 -130 0 0 0.2 0.2 {}
T {not (q0b +
tc ndiv0)} -30 -100 0 0 0.15 0.15 {}
