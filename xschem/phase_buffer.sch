v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=off}
C {ipin.sym} -200 120 0 0 {name=p4 lab=en}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ap}
C {iopin.sym} -200 200 0 0 {name=p6 lab=an}
C {opin.sym} -200 240 0 0 {name=p7 lab=out}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {pmos_rvt.sym} 100 0 0 0 {name=N1 nfin=16 l=20n}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=tr}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=off}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {bias switch, wide so its drop and offset stay small} 160 40 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 400 0 0 0 {name=N2 nfin=8 l=20n}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=an}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=ts}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {input pair, pMOS for the low common mode of the ring} 460 40 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 700 0 0 0 {name=N3 nfin=8 l=20n}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=ap}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=ts}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=vdd}
C {pmos_rvt.sym} 1000 0 0 0 {name=N4 nfin=16 l=20n}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=an}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=vdd}
T {reads the falling an node, wide because its pMOS makes the rising phase} 1060 40 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 180 0 0 {name=N5 nfin=8 l=20n}
C {lab_pin.sym} 120 150 0 1 {name=l17 lab=x}
C {lab_pin.sym} 80 180 0 0 {name=l18 lab=an}
C {lab_pin.sym} 120 210 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 180 0 1 {name=l20 lab=vss}
C {pmos_rvt.sym} 400 180 0 0 {name=N20 nfin=8 l=20n}
C {lab_pin.sym} 420 150 0 1 {name=l21 lab=y}
C {lab_pin.sym} 380 180 0 0 {name=l22 lab=x}
C {lab_pin.sym} 420 210 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 180 0 1 {name=l24 lab=vdd}
T {buffers x for the gate and the latch} 460 220 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 700 180 0 0 {name=N21 nfin=8 l=20n}
C {lab_pin.sym} 720 150 0 1 {name=l25 lab=y}
C {lab_pin.sym} 680 180 0 0 {name=l26 lab=x}
C {lab_pin.sym} 720 210 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 180 0 1 {name=l28 lab=vss}
C {pmos_rvt.sym} 1000 180 0 0 {name=N6 nfin=12 l=20n}
C {lab_pin.sym} 1020 150 0 1 {name=l29 lab=s}
C {lab_pin.sym} 980 180 0 0 {name=l30 lab=holdb}
C {lab_pin.sym} 1020 210 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 180 0 1 {name=l32 lab=vdd}
T {gate, the static input on the supply side} 1060 220 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 360 0 0 {name=N7 nfin=12 l=20n}
C {lab_pin.sym} 120 330 0 1 {name=l33 lab=out}
C {lab_pin.sym} 80 360 0 0 {name=l34 lab=y}
C {lab_pin.sym} 120 390 0 1 {name=l35 lab=s}
C {lab_pin.sym} 120 360 0 1 {name=l36 lab=vdd}
T {drives four lanes and 2 fF of wire} 160 400 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 400 360 0 0 {name=N8 nfin=3 l=20n}
C {lab_pin.sym} 420 330 0 1 {name=l37 lab=out}
C {lab_pin.sym} 380 360 0 0 {name=l38 lab=y}
C {lab_pin.sym} 420 390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 360 0 1 {name=l40 lab=vss}
C {nmos_rvt.sym} 700 360 0 0 {name=N9 nfin=3 l=20n}
C {lab_pin.sym} 720 330 0 1 {name=l41 lab=out}
C {lab_pin.sym} 680 360 0 0 {name=l42 lab=holdb}
C {lab_pin.sym} 720 390 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 360 0 1 {name=l44 lab=vss}
C {pmos_rvt.sym} 1000 360 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 1020 330 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 980 360 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1020 390 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 360 0 1 {name=l48 lab=vdd}
T {latch clocks} 1060 400 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 540 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} 120 510 0 1 {name=l49 lab=xb}
C {lab_pin.sym} 80 540 0 0 {name=l50 lab=y}
C {lab_pin.sym} 120 570 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 540 0 1 {name=l52 lab=vss}
C {nmos_rvt.sym} 400 540 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 420 510 0 1 {name=l53 lab=hold}
C {lab_pin.sym} 380 540 0 0 {name=l54 lab=y}
C {lab_pin.sym} 420 570 0 1 {name=l55 lab=en}
C {lab_pin.sym} 420 540 0 1 {name=l56 lab=vss}
T {enable latch, open while the phase is low} 460 580 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 700 540 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 720 510 0 1 {name=l57 lab=hold}
C {lab_pin.sym} 680 540 0 0 {name=l58 lab=xb}
C {lab_pin.sym} 720 570 0 1 {name=l59 lab=en}
C {lab_pin.sym} 720 540 0 1 {name=l60 lab=vdd}
C {pmos_rvt.sym} 1000 540 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 1020 510 0 1 {name=l61 lab=holdb}
C {lab_pin.sym} 980 540 0 0 {name=l62 lab=hold}
C {lab_pin.sym} 1020 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 540 0 1 {name=l64 lab=vdd}
C {nmos_rvt.sym} 100 720 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 120 690 0 1 {name=l65 lab=holdb}
C {lab_pin.sym} 80 720 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 120 750 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 720 0 1 {name=l68 lab=vss}
C {pmos_rvt.sym} 400 720 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 420 690 0 1 {name=l69 lab=fb}
C {lab_pin.sym} 380 720 0 0 {name=l70 lab=holdb}
C {lab_pin.sym} 420 750 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 420 720 0 1 {name=l72 lab=vdd}
T {keeper, closed while the phase is high} 460 760 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 700 720 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 720 690 0 1 {name=l73 lab=fb}
C {lab_pin.sym} 680 720 0 0 {name=l74 lab=holdb}
C {lab_pin.sym} 720 750 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 720 720 0 1 {name=l76 lab=vss}
C {nmos_rvt.sym} 1000 720 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 1020 690 0 1 {name=l77 lab=hold}
C {lab_pin.sym} 980 720 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 1020 750 0 1 {name=l79 lab=fb}
C {lab_pin.sym} 1020 720 0 1 {name=l80 lab=vss}
C {pmos_rvt.sym} 100 900 0 0 {name=N19 nfin=1 l=20n}
C {lab_pin.sym} 120 870 0 1 {name=l81 lab=hold}
C {lab_pin.sym} 80 900 0 0 {name=l82 lab=y}
C {lab_pin.sym} 120 930 0 1 {name=l83 lab=fb}
C {lab_pin.sym} 120 900 0 1 {name=l84 lab=vdd}
T {tail and loads are ideal resistors, so only the pair's thresholds move the crossing} 100 1020 0 0 0.2 0.2 {}
C {res.sym} 100 1080 0 0 {name=R1 m=1 value="\{0.8k*rscale\}"}
C {lab_pin.sym} 100 1050 0 1 {name=l85 lab=tr}
C {lab_pin.sym} 100 1110 0 1 {name=l86 lab=ts}
C {res.sym} 250 1080 0 0 {name=R2 m=1 value="\{8.5k*rscale\}"}
C {lab_pin.sym} 250 1050 0 1 {name=l87 lab=ap}
C {lab_pin.sym} 250 1110 0 1 {name=l88 lab=vss}
C {res.sym} 400 1080 0 0 {name=R3 m=1 value="\{8.5k*rscale\}"}
C {lab_pin.sym} 400 1050 0 1 {name=l89 lab=an}
C {lab_pin.sym} 400 1110 0 1 {name=l90 lab=vss}
C {capa.sym} 550 1080 0 0 {name=C1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 550 1050 0 1 {name=l91 lab=tr}
C {lab_pin.sym} 550 1110 0 1 {name=l92 lab=vss}
C {capa.sym} 700 1080 0 0 {name=C2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 1050 0 1 {name=l93 lab=ts}
C {lab_pin.sym} 700 1110 0 1 {name=l94 lab=vss}
C {capa.sym} 850 1080 0 0 {name=C3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 850 1050 0 1 {name=l95 lab=ap}
C {lab_pin.sym} 850 1110 0 1 {name=l96 lab=vss}
C {capa.sym} 100 1200 0 0 {name=C4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1170 0 1 {name=l97 lab=an}
C {lab_pin.sym} 100 1230 0 1 {name=l98 lab=vss}
C {capa.sym} 250 1200 0 0 {name=C5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 250 1170 0 1 {name=l99 lab=x}
C {lab_pin.sym} 250 1230 0 1 {name=l100 lab=vss}
C {capa.sym} 400 1200 0 0 {name=C6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1170 0 1 {name=l101 lab=y}
C {lab_pin.sym} 400 1230 0 1 {name=l102 lab=vss}
C {capa.sym} 550 1200 0 0 {name=C7 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 550 1170 0 1 {name=l103 lab=s}
C {lab_pin.sym} 550 1230 0 1 {name=l104 lab=vss}
C {capa.sym} 700 1200 0 0 {name=C8 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 1170 0 1 {name=l105 lab=out}
C {lab_pin.sym} 700 1230 0 1 {name=l106 lab=vss}
C {capa.sym} 850 1200 0 0 {name=C9 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 850 1170 0 1 {name=l107 lab=xb}
C {lab_pin.sym} 850 1230 0 1 {name=l108 lab=vss}
C {capa.sym} 100 1320 0 0 {name=C10 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1290 0 1 {name=l109 lab=hold}
C {lab_pin.sym} 100 1350 0 1 {name=l110 lab=vss}
C {capa.sym} 250 1320 0 0 {name=C11 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 250 1290 0 1 {name=l111 lab=holdb}
C {lab_pin.sym} 250 1350 0 1 {name=l112 lab=vss}
C {capa.sym} 400 1320 0 0 {name=C12 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1290 0 1 {name=l113 lab=fb}
C {lab_pin.sym} 400 1350 0 1 {name=l114 lab=vss}
