v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist NOR4xp25_ASAP7_75t_R"
template="name=U1"}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 50 0 70 {}
L 4 0 -70 0 -50 {}
L 4 -80 30 -60 30 {}
L 4 -80 10 -60 10 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=D dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=C dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Y dir=out}
T {D} -55 24 0 0 0.15 0.15 {}
T {C} -55 4 0 0 0.15 0.15 {}
T {B} -55 -16 0 0 0.15 0.15 {}
T {A} -55 -36 0 0 0.15 0.15 {}
T {Y} 55 -36 0 1 0.15 0.15 {}
T {@name} -55 -66 0 0 0.2 0.2 {}
T {NOR4xp25_ASAP7_75t_R} -55 54 0 0 0.15 0.15 {}
