v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=win}
C {ipin.sym} -200 40 0 0 {name=p2 lab=win_n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=rst}
C {opin.sym} -100 120 0 0 {name=p4 lab=r0}
C {opin.sym} -100 160 0 0 {name=p5 lab=r1}
C {opin.sym} -100 200 0 0 {name=p6 lab=r2}
C {opin.sym} -100 240 0 0 {name=p7 lab=r3}
C {opin.sym} -100 280 0 0 {name=p8 lab=r4}
C {opin.sym} -100 320 0 0 {name=p9 lab=r5}
C {opin.sym} -100 360 0 0 {name=p10 lab=r6}
C {opin.sym} -100 400 0 0 {name=p11 lab=t0}
C {iopin.sym} -200 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 480 0 0 {name=p13 lab=vss}
T {reset inverter: 1 fin, drives the three 1-fin reset pull-ups} 60 -90 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=Nrstnp nfin=1 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=rst_n}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 270 0 0 0 {name=Nrstnn nfin=1 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=rst_n}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=vss}
T {stage 0: 2-fin inverter for about 10 ps; 2-fin header and footer, no larger, because their charge kicks the parked node; 1-fin reset device, off outside reset; no keeper, the partial level is the residue} 60 170 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=Nhead0 nfin=2 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l9 lab=win_n}
C {lab_pin.sym} 120 230 0 1 {name=l10 lab=hp0}
C {lab_pin.sym} 120 260 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l12 lab=vdd}
C {pmos_rvt.sym} 270 260 0 0 {name=Ninvp0 nfin=2 l=20n}
C {lab_pin.sym} 250 260 0 0 {name=l13 lab=r6}
C {lab_pin.sym} 290 230 0 1 {name=l14 lab=r0}
C {lab_pin.sym} 290 260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 290 290 0 1 {name=l16 lab=hp0}
C {nmos_rvt.sym} 440 260 0 0 {name=Ninvn0 nfin=2 l=20n}
C {lab_pin.sym} 420 260 0 0 {name=l17 lab=r6}
C {lab_pin.sym} 460 230 0 1 {name=l18 lab=r0}
C {lab_pin.sym} 460 260 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 460 290 0 1 {name=l20 lab=hn0}
C {nmos_rvt.sym} 610 260 0 0 {name=Nfoot0 nfin=2 l=20n}
C {lab_pin.sym} 590 260 0 0 {name=l21 lab=win}
C {lab_pin.sym} 630 230 0 1 {name=l22 lab=hn0}
C {lab_pin.sym} 630 260 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 630 290 0 1 {name=l24 lab=vss}
C {nmos_rvt.sym} 780 260 0 0 {name=Nreset0 nfin=1 l=20n}
C {lab_pin.sym} 760 260 0 0 {name=l25 lab=rst}
C {lab_pin.sym} 800 230 0 1 {name=l26 lab=r0}
C {lab_pin.sym} 800 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 800 290 0 1 {name=l28 lab=vss}
T {stage 1: same sizes, reset to 1} 60 430 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 520 0 0 {name=Nhead1 nfin=2 l=20n}
C {lab_pin.sym} 80 520 0 0 {name=l29 lab=win_n}
C {lab_pin.sym} 120 490 0 1 {name=l30 lab=hp1}
C {lab_pin.sym} 120 520 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 120 550 0 1 {name=l32 lab=vdd}
C {pmos_rvt.sym} 270 520 0 0 {name=Ninvp1 nfin=2 l=20n}
C {lab_pin.sym} 250 520 0 0 {name=l33 lab=r0}
C {lab_pin.sym} 290 490 0 1 {name=l34 lab=r1}
C {lab_pin.sym} 290 520 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 290 550 0 1 {name=l36 lab=hp1}
C {nmos_rvt.sym} 440 520 0 0 {name=Ninvn1 nfin=2 l=20n}
C {lab_pin.sym} 420 520 0 0 {name=l37 lab=r0}
C {lab_pin.sym} 460 490 0 1 {name=l38 lab=r1}
C {lab_pin.sym} 460 520 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 460 550 0 1 {name=l40 lab=hn1}
C {nmos_rvt.sym} 610 520 0 0 {name=Nfoot1 nfin=2 l=20n}
C {lab_pin.sym} 590 520 0 0 {name=l41 lab=win}
C {lab_pin.sym} 630 490 0 1 {name=l42 lab=hn1}
C {lab_pin.sym} 630 520 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 630 550 0 1 {name=l44 lab=vss}
C {pmos_rvt.sym} 780 520 0 0 {name=Nreset1 nfin=1 l=20n}
C {lab_pin.sym} 760 520 0 0 {name=l45 lab=rst_n}
C {lab_pin.sym} 800 490 0 1 {name=l46 lab=r1}
C {lab_pin.sym} 800 520 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 800 550 0 1 {name=l48 lab=vdd}
T {stage 2: same sizes, reset to 0} 60 690 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 780 0 0 {name=Nhead2 nfin=2 l=20n}
C {lab_pin.sym} 80 780 0 0 {name=l49 lab=win_n}
C {lab_pin.sym} 120 750 0 1 {name=l50 lab=hp2}
C {lab_pin.sym} 120 780 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 810 0 1 {name=l52 lab=vdd}
C {pmos_rvt.sym} 270 780 0 0 {name=Ninvp2 nfin=2 l=20n}
C {lab_pin.sym} 250 780 0 0 {name=l53 lab=r1}
C {lab_pin.sym} 290 750 0 1 {name=l54 lab=r2}
C {lab_pin.sym} 290 780 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 290 810 0 1 {name=l56 lab=hp2}
C {nmos_rvt.sym} 440 780 0 0 {name=Ninvn2 nfin=2 l=20n}
C {lab_pin.sym} 420 780 0 0 {name=l57 lab=r1}
C {lab_pin.sym} 460 750 0 1 {name=l58 lab=r2}
C {lab_pin.sym} 460 780 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 460 810 0 1 {name=l60 lab=hn2}
C {nmos_rvt.sym} 610 780 0 0 {name=Nfoot2 nfin=2 l=20n}
C {lab_pin.sym} 590 780 0 0 {name=l61 lab=win}
C {lab_pin.sym} 630 750 0 1 {name=l62 lab=hn2}
C {lab_pin.sym} 630 780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 630 810 0 1 {name=l64 lab=vss}
C {nmos_rvt.sym} 780 780 0 0 {name=Nreset2 nfin=1 l=20n}
C {lab_pin.sym} 760 780 0 0 {name=l65 lab=rst}
C {lab_pin.sym} 800 750 0 1 {name=l66 lab=r2}
C {lab_pin.sym} 800 780 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 800 810 0 1 {name=l68 lab=vss}
T {stage 3: same sizes, reset to 1} 60 950 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1040 0 0 {name=Nhead3 nfin=2 l=20n}
C {lab_pin.sym} 80 1040 0 0 {name=l69 lab=win_n}
C {lab_pin.sym} 120 1010 0 1 {name=l70 lab=hp3}
C {lab_pin.sym} 120 1040 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 120 1070 0 1 {name=l72 lab=vdd}
C {pmos_rvt.sym} 270 1040 0 0 {name=Ninvp3 nfin=2 l=20n}
C {lab_pin.sym} 250 1040 0 0 {name=l73 lab=r2}
C {lab_pin.sym} 290 1010 0 1 {name=l74 lab=r3}
C {lab_pin.sym} 290 1040 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 290 1070 0 1 {name=l76 lab=hp3}
C {nmos_rvt.sym} 440 1040 0 0 {name=Ninvn3 nfin=2 l=20n}
C {lab_pin.sym} 420 1040 0 0 {name=l77 lab=r2}
C {lab_pin.sym} 460 1010 0 1 {name=l78 lab=r3}
C {lab_pin.sym} 460 1040 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 460 1070 0 1 {name=l80 lab=hn3}
C {nmos_rvt.sym} 610 1040 0 0 {name=Nfoot3 nfin=2 l=20n}
C {lab_pin.sym} 590 1040 0 0 {name=l81 lab=win}
C {lab_pin.sym} 630 1010 0 1 {name=l82 lab=hn3}
C {lab_pin.sym} 630 1040 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 630 1070 0 1 {name=l84 lab=vss}
C {pmos_rvt.sym} 780 1040 0 0 {name=Nreset3 nfin=1 l=20n}
C {lab_pin.sym} 760 1040 0 0 {name=l85 lab=rst_n}
C {lab_pin.sym} 800 1010 0 1 {name=l86 lab=r3}
C {lab_pin.sym} 800 1040 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 800 1070 0 1 {name=l88 lab=vdd}
T {stage 4: same sizes, reset to 0} 60 1210 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1300 0 0 {name=Nhead4 nfin=2 l=20n}
C {lab_pin.sym} 80 1300 0 0 {name=l89 lab=win_n}
C {lab_pin.sym} 120 1270 0 1 {name=l90 lab=hp4}
C {lab_pin.sym} 120 1300 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 120 1330 0 1 {name=l92 lab=vdd}
C {pmos_rvt.sym} 270 1300 0 0 {name=Ninvp4 nfin=2 l=20n}
C {lab_pin.sym} 250 1300 0 0 {name=l93 lab=r3}
C {lab_pin.sym} 290 1270 0 1 {name=l94 lab=r4}
C {lab_pin.sym} 290 1300 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 290 1330 0 1 {name=l96 lab=hp4}
C {nmos_rvt.sym} 440 1300 0 0 {name=Ninvn4 nfin=2 l=20n}
C {lab_pin.sym} 420 1300 0 0 {name=l97 lab=r3}
C {lab_pin.sym} 460 1270 0 1 {name=l98 lab=r4}
C {lab_pin.sym} 460 1300 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 460 1330 0 1 {name=l100 lab=hn4}
C {nmos_rvt.sym} 610 1300 0 0 {name=Nfoot4 nfin=2 l=20n}
C {lab_pin.sym} 590 1300 0 0 {name=l101 lab=win}
C {lab_pin.sym} 630 1270 0 1 {name=l102 lab=hn4}
C {lab_pin.sym} 630 1300 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 630 1330 0 1 {name=l104 lab=vss}
C {nmos_rvt.sym} 780 1300 0 0 {name=Nreset4 nfin=1 l=20n}
C {lab_pin.sym} 760 1300 0 0 {name=l105 lab=rst}
C {lab_pin.sym} 800 1270 0 1 {name=l106 lab=r4}
C {lab_pin.sym} 800 1300 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 800 1330 0 1 {name=l108 lab=vss}
T {stage 5: same sizes, reset to 1} 60 1470 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1560 0 0 {name=Nhead5 nfin=2 l=20n}
C {lab_pin.sym} 80 1560 0 0 {name=l109 lab=win_n}
C {lab_pin.sym} 120 1530 0 1 {name=l110 lab=hp5}
C {lab_pin.sym} 120 1560 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 120 1590 0 1 {name=l112 lab=vdd}
C {pmos_rvt.sym} 270 1560 0 0 {name=Ninvp5 nfin=2 l=20n}
C {lab_pin.sym} 250 1560 0 0 {name=l113 lab=r4}
C {lab_pin.sym} 290 1530 0 1 {name=l114 lab=r5}
C {lab_pin.sym} 290 1560 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 290 1590 0 1 {name=l116 lab=hp5}
C {nmos_rvt.sym} 440 1560 0 0 {name=Ninvn5 nfin=2 l=20n}
C {lab_pin.sym} 420 1560 0 0 {name=l117 lab=r4}
C {lab_pin.sym} 460 1530 0 1 {name=l118 lab=r5}
C {lab_pin.sym} 460 1560 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 460 1590 0 1 {name=l120 lab=hn5}
C {nmos_rvt.sym} 610 1560 0 0 {name=Nfoot5 nfin=2 l=20n}
C {lab_pin.sym} 590 1560 0 0 {name=l121 lab=win}
C {lab_pin.sym} 630 1530 0 1 {name=l122 lab=hn5}
C {lab_pin.sym} 630 1560 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 630 1590 0 1 {name=l124 lab=vss}
C {pmos_rvt.sym} 780 1560 0 0 {name=Nreset5 nfin=1 l=20n}
C {lab_pin.sym} 760 1560 0 0 {name=l125 lab=rst_n}
C {lab_pin.sym} 800 1530 0 1 {name=l126 lab=r5}
C {lab_pin.sym} 800 1560 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 800 1590 0 1 {name=l128 lab=vdd}
T {stage 6: same sizes, reset to 0} 60 1730 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1820 0 0 {name=Nhead6 nfin=2 l=20n}
C {lab_pin.sym} 80 1820 0 0 {name=l129 lab=win_n}
C {lab_pin.sym} 120 1790 0 1 {name=l130 lab=hp6}
C {lab_pin.sym} 120 1820 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 120 1850 0 1 {name=l132 lab=vdd}
C {pmos_rvt.sym} 270 1820 0 0 {name=Ninvp6 nfin=2 l=20n}
C {lab_pin.sym} 250 1820 0 0 {name=l133 lab=r5}
C {lab_pin.sym} 290 1790 0 1 {name=l134 lab=r6}
C {lab_pin.sym} 290 1820 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 290 1850 0 1 {name=l136 lab=hp6}
C {nmos_rvt.sym} 440 1820 0 0 {name=Ninvn6 nfin=2 l=20n}
C {lab_pin.sym} 420 1820 0 0 {name=l137 lab=r5}
C {lab_pin.sym} 460 1790 0 1 {name=l138 lab=r6}
C {lab_pin.sym} 460 1820 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 460 1850 0 1 {name=l140 lab=hn6}
C {nmos_rvt.sym} 610 1820 0 0 {name=Nfoot6 nfin=2 l=20n}
C {lab_pin.sym} 590 1820 0 0 {name=l141 lab=win}
C {lab_pin.sym} 630 1790 0 1 {name=l142 lab=hn6}
C {lab_pin.sym} 630 1820 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 630 1850 0 1 {name=l144 lab=vss}
C {nmos_rvt.sym} 780 1820 0 0 {name=Nreset6 nfin=1 l=20n}
C {lab_pin.sym} 760 1820 0 0 {name=l145 lab=rst}
C {lab_pin.sym} 800 1790 0 1 {name=l146 lab=r6}
C {lab_pin.sym} 800 1820 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 800 1850 0 1 {name=l148 lab=vss}
T {counted tap on s0: its output is both the counter's clock and s0 as the logic reads it} 60 1990 0 0 0.2 0.2 {}
C {schmitt_tap.sym} 180 2080 0 0 {name=tap0}
C {lab_pin.sym} 100 2060 0 0 {name=l149 lab=r0}
C {lab_pin.sym} 260 2060 0 1 {name=l150 lab=t0}
C {lab_pin.sym} 180 2020 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 180 2140 0 1 {name=l152 lab=vss}
T {wire loads} 60 2250 0 0 0.2 0.2 {}
C {capa.sym} 100 2340 0 0 {name=Crst_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 2310 0 1 {name=l153 lab=rst_n}
C {lab_pin.sym} 100 2370 0 1 {name=l154 lab=vss}
C {capa.sym} 210 2340 0 0 {name=Chp0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 210 2310 0 1 {name=l155 lab=hp0}
C {lab_pin.sym} 210 2370 0 1 {name=l156 lab=vss}
C {capa.sym} 320 2340 0 0 {name=Cr6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 2310 0 1 {name=l157 lab=r6}
C {lab_pin.sym} 320 2370 0 1 {name=l158 lab=vss}
C {capa.sym} 430 2340 0 0 {name=Cr0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 430 2310 0 1 {name=l159 lab=r0}
C {lab_pin.sym} 430 2370 0 1 {name=l160 lab=vss}
C {capa.sym} 540 2340 0 0 {name=Chn0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 2310 0 1 {name=l161 lab=hn0}
C {lab_pin.sym} 540 2370 0 1 {name=l162 lab=vss}
C {capa.sym} 650 2340 0 0 {name=Chp1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 650 2310 0 1 {name=l163 lab=hp1}
C {lab_pin.sym} 650 2370 0 1 {name=l164 lab=vss}
C {capa.sym} 760 2340 0 0 {name=Cr1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 2310 0 1 {name=l165 lab=r1}
C {lab_pin.sym} 760 2370 0 1 {name=l166 lab=vss}
C {capa.sym} 870 2340 0 0 {name=Chn1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 870 2310 0 1 {name=l167 lab=hn1}
C {lab_pin.sym} 870 2370 0 1 {name=l168 lab=vss}
C {capa.sym} 980 2340 0 0 {name=Chp2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 2310 0 1 {name=l169 lab=hp2}
C {lab_pin.sym} 980 2370 0 1 {name=l170 lab=vss}
C {capa.sym} 1090 2340 0 0 {name=Cr2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1090 2310 0 1 {name=l171 lab=r2}
C {lab_pin.sym} 1090 2370 0 1 {name=l172 lab=vss}
C {capa.sym} 1200 2340 0 0 {name=Chn2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 2310 0 1 {name=l173 lab=hn2}
C {lab_pin.sym} 1200 2370 0 1 {name=l174 lab=vss}
C {capa.sym} 1310 2340 0 0 {name=Chp3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1310 2310 0 1 {name=l175 lab=hp3}
C {lab_pin.sym} 1310 2370 0 1 {name=l176 lab=vss}
C {capa.sym} 1420 2340 0 0 {name=Cr3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1420 2310 0 1 {name=l177 lab=r3}
C {lab_pin.sym} 1420 2370 0 1 {name=l178 lab=vss}
C {capa.sym} 1530 2340 0 0 {name=Chn3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1530 2310 0 1 {name=l179 lab=hn3}
C {lab_pin.sym} 1530 2370 0 1 {name=l180 lab=vss}
C {capa.sym} 1640 2340 0 0 {name=Chp4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1640 2310 0 1 {name=l181 lab=hp4}
C {lab_pin.sym} 1640 2370 0 1 {name=l182 lab=vss}
C {capa.sym} 1750 2340 0 0 {name=Cr4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1750 2310 0 1 {name=l183 lab=r4}
C {lab_pin.sym} 1750 2370 0 1 {name=l184 lab=vss}
C {capa.sym} 1860 2340 0 0 {name=Chn4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1860 2310 0 1 {name=l185 lab=hn4}
C {lab_pin.sym} 1860 2370 0 1 {name=l186 lab=vss}
C {capa.sym} 1970 2340 0 0 {name=Chp5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1970 2310 0 1 {name=l187 lab=hp5}
C {lab_pin.sym} 1970 2370 0 1 {name=l188 lab=vss}
C {capa.sym} 2080 2340 0 0 {name=Cr5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2080 2310 0 1 {name=l189 lab=r5}
C {lab_pin.sym} 2080 2370 0 1 {name=l190 lab=vss}
C {capa.sym} 2190 2340 0 0 {name=Chn5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2190 2310 0 1 {name=l191 lab=hn5}
C {lab_pin.sym} 2190 2370 0 1 {name=l192 lab=vss}
C {capa.sym} 2300 2340 0 0 {name=Chp6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2300 2310 0 1 {name=l193 lab=hp6}
C {lab_pin.sym} 2300 2370 0 1 {name=l194 lab=vss}
C {capa.sym} 2410 2340 0 0 {name=Chn6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2410 2310 0 1 {name=l195 lab=hn6}
C {lab_pin.sym} 2410 2370 0 1 {name=l196 lab=vss}
C {capa.sym} 2520 2340 0 0 {name=Ct0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2520 2310 0 1 {name=l197 lab=t0}
C {lab_pin.sym} 2520 2370 0 1 {name=l198 lab=vss}
