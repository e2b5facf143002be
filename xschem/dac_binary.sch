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
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdump}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {binary weights of 1 to 16 LSB (9 MΩ a LSB), less their switches' on-resistance at typical} 60 30 0 0 0.2 0.2 {}
C {res.sym} 100 100 0 0 {name=R1 m=1 value="\{8.98meg*rscale\}"}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=x0}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=vss}
C {res.sym} 320 100 0 0 {name=R2 m=1 value="\{4.48meg*rscale\}"}
C {lab_pin.sym} 320 70 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 320 130 0 1 {name=l4 lab=vss}
C {res.sym} 540 100 0 0 {name=R3 m=1 value="\{2.23meg*rscale\}"}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=x2}
C {lab_pin.sym} 540 130 0 1 {name=l6 lab=vss}
C {res.sym} 760 100 0 0 {name=R4 m=1 value="\{1.115meg*rscale\}"}
C {lab_pin.sym} 760 70 0 1 {name=l7 lab=x3}
C {lab_pin.sym} 760 130 0 1 {name=l8 lab=vss}
C {res.sym} 980 100 0 0 {name=R5 m=1 value="\{557k*rscale\}"}
C {lab_pin.sym} 980 70 0 1 {name=l9 lab=x4}
C {lab_pin.sym} 980 130 0 1 {name=l10 lab=vss}
T {steering pairs to vr or vdump, one fin each, two for the 8-LSB leg and four for the 16-LSB leg} 60 190 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=Nsum0 nfin=1 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l11 lab=bb0}
C {lab_pin.sym} 120 230 0 1 {name=l12 lab=vr}
C {lab_pin.sym} 120 260 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l14 lab=x0}
C {pmos_rvt.sym} 320 260 0 0 {name=Ndump0 nfin=1 l=20n}
C {lab_pin.sym} 300 260 0 0 {name=l15 lab=b0}
C {lab_pin.sym} 340 230 0 1 {name=l16 lab=vdump}
C {lab_pin.sym} 340 260 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 340 290 0 1 {name=l18 lab=x0}
C {pmos_rvt.sym} 540 260 0 0 {name=Nsum1 nfin=1 l=20n}
C {lab_pin.sym} 520 260 0 0 {name=l19 lab=bb1}
C {lab_pin.sym} 560 230 0 1 {name=l20 lab=vr}
C {lab_pin.sym} 560 260 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 560 290 0 1 {name=l22 lab=x1}
C {pmos_rvt.sym} 760 260 0 0 {name=Ndump1 nfin=1 l=20n}
C {lab_pin.sym} 740 260 0 0 {name=l23 lab=b1}
C {lab_pin.sym} 780 230 0 1 {name=l24 lab=vdump}
C {lab_pin.sym} 780 260 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 290 0 1 {name=l26 lab=x1}
C {pmos_rvt.sym} 980 260 0 0 {name=Nsum2 nfin=1 l=20n}
C {lab_pin.sym} 960 260 0 0 {name=l27 lab=bb2}
C {lab_pin.sym} 1000 230 0 1 {name=l28 lab=vr}
C {lab_pin.sym} 1000 260 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1000 290 0 1 {name=l30 lab=x2}
C {pmos_rvt.sym} 1200 260 0 0 {name=Ndump2 nfin=1 l=20n}
C {lab_pin.sym} 1180 260 0 0 {name=l31 lab=b2}
C {lab_pin.sym} 1220 230 0 1 {name=l32 lab=vdump}
C {lab_pin.sym} 1220 260 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 290 0 1 {name=l34 lab=x2}
C {pmos_rvt.sym} 100 420 0 0 {name=Nsum3 nfin=2 l=20n}
C {lab_pin.sym} 80 420 0 0 {name=l35 lab=bb3}
C {lab_pin.sym} 120 390 0 1 {name=l36 lab=vr}
C {lab_pin.sym} 120 420 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 120 450 0 1 {name=l38 lab=x3}
C {pmos_rvt.sym} 320 420 0 0 {name=Ndump3 nfin=2 l=20n}
C {lab_pin.sym} 300 420 0 0 {name=l39 lab=b3}
C {lab_pin.sym} 340 390 0 1 {name=l40 lab=vdump}
C {lab_pin.sym} 340 420 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 340 450 0 1 {name=l42 lab=x3}
C {pmos_rvt.sym} 540 420 0 0 {name=Nsum4 nfin=4 l=20n}
C {lab_pin.sym} 520 420 0 0 {name=l43 lab=bb4}
C {lab_pin.sym} 560 390 0 1 {name=l44 lab=vr}
C {lab_pin.sym} 560 420 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 560 450 0 1 {name=l46 lab=x4}
C {pmos_rvt.sym} 760 420 0 0 {name=Ndump4 nfin=4 l=20n}
C {lab_pin.sym} 740 420 0 0 {name=l47 lab=b4}
C {lab_pin.sym} 780 390 0 1 {name=l48 lab=vdump}
C {lab_pin.sym} 780 420 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 780 450 0 1 {name=l50 lab=x4}
T {complements of the buffered bits} 60 510 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 580 0 0 {name=Ninvp0 nfin=1 l=20n}
C {lab_pin.sym} 80 580 0 0 {name=l51 lab=b0}
C {lab_pin.sym} 120 550 0 1 {name=l52 lab=bb0}
C {lab_pin.sym} 120 580 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 120 610 0 1 {name=l54 lab=vdd}
C {nmos_rvt.sym} 320 580 0 0 {name=Ninvn0 nfin=1 l=20n}
C {lab_pin.sym} 300 580 0 0 {name=l55 lab=b0}
C {lab_pin.sym} 340 550 0 1 {name=l56 lab=bb0}
C {lab_pin.sym} 340 580 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 340 610 0 1 {name=l58 lab=vss}
C {pmos_rvt.sym} 540 580 0 0 {name=Ninvp1 nfin=1 l=20n}
C {lab_pin.sym} 520 580 0 0 {name=l59 lab=b1}
C {lab_pin.sym} 560 550 0 1 {name=l60 lab=bb1}
C {lab_pin.sym} 560 580 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 560 610 0 1 {name=l62 lab=vdd}
C {nmos_rvt.sym} 760 580 0 0 {name=Ninvn1 nfin=1 l=20n}
C {lab_pin.sym} 740 580 0 0 {name=l63 lab=b1}
C {lab_pin.sym} 780 550 0 1 {name=l64 lab=bb1}
C {lab_pin.sym} 780 580 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 780 610 0 1 {name=l66 lab=vss}
C {pmos_rvt.sym} 980 580 0 0 {name=Ninvp2 nfin=1 l=20n}
C {lab_pin.sym} 960 580 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 1000 550 0 1 {name=l68 lab=bb2}
C {lab_pin.sym} 1000 580 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1000 610 0 1 {name=l70 lab=vdd}
C {nmos_rvt.sym} 1200 580 0 0 {name=Ninvn2 nfin=1 l=20n}
C {lab_pin.sym} 1180 580 0 0 {name=l71 lab=b2}
C {lab_pin.sym} 1220 550 0 1 {name=l72 lab=bb2}
C {lab_pin.sym} 1220 580 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1220 610 0 1 {name=l74 lab=vss}
C {pmos_rvt.sym} 100 740 0 0 {name=Ninvp3 nfin=1 l=20n}
C {lab_pin.sym} 80 740 0 0 {name=l75 lab=b3}
C {lab_pin.sym} 120 710 0 1 {name=l76 lab=bb3}
C {lab_pin.sym} 120 740 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 120 770 0 1 {name=l78 lab=vdd}
C {nmos_rvt.sym} 320 740 0 0 {name=Ninvn3 nfin=1 l=20n}
C {lab_pin.sym} 300 740 0 0 {name=l79 lab=b3}
C {lab_pin.sym} 340 710 0 1 {name=l80 lab=bb3}
C {lab_pin.sym} 340 740 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 340 770 0 1 {name=l82 lab=vss}
C {pmos_rvt.sym} 540 740 0 0 {name=Ninvp4 nfin=1 l=20n}
C {lab_pin.sym} 520 740 0 0 {name=l83 lab=b4}
C {lab_pin.sym} 560 710 0 1 {name=l84 lab=bb4}
C {lab_pin.sym} 560 740 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 560 770 0 1 {name=l86 lab=vdd}
C {nmos_rvt.sym} 760 740 0 0 {name=Ninvn4 nfin=1 l=20n}
C {lab_pin.sym} 740 740 0 0 {name=l87 lab=b4}
C {lab_pin.sym} 780 710 0 1 {name=l88 lab=bb4}
C {lab_pin.sym} 780 740 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 780 770 0 1 {name=l90 lab=vss}
T {wire loads} 60 830 0 0 0.2 0.2 {}
C {capa.sym} 100 900 0 0 {name=Cw0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 870 0 1 {name=l91 lab=x0}
C {lab_pin.sym} 100 930 0 1 {name=l92 lab=vss}
C {capa.sym} 320 900 0 0 {name=Cw1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 870 0 1 {name=l93 lab=x1}
C {lab_pin.sym} 320 930 0 1 {name=l94 lab=vss}
C {capa.sym} 540 900 0 0 {name=Cw2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 870 0 1 {name=l95 lab=x2}
C {lab_pin.sym} 540 930 0 1 {name=l96 lab=vss}
C {capa.sym} 760 900 0 0 {name=Cw3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 870 0 1 {name=l97 lab=x3}
C {lab_pin.sym} 760 930 0 1 {name=l98 lab=vss}
C {capa.sym} 980 900 0 0 {name=Cw4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 870 0 1 {name=l99 lab=x4}
C {lab_pin.sym} 980 930 0 1 {name=l100 lab=vss}
C {capa.sym} 1200 900 0 0 {name=Cw5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 870 0 1 {name=l101 lab=bb0}
C {lab_pin.sym} 1200 930 0 1 {name=l102 lab=vss}
C {capa.sym} 100 1060 0 0 {name=Cw6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1030 0 1 {name=l103 lab=bb1}
C {lab_pin.sym} 100 1090 0 1 {name=l104 lab=vss}
C {capa.sym} 320 1060 0 0 {name=Cw7 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 1030 0 1 {name=l105 lab=bb2}
C {lab_pin.sym} 320 1090 0 1 {name=l106 lab=vss}
C {capa.sym} 540 1060 0 0 {name=Cw8 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 1030 0 1 {name=l107 lab=bb3}
C {lab_pin.sym} 540 1090 0 1 {name=l108 lab=vss}
C {capa.sym} 760 1060 0 0 {name=Cw9 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 1030 0 1 {name=l109 lab=bb4}
C {lab_pin.sym} 760 1090 0 1 {name=l110 lab=vss}
