v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -8 -50 0 {}
L 4 -60 8 -50 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=data dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=clock dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=clockb dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=store dir=out}
B 5 77.5 17.5 82.5 22.5 {name=output dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {data} -56 -48 0 0 0.15 0.15 {}
T {clock} -46 -6 0 0 0.15 0.15 {}
T {clockb} -56 34 0 0 0.15 0.15 {}
T {store} 24 -26 0 0 0.15 0.15 {}
T {output} 18 14 0 0 0.15 0.15 {}
