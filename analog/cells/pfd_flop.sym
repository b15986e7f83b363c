v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clock dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=rst dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=rstb dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=outb dir=out}
B 5 97.5 37.5 102.5 42.5 {name=q dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {clock} -75 -46 0 0 0.2 0.2 {}
T {rst} -75 -6 0 0 0.2 0.2 {}
T {rstb} -75 34 0 0 0.2 0.2 {}
T {out} 75 -46 0 1 0.2 0.2 {}
T {outb} 75 -6 0 1 0.2 0.2 {}
T {q} 75 34 0 1 0.2 0.2 {}
T {vdd} 4 -66 0 0 0.2 0.2 {}
T {vss} 4 54 0 0 0.2 0.2 {}
T {@name} -80 -88 0 0 0.25 0.25 {}
T {@symname} -80 74 0 0 0.25 0.25 {}
