v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=on}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vr}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdump}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
T {32-LSB weight: 9 MΩ/32 less the 2.5 kΩ of its switch at typical, an ideal resistor without mismatch} 60 30 0 0 0.2 0.2 {}
C {res.sym} 100 100 0 0 {name=R1 m=1 value="\{279k*rscale\}"}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=x}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=vss}
T {steering pair: the leg always conducts, to vr when on is high and to vdump otherwise. Eight fins keep the switch near 1 % of the leg at a 0.46 V gate drive} 60 190 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=Nsum nfin=8 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l3 lab=onb}
C {lab_pin.sym} 120 230 0 1 {name=l4 lab=vr}
C {lab_pin.sym} 120 260 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l6 lab=x}
C {pmos_rvt.sym} 320 260 0 0 {name=Ndump nfin=8 l=20n}
C {lab_pin.sym} 300 260 0 0 {name=l7 lab=on}
C {lab_pin.sym} 340 230 0 1 {name=l8 lab=vdump}
C {lab_pin.sym} 340 260 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 340 290 0 1 {name=l10 lab=x}
T {complement of the buffered bit for the summing switch} 60 350 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 420 0 0 {name=Ninvp nfin=1 l=20n}
C {lab_pin.sym} 80 420 0 0 {name=l11 lab=on}
C {lab_pin.sym} 120 390 0 1 {name=l12 lab=onb}
C {lab_pin.sym} 120 420 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 120 450 0 1 {name=l14 lab=vdd}
C {nmos_rvt.sym} 320 420 0 0 {name=Ninvn nfin=1 l=20n}
C {lab_pin.sym} 300 420 0 0 {name=l15 lab=on}
C {lab_pin.sym} 340 390 0 1 {name=l16 lab=onb}
C {lab_pin.sym} 340 420 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 340 450 0 1 {name=l18 lab=vss}
T {wire loads} 60 510 0 0 0.2 0.2 {}
C {capa.sym} 100 580 0 0 {name=Cw0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 550 0 1 {name=l19 lab=x}
C {lab_pin.sym} 100 610 0 1 {name=l20 lab=vss}
C {capa.sym} 320 580 0 0 {name=Cw1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 550 0 1 {name=l21 lab=onb}
C {lab_pin.sym} 320 610 0 1 {name=l22 lab=vss}
