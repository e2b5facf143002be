v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=run}
C {ipin.sym} -300 40 0 0 {name=p2 lab=nb}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vr}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdump}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {amplifier: vdump against vr, its tail half the bias amplifier's, from the same reference. It runs with the bias and stays on in standby, so vdump never restarts from a rail and the tail has no switch in its source} 60 30 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 100 0 0 {name=Nholda nfin=2 l=20n}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=vdump}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=a}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=tail}
C {nmos_rvt.sym} 320 100 0 0 {name=Nholdb nfin=2 l=20n}
C {lab_pin.sym} 300 100 0 0 {name=l5 lab=vr}
C {lab_pin.sym} 340 70 0 1 {name=l6 lab=g}
C {lab_pin.sym} 340 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 130 0 1 {name=l8 lab=tail}
C {pmos_rvt.sym} 540 100 0 0 {name=Nloada nfin=2 l=40n}
C {lab_pin.sym} 520 100 0 0 {name=l9 lab=a}
C {lab_pin.sym} 560 70 0 1 {name=l10 lab=a}
C {lab_pin.sym} 560 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 560 130 0 1 {name=l12 lab=vdd}
C {pmos_rvt.sym} 760 100 0 0 {name=Nloadb nfin=2 l=40n}
C {lab_pin.sym} 740 100 0 0 {name=l13 lab=a}
C {lab_pin.sym} 780 70 0 1 {name=l14 lab=g}
C {lab_pin.sym} 780 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 780 130 0 1 {name=l16 lab=vdd}
C {nmos_rvt.sym} 980 100 0 0 {name=Ntail nfin=2 l=20n}
C {lab_pin.sym} 960 100 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1000 70 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 1000 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1000 130 0 1 {name=l20 lab=vss}
T {holding device: it sources the dumped current and the bleed, 8 fins for the DAC's legs at 9 MΩ a LSB} 60 190 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=Nhold nfin=8 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l25 lab=g}
C {lab_pin.sym} 120 230 0 1 {name=l26 lab=vdump}
C {lab_pin.sym} 120 260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l28 lab=vdd}
T {bleed: keeps the holder conducting when no leg is dumped (FINE 511)} 60 350 0 0 0.2 0.2 {}
C {res.sym} 100 420 0 0 {name=Rbleed m=1 value="\{43k*rscale\}"}
C {lab_pin.sym} 100 390 0 1 {name=l29 lab=vdump}
C {lab_pin.sym} 100 450 0 1 {name=l30 lab=vss}
T {Miller capacitor: splits the poles of g and vdump} 60 510 0 0 0.2 0.2 {}
C {capa.sym} 100 580 0 0 {name=Cc m=1 value="\{30f*cscale\}"}
C {lab_pin.sym} 100 550 0 1 {name=l31 lab=g}
C {lab_pin.sym} 100 610 0 1 {name=l32 lab=vdump}
T {off: g to vdd while the bias is off (run low)} 60 670 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 740 0 0 {name=Noff nfin=1 l=20n}
C {lab_pin.sym} 80 740 0 0 {name=l33 lab=run}
C {lab_pin.sym} 120 710 0 1 {name=l34 lab=g}
C {lab_pin.sym} 120 740 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 770 0 1 {name=l36 lab=vdd}
T {wire loads} 60 830 0 0 0.2 0.2 {}
C {capa.sym} 100 900 0 0 {name=Cw0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 870 0 1 {name=l37 lab=a}
C {lab_pin.sym} 100 930 0 1 {name=l38 lab=vss}
C {capa.sym} 320 900 0 0 {name=Cw1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 870 0 1 {name=l39 lab=g}
C {lab_pin.sym} 320 930 0 1 {name=l40 lab=vss}
C {capa.sym} 540 900 0 0 {name=Cw2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 870 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 540 930 0 1 {name=l42 lab=vss}
C {capa.sym} 980 900 0 0 {name=Cw4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 870 0 1 {name=l45 lab=vdump}
C {lab_pin.sym} 980 930 0 1 {name=l46 lab=vss}
