v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname pull_up=@pull_up pull_down=@pull_down"
template="name=x1 pull_up=2 pull_down=2"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=data dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=gate_vint dir=out}
B 5 77.5 17.5 82.5 22.5 {name=gate_dump dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} -55 -85 0 0 0.2 0.2 {}
T {data} -55 -6 0 0 0.15 0.15 {}
T {vint} 55 -26 0 1 0.15 0.15 {}
T {dump} 55 14 0 1 0.15 0.15 {}
T {drive} -20 -50 0 0 0.2 0.2 {}
T {P @pull_up} -20 24 0 0 0.15 0.15 {}
T {N @pull_down} -20 38 0 0 0.15 0.15 {}
