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
T {bias switches, wide so that their drop stays small, and a tail device moves only the common mode.
They follow the DCO's enable and not ph_en, because the ring ran 1.5 to 2 % fast with the tails off.} 60 -110 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=N1 nfin=16 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=off}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=tr}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {pmos_rvt.sym} 270 0 0 0 {name=N24 nfin=24 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=off}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=ts2}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=vdd}
T {input pair, pMOS for the low common mode of the ring, loaded by the averaging network's nodes} 60 170 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=N2 nfin=8 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 120 230 0 1 {name=l10 lab=an}
C {lab_pin.sym} 120 260 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l12 lab=ts}
C {pmos_rvt.sym} 270 260 0 0 {name=N3 nfin=8 l=20n}
C {lab_pin.sym} 250 260 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 290 230 0 1 {name=l14 lab=ap}
C {lab_pin.sym} 290 260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 290 290 0 1 {name=l16 lab=ts}
T {second pair, lvt and 10 fins, reads the averaged nodes before any single-ended device and swings its loads from 0 to about 0.5 V} 60 430 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 520 0 0 {name=N22 nfin=10 l=20n}
C {lab_pin.sym} 80 520 0 0 {name=l17 lab=an}
C {lab_pin.sym} 120 490 0 1 {name=l18 lab=dp}
C {lab_pin.sym} 120 520 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 550 0 1 {name=l20 lab=ts2}
C {pmos_lvt.sym} 270 520 0 0 {name=N23 nfin=10 l=20n}
C {lab_pin.sym} 250 520 0 0 {name=l21 lab=ap}
C {lab_pin.sym} 290 490 0 1 {name=l22 lab=dn}
C {lab_pin.sym} 290 520 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 290 550 0 1 {name=l24 lab=ts2}
T {first inverter reads the falling dn node, with an slvt nMOS that brings its threshold into the 0.5 V swing} 60 690 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 780 0 0 {name=N4 nfin=8 l=20n}
C {lab_pin.sym} 80 780 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 120 750 0 1 {name=l26 lab=x}
C {lab_pin.sym} 120 780 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 810 0 1 {name=l28 lab=vdd}
C {nmos_slvt.sym} 270 780 0 0 {name=N5 nfin=4 l=20n}
C {lab_pin.sym} 250 780 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 290 750 0 1 {name=l30 lab=x}
C {lab_pin.sym} 290 780 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 290 810 0 1 {name=l32 lab=vss}
T {buffers x for the gate and the latch} 60 950 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1040 0 0 {name=N20 nfin=8 l=20n}
C {lab_pin.sym} 80 1040 0 0 {name=l33 lab=x}
C {lab_pin.sym} 120 1010 0 1 {name=l34 lab=y}
C {lab_pin.sym} 120 1040 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 1070 0 1 {name=l36 lab=vdd}
C {nmos_rvt.sym} 270 1040 0 0 {name=N21 nfin=8 l=20n}
C {lab_pin.sym} 250 1040 0 0 {name=l37 lab=x}
C {lab_pin.sym} 290 1010 0 1 {name=l38 lab=y}
C {lab_pin.sym} 290 1040 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 290 1070 0 1 {name=l40 lab=vss}
T {gate, the static input on the supply side, drives four lanes and 2 fF of wire.
It is the only stage that ph_en stops, through the latch below.} 60 1190 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1300 0 0 {name=N6 nfin=12 l=20n}
C {lab_pin.sym} 80 1300 0 0 {name=l41 lab=holdb}
C {lab_pin.sym} 120 1270 0 1 {name=l42 lab=s}
C {lab_pin.sym} 120 1300 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 1330 0 1 {name=l44 lab=vdd}
C {pmos_rvt.sym} 270 1300 0 0 {name=N7 nfin=12 l=20n}
C {lab_pin.sym} 250 1300 0 0 {name=l45 lab=y}
C {lab_pin.sym} 290 1270 0 1 {name=l46 lab=out}
C {lab_pin.sym} 290 1300 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 290 1330 0 1 {name=l48 lab=s}
C {nmos_rvt.sym} 440 1300 0 0 {name=N8 nfin=3 l=20n}
C {lab_pin.sym} 420 1300 0 0 {name=l49 lab=y}
C {lab_pin.sym} 460 1270 0 1 {name=l50 lab=out}
C {lab_pin.sym} 460 1300 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 460 1330 0 1 {name=l52 lab=vss}
C {nmos_rvt.sym} 610 1300 0 0 {name=N9 nfin=3 l=20n}
C {lab_pin.sym} 590 1300 0 0 {name=l53 lab=holdb}
C {lab_pin.sym} 630 1270 0 1 {name=l54 lab=out}
C {lab_pin.sym} 630 1300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 630 1330 0 1 {name=l56 lab=vss}
T {latch clocks} 60 1470 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1560 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 80 1560 0 0 {name=l57 lab=y}
C {lab_pin.sym} 120 1530 0 1 {name=l58 lab=xb}
C {lab_pin.sym} 120 1560 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 120 1590 0 1 {name=l60 lab=vdd}
C {nmos_rvt.sym} 270 1560 0 0 {name=N11 nfin=1 l=20n}
C {lab_pin.sym} 250 1560 0 0 {name=l61 lab=y}
C {lab_pin.sym} 290 1530 0 1 {name=l62 lab=xb}
C {lab_pin.sym} 290 1560 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 290 1590 0 1 {name=l64 lab=vss}
T {enable latch, open while the phase is low, takes the master latch} 60 1730 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 1820 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 80 1820 0 0 {name=l65 lab=y}
C {lab_pin.sym} 120 1790 0 1 {name=l66 lab=hold}
C {lab_pin.sym} 120 1820 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 1850 0 1 {name=l68 lab=mf}
C {pmos_rvt.sym} 270 1820 0 0 {name=N13 nfin=1 l=20n}
C {lab_pin.sym} 250 1820 0 0 {name=l69 lab=xb}
C {lab_pin.sym} 290 1790 0 1 {name=l70 lab=hold}
C {lab_pin.sym} 290 1820 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 290 1850 0 1 {name=l72 lab=mf}
C {pmos_rvt.sym} 440 1820 0 0 {name=N14 nfin=1 l=20n}
C {lab_pin.sym} 420 1820 0 0 {name=l73 lab=hold}
C {lab_pin.sym} 460 1790 0 1 {name=l74 lab=holdb}
C {lab_pin.sym} 460 1820 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 460 1850 0 1 {name=l76 lab=vdd}
C {nmos_rvt.sym} 610 1820 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 590 1820 0 0 {name=l77 lab=hold}
C {lab_pin.sym} 630 1790 0 1 {name=l78 lab=holdb}
C {lab_pin.sym} 630 1820 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 630 1850 0 1 {name=l80 lab=vss}
T {keeper, closed while the phase is high} 60 1990 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2080 0 0 {name=N16 nfin=1 l=20n}
C {lab_pin.sym} 80 2080 0 0 {name=l81 lab=holdb}
C {lab_pin.sym} 120 2050 0 1 {name=l82 lab=fb}
C {lab_pin.sym} 120 2080 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 120 2110 0 1 {name=l84 lab=vdd}
C {nmos_rvt.sym} 270 2080 0 0 {name=N17 nfin=1 l=20n}
C {lab_pin.sym} 250 2080 0 0 {name=l85 lab=holdb}
C {lab_pin.sym} 290 2050 0 1 {name=l86 lab=fb}
C {lab_pin.sym} 290 2080 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 290 2110 0 1 {name=l88 lab=vss}
C {nmos_rvt.sym} 440 2080 0 0 {name=N18 nfin=1 l=20n}
C {lab_pin.sym} 420 2080 0 0 {name=l89 lab=xb}
C {lab_pin.sym} 460 2050 0 1 {name=l90 lab=hold}
C {lab_pin.sym} 460 2080 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 460 2110 0 1 {name=l92 lab=fb}
C {pmos_rvt.sym} 610 2080 0 0 {name=N19 nfin=1 l=20n}
C {lab_pin.sym} 590 2080 0 0 {name=l93 lab=y}
C {lab_pin.sym} 630 2050 0 1 {name=l94 lab=hold}
C {lab_pin.sym} 630 2080 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 630 2110 0 1 {name=l96 lab=fb}
T {master latch, open while the phase is high, so the enable latch takes a settled level and the first and last pulses are whole whenever en moves. Taken from en alone, a latch closing as en rose cut the first pulse to 66 % at ss_hot} 900 1730 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 900 1820 0 0 {name=Nmasn nfin=1 l=20n}
C {lab_pin.sym} 880 1820 0 0 {name=lm1 lab=xb}
C {lab_pin.sym} 920 1790 0 1 {name=lm2 lab=m}
C {lab_pin.sym} 920 1820 0 1 {name=lm3 lab=vss}
C {lab_pin.sym} 920 1850 0 1 {name=lm4 lab=en}
C {pmos_rvt.sym} 1070 1820 0 0 {name=Nmasp nfin=1 l=20n}
C {lab_pin.sym} 1050 1820 0 0 {name=lm5 lab=y}
C {lab_pin.sym} 1090 1790 0 1 {name=lm6 lab=m}
C {lab_pin.sym} 1090 1820 0 1 {name=lm7 lab=vdd}
C {lab_pin.sym} 1090 1850 0 1 {name=lm8 lab=en}
C {pmos_rvt.sym} 1240 1820 0 0 {name=Nmbp nfin=1 l=20n}
C {lab_pin.sym} 1220 1820 0 0 {name=lm9 lab=m}
C {lab_pin.sym} 1260 1790 0 1 {name=lm10 lab=mb}
C {lab_pin.sym} 1260 1820 0 1 {name=lm11 lab=vdd}
C {lab_pin.sym} 1260 1850 0 1 {name=lm12 lab=vdd}
C {nmos_rvt.sym} 1410 1820 0 0 {name=Nmbn nfin=1 l=20n}
C {lab_pin.sym} 1390 1820 0 0 {name=lm13 lab=m}
C {lab_pin.sym} 1430 1790 0 1 {name=lm14 lab=mb}
C {lab_pin.sym} 1430 1820 0 1 {name=lm15 lab=vss}
C {lab_pin.sym} 1430 1850 0 1 {name=lm16 lab=vss}
C {pmos_rvt.sym} 1580 1820 0 0 {name=Nmfp nfin=1 l=20n}
C {lab_pin.sym} 1560 1820 0 0 {name=lm17 lab=mb}
C {lab_pin.sym} 1600 1790 0 1 {name=lm18 lab=mf}
C {lab_pin.sym} 1600 1820 0 1 {name=lm19 lab=vdd}
C {lab_pin.sym} 1600 1850 0 1 {name=lm20 lab=vdd}
C {nmos_rvt.sym} 1750 1820 0 0 {name=Nmfn nfin=1 l=20n}
C {lab_pin.sym} 1730 1820 0 0 {name=lm21 lab=mb}
C {lab_pin.sym} 1770 1790 0 1 {name=lm22 lab=mf}
C {lab_pin.sym} 1770 1820 0 1 {name=lm23 lab=vss}
C {lab_pin.sym} 1770 1850 0 1 {name=lm24 lab=vss}
T {master keeper, closed while the phase is low} 900 1990 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 900 2080 0 0 {name=Nmkn nfin=1 l=20n}
C {lab_pin.sym} 880 2080 0 0 {name=lm25 lab=y}
C {lab_pin.sym} 920 2050 0 1 {name=lm26 lab=m}
C {lab_pin.sym} 920 2080 0 1 {name=lm27 lab=vss}
C {lab_pin.sym} 920 2110 0 1 {name=lm28 lab=mf}
C {pmos_rvt.sym} 1070 2080 0 0 {name=Nmkp nfin=1 l=20n}
C {lab_pin.sym} 1050 2080 0 0 {name=lm29 lab=xb}
C {lab_pin.sym} 1090 2050 0 1 {name=lm30 lab=m}
C {lab_pin.sym} 1090 2080 0 1 {name=lm31 lab=vdd}
C {lab_pin.sym} 1090 2110 0 1 {name=lm32 lab=mf}
T {the first tail and every load are ideal resistors, so only the pairs' thresholds move the crossings} 60 2250 0 0 0.2 0.2 {}
C {res.sym} 100 2340 0 0 {name=R1 m=1 value="\{0.8k*rscale\}"}
C {lab_pin.sym} 100 2310 0 1 {name=l97 lab=tr}
C {lab_pin.sym} 100 2370 0 1 {name=l98 lab=ts}
C {res.sym} 250 2340 0 0 {name=R2 m=1 value="\{8.5k*rscale\}"}
C {lab_pin.sym} 250 2310 0 1 {name=l99 lab=ap}
C {lab_pin.sym} 250 2370 0 1 {name=l100 lab=vss}
C {res.sym} 400 2340 0 0 {name=R3 m=1 value="\{8.5k*rscale\}"}
C {lab_pin.sym} 400 2310 0 1 {name=l101 lab=an}
C {lab_pin.sym} 400 2370 0 1 {name=l102 lab=vss}
C {res.sym} 550 2340 0 0 {name=R5 m=1 value="\{3.5k*rscale\}"}
C {lab_pin.sym} 550 2310 0 1 {name=l103 lab=dp}
C {lab_pin.sym} 550 2370 0 1 {name=l104 lab=vss}
C {res.sym} 700 2340 0 0 {name=R6 m=1 value="\{3.5k*rscale\}"}
C {lab_pin.sym} 700 2310 0 1 {name=l105 lab=dn}
C {lab_pin.sym} 700 2370 0 1 {name=l106 lab=vss}
T {wire loads} 60 2450 0 0 0.2 0.2 {}
C {capa.sym} 100 2540 0 0 {name=C1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 2510 0 1 {name=l107 lab=tr}
C {lab_pin.sym} 100 2570 0 1 {name=l108 lab=vss}
C {capa.sym} 250 2540 0 0 {name=C2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 250 2510 0 1 {name=l109 lab=ts}
C {lab_pin.sym} 250 2570 0 1 {name=l110 lab=vss}
C {capa.sym} 400 2540 0 0 {name=C3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 2510 0 1 {name=l111 lab=ap}
C {lab_pin.sym} 400 2570 0 1 {name=l112 lab=vss}
C {capa.sym} 550 2540 0 0 {name=C4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 550 2510 0 1 {name=l113 lab=an}
C {lab_pin.sym} 550 2570 0 1 {name=l114 lab=vss}
C {capa.sym} 700 2540 0 0 {name=C5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 2510 0 1 {name=l115 lab=ts2}
C {lab_pin.sym} 700 2570 0 1 {name=l116 lab=vss}
C {capa.sym} 850 2540 0 0 {name=C6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 850 2510 0 1 {name=l117 lab=dp}
C {lab_pin.sym} 850 2570 0 1 {name=l118 lab=vss}
C {capa.sym} 1000 2540 0 0 {name=C7 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 2510 0 1 {name=l119 lab=dn}
C {lab_pin.sym} 1000 2570 0 1 {name=l120 lab=vss}
C {capa.sym} 1150 2540 0 0 {name=C8 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1150 2510 0 1 {name=l121 lab=x}
C {lab_pin.sym} 1150 2570 0 1 {name=l122 lab=vss}
C {capa.sym} 1300 2540 0 0 {name=C9 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1300 2510 0 1 {name=l123 lab=y}
C {lab_pin.sym} 1300 2570 0 1 {name=l124 lab=vss}
C {capa.sym} 100 2660 0 0 {name=C10 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 2630 0 1 {name=l125 lab=s}
C {lab_pin.sym} 100 2690 0 1 {name=l126 lab=vss}
C {capa.sym} 250 2660 0 0 {name=C11 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 250 2630 0 1 {name=l127 lab=out}
C {lab_pin.sym} 250 2690 0 1 {name=l128 lab=vss}
C {capa.sym} 400 2660 0 0 {name=C12 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 2630 0 1 {name=l129 lab=xb}
C {lab_pin.sym} 400 2690 0 1 {name=l130 lab=vss}
C {capa.sym} 550 2660 0 0 {name=C13 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 550 2630 0 1 {name=l131 lab=hold}
C {lab_pin.sym} 550 2690 0 1 {name=l132 lab=vss}
C {capa.sym} 700 2660 0 0 {name=C14 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 2630 0 1 {name=l133 lab=holdb}
C {lab_pin.sym} 700 2690 0 1 {name=l134 lab=vss}
C {capa.sym} 850 2660 0 0 {name=C15 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 850 2630 0 1 {name=l135 lab=fb}
C {lab_pin.sym} 850 2690 0 1 {name=l136 lab=vss}
C {capa.sym} 1000 2660 0 0 {name=C16 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 2630 0 1 {name=lmw0a lab=m}
C {lab_pin.sym} 1000 2690 0 1 {name=lmw0b lab=vss}
C {capa.sym} 1150 2660 0 0 {name=C17 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1150 2630 0 1 {name=lmw1a lab=mb}
C {lab_pin.sym} 1150 2690 0 1 {name=lmw1b lab=vss}
C {capa.sym} 1300 2660 0 0 {name=C18 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1300 2630 0 1 {name=lmw2a lab=mf}
C {lab_pin.sym} 1300 2690 0 1 {name=lmw2b lab=vss}
