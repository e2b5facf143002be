v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist NAND2xp5_ASAP7_75t_R"
template="name=U1"}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 0 30 0 50 {}
L 4 0 -50 0 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -10 80 -10 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=B dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=Y dir=out}
T {A} -55 -16 0 0 0.15 0.15 {}
T {B} -55 4 0 0 0.15 0.15 {}
T {Y} 55 -16 0 1 0.15 0.15 {}
T {@name} -55 -46 0 0 0.2 0.2 {}
T {NAND2xp5_ASAP7_75t_R} -55 34 0 0 0.15 0.15 {}
