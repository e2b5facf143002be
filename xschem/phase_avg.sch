v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a0}
C {iopin.sym} -200 40 0 0 {name=p2 lab=a1}
C {iopin.sym} -200 80 0 0 {name=p3 lab=a2}
C {iopin.sym} -200 120 0 0 {name=p4 lab=a3}
C {iopin.sym} -200 160 0 0 {name=p5 lab=a4}
C {iopin.sym} -200 200 0 0 {name=p6 lab=a5}
C {iopin.sym} -200 240 0 0 {name=p7 lab=a6}
C {iopin.sym} -200 280 0 0 {name=p8 lab=a7}
C {iopin.sym} -200 320 0 0 {name=p9 lab=b0}
C {iopin.sym} -200 360 0 0 {name=p10 lab=b1}
C {iopin.sym} -200 400 0 0 {name=p11 lab=b2}
C {iopin.sym} -200 440 0 0 {name=p12 lab=b3}
C {iopin.sym} -200 480 0 0 {name=p13 lab=b4}
C {iopin.sym} -200 520 0 0 {name=p14 lab=b5}
C {iopin.sym} -200 560 0 0 {name=p15 lab=b6}
C {iopin.sym} -200 600 0 0 {name=p16 lab=b7}
T {R1 to R8 join the two buffers that make each phase, R9 to R24 tie neighbouring phases} 100 120 0 0 0.2 0.2 {}
C {res.sym} 100 180 0 0 {name=R1 m=1 value="\{100*rscale\}"}
C {lab_pin.sym} 100 150 0 1 {name=l1 lab=a0}
C {lab_pin.sym} 100 210 0 1 {name=l2 lab=b4}
C {res.sym} 250 180 0 0 {name=R2 m=1 value="\{100*rscale\}"}
C {lab_pin.sym} 250 150 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 250 210 0 1 {name=l4 lab=b5}
C {res.sym} 400 180 0 0 {name=R3 m=1 value="\{100*rscale\}"}
C {lab_pin.sym} 400 150 0 1 {name=l5 lab=a2}
C {lab_pin.sym} 400 210 0 1 {name=l6 lab=b6}
C {res.sym} 550 180 0 0 {name=R4 m=1 value="\{100*rscale\}"}
C {lab_pin.sym} 550 150 0 1 {name=l7 lab=a3}
C {lab_pin.sym} 550 210 0 1 {name=l8 lab=b7}
C {res.sym} 700 180 0 0 {name=R5 m=1 value="\{100*rscale\}"}
C {lab_pin.sym} 700 150 0 1 {name=l9 lab=a4}
C {lab_pin.sym} 700 210 0 1 {name=l10 lab=b0}
C {res.sym} 850 180 0 0 {name=R6 m=1 value="\{100*rscale\}"}
C {lab_pin.sym} 850 150 0 1 {name=l11 lab=a5}
C {lab_pin.sym} 850 210 0 1 {name=l12 lab=b1}
C {res.sym} 100 300 0 0 {name=R7 m=1 value="\{100*rscale\}"}
C {lab_pin.sym} 100 270 0 1 {name=l13 lab=a6}
C {lab_pin.sym} 100 330 0 1 {name=l14 lab=b2}
C {res.sym} 250 300 0 0 {name=R8 m=1 value="\{100*rscale\}"}
C {lab_pin.sym} 250 270 0 1 {name=l15 lab=a7}
C {lab_pin.sym} 250 330 0 1 {name=l16 lab=b3}
C {res.sym} 400 300 0 0 {name=R9 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 400 270 0 1 {name=l17 lab=a0}
C {lab_pin.sym} 400 330 0 1 {name=l18 lab=a1}
C {res.sym} 550 300 0 0 {name=R10 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 550 270 0 1 {name=l19 lab=b0}
C {lab_pin.sym} 550 330 0 1 {name=l20 lab=b1}
C {res.sym} 700 300 0 0 {name=R11 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 700 270 0 1 {name=l21 lab=a1}
C {lab_pin.sym} 700 330 0 1 {name=l22 lab=a2}
C {res.sym} 850 300 0 0 {name=R12 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 850 270 0 1 {name=l23 lab=b1}
C {lab_pin.sym} 850 330 0 1 {name=l24 lab=b2}
C {res.sym} 100 420 0 0 {name=R13 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 100 390 0 1 {name=l25 lab=a2}
C {lab_pin.sym} 100 450 0 1 {name=l26 lab=a3}
C {res.sym} 250 420 0 0 {name=R14 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 250 390 0 1 {name=l27 lab=b2}
C {lab_pin.sym} 250 450 0 1 {name=l28 lab=b3}
C {res.sym} 400 420 0 0 {name=R15 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 400 390 0 1 {name=l29 lab=a3}
C {lab_pin.sym} 400 450 0 1 {name=l30 lab=a4}
C {res.sym} 550 420 0 0 {name=R16 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 550 390 0 1 {name=l31 lab=b3}
C {lab_pin.sym} 550 450 0 1 {name=l32 lab=b4}
C {res.sym} 700 420 0 0 {name=R17 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 700 390 0 1 {name=l33 lab=a4}
C {lab_pin.sym} 700 450 0 1 {name=l34 lab=a5}
C {res.sym} 850 420 0 0 {name=R18 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 850 390 0 1 {name=l35 lab=b4}
C {lab_pin.sym} 850 450 0 1 {name=l36 lab=b5}
C {res.sym} 100 540 0 0 {name=R19 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 100 510 0 1 {name=l37 lab=a5}
C {lab_pin.sym} 100 570 0 1 {name=l38 lab=a6}
C {res.sym} 250 540 0 0 {name=R20 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 250 510 0 1 {name=l39 lab=b5}
C {lab_pin.sym} 250 570 0 1 {name=l40 lab=b6}
C {res.sym} 400 540 0 0 {name=R21 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 400 510 0 1 {name=l41 lab=a6}
C {lab_pin.sym} 400 570 0 1 {name=l42 lab=a7}
C {res.sym} 550 540 0 0 {name=R22 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 550 510 0 1 {name=l43 lab=b6}
C {lab_pin.sym} 550 570 0 1 {name=l44 lab=b7}
C {res.sym} 700 540 0 0 {name=R23 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 700 510 0 1 {name=l45 lab=a7}
C {lab_pin.sym} 700 570 0 1 {name=l46 lab=a0}
C {res.sym} 850 540 0 0 {name=R24 m=1 value="\{8k*rscale\}"}
C {lab_pin.sym} 850 510 0 1 {name=l47 lab=b7}
C {lab_pin.sym} 850 570 0 1 {name=l48 lab=b0}
