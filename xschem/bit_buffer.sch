v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a logic bit to an analog block: two inverters with real edges, in place of a kit buffer whose extracted netlist would dominate a run} 0 -200 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 400 0 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p4 lab=vss}
T {first stage at one fin, so the logic's output sees about the input load of a kit buffer} 60 -160 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 -50 0 0 {name=Nfirstp nfin=1 l=20n}
C {lab_pin.sym} 80 -50 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -80 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -20 0 1 {name=l4 lab=mid}
C {nmos_rvt.sym} 100 50 0 0 {name=Nfirstn nfin=1 l=20n}
C {lab_pin.sym} 80 50 0 0 {name=l5 lab=in}
C {lab_pin.sym} 120 20 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 120 50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=l8 lab=vss}
T {second stage at two fins, the drive of a x2 kit buffer, for a few fF of gates and wire} 240 -160 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 300 -50 0 0 {name=Noutp nfin=2 l=20n}
C {lab_pin.sym} 280 -50 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 320 -80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -50 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -20 0 1 {name=l12 lab=out}
C {nmos_rvt.sym} 300 50 0 0 {name=Noutn nfin=2 l=20n}
C {lab_pin.sym} 280 50 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 320 20 0 1 {name=l14 lab=out}
C {lab_pin.sym} 320 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 80 0 1 {name=l16 lab=vss}
C {capa.sym} 200 50 0 0 {name=Cmid m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 20 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 200 80 0 1 {name=l18 lab=vss}
