v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=on}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vr}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
T {32-LSB weight set by the ideal resistor, which carries no mismatch} 60 30 0 0 0.2 0.2 {}
C {res.sym} 100 100 0 0 {name=R1 value="\{24.1meg/32*rscale\}" m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=vr}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=x}
T {one-fin switch: its on-resistance is about 1 % of the resistor, so a 10 mV offset moves the weight by a few ppm} 60 190 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 260 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l3 lab=on}
C {lab_pin.sym} 120 230 0 1 {name=l4 lab=x}
C {lab_pin.sym} 120 260 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 290 0 1 {name=l6 lab=vss}
T {wire loads} 60 350 0 0 0.2 0.2 {}
C {capa.sym} 100 420 0 0 {name=Cw0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 390 0 1 {name=l7 lab=x}
C {lab_pin.sym} 100 450 0 1 {name=l8 lab=vss}
