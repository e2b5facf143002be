v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 40 0 0 {name=p2 lab=clk}
C {ipin.sym} -200 80 0 0 {name=p3 lab=rst}
C {opin.sym} -100 120 0 0 {name=p4 lab=q}
C {opin.sym} -100 160 0 0 {name=p5 lab=qn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {local clock and reset inverters: 1 fin, each loads only this flop} 60 -90 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=Nclkbp nfin=1 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 270 0 0 0 {name=Nclkbn nfin=1 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 440 0 0 0 {name=Nrstnp nfin=1 l=20n}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 460 -30 0 1 {name=l10 lab=rst_n}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 30 0 1 {name=l12 lab=vdd}
C {nmos_rvt.sym} 610 0 0 0 {name=Nrstnn nfin=1 l=20n}
C {lab_pin.sym} 590 0 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 630 -30 0 1 {name=l14 lab=rst_n}
C {lab_pin.sym} 630 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 630 30 0 1 {name=l16 lab=vss}
T {master: passes d while clk is low, the NAND forces b high in reset; 1 fin, the flop runs at the reference rate} 60 170 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 260 0 0 {name=Nmasn nfin=1 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 120 230 0 1 {name=l18 lab=a}
C {lab_pin.sym} 120 260 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 290 0 1 {name=l20 lab=d}
C {pmos_rvt.sym} 270 260 0 0 {name=Nmasp nfin=1 l=20n}
C {lab_pin.sym} 250 260 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 290 230 0 1 {name=l22 lab=a}
C {lab_pin.sym} 290 260 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 290 290 0 1 {name=l24 lab=d}
C {pmos_rvt.sym} 440 260 0 0 {name=Nbpa nfin=1 l=20n}
C {lab_pin.sym} 420 260 0 0 {name=l25 lab=a}
C {lab_pin.sym} 460 230 0 1 {name=l26 lab=b}
C {lab_pin.sym} 460 260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 460 290 0 1 {name=l28 lab=vdd}
C {pmos_rvt.sym} 610 260 0 0 {name=Nbpr nfin=1 l=20n}
C {lab_pin.sym} 590 260 0 0 {name=l29 lab=rst_n}
C {lab_pin.sym} 630 230 0 1 {name=l30 lab=b}
C {lab_pin.sym} 630 260 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 630 290 0 1 {name=l32 lab=vdd}
C {nmos_rvt.sym} 780 260 0 0 {name=Nbna nfin=1 l=20n}
C {lab_pin.sym} 760 260 0 0 {name=l33 lab=a}
C {lab_pin.sym} 800 230 0 1 {name=l34 lab=b}
C {lab_pin.sym} 800 260 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 800 290 0 1 {name=l36 lab=bx}
C {nmos_rvt.sym} 950 260 0 0 {name=Nbnr nfin=1 l=20n}
C {lab_pin.sym} 930 260 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 970 230 0 1 {name=l38 lab=bx}
C {lab_pin.sym} 970 260 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 970 290 0 1 {name=l40 lab=vss}
T {master keeper: 1 fin, on only while clk is high, so it never fights the input gate} 60 430 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 520 0 0 {name=Nmkp nfin=1 l=20n}
C {lab_pin.sym} 80 520 0 0 {name=l41 lab=b}
C {lab_pin.sym} 120 490 0 1 {name=l42 lab=ak}
C {lab_pin.sym} 120 520 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 550 0 1 {name=l44 lab=vdd}
C {pmos_rvt.sym} 270 520 0 0 {name=Nmkpc nfin=1 l=20n}
C {lab_pin.sym} 250 520 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 290 490 0 1 {name=l46 lab=a}
C {lab_pin.sym} 290 520 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 290 550 0 1 {name=l48 lab=ak}
C {nmos_rvt.sym} 440 520 0 0 {name=Nmknc nfin=1 l=20n}
C {lab_pin.sym} 420 520 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 460 490 0 1 {name=l50 lab=a}
C {lab_pin.sym} 460 520 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 460 550 0 1 {name=l52 lab=akn}
C {nmos_rvt.sym} 610 520 0 0 {name=Nmkn nfin=1 l=20n}
C {lab_pin.sym} 590 520 0 0 {name=l53 lab=b}
C {lab_pin.sym} 630 490 0 1 {name=l54 lab=akn}
C {lab_pin.sym} 630 520 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 630 550 0 1 {name=l56 lab=vss}
T {slave: passes b while clk is high, the NOR forces q low in reset; 2-fin NOR, since q starts the window} 60 690 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 780 0 0 {name=Nslvn nfin=1 l=20n}
C {lab_pin.sym} 80 780 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 120 750 0 1 {name=l58 lab=c}
C {lab_pin.sym} 120 780 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 120 810 0 1 {name=l60 lab=b}
C {pmos_rvt.sym} 270 780 0 0 {name=Nslvp nfin=1 l=20n}
C {lab_pin.sym} 250 780 0 0 {name=l61 lab=clkb}
C {lab_pin.sym} 290 750 0 1 {name=l62 lab=c}
C {lab_pin.sym} 290 780 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 290 810 0 1 {name=l64 lab=b}
C {pmos_rvt.sym} 440 780 0 0 {name=Nqpc nfin=2 l=20n}
C {lab_pin.sym} 420 780 0 0 {name=l65 lab=c}
C {lab_pin.sym} 460 750 0 1 {name=l66 lab=qx}
C {lab_pin.sym} 460 780 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 460 810 0 1 {name=l68 lab=vdd}
C {pmos_rvt.sym} 610 780 0 0 {name=Nqpr nfin=2 l=20n}
C {lab_pin.sym} 590 780 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 630 750 0 1 {name=l70 lab=q}
C {lab_pin.sym} 630 780 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 630 810 0 1 {name=l72 lab=qx}
C {nmos_rvt.sym} 780 780 0 0 {name=Nqnc nfin=2 l=20n}
C {lab_pin.sym} 760 780 0 0 {name=l73 lab=c}
C {lab_pin.sym} 800 750 0 1 {name=l74 lab=q}
C {lab_pin.sym} 800 780 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 800 810 0 1 {name=l76 lab=vss}
C {nmos_rvt.sym} 950 780 0 0 {name=Nqnr nfin=2 l=20n}
C {lab_pin.sym} 930 780 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 970 750 0 1 {name=l78 lab=q}
C {lab_pin.sym} 970 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 970 810 0 1 {name=l80 lab=vss}
T {slave keeper: 1 fin, on only while clk is low} 60 950 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1040 0 0 {name=Nskp nfin=1 l=20n}
C {lab_pin.sym} 80 1040 0 0 {name=l81 lab=q}
C {lab_pin.sym} 120 1010 0 1 {name=l82 lab=ck}
C {lab_pin.sym} 120 1040 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 120 1070 0 1 {name=l84 lab=vdd}
C {pmos_rvt.sym} 270 1040 0 0 {name=Nskpc nfin=1 l=20n}
C {lab_pin.sym} 250 1040 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 290 1010 0 1 {name=l86 lab=c}
C {lab_pin.sym} 290 1040 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 290 1070 0 1 {name=l88 lab=ck}
C {nmos_rvt.sym} 440 1040 0 0 {name=Nsknc nfin=1 l=20n}
C {lab_pin.sym} 420 1040 0 0 {name=l89 lab=clkb}
C {lab_pin.sym} 460 1010 0 1 {name=l90 lab=c}
C {lab_pin.sym} 460 1040 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 460 1070 0 1 {name=l92 lab=ckn}
C {nmos_rvt.sym} 610 1040 0 0 {name=Nskn nfin=1 l=20n}
C {lab_pin.sym} 590 1040 0 0 {name=l93 lab=q}
C {lab_pin.sym} 630 1010 0 1 {name=l94 lab=ckn}
C {lab_pin.sym} 630 1040 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 630 1070 0 1 {name=l96 lab=vss}
T {complement: 1 fin for one gate input of the window logic} 60 1210 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1300 0 0 {name=Nqnp nfin=1 l=20n}
C {lab_pin.sym} 80 1300 0 0 {name=l97 lab=q}
C {lab_pin.sym} 120 1270 0 1 {name=l98 lab=qn}
C {lab_pin.sym} 120 1300 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 120 1330 0 1 {name=l100 lab=vdd}
C {nmos_rvt.sym} 270 1300 0 0 {name=Nqnn nfin=1 l=20n}
C {lab_pin.sym} 250 1300 0 0 {name=l101 lab=q}
C {lab_pin.sym} 290 1270 0 1 {name=l102 lab=qn}
C {lab_pin.sym} 290 1300 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 290 1330 0 1 {name=l104 lab=vss}
T {wire loads} 60 1470 0 0 0.2 0.2 {}
C {capa.sym} 100 1560 0 0 {name=Cclkb m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1530 0 1 {name=l105 lab=clkb}
C {lab_pin.sym} 100 1590 0 1 {name=l106 lab=vss}
C {capa.sym} 210 1560 0 0 {name=Crst_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 210 1530 0 1 {name=l107 lab=rst_n}
C {lab_pin.sym} 210 1590 0 1 {name=l108 lab=vss}
C {capa.sym} 320 1560 0 0 {name=Ca m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 1530 0 1 {name=l109 lab=a}
C {lab_pin.sym} 320 1590 0 1 {name=l110 lab=vss}
C {capa.sym} 430 1560 0 0 {name=Cb m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 430 1530 0 1 {name=l111 lab=b}
C {lab_pin.sym} 430 1590 0 1 {name=l112 lab=vss}
C {capa.sym} 540 1560 0 0 {name=Cbx m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 1530 0 1 {name=l113 lab=bx}
C {lab_pin.sym} 540 1590 0 1 {name=l114 lab=vss}
C {capa.sym} 650 1560 0 0 {name=Cak m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 650 1530 0 1 {name=l115 lab=ak}
C {lab_pin.sym} 650 1590 0 1 {name=l116 lab=vss}
C {capa.sym} 760 1560 0 0 {name=Cakn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 1530 0 1 {name=l117 lab=akn}
C {lab_pin.sym} 760 1590 0 1 {name=l118 lab=vss}
C {capa.sym} 870 1560 0 0 {name=Cc m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 870 1530 0 1 {name=l119 lab=c}
C {lab_pin.sym} 870 1590 0 1 {name=l120 lab=vss}
C {capa.sym} 980 1560 0 0 {name=Cqx m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 1530 0 1 {name=l121 lab=qx}
C {lab_pin.sym} 980 1590 0 1 {name=l122 lab=vss}
C {capa.sym} 1090 1560 0 0 {name=Cq m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1090 1530 0 1 {name=l123 lab=q}
C {lab_pin.sym} 1090 1590 0 1 {name=l124 lab=vss}
C {capa.sym} 1200 1560 0 0 {name=Cck m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1530 0 1 {name=l125 lab=ck}
C {lab_pin.sym} 1200 1590 0 1 {name=l126 lab=vss}
C {capa.sym} 1310 1560 0 0 {name=Cckn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1310 1530 0 1 {name=l127 lab=ckn}
C {lab_pin.sym} 1310 1590 0 1 {name=l128 lab=vss}
C {capa.sym} 1420 1560 0 0 {name=Cqn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1420 1530 0 1 {name=l129 lab=qn}
C {lab_pin.sym} 1420 1590 0 1 {name=l130 lab=vss}
