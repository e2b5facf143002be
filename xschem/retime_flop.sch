v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ck}
C {ipin.sym} 0 40 0 0 {name=p2 lab=d}
C {ipin.sym} 0 80 0 0 {name=p3 lab=run}
C {opin.sym} 200 0 0 0 {name=p4 lab=div}
C {iopin.sym} 400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} 400 40 0 0 {name=p6 lab=vss}
T {every device at l = 40n, twice the minimum, for flicker: the divider has speed to spare} 0 160 0 0 0.25 0.25 {}
T {clock phases, 1 and 2 fins} 0 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 390 0 0 {name=N1 nfin=1 l=40n}
C {lab_pin.sym} 80 390 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 120 360 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 390 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 420 0 1 {name=l4 lab=ckn}
C {nmos_rvt.sym} 100 550 0 0 {name=N2 nfin=1 l=40n}
C {lab_pin.sym} 80 550 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 120 520 0 1 {name=l6 lab=ckn}
C {lab_pin.sym} 120 550 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 580 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 100 710 0 0 {name=N3 nfin=2 l=40n}
C {lab_pin.sym} 80 710 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 120 680 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 120 710 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 740 0 1 {name=l12 lab=ckp}
C {nmos_rvt.sym} 100 870 0 0 {name=N4 nfin=2 l=40n}
C {lab_pin.sym} 80 870 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 120 840 0 1 {name=l14 lab=ckp}
C {lab_pin.sym} 120 870 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 900 0 1 {name=l16 lab=vss}
T {slave reset, 1 fin} 420 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 520 390 0 0 {name=N5 nfin=1 l=40n}
C {lab_pin.sym} 500 390 0 0 {name=l17 lab=run}
C {lab_pin.sym} 540 360 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 540 390 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 540 420 0 1 {name=l20 lab=rst}
C {nmos_rvt.sym} 520 550 0 0 {name=N6 nfin=1 l=40n}
C {lab_pin.sym} 500 550 0 0 {name=l21 lab=run}
C {lab_pin.sym} 540 520 0 1 {name=l22 lab=rst}
C {lab_pin.sym} 540 550 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 580 0 1 {name=l24 lab=vss}
T {flop 0 master, 1 fin, clocked keeper} 840 300 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 940 390 0 0 {name=N7 nfin=1 l=40n}
C {lab_pin.sym} 920 390 0 0 {name=l25 lab=ckn}
C {lab_pin.sym} 960 360 0 1 {name=l26 lab=d}
C {lab_pin.sym} 960 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 960 420 0 1 {name=l28 lab=m0}
C {pmos_rvt.sym} 940 550 0 0 {name=N8 nfin=1 l=40n}
C {lab_pin.sym} 920 550 0 0 {name=l29 lab=ckp}
C {lab_pin.sym} 960 520 0 1 {name=l30 lab=d}
C {lab_pin.sym} 960 550 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 960 580 0 1 {name=l32 lab=m0}
C {pmos_rvt.sym} 940 710 0 0 {name=N9 nfin=1 l=40n}
C {lab_pin.sym} 920 710 0 0 {name=l33 lab=m0}
C {lab_pin.sym} 960 680 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 960 710 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 960 740 0 1 {name=l36 lab=mb0}
C {nmos_rvt.sym} 940 870 0 0 {name=N10 nfin=1 l=40n}
C {lab_pin.sym} 920 870 0 0 {name=l37 lab=m0}
C {lab_pin.sym} 960 840 0 1 {name=l38 lab=mb0}
C {lab_pin.sym} 960 870 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 960 900 0 1 {name=l40 lab=vss}
C {pmos_rvt.sym} 940 1030 0 0 {name=N11 nfin=1 l=40n}
C {lab_pin.sym} 920 1030 0 0 {name=l41 lab=mb0}
C {lab_pin.sym} 960 1000 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 960 1030 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 960 1060 0 1 {name=l44 lab=mk0}
C {pmos_rvt.sym} 940 1190 0 0 {name=N12 nfin=1 l=40n}
C {lab_pin.sym} 920 1190 0 0 {name=l45 lab=ckn}
C {lab_pin.sym} 960 1160 0 1 {name=l46 lab=mk0}
C {lab_pin.sym} 960 1190 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 960 1220 0 1 {name=l48 lab=m0}
C {nmos_rvt.sym} 940 1350 0 0 {name=N13 nfin=1 l=40n}
C {lab_pin.sym} 920 1350 0 0 {name=l49 lab=ckp}
C {lab_pin.sym} 960 1320 0 1 {name=l50 lab=m0}
C {lab_pin.sym} 960 1350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 960 1380 0 1 {name=l52 lab=mj0}
C {nmos_rvt.sym} 940 1510 0 0 {name=N14 nfin=1 l=40n}
C {lab_pin.sym} 920 1510 0 0 {name=l53 lab=mb0}
C {lab_pin.sym} 960 1480 0 1 {name=l54 lab=mj0}
C {lab_pin.sym} 960 1510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 960 1540 0 1 {name=l56 lab=vss}
T {flop 0 slave, 1 fin, NOR with rst and clocked keeper} 1260 300 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1360 390 0 0 {name=N15 nfin=1 l=40n}
C {lab_pin.sym} 1340 390 0 0 {name=l57 lab=ckp}
C {lab_pin.sym} 1380 360 0 1 {name=l58 lab=mb0}
C {lab_pin.sym} 1380 390 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1380 420 0 1 {name=l60 lab=s0}
C {pmos_rvt.sym} 1360 550 0 0 {name=N16 nfin=1 l=40n}
C {lab_pin.sym} 1340 550 0 0 {name=l61 lab=ckn}
C {lab_pin.sym} 1380 520 0 1 {name=l62 lab=mb0}
C {lab_pin.sym} 1380 550 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1380 580 0 1 {name=l64 lab=s0}
C {pmos_rvt.sym} 1360 710 0 0 {name=N17 nfin=1 l=40n}
C {lab_pin.sym} 1340 710 0 0 {name=l65 lab=s0}
C {lab_pin.sym} 1380 680 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1380 710 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1380 740 0 1 {name=l68 lab=sx0}
C {pmos_rvt.sym} 1360 870 0 0 {name=N18 nfin=1 l=40n}
C {lab_pin.sym} 1340 870 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 1380 840 0 1 {name=l70 lab=sx0}
C {lab_pin.sym} 1380 870 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 900 0 1 {name=l72 lab=q0}
C {nmos_rvt.sym} 1360 1030 0 0 {name=N19 nfin=1 l=40n}
C {lab_pin.sym} 1340 1030 0 0 {name=l73 lab=s0}
C {lab_pin.sym} 1380 1000 0 1 {name=l74 lab=q0}
C {lab_pin.sym} 1380 1030 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1380 1060 0 1 {name=l76 lab=vss}
C {nmos_rvt.sym} 1360 1190 0 0 {name=N20 nfin=1 l=40n}
C {lab_pin.sym} 1340 1190 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 1380 1160 0 1 {name=l78 lab=q0}
C {lab_pin.sym} 1380 1190 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1380 1220 0 1 {name=l80 lab=vss}
C {pmos_rvt.sym} 1360 1350 0 0 {name=N21 nfin=1 l=40n}
C {lab_pin.sym} 1340 1350 0 0 {name=l81 lab=q0}
C {lab_pin.sym} 1380 1320 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1380 1350 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1380 1380 0 1 {name=l84 lab=sk0}
C {pmos_rvt.sym} 1360 1510 0 0 {name=N22 nfin=1 l=40n}
C {lab_pin.sym} 1340 1510 0 0 {name=l85 lab=ckp}
C {lab_pin.sym} 1380 1480 0 1 {name=l86 lab=sk0}
C {lab_pin.sym} 1380 1510 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1380 1540 0 1 {name=l88 lab=s0}
C {nmos_rvt.sym} 1360 1670 0 0 {name=N23 nfin=1 l=40n}
C {lab_pin.sym} 1340 1670 0 0 {name=l89 lab=ckn}
C {lab_pin.sym} 1380 1640 0 1 {name=l90 lab=s0}
C {lab_pin.sym} 1380 1670 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1380 1700 0 1 {name=l92 lab=sj0}
C {nmos_rvt.sym} 1360 1830 0 0 {name=N24 nfin=1 l=40n}
C {lab_pin.sym} 1340 1830 0 0 {name=l93 lab=q0}
C {lab_pin.sym} 1380 1800 0 1 {name=l94 lab=sj0}
C {lab_pin.sym} 1380 1830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1380 1860 0 1 {name=l96 lab=vss}
T {DIV driver, 3 fins: the PFD flop clock and 1 fF of route} 1680 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 1780 390 0 0 {name=N25 nfin=3 l=40n}
C {lab_pin.sym} 1760 390 0 0 {name=l97 lab=s0}
C {lab_pin.sym} 1800 360 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1800 390 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1800 420 0 1 {name=l100 lab=div}
C {nmos_rvt.sym} 1780 550 0 0 {name=N26 nfin=3 l=40n}
C {lab_pin.sym} 1760 550 0 0 {name=l101 lab=s0}
C {lab_pin.sym} 1800 520 0 1 {name=l102 lab=div}
C {lab_pin.sym} 1800 550 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1800 580 0 1 {name=l104 lab=vss}
T {wire load of each net owned here} 0 2020 0 0 0.2 0.2 {}
C {capa.sym} 0 2080 0 0 {name=C1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2050 0 1 {name=l105 lab=ckn}
C {lab_pin.sym} 0 2110 0 1 {name=l106 lab=vss}
C {capa.sym} 140 2080 0 0 {name=C2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 2050 0 1 {name=l107 lab=ckp}
C {lab_pin.sym} 140 2110 0 1 {name=l108 lab=vss}
C {capa.sym} 280 2080 0 0 {name=C3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 280 2050 0 1 {name=l109 lab=rst}
C {lab_pin.sym} 280 2110 0 1 {name=l110 lab=vss}
C {capa.sym} 420 2080 0 0 {name=C4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 420 2050 0 1 {name=l111 lab=m0}
C {lab_pin.sym} 420 2110 0 1 {name=l112 lab=vss}
C {capa.sym} 560 2080 0 0 {name=C5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 560 2050 0 1 {name=l113 lab=mb0}
C {lab_pin.sym} 560 2110 0 1 {name=l114 lab=vss}
C {capa.sym} 700 2080 0 0 {name=C6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 2050 0 1 {name=l115 lab=mk0}
C {lab_pin.sym} 700 2110 0 1 {name=l116 lab=vss}
C {capa.sym} 840 2080 0 0 {name=C7 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 2050 0 1 {name=l117 lab=mj0}
C {lab_pin.sym} 840 2110 0 1 {name=l118 lab=vss}
C {capa.sym} 980 2080 0 0 {name=C8 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 2050 0 1 {name=l119 lab=s0}
C {lab_pin.sym} 980 2110 0 1 {name=l120 lab=vss}
C {capa.sym} 1120 2080 0 0 {name=C9 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1120 2050 0 1 {name=l121 lab=sx0}
C {lab_pin.sym} 1120 2110 0 1 {name=l122 lab=vss}
C {capa.sym} 1260 2080 0 0 {name=C10 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1260 2050 0 1 {name=l123 lab=q0}
C {lab_pin.sym} 1260 2110 0 1 {name=l124 lab=vss}
C {capa.sym} 1400 2080 0 0 {name=C11 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 2050 0 1 {name=l125 lab=sk0}
C {lab_pin.sym} 1400 2110 0 1 {name=l126 lab=vss}
C {capa.sym} 1540 2080 0 0 {name=C12 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1540 2050 0 1 {name=l127 lab=sj0}
C {lab_pin.sym} 1540 2110 0 1 {name=l128 lab=vss}
C {capa.sym} 0 2240 0 0 {name=C13 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2210 0 1 {name=l129 lab=div}
C {lab_pin.sym} 0 2270 0 1 {name=l130 lab=vss}
