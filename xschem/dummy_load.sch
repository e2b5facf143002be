v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=off}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {pmos_rvt.sym} 100 0 0 0 {name=N1 nfin=16 l=20n}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=tr}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=off}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {bias switch, wide so its drop and offset stay small, on the DCO's enable like the buffers' switches} 160 40 0 0 0.2 0.2 {}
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
T {tail and loads are ideal resistors, so only the pair's thresholds move the crossing} 100 120 0 0 0.2 0.2 {}
C {res.sym} 100 180 0 0 {name=R1 m=1 value="\{0.8k*rscale\}"}
C {lab_pin.sym} 100 150 0 1 {name=l13 lab=tr}
C {lab_pin.sym} 100 210 0 1 {name=l14 lab=ts}
C {res.sym} 250 180 0 0 {name=R2 m=1 value="\{8.5k*rscale\}"}
C {lab_pin.sym} 250 150 0 1 {name=l15 lab=ap}
C {lab_pin.sym} 250 210 0 1 {name=l16 lab=vss}
C {res.sym} 400 180 0 0 {name=R3 m=1 value="\{8.5k*rscale\}"}
C {lab_pin.sym} 400 150 0 1 {name=l17 lab=an}
C {lab_pin.sym} 400 210 0 1 {name=l18 lab=vss}
C {capa.sym} 550 180 0 0 {name=C1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 550 150 0 1 {name=l19 lab=tr}
C {lab_pin.sym} 550 210 0 1 {name=l20 lab=vss}
C {capa.sym} 700 180 0 0 {name=C2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 150 0 1 {name=l21 lab=ts}
C {lab_pin.sym} 700 210 0 1 {name=l22 lab=vss}
C {capa.sym} 850 180 0 0 {name=C3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 850 150 0 1 {name=l23 lab=ap}
C {lab_pin.sym} 850 210 0 1 {name=l24 lab=vss}
C {capa.sym} 100 300 0 0 {name=C4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 270 0 1 {name=l25 lab=an}
C {lab_pin.sym} 100 330 0 1 {name=l26 lab=vss}
C {capa.sym} 250 300 0 0 {name=C5 m=1 value="\{0.5f*cscale\}"}
C {lab_pin.sym} 250 270 0 1 {name=l27 lab=ap}
C {lab_pin.sym} 250 330 0 1 {name=l28 lab=vss}
C {capa.sym} 400 300 0 0 {name=C6 m=1 value="\{0.5f*cscale\}"}
C {lab_pin.sym} 400 270 0 1 {name=l29 lab=an}
C {lab_pin.sym} 400 330 0 1 {name=l30 lab=vss}
