v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist reset_flop"
template="name=U1"}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=qn dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {d} -55 -26 0 0 0.15 0.15 {}
T {clk} -55 -6 0 0 0.15 0.15 {}
T {rst} -55 14 0 0 0.15 0.15 {}
T {q} 55 -26 0 1 0.15 0.15 {}
T {qn} 55 -6 0 1 0.15 0.15 {}
T {@name} -55 -56 0 0 0.2 0.2 {}
T {reset_flop} -55 44 0 0 0.15 0.15 {}
