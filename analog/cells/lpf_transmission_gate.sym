v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname fins=@fins"
template="name=x1 fins=100"}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 0 20 -20 {}
L 4 -20 0 20 20 {}
L 4 -20 20 20 0 {}
L 4 0 -40 0 -20 {}
L 4 0 10 0 40 {}
A 4 0 -15 5 0 360 {}
L 4 30 -40 30 -30 {}
L 4 30 30 30 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=off dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=on dir=in}
B 5 27.5 -42.5 32.5 -37.5 {name=vdd dir=inout}
B 5 27.5 37.5 32.5 42.5 {name=vss dir=inout}
T {@name} 25 -18 0 0 0.2 0.2 {}
T {@fins} 25 4 0 0 0.2 0.2 {}
