v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 40 0 0 {name=p2 lab=d}
C {ipin.sym} -200 80 0 0 {name=p3 lab=rst_n}
C {opin.sym} -200 120 0 0 {name=p4 lab=q}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {clock and reset inverters at 1 fin, because the output changes only in the two divider clock cycles after an edge of ph_en} 60 -90 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=Nckp nfin=1 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 270 0 0 0 {name=Nckn nfin=1 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 440 0 0 0 {name=Nrstp nfin=1 l=20n}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=rst_n}
C {lab_pin.sym} 460 -30 0 1 {name=l10 lab=rst}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 30 0 1 {name=l12 lab=vdd}
C {nmos_rvt.sym} 610 0 0 0 {name=Nrstn nfin=1 l=20n}
C {lab_pin.sym} 590 0 0 0 {name=l13 lab=rst_n}
C {lab_pin.sym} 630 -30 0 1 {name=l14 lab=rst}
C {lab_pin.sym} 630 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 630 30 0 1 {name=l16 lab=vss}
T {master: passes d while ck is low, and the NAND forces b high in reset} 60 170 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=Nmasterp nfin=1 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 120 230 0 1 {name=l18 lab=a}
C {lab_pin.sym} 120 260 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l20 lab=d}
C {nmos_rvt.sym} 270 260 0 0 {name=Nmastern nfin=1 l=20n}
C {lab_pin.sym} 250 260 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 290 230 0 1 {name=l22 lab=a}
C {lab_pin.sym} 290 260 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 290 290 0 1 {name=l24 lab=d}
C {pmos_rvt.sym} 440 260 0 0 {name=Nbp nfin=1 l=20n}
C {lab_pin.sym} 420 260 0 0 {name=l25 lab=a}
C {lab_pin.sym} 460 230 0 1 {name=l26 lab=b}
C {lab_pin.sym} 460 260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 460 290 0 1 {name=l28 lab=vdd}
C {pmos_rvt.sym} 610 260 0 0 {name=Nbresetp nfin=1 l=20n}
C {lab_pin.sym} 590 260 0 0 {name=l29 lab=rst_n}
C {lab_pin.sym} 630 230 0 1 {name=l30 lab=b}
C {lab_pin.sym} 630 260 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 630 290 0 1 {name=l32 lab=vdd}
C {nmos_rvt.sym} 780 260 0 0 {name=Nbn nfin=1 l=20n}
C {lab_pin.sym} 760 260 0 0 {name=l33 lab=a}
C {lab_pin.sym} 800 230 0 1 {name=l34 lab=b}
C {lab_pin.sym} 800 260 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 800 290 0 1 {name=l36 lab=bx}
C {nmos_rvt.sym} 950 260 0 0 {name=Nbresetn nfin=1 l=20n}
C {lab_pin.sym} 930 260 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 970 230 0 1 {name=l38 lab=bx}
C {lab_pin.sym} 970 260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 970 290 0 1 {name=l40 lab=vss}
T {master keeper, clocked so it never fights the input gate} 60 430 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 520 0 0 {name=Nakp nfin=1 l=20n}
C {lab_pin.sym} 80 520 0 0 {name=l41 lab=b}
C {lab_pin.sym} 120 490 0 1 {name=l42 lab=ak}
C {lab_pin.sym} 120 520 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 550 0 1 {name=l44 lab=vdd}
C {pmos_rvt.sym} 270 520 0 0 {name=Nakclkp nfin=1 l=20n}
C {lab_pin.sym} 250 520 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 290 490 0 1 {name=l46 lab=a}
C {lab_pin.sym} 290 520 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 290 550 0 1 {name=l48 lab=ak}
C {nmos_rvt.sym} 440 520 0 0 {name=Nakclkn nfin=1 l=20n}
C {lab_pin.sym} 420 520 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 460 490 0 1 {name=l50 lab=a}
C {lab_pin.sym} 460 520 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 460 550 0 1 {name=l52 lab=akn}
C {nmos_rvt.sym} 610 520 0 0 {name=Nakn nfin=1 l=20n}
C {lab_pin.sym} 590 520 0 0 {name=l53 lab=b}
C {lab_pin.sym} 630 490 0 1 {name=l54 lab=akn}
C {lab_pin.sym} 630 520 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 630 550 0 1 {name=l56 lab=vss}
T {slave: passes b while ck is high, and the NOR forces q low in reset} 60 690 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 780 0 0 {name=Nslavep nfin=1 l=20n}
C {lab_pin.sym} 80 780 0 0 {name=l57 lab=ckb}
C {lab_pin.sym} 120 750 0 1 {name=l58 lab=c}
C {lab_pin.sym} 120 780 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 120 810 0 1 {name=l60 lab=b}
C {nmos_rvt.sym} 270 780 0 0 {name=Nslaven nfin=1 l=20n}
C {lab_pin.sym} 250 780 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 290 750 0 1 {name=l62 lab=c}
C {lab_pin.sym} 290 780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 290 810 0 1 {name=l64 lab=b}
C {pmos_rvt.sym} 440 780 0 0 {name=Nqp nfin=1 l=20n}
C {lab_pin.sym} 420 780 0 0 {name=l65 lab=c}
C {lab_pin.sym} 460 750 0 1 {name=l66 lab=qx}
C {lab_pin.sym} 460 780 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 460 810 0 1 {name=l68 lab=vdd}
C {pmos_rvt.sym} 610 780 0 0 {name=Nqresetp nfin=1 l=20n}
C {lab_pin.sym} 590 780 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 630 750 0 1 {name=l70 lab=q}
C {lab_pin.sym} 630 780 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 630 810 0 1 {name=l72 lab=qx}
C {nmos_rvt.sym} 780 780 0 0 {name=Nqn nfin=1 l=20n}
C {lab_pin.sym} 760 780 0 0 {name=l73 lab=c}
C {lab_pin.sym} 800 750 0 1 {name=l74 lab=q}
C {lab_pin.sym} 800 780 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 800 810 0 1 {name=l76 lab=vss}
C {nmos_rvt.sym} 950 780 0 0 {name=Nqresetn nfin=1 l=20n}
C {lab_pin.sym} 930 780 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 970 750 0 1 {name=l78 lab=q}
C {lab_pin.sym} 970 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 970 810 0 1 {name=l80 lab=vss}
T {slave keeper} 60 950 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1040 0 0 {name=Nckp2 nfin=1 l=20n}
C {lab_pin.sym} 80 1040 0 0 {name=l81 lab=q}
C {lab_pin.sym} 120 1010 0 1 {name=l82 lab=ck1}
C {lab_pin.sym} 120 1040 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 120 1070 0 1 {name=l84 lab=vdd}
C {pmos_rvt.sym} 270 1040 0 0 {name=Nckclkp nfin=1 l=20n}
C {lab_pin.sym} 250 1040 0 0 {name=l85 lab=ck}
C {lab_pin.sym} 290 1010 0 1 {name=l86 lab=c}
C {lab_pin.sym} 290 1040 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 290 1070 0 1 {name=l88 lab=ck1}
C {nmos_rvt.sym} 440 1040 0 0 {name=Nckclkn nfin=1 l=20n}
C {lab_pin.sym} 420 1040 0 0 {name=l89 lab=ckb}
C {lab_pin.sym} 460 1010 0 1 {name=l90 lab=c}
C {lab_pin.sym} 460 1040 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 460 1070 0 1 {name=l92 lab=ck0}
C {nmos_rvt.sym} 610 1040 0 0 {name=Nckn2 nfin=1 l=20n}
C {lab_pin.sym} 590 1040 0 0 {name=l93 lab=q}
C {lab_pin.sym} 630 1010 0 1 {name=l94 lab=ck0}
C {lab_pin.sym} 630 1040 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 630 1070 0 1 {name=l96 lab=vss}
T {wire loads} 60 1210 0 0 0.2 0.2 {}
C {capa.sym} 100 1300 0 0 {name=C1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1270 0 1 {name=l97 lab=ckb}
C {lab_pin.sym} 100 1330 0 1 {name=l98 lab=vss}
C {capa.sym} 250 1300 0 0 {name=C2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 250 1270 0 1 {name=l99 lab=rst}
C {lab_pin.sym} 250 1330 0 1 {name=l100 lab=vss}
C {capa.sym} 400 1300 0 0 {name=C3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1270 0 1 {name=l101 lab=a}
C {lab_pin.sym} 400 1330 0 1 {name=l102 lab=vss}
C {capa.sym} 550 1300 0 0 {name=C4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 550 1270 0 1 {name=l103 lab=b}
C {lab_pin.sym} 550 1330 0 1 {name=l104 lab=vss}
C {capa.sym} 700 1300 0 0 {name=C5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 1270 0 1 {name=l105 lab=bx}
C {lab_pin.sym} 700 1330 0 1 {name=l106 lab=vss}
C {capa.sym} 850 1300 0 0 {name=C6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 850 1270 0 1 {name=l107 lab=ak}
C {lab_pin.sym} 850 1330 0 1 {name=l108 lab=vss}
C {capa.sym} 1000 1300 0 0 {name=C7 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 1270 0 1 {name=l109 lab=akn}
C {lab_pin.sym} 1000 1330 0 1 {name=l110 lab=vss}
C {capa.sym} 1150 1300 0 0 {name=C8 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1150 1270 0 1 {name=l111 lab=c}
C {lab_pin.sym} 1150 1330 0 1 {name=l112 lab=vss}
C {capa.sym} 1300 1300 0 0 {name=C9 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1300 1270 0 1 {name=l113 lab=qx}
C {lab_pin.sym} 1300 1330 0 1 {name=l114 lab=vss}
C {capa.sym} 100 1420 0 0 {name=C10 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1390 0 1 {name=l115 lab=q}
C {lab_pin.sym} 100 1450 0 1 {name=l116 lab=vss}
C {capa.sym} 250 1420 0 0 {name=C11 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 250 1390 0 1 {name=l117 lab=ck1}
C {lab_pin.sym} 250 1450 0 1 {name=l118 lab=vss}
C {capa.sym} 400 1420 0 0 {name=C12 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1390 0 1 {name=l119 lab=ck0}
C {lab_pin.sym} 400 1450 0 1 {name=l120 lab=vss}
