v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname capacitance=@capacitance switch_fins=@switch_fins hold_fins=@hold_fins"
template="name=x1 capacitance=14f switch_fins=38 hold_fins=1"}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 20 30 -20 30 {}
L 4 -20 30 -20 -30 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 -40 0 -20 0 {}
L 4 20 -20 40 -20 {}
L 4 -10 -12 10 -12 {}
L 4 -10 -6 10 -6 {}
L 4 0 -30 0 -12 {}
L 4 0 -6 0 4 {}
L 4 0 4 8 16 {}
L 4 0 20 0 30 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=stage dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=band dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 37.5 -22.5 42.5 -17.5 {name=vddosc dir=inout}
T {@name} 25 -8 0 0 0.2 0.2 {}
T {@capacitance} 25 8 0 0 0.2 0.2 {}
T {@switch_fins / @hold_fins fins} 25 24 0 0 0.2 0.2 {}
