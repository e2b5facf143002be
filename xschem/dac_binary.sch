v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=b0}
C {ipin.sym} -300 40 0 0 {name=p2 lab=b1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=b2}
C {ipin.sym} -300 120 0 0 {name=p4 lab=b3}
C {ipin.sym} -300 160 0 0 {name=p5 lab=b4}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vr}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {binary weights of 1 to 16 LSB, set by ideal resistors} 60 30 0 0 0.2 0.2 {}
C {res.sym} 100 100 0 0 {name=R1 value="\{24.1meg/1*rscale\}" m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=vr}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=x0}
C {res.sym} 320 100 0 0 {name=R2 value="\{24.1meg/2*rscale\}" m=1}
C {lab_pin.sym} 320 70 0 1 {name=l3 lab=vr}
C {lab_pin.sym} 320 130 0 1 {name=l4 lab=x1}
C {res.sym} 540 100 0 0 {name=R3 value="\{24.1meg/4*rscale\}" m=1}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=vr}
C {lab_pin.sym} 540 130 0 1 {name=l6 lab=x2}
C {res.sym} 760 100 0 0 {name=R4 value="\{24.1meg/8*rscale\}" m=1}
C {lab_pin.sym} 760 70 0 1 {name=l7 lab=vr}
C {lab_pin.sym} 760 130 0 1 {name=l8 lab=x3}
C {res.sym} 980 100 0 0 {name=R5 value="\{24.1meg/16*rscale\}" m=1}
C {lab_pin.sym} 980 70 0 1 {name=l9 lab=vr}
C {lab_pin.sym} 980 130 0 1 {name=l10 lab=x4}
T {one-fin switches, their on-resistance far below the resistors} 60 190 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 260 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 120 230 0 1 {name=l12 lab=x0}
C {lab_pin.sym} 120 260 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 120 290 0 1 {name=l14 lab=vss}
C {nmos_rvt.sym} 320 260 0 0 {name=N2 nfin=1 l=20n}
C {lab_pin.sym} 300 260 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 340 230 0 1 {name=l16 lab=x1}
C {lab_pin.sym} 340 260 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 340 290 0 1 {name=l18 lab=vss}
C {nmos_rvt.sym} 540 260 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 520 260 0 0 {name=l19 lab=b2}
C {lab_pin.sym} 560 230 0 1 {name=l20 lab=x2}
C {lab_pin.sym} 560 260 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 560 290 0 1 {name=l22 lab=vss}
C {nmos_rvt.sym} 760 260 0 0 {name=N4 nfin=1 l=20n}
C {lab_pin.sym} 740 260 0 0 {name=l23 lab=b3}
C {lab_pin.sym} 780 230 0 1 {name=l24 lab=x3}
C {lab_pin.sym} 780 260 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 780 290 0 1 {name=l26 lab=vss}
C {nmos_rvt.sym} 980 260 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 960 260 0 0 {name=l27 lab=b4}
C {lab_pin.sym} 1000 230 0 1 {name=l28 lab=x4}
C {lab_pin.sym} 1000 260 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1000 290 0 1 {name=l30 lab=vss}
T {wire loads} 60 350 0 0 0.2 0.2 {}
C {capa.sym} 100 420 0 0 {name=Cw0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 390 0 1 {name=l31 lab=x0}
C {lab_pin.sym} 100 450 0 1 {name=l32 lab=vss}
C {capa.sym} 320 420 0 0 {name=Cw1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 390 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 320 450 0 1 {name=l34 lab=vss}
C {capa.sym} 540 420 0 0 {name=Cw2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 390 0 1 {name=l35 lab=x2}
C {lab_pin.sym} 540 450 0 1 {name=l36 lab=vss}
C {capa.sym} 760 420 0 0 {name=Cw3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 390 0 1 {name=l37 lab=x3}
C {lab_pin.sym} 760 450 0 1 {name=l38 lab=vss}
C {capa.sym} 980 420 0 0 {name=Cw4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 390 0 1 {name=l39 lab=x4}
C {lab_pin.sym} 980 450 0 1 {name=l40 lab=vss}
