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
L 4 -90 -60 -70 -60 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 60 -70 60 {}
L 4 70 0 90 0 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=q2 dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=q1 dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=q0 dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=tc dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=next2b dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
T {@name} 75 -130 0 0 0.2 0.2 {}
T {not (q2 (q1 + q0)
+ tc)} -30 -110 0 0 0.15 0.15 {}
