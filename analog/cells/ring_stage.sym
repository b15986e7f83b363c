v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 80 40 100 40 {}
L 4 0 -120 0 -100 {}
L 4 0 180 0 200 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -20 -80 -20 -40 {}
L 4 -20 -80 12 -60 {}
L 4 -20 -40 12 -60 {}
A 4 16 -60 4 0 360 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=input dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbias dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vint dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vprop dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=band5 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=band4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=band3 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=band2 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=band1 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=band0 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=output dir=out}
B 5 97.5 37.5 102.5 42.5 {name=tap dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vddosc dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {@name} 85 -120 0 0 0.25 0.25 {}
T {input} -75 -68 0 0 0.15 0.15 {}
T {vbias} -75 -8 0 0 0.15 0.15 {}
T {vint} -75 12 0 0 0.15 0.15 {}
T {vprop} -75 32 0 0 0.15 0.15 {}
T {band5} -75 52 0 0 0.15 0.15 {}
T {band4} -75 72 0 0 0.15 0.15 {}
T {band3} -75 92 0 0 0.15 0.15 {}
T {band2} -75 112 0 0 0.15 0.15 {}
T {band1} -75 132 0 0 0.15 0.15 {}
T {band0} -75 152 0 0 0.15 0.15 {}
T {output} 75 -68 0 1 0.15 0.15 {}
T {tap} 75 32 0 1 0.15 0.15 {}
T {vddosc} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 162 0 0 0.15 0.15 {}
