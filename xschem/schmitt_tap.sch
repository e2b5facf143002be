v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -100 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {Schmitt trigger: 1-fin stacks, so the tap loads s0 about as a buffer loads the other stages} 60 -90 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=Nstackp nfin=1 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=tp}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {pmos_rvt.sym} 270 0 0 0 {name=Ninp nfin=1 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=t}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=tp}
C {nmos_rvt.sym} 440 0 0 0 {name=Ninn nfin=1 l=20n}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 460 -30 0 1 {name=l10 lab=t}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 460 30 0 1 {name=l12 lab=tn}
C {nmos_rvt.sym} 610 0 0 0 {name=Nstackn nfin=1 l=20n}
C {lab_pin.sym} 590 0 0 0 {name=l13 lab=in}
C {lab_pin.sym} 630 -30 0 1 {name=l14 lab=tn}
C {lab_pin.sym} 630 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 630 30 0 1 {name=l16 lab=vss}
T {feedback: 1 fin, which keeps the hysteresis above the largest gating kick at every corner} 60 170 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=Nfeedp nfin=1 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l17 lab=t}
C {lab_pin.sym} 120 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l20 lab=tp}
C {nmos_rvt.sym} 270 260 0 0 {name=Nfeedn nfin=1 l=20n}
C {lab_pin.sym} 250 260 0 0 {name=l21 lab=t}
C {lab_pin.sym} 290 230 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 290 260 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 290 290 0 1 {name=l24 lab=tn}
T {output inverter: 2 fins for the counter's clock and the state buffer} 60 430 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 520 0 0 {name=Noutp nfin=2 l=20n}
C {lab_pin.sym} 80 520 0 0 {name=l25 lab=t}
C {lab_pin.sym} 120 490 0 1 {name=l26 lab=out}
C {lab_pin.sym} 120 520 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 550 0 1 {name=l28 lab=vdd}
C {nmos_rvt.sym} 270 520 0 0 {name=Noutn nfin=2 l=20n}
C {lab_pin.sym} 250 520 0 0 {name=l29 lab=t}
C {lab_pin.sym} 290 490 0 1 {name=l30 lab=out}
C {lab_pin.sym} 290 520 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 290 550 0 1 {name=l32 lab=vss}
T {wire loads} 60 690 0 0 0.2 0.2 {}
C {capa.sym} 100 780 0 0 {name=Ctp m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 750 0 1 {name=l33 lab=tp}
C {lab_pin.sym} 100 810 0 1 {name=l34 lab=vss}
C {capa.sym} 210 780 0 0 {name=Ct m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 210 750 0 1 {name=l35 lab=t}
C {lab_pin.sym} 210 810 0 1 {name=l36 lab=vss}
C {capa.sym} 320 780 0 0 {name=Ctn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 750 0 1 {name=l37 lab=tn}
C {lab_pin.sym} 320 810 0 1 {name=l38 lab=vss}
C {capa.sym} 430 780 0 0 {name=Cout m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 430 750 0 1 {name=l39 lab=out}
C {lab_pin.sym} 430 810 0 1 {name=l40 lab=vss}
