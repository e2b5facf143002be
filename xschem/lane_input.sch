v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 0 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p4 lab=vss}
C {pmos_rvt.sym} 100 -50 0 0 {name=N1 nfin=2 l=20n}
C {lab_pin.sym} 80 -50 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -80 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -20 0 1 {name=l4 lab=out}
C {nmos_rvt.sym} 100 50 0 0 {name=N2 nfin=2 l=20n}
C {lab_pin.sym} 80 50 0 0 {name=l5 lab=in}
C {lab_pin.sym} 120 20 0 1 {name=l6 lab=out}
C {lab_pin.sym} 120 50 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=l8 lab=vss}
C {capa.sym} 250 50 0 0 {name=C1 m=1 value="\{1f*cscale\}"}
C {lab_pin.sym} 250 20 0 1 {name=l9 lab=out}
C {lab_pin.sym} 250 80 0 1 {name=l10 lab=vss}
