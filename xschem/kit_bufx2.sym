v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist BUFx2_ASAP7_75t_R"
template="name=U1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
L 4 0 20 0 40 {}
L 4 0 -40 0 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
T {A} -55 -6 0 0 0.15 0.15 {}
T {Y} 55 -6 0 1 0.15 0.15 {}
T {@name} -55 -36 0 0 0.2 0.2 {}
T {BUFx2_ASAP7_75t_R} -55 24 0 0 0.15 0.15 {}
