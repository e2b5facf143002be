v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="X@name @pinlist NOR3xp33_ASAP7_75t_R"
template="name=U1"}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 40 0 60 {}
L 4 0 -60 0 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=C dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
T {A} -55 -26 0 0 0.15 0.15 {}
T {B} -55 -6 0 0 0.15 0.15 {}
T {C} -55 14 0 0 0.15 0.15 {}
T {Y} 55 -26 0 1 0.15 0.15 {}
T {@name} -55 -56 0 0 0.2 0.2 {}
T {NOR3xp33_ASAP7_75t_R} -55 44 0 0 0.15 0.15 {}
