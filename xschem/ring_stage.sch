v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -150 80 0 0 {name=p3 lab=outp}
C {opin.sym} -150 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vtop}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {main inverters, 128 fins at twice minimum length against flicker; the width sets about 0.75 mA of ring current and dwarfs the phase buffer load} 60 30 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 100 0 0 {name=N1 nfin=128 l=40n}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vtop}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=vtop}
C {nmos_rvt.sym} 320 100 0 0 {name=N2 nfin=128 l=40n}
C {lab_pin.sym} 300 100 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 340 70 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 340 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 130 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 540 100 0 0 {name=N3 nfin=128 l=40n}
C {lab_pin.sym} 520 100 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 560 70 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 560 100 0 1 {name=l11 lab=vtop}
C {lab_pin.sym} 560 130 0 1 {name=l12 lab=vtop}
C {nmos_rvt.sym} 760 100 0 0 {name=N4 nfin=128 l=40n}
C {lab_pin.sym} 740 100 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 780 70 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 780 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 130 0 1 {name=l16 lab=vss}
T {cross-coupled pair, 24 lvt fins: small, because at 64 fins its junctions and gates held the ss_hot top at 3.88 GHz, and lvt, because 32 rvt fins let the ring wake latched with both sides equal at ss_hot} 60 190 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 260 0 0 {name=N5 nfin=24 l=40n}
C {lab_pin.sym} 80 260 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 120 230 0 1 {name=l18 lab=outn}
C {lab_pin.sym} 120 260 0 1 {name=l19 lab=vtop}
C {lab_pin.sym} 120 290 0 1 {name=l20 lab=vtop}
C {nmos_lvt.sym} 320 260 0 0 {name=N6 nfin=24 l=40n}
C {lab_pin.sym} 300 260 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 340 230 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 340 260 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 340 290 0 1 {name=l24 lab=vss}
C {pmos_lvt.sym} 540 260 0 0 {name=N7 nfin=24 l=40n}
C {lab_pin.sym} 520 260 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 560 230 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 560 260 0 1 {name=l27 lab=vtop}
C {lab_pin.sym} 560 290 0 1 {name=l28 lab=vtop}
C {nmos_lvt.sym} 760 260 0 0 {name=N8 nfin=24 l=40n}
C {lab_pin.sym} 740 260 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 780 230 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 780 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 780 290 0 1 {name=l32 lab=vss}
T {wire loads} 60 350 0 0 0.2 0.2 {}
C {capa.sym} 100 420 0 0 {name=Cw0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 390 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 100 450 0 1 {name=l34 lab=vss}
C {capa.sym} 320 420 0 0 {name=Cw1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 390 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 320 450 0 1 {name=l36 lab=vss}
