v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist schmitt_tap"
template="name=U1"}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -26 0 0 0.15 0.15 {}
T {out} 55 -26 0 1 0.15 0.15 {}
T {@name} -55 -56 0 0 0.2 0.2 {}
T {schmitt_tap} -55 44 0 0 0.15 0.15 {}
