v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=win}
C {ipin.sym} -200 40 0 0 {name=p2 lab=win_n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=rst}
C {opin.sym} -100 120 0 0 {name=p4 lab=s0}
C {opin.sym} -100 160 0 0 {name=p5 lab=s1}
C {opin.sym} -100 200 0 0 {name=p6 lab=s2}
C {opin.sym} -100 240 0 0 {name=p7 lab=s3}
C {opin.sym} -100 280 0 0 {name=p8 lab=s4}
C {opin.sym} -100 320 0 0 {name=p9 lab=s5}
C {opin.sym} -100 360 0 0 {name=p10 lab=s6}
C {opin.sym} -100 400 0 0 {name=p11 lab=tick_p}
C {opin.sym} -100 440 0 0 {name=p12 lab=tick_n}
C {iopin.sym} -200 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -200 520 0 0 {name=p14 lab=vss}
T {gate drivers: two equal inverter pairs so header and footer switch together} 60 -90 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=N1 nfin=2 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=win}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=wb}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 270 0 0 0 {name=N2 nfin=2 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=win}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=wb}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 440 0 0 0 {name=N3 nfin=8 l=20n}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=wb}
C {lab_pin.sym} 460 -30 0 1 {name=l10 lab=run_p}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 30 0 1 {name=l12 lab=vdd}
C {nmos_rvt.sym} 610 0 0 0 {name=N4 nfin=8 l=20n}
C {lab_pin.sym} 590 0 0 0 {name=l13 lab=wb}
C {lab_pin.sym} 630 -30 0 1 {name=l14 lab=run_p}
C {lab_pin.sym} 630 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 630 30 0 1 {name=l16 lab=vss}
C {pmos_rvt.sym} 780 0 0 0 {name=N5 nfin=2 l=20n}
C {lab_pin.sym} 760 0 0 0 {name=l17 lab=win_n}
C {lab_pin.sym} 800 -30 0 1 {name=l18 lab=wnb}
C {lab_pin.sym} 800 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=vdd}
C {nmos_rvt.sym} 950 0 0 0 {name=N6 nfin=2 l=20n}
C {lab_pin.sym} 930 0 0 0 {name=l21 lab=win_n}
C {lab_pin.sym} 970 -30 0 1 {name=l22 lab=wnb}
C {lab_pin.sym} 970 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 970 30 0 1 {name=l24 lab=vss}
C {pmos_rvt.sym} 1120 0 0 0 {name=N7 nfin=8 l=20n}
C {lab_pin.sym} 1100 0 0 0 {name=l25 lab=wnb}
C {lab_pin.sym} 1140 -30 0 1 {name=l26 lab=run_n}
C {lab_pin.sym} 1140 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1140 30 0 1 {name=l28 lab=vdd}
C {nmos_rvt.sym} 1290 0 0 0 {name=N8 nfin=8 l=20n}
C {lab_pin.sym} 1270 0 0 0 {name=l29 lab=wnb}
C {lab_pin.sym} 1310 -30 0 1 {name=l30 lab=run_n}
C {lab_pin.sym} 1310 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1310 30 0 1 {name=l32 lab=vss}
C {pmos_rvt.sym} 1460 0 0 0 {name=N9 nfin=1 l=20n}
C {lab_pin.sym} 1440 0 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 1480 -30 0 1 {name=l34 lab=rst_n}
C {lab_pin.sym} 1480 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1480 30 0 1 {name=l36 lab=vdd}
C {nmos_rvt.sym} 1630 0 0 0 {name=N10 nfin=1 l=20n}
C {lab_pin.sym} 1610 0 0 0 {name=l37 lab=rst}
C {lab_pin.sym} 1650 -30 0 1 {name=l38 lab=rst_n}
C {lab_pin.sym} 1650 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1650 30 0 1 {name=l40 lab=vss}
T {stage 0: 3-fin inverter for about 12 ps, 6-fin header and footer driven by the window, no keeper; 1-fin device sets the reset level and is off otherwise} 60 170 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=N11 nfin=6 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l41 lab=run_n}
C {lab_pin.sym} 120 230 0 1 {name=l42 lab=hp0}
C {lab_pin.sym} 120 260 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l44 lab=vdd}
C {pmos_rvt.sym} 270 260 0 0 {name=N12 nfin=3 l=20n}
C {lab_pin.sym} 250 260 0 0 {name=l45 lab=s6}
C {lab_pin.sym} 290 230 0 1 {name=l46 lab=s0}
C {lab_pin.sym} 290 260 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 290 290 0 1 {name=l48 lab=hp0}
C {nmos_rvt.sym} 440 260 0 0 {name=N13 nfin=3 l=20n}
C {lab_pin.sym} 420 260 0 0 {name=l49 lab=s6}
C {lab_pin.sym} 460 230 0 1 {name=l50 lab=s0}
C {lab_pin.sym} 460 260 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 460 290 0 1 {name=l52 lab=hn0}
C {nmos_rvt.sym} 610 260 0 0 {name=N14 nfin=6 l=20n}
C {lab_pin.sym} 590 260 0 0 {name=l53 lab=run_p}
C {lab_pin.sym} 630 230 0 1 {name=l54 lab=hn0}
C {lab_pin.sym} 630 260 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 630 290 0 1 {name=l56 lab=vss}
C {nmos_rvt.sym} 780 260 0 0 {name=N15 nfin=1 l=20n}
C {lab_pin.sym} 760 260 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 800 230 0 1 {name=l58 lab=s0}
C {lab_pin.sym} 800 260 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 800 290 0 1 {name=l60 lab=vss}
T {stage 1: same sizes, reset to 1} 60 430 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 520 0 0 {name=N16 nfin=6 l=20n}
C {lab_pin.sym} 80 520 0 0 {name=l61 lab=run_n}
C {lab_pin.sym} 120 490 0 1 {name=l62 lab=hp1}
C {lab_pin.sym} 120 520 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 120 550 0 1 {name=l64 lab=vdd}
C {pmos_rvt.sym} 270 520 0 0 {name=N17 nfin=3 l=20n}
C {lab_pin.sym} 250 520 0 0 {name=l65 lab=s0}
C {lab_pin.sym} 290 490 0 1 {name=l66 lab=s1}
C {lab_pin.sym} 290 520 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 290 550 0 1 {name=l68 lab=hp1}
C {nmos_rvt.sym} 440 520 0 0 {name=N18 nfin=3 l=20n}
C {lab_pin.sym} 420 520 0 0 {name=l69 lab=s0}
C {lab_pin.sym} 460 490 0 1 {name=l70 lab=s1}
C {lab_pin.sym} 460 520 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 460 550 0 1 {name=l72 lab=hn1}
C {nmos_rvt.sym} 610 520 0 0 {name=N19 nfin=6 l=20n}
C {lab_pin.sym} 590 520 0 0 {name=l73 lab=run_p}
C {lab_pin.sym} 630 490 0 1 {name=l74 lab=hn1}
C {lab_pin.sym} 630 520 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 630 550 0 1 {name=l76 lab=vss}
C {pmos_rvt.sym} 780 520 0 0 {name=N20 nfin=1 l=20n}
C {lab_pin.sym} 760 520 0 0 {name=l77 lab=rst_n}
C {lab_pin.sym} 800 490 0 1 {name=l78 lab=s1}
C {lab_pin.sym} 800 520 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 800 550 0 1 {name=l80 lab=vdd}
T {stage 2: same sizes, reset to 0} 60 690 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 780 0 0 {name=N21 nfin=6 l=20n}
C {lab_pin.sym} 80 780 0 0 {name=l81 lab=run_n}
C {lab_pin.sym} 120 750 0 1 {name=l82 lab=hp2}
C {lab_pin.sym} 120 780 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 120 810 0 1 {name=l84 lab=vdd}
C {pmos_rvt.sym} 270 780 0 0 {name=N22 nfin=3 l=20n}
C {lab_pin.sym} 250 780 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 290 750 0 1 {name=l86 lab=s2}
C {lab_pin.sym} 290 780 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 290 810 0 1 {name=l88 lab=hp2}
C {nmos_rvt.sym} 440 780 0 0 {name=N23 nfin=3 l=20n}
C {lab_pin.sym} 420 780 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 460 750 0 1 {name=l90 lab=s2}
C {lab_pin.sym} 460 780 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 460 810 0 1 {name=l92 lab=hn2}
C {nmos_rvt.sym} 610 780 0 0 {name=N24 nfin=6 l=20n}
C {lab_pin.sym} 590 780 0 0 {name=l93 lab=run_p}
C {lab_pin.sym} 630 750 0 1 {name=l94 lab=hn2}
C {lab_pin.sym} 630 780 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 630 810 0 1 {name=l96 lab=vss}
C {nmos_rvt.sym} 780 780 0 0 {name=N25 nfin=1 l=20n}
C {lab_pin.sym} 760 780 0 0 {name=l97 lab=rst}
C {lab_pin.sym} 800 750 0 1 {name=l98 lab=s2}
C {lab_pin.sym} 800 780 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 800 810 0 1 {name=l100 lab=vss}
T {stage 3: same sizes, reset to 1} 60 950 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1040 0 0 {name=N26 nfin=6 l=20n}
C {lab_pin.sym} 80 1040 0 0 {name=l101 lab=run_n}
C {lab_pin.sym} 120 1010 0 1 {name=l102 lab=hp3}
C {lab_pin.sym} 120 1040 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 120 1070 0 1 {name=l104 lab=vdd}
C {pmos_rvt.sym} 270 1040 0 0 {name=N27 nfin=3 l=20n}
C {lab_pin.sym} 250 1040 0 0 {name=l105 lab=s2}
C {lab_pin.sym} 290 1010 0 1 {name=l106 lab=s3}
C {lab_pin.sym} 290 1040 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 290 1070 0 1 {name=l108 lab=hp3}
C {nmos_rvt.sym} 440 1040 0 0 {name=N28 nfin=3 l=20n}
C {lab_pin.sym} 420 1040 0 0 {name=l109 lab=s2}
C {lab_pin.sym} 460 1010 0 1 {name=l110 lab=s3}
C {lab_pin.sym} 460 1040 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 460 1070 0 1 {name=l112 lab=hn3}
C {nmos_rvt.sym} 610 1040 0 0 {name=N29 nfin=6 l=20n}
C {lab_pin.sym} 590 1040 0 0 {name=l113 lab=run_p}
C {lab_pin.sym} 630 1010 0 1 {name=l114 lab=hn3}
C {lab_pin.sym} 630 1040 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 630 1070 0 1 {name=l116 lab=vss}
C {pmos_rvt.sym} 780 1040 0 0 {name=N30 nfin=1 l=20n}
C {lab_pin.sym} 760 1040 0 0 {name=l117 lab=rst_n}
C {lab_pin.sym} 800 1010 0 1 {name=l118 lab=s3}
C {lab_pin.sym} 800 1040 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 800 1070 0 1 {name=l120 lab=vdd}
T {stage 4: same sizes, reset to 0} 60 1210 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1300 0 0 {name=N31 nfin=6 l=20n}
C {lab_pin.sym} 80 1300 0 0 {name=l121 lab=run_n}
C {lab_pin.sym} 120 1270 0 1 {name=l122 lab=hp4}
C {lab_pin.sym} 120 1300 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 120 1330 0 1 {name=l124 lab=vdd}
C {pmos_rvt.sym} 270 1300 0 0 {name=N32 nfin=3 l=20n}
C {lab_pin.sym} 250 1300 0 0 {name=l125 lab=s3}
C {lab_pin.sym} 290 1270 0 1 {name=l126 lab=s4}
C {lab_pin.sym} 290 1300 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 290 1330 0 1 {name=l128 lab=hp4}
C {nmos_rvt.sym} 440 1300 0 0 {name=N33 nfin=3 l=20n}
C {lab_pin.sym} 420 1300 0 0 {name=l129 lab=s3}
C {lab_pin.sym} 460 1270 0 1 {name=l130 lab=s4}
C {lab_pin.sym} 460 1300 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 460 1330 0 1 {name=l132 lab=hn4}
C {nmos_rvt.sym} 610 1300 0 0 {name=N34 nfin=6 l=20n}
C {lab_pin.sym} 590 1300 0 0 {name=l133 lab=run_p}
C {lab_pin.sym} 630 1270 0 1 {name=l134 lab=hn4}
C {lab_pin.sym} 630 1300 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 630 1330 0 1 {name=l136 lab=vss}
C {nmos_rvt.sym} 780 1300 0 0 {name=N35 nfin=1 l=20n}
C {lab_pin.sym} 760 1300 0 0 {name=l137 lab=rst}
C {lab_pin.sym} 800 1270 0 1 {name=l138 lab=s4}
C {lab_pin.sym} 800 1300 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 800 1330 0 1 {name=l140 lab=vss}
T {stage 5: same sizes, reset to 1} 60 1470 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1560 0 0 {name=N36 nfin=6 l=20n}
C {lab_pin.sym} 80 1560 0 0 {name=l141 lab=run_n}
C {lab_pin.sym} 120 1530 0 1 {name=l142 lab=hp5}
C {lab_pin.sym} 120 1560 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 120 1590 0 1 {name=l144 lab=vdd}
C {pmos_rvt.sym} 270 1560 0 0 {name=N37 nfin=3 l=20n}
C {lab_pin.sym} 250 1560 0 0 {name=l145 lab=s4}
C {lab_pin.sym} 290 1530 0 1 {name=l146 lab=s5}
C {lab_pin.sym} 290 1560 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 290 1590 0 1 {name=l148 lab=hp5}
C {nmos_rvt.sym} 440 1560 0 0 {name=N38 nfin=3 l=20n}
C {lab_pin.sym} 420 1560 0 0 {name=l149 lab=s4}
C {lab_pin.sym} 460 1530 0 1 {name=l150 lab=s5}
C {lab_pin.sym} 460 1560 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 460 1590 0 1 {name=l152 lab=hn5}
C {nmos_rvt.sym} 610 1560 0 0 {name=N39 nfin=6 l=20n}
C {lab_pin.sym} 590 1560 0 0 {name=l153 lab=run_p}
C {lab_pin.sym} 630 1530 0 1 {name=l154 lab=hn5}
C {lab_pin.sym} 630 1560 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 630 1590 0 1 {name=l156 lab=vss}
C {pmos_rvt.sym} 780 1560 0 0 {name=N40 nfin=1 l=20n}
C {lab_pin.sym} 760 1560 0 0 {name=l157 lab=rst_n}
C {lab_pin.sym} 800 1530 0 1 {name=l158 lab=s5}
C {lab_pin.sym} 800 1560 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 800 1590 0 1 {name=l160 lab=vdd}
T {stage 6: same sizes, reset to 0} 60 1730 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1820 0 0 {name=N41 nfin=6 l=20n}
C {lab_pin.sym} 80 1820 0 0 {name=l161 lab=run_n}
C {lab_pin.sym} 120 1790 0 1 {name=l162 lab=hp6}
C {lab_pin.sym} 120 1820 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 120 1850 0 1 {name=l164 lab=vdd}
C {pmos_rvt.sym} 270 1820 0 0 {name=N42 nfin=3 l=20n}
C {lab_pin.sym} 250 1820 0 0 {name=l165 lab=s5}
C {lab_pin.sym} 290 1790 0 1 {name=l166 lab=s6}
C {lab_pin.sym} 290 1820 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 290 1850 0 1 {name=l168 lab=hp6}
C {nmos_rvt.sym} 440 1820 0 0 {name=N43 nfin=3 l=20n}
C {lab_pin.sym} 420 1820 0 0 {name=l169 lab=s5}
C {lab_pin.sym} 460 1790 0 1 {name=l170 lab=s6}
C {lab_pin.sym} 460 1820 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 460 1850 0 1 {name=l172 lab=hn6}
C {nmos_rvt.sym} 610 1820 0 0 {name=N44 nfin=6 l=20n}
C {lab_pin.sym} 590 1820 0 0 {name=l173 lab=run_p}
C {lab_pin.sym} 630 1790 0 1 {name=l174 lab=hn6}
C {lab_pin.sym} 630 1820 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 630 1850 0 1 {name=l176 lab=vss}
C {nmos_rvt.sym} 780 1820 0 0 {name=N45 nfin=1 l=20n}
C {lab_pin.sym} 760 1820 0 0 {name=l177 lab=rst}
C {lab_pin.sym} 800 1790 0 1 {name=l178 lab=s6}
C {lab_pin.sym} 800 1820 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 800 1850 0 1 {name=l180 lab=vss}
T {Schmitt taps: regenerative, so a node parked between the rails still gives the counters a clean edge; the six unused taps load every stage alike} 60 1990 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2080 0 0 {name=N46 nfin=1 l=20n}
C {lab_pin.sym} 80 2080 0 0 {name=l181 lab=s0}
C {lab_pin.sym} 120 2050 0 1 {name=l182 lab=tp0}
C {lab_pin.sym} 120 2080 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 120 2110 0 1 {name=l184 lab=vdd}
C {pmos_rvt.sym} 270 2080 0 0 {name=N47 nfin=1 l=20n}
C {lab_pin.sym} 250 2080 0 0 {name=l185 lab=s0}
C {lab_pin.sym} 290 2050 0 1 {name=l186 lab=t0}
C {lab_pin.sym} 290 2080 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 290 2110 0 1 {name=l188 lab=tp0}
C {nmos_rvt.sym} 440 2080 0 0 {name=N48 nfin=1 l=20n}
C {lab_pin.sym} 420 2080 0 0 {name=l189 lab=s0}
C {lab_pin.sym} 460 2050 0 1 {name=l190 lab=t0}
C {lab_pin.sym} 460 2080 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 460 2110 0 1 {name=l192 lab=tn0}
C {nmos_rvt.sym} 610 2080 0 0 {name=N49 nfin=1 l=20n}
C {lab_pin.sym} 590 2080 0 0 {name=l193 lab=s0}
C {lab_pin.sym} 630 2050 0 1 {name=l194 lab=tn0}
C {lab_pin.sym} 630 2080 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 630 2110 0 1 {name=l196 lab=vss}
C {nmos_rvt.sym} 780 2080 0 0 {name=N50 nfin=1 l=20n}
C {lab_pin.sym} 760 2080 0 0 {name=l197 lab=t0}
C {lab_pin.sym} 800 2050 0 1 {name=l198 lab=tp0}
C {lab_pin.sym} 800 2080 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 800 2110 0 1 {name=l200 lab=vss}
C {pmos_rvt.sym} 950 2080 0 0 {name=N51 nfin=1 l=20n}
C {lab_pin.sym} 930 2080 0 0 {name=l201 lab=t0}
C {lab_pin.sym} 970 2050 0 1 {name=l202 lab=tn0}
C {lab_pin.sym} 970 2080 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 970 2110 0 1 {name=l204 lab=vdd}
C {pmos_rvt.sym} 1120 2080 0 0 {name=N52 nfin=2 l=20n}
C {lab_pin.sym} 1100 2080 0 0 {name=l205 lab=t0}
C {lab_pin.sym} 1140 2050 0 1 {name=l206 lab=tick_p}
C {lab_pin.sym} 1140 2080 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1140 2110 0 1 {name=l208 lab=vdd}
C {nmos_rvt.sym} 1290 2080 0 0 {name=N53 nfin=2 l=20n}
C {lab_pin.sym} 1270 2080 0 0 {name=l209 lab=t0}
C {lab_pin.sym} 1310 2050 0 1 {name=l210 lab=tick_p}
C {lab_pin.sym} 1310 2080 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1310 2110 0 1 {name=l212 lab=vss}
T {tap 1} 60 2250 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2340 0 0 {name=N54 nfin=1 l=20n}
C {lab_pin.sym} 80 2340 0 0 {name=l213 lab=s1}
C {lab_pin.sym} 120 2310 0 1 {name=l214 lab=tp1}
C {lab_pin.sym} 120 2340 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 120 2370 0 1 {name=l216 lab=vdd}
C {pmos_rvt.sym} 270 2340 0 0 {name=N55 nfin=1 l=20n}
C {lab_pin.sym} 250 2340 0 0 {name=l217 lab=s1}
C {lab_pin.sym} 290 2310 0 1 {name=l218 lab=t1}
C {lab_pin.sym} 290 2340 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 290 2370 0 1 {name=l220 lab=tp1}
C {nmos_rvt.sym} 440 2340 0 0 {name=N56 nfin=1 l=20n}
C {lab_pin.sym} 420 2340 0 0 {name=l221 lab=s1}
C {lab_pin.sym} 460 2310 0 1 {name=l222 lab=t1}
C {lab_pin.sym} 460 2340 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 460 2370 0 1 {name=l224 lab=tn1}
C {nmos_rvt.sym} 610 2340 0 0 {name=N57 nfin=1 l=20n}
C {lab_pin.sym} 590 2340 0 0 {name=l225 lab=s1}
C {lab_pin.sym} 630 2310 0 1 {name=l226 lab=tn1}
C {lab_pin.sym} 630 2340 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 630 2370 0 1 {name=l228 lab=vss}
C {nmos_rvt.sym} 780 2340 0 0 {name=N58 nfin=1 l=20n}
C {lab_pin.sym} 760 2340 0 0 {name=l229 lab=t1}
C {lab_pin.sym} 800 2310 0 1 {name=l230 lab=tp1}
C {lab_pin.sym} 800 2340 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 800 2370 0 1 {name=l232 lab=vss}
C {pmos_rvt.sym} 950 2340 0 0 {name=N59 nfin=1 l=20n}
C {lab_pin.sym} 930 2340 0 0 {name=l233 lab=t1}
C {lab_pin.sym} 970 2310 0 1 {name=l234 lab=tn1}
C {lab_pin.sym} 970 2340 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 970 2370 0 1 {name=l236 lab=vdd}
C {pmos_rvt.sym} 1120 2340 0 0 {name=N60 nfin=2 l=20n}
C {lab_pin.sym} 1100 2340 0 0 {name=l237 lab=t1}
C {lab_pin.sym} 1140 2310 0 1 {name=l238 lab=u1}
C {lab_pin.sym} 1140 2340 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1140 2370 0 1 {name=l240 lab=vdd}
C {nmos_rvt.sym} 1290 2340 0 0 {name=N61 nfin=2 l=20n}
C {lab_pin.sym} 1270 2340 0 0 {name=l241 lab=t1}
C {lab_pin.sym} 1310 2310 0 1 {name=l242 lab=u1}
C {lab_pin.sym} 1310 2340 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1310 2370 0 1 {name=l244 lab=vss}
T {tap 2} 60 2510 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2600 0 0 {name=N62 nfin=1 l=20n}
C {lab_pin.sym} 80 2600 0 0 {name=l245 lab=s2}
C {lab_pin.sym} 120 2570 0 1 {name=l246 lab=tp2}
C {lab_pin.sym} 120 2600 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 120 2630 0 1 {name=l248 lab=vdd}
C {pmos_rvt.sym} 270 2600 0 0 {name=N63 nfin=1 l=20n}
C {lab_pin.sym} 250 2600 0 0 {name=l249 lab=s2}
C {lab_pin.sym} 290 2570 0 1 {name=l250 lab=t2}
C {lab_pin.sym} 290 2600 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 290 2630 0 1 {name=l252 lab=tp2}
C {nmos_rvt.sym} 440 2600 0 0 {name=N64 nfin=1 l=20n}
C {lab_pin.sym} 420 2600 0 0 {name=l253 lab=s2}
C {lab_pin.sym} 460 2570 0 1 {name=l254 lab=t2}
C {lab_pin.sym} 460 2600 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 460 2630 0 1 {name=l256 lab=tn2}
C {nmos_rvt.sym} 610 2600 0 0 {name=N65 nfin=1 l=20n}
C {lab_pin.sym} 590 2600 0 0 {name=l257 lab=s2}
C {lab_pin.sym} 630 2570 0 1 {name=l258 lab=tn2}
C {lab_pin.sym} 630 2600 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 630 2630 0 1 {name=l260 lab=vss}
C {nmos_rvt.sym} 780 2600 0 0 {name=N66 nfin=1 l=20n}
C {lab_pin.sym} 760 2600 0 0 {name=l261 lab=t2}
C {lab_pin.sym} 800 2570 0 1 {name=l262 lab=tp2}
C {lab_pin.sym} 800 2600 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 800 2630 0 1 {name=l264 lab=vss}
C {pmos_rvt.sym} 950 2600 0 0 {name=N67 nfin=1 l=20n}
C {lab_pin.sym} 930 2600 0 0 {name=l265 lab=t2}
C {lab_pin.sym} 970 2570 0 1 {name=l266 lab=tn2}
C {lab_pin.sym} 970 2600 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 970 2630 0 1 {name=l268 lab=vdd}
C {pmos_rvt.sym} 1120 2600 0 0 {name=N68 nfin=2 l=20n}
C {lab_pin.sym} 1100 2600 0 0 {name=l269 lab=t2}
C {lab_pin.sym} 1140 2570 0 1 {name=l270 lab=u2}
C {lab_pin.sym} 1140 2600 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1140 2630 0 1 {name=l272 lab=vdd}
C {nmos_rvt.sym} 1290 2600 0 0 {name=N69 nfin=2 l=20n}
C {lab_pin.sym} 1270 2600 0 0 {name=l273 lab=t2}
C {lab_pin.sym} 1310 2570 0 1 {name=l274 lab=u2}
C {lab_pin.sym} 1310 2600 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1310 2630 0 1 {name=l276 lab=vss}
T {tap 3} 60 2770 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2860 0 0 {name=N70 nfin=1 l=20n}
C {lab_pin.sym} 80 2860 0 0 {name=l277 lab=s3}
C {lab_pin.sym} 120 2830 0 1 {name=l278 lab=tp3}
C {lab_pin.sym} 120 2860 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 120 2890 0 1 {name=l280 lab=vdd}
C {pmos_rvt.sym} 270 2860 0 0 {name=N71 nfin=1 l=20n}
C {lab_pin.sym} 250 2860 0 0 {name=l281 lab=s3}
C {lab_pin.sym} 290 2830 0 1 {name=l282 lab=t3}
C {lab_pin.sym} 290 2860 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 290 2890 0 1 {name=l284 lab=tp3}
C {nmos_rvt.sym} 440 2860 0 0 {name=N72 nfin=1 l=20n}
C {lab_pin.sym} 420 2860 0 0 {name=l285 lab=s3}
C {lab_pin.sym} 460 2830 0 1 {name=l286 lab=t3}
C {lab_pin.sym} 460 2860 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 460 2890 0 1 {name=l288 lab=tn3}
C {nmos_rvt.sym} 610 2860 0 0 {name=N73 nfin=1 l=20n}
C {lab_pin.sym} 590 2860 0 0 {name=l289 lab=s3}
C {lab_pin.sym} 630 2830 0 1 {name=l290 lab=tn3}
C {lab_pin.sym} 630 2860 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 630 2890 0 1 {name=l292 lab=vss}
C {nmos_rvt.sym} 780 2860 0 0 {name=N74 nfin=1 l=20n}
C {lab_pin.sym} 760 2860 0 0 {name=l293 lab=t3}
C {lab_pin.sym} 800 2830 0 1 {name=l294 lab=tp3}
C {lab_pin.sym} 800 2860 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 800 2890 0 1 {name=l296 lab=vss}
C {pmos_rvt.sym} 950 2860 0 0 {name=N75 nfin=1 l=20n}
C {lab_pin.sym} 930 2860 0 0 {name=l297 lab=t3}
C {lab_pin.sym} 970 2830 0 1 {name=l298 lab=tn3}
C {lab_pin.sym} 970 2860 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 970 2890 0 1 {name=l300 lab=vdd}
C {pmos_rvt.sym} 1120 2860 0 0 {name=N76 nfin=2 l=20n}
C {lab_pin.sym} 1100 2860 0 0 {name=l301 lab=t3}
C {lab_pin.sym} 1140 2830 0 1 {name=l302 lab=u3}
C {lab_pin.sym} 1140 2860 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1140 2890 0 1 {name=l304 lab=vdd}
C {nmos_rvt.sym} 1290 2860 0 0 {name=N77 nfin=2 l=20n}
C {lab_pin.sym} 1270 2860 0 0 {name=l305 lab=t3}
C {lab_pin.sym} 1310 2830 0 1 {name=l306 lab=u3}
C {lab_pin.sym} 1310 2860 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1310 2890 0 1 {name=l308 lab=vss}
T {tap 4} 60 3030 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 3120 0 0 {name=N78 nfin=1 l=20n}
C {lab_pin.sym} 80 3120 0 0 {name=l309 lab=s4}
C {lab_pin.sym} 120 3090 0 1 {name=l310 lab=tp4}
C {lab_pin.sym} 120 3120 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 120 3150 0 1 {name=l312 lab=vdd}
C {pmos_rvt.sym} 270 3120 0 0 {name=N79 nfin=1 l=20n}
C {lab_pin.sym} 250 3120 0 0 {name=l313 lab=s4}
C {lab_pin.sym} 290 3090 0 1 {name=l314 lab=t4}
C {lab_pin.sym} 290 3120 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 290 3150 0 1 {name=l316 lab=tp4}
C {nmos_rvt.sym} 440 3120 0 0 {name=N80 nfin=1 l=20n}
C {lab_pin.sym} 420 3120 0 0 {name=l317 lab=s4}
C {lab_pin.sym} 460 3090 0 1 {name=l318 lab=t4}
C {lab_pin.sym} 460 3120 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 460 3150 0 1 {name=l320 lab=tn4}
C {nmos_rvt.sym} 610 3120 0 0 {name=N81 nfin=1 l=20n}
C {lab_pin.sym} 590 3120 0 0 {name=l321 lab=s4}
C {lab_pin.sym} 630 3090 0 1 {name=l322 lab=tn4}
C {lab_pin.sym} 630 3120 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 630 3150 0 1 {name=l324 lab=vss}
C {nmos_rvt.sym} 780 3120 0 0 {name=N82 nfin=1 l=20n}
C {lab_pin.sym} 760 3120 0 0 {name=l325 lab=t4}
C {lab_pin.sym} 800 3090 0 1 {name=l326 lab=tp4}
C {lab_pin.sym} 800 3120 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 800 3150 0 1 {name=l328 lab=vss}
C {pmos_rvt.sym} 950 3120 0 0 {name=N83 nfin=1 l=20n}
C {lab_pin.sym} 930 3120 0 0 {name=l329 lab=t4}
C {lab_pin.sym} 970 3090 0 1 {name=l330 lab=tn4}
C {lab_pin.sym} 970 3120 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 970 3150 0 1 {name=l332 lab=vdd}
C {pmos_rvt.sym} 1120 3120 0 0 {name=N84 nfin=2 l=20n}
C {lab_pin.sym} 1100 3120 0 0 {name=l333 lab=t4}
C {lab_pin.sym} 1140 3090 0 1 {name=l334 lab=u4}
C {lab_pin.sym} 1140 3120 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 1140 3150 0 1 {name=l336 lab=vdd}
C {nmos_rvt.sym} 1290 3120 0 0 {name=N85 nfin=2 l=20n}
C {lab_pin.sym} 1270 3120 0 0 {name=l337 lab=t4}
C {lab_pin.sym} 1310 3090 0 1 {name=l338 lab=u4}
C {lab_pin.sym} 1310 3120 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1310 3150 0 1 {name=l340 lab=vss}
T {tap 5} 60 3290 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 3380 0 0 {name=N86 nfin=1 l=20n}
C {lab_pin.sym} 80 3380 0 0 {name=l341 lab=s5}
C {lab_pin.sym} 120 3350 0 1 {name=l342 lab=tp5}
C {lab_pin.sym} 120 3380 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 120 3410 0 1 {name=l344 lab=vdd}
C {pmos_rvt.sym} 270 3380 0 0 {name=N87 nfin=1 l=20n}
C {lab_pin.sym} 250 3380 0 0 {name=l345 lab=s5}
C {lab_pin.sym} 290 3350 0 1 {name=l346 lab=t5}
C {lab_pin.sym} 290 3380 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 290 3410 0 1 {name=l348 lab=tp5}
C {nmos_rvt.sym} 440 3380 0 0 {name=N88 nfin=1 l=20n}
C {lab_pin.sym} 420 3380 0 0 {name=l349 lab=s5}
C {lab_pin.sym} 460 3350 0 1 {name=l350 lab=t5}
C {lab_pin.sym} 460 3380 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 460 3410 0 1 {name=l352 lab=tn5}
C {nmos_rvt.sym} 610 3380 0 0 {name=N89 nfin=1 l=20n}
C {lab_pin.sym} 590 3380 0 0 {name=l353 lab=s5}
C {lab_pin.sym} 630 3350 0 1 {name=l354 lab=tn5}
C {lab_pin.sym} 630 3380 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 630 3410 0 1 {name=l356 lab=vss}
C {nmos_rvt.sym} 780 3380 0 0 {name=N90 nfin=1 l=20n}
C {lab_pin.sym} 760 3380 0 0 {name=l357 lab=t5}
C {lab_pin.sym} 800 3350 0 1 {name=l358 lab=tp5}
C {lab_pin.sym} 800 3380 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 800 3410 0 1 {name=l360 lab=vss}
C {pmos_rvt.sym} 950 3380 0 0 {name=N91 nfin=1 l=20n}
C {lab_pin.sym} 930 3380 0 0 {name=l361 lab=t5}
C {lab_pin.sym} 970 3350 0 1 {name=l362 lab=tn5}
C {lab_pin.sym} 970 3380 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 970 3410 0 1 {name=l364 lab=vdd}
C {pmos_rvt.sym} 1120 3380 0 0 {name=N92 nfin=2 l=20n}
C {lab_pin.sym} 1100 3380 0 0 {name=l365 lab=t5}
C {lab_pin.sym} 1140 3350 0 1 {name=l366 lab=u5}
C {lab_pin.sym} 1140 3380 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 1140 3410 0 1 {name=l368 lab=vdd}
C {nmos_rvt.sym} 1290 3380 0 0 {name=N93 nfin=2 l=20n}
C {lab_pin.sym} 1270 3380 0 0 {name=l369 lab=t5}
C {lab_pin.sym} 1310 3350 0 1 {name=l370 lab=u5}
C {lab_pin.sym} 1310 3380 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1310 3410 0 1 {name=l372 lab=vss}
T {tap 6} 60 3550 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 3640 0 0 {name=N94 nfin=1 l=20n}
C {lab_pin.sym} 80 3640 0 0 {name=l373 lab=s6}
C {lab_pin.sym} 120 3610 0 1 {name=l374 lab=tp6}
C {lab_pin.sym} 120 3640 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 120 3670 0 1 {name=l376 lab=vdd}
C {pmos_rvt.sym} 270 3640 0 0 {name=N95 nfin=1 l=20n}
C {lab_pin.sym} 250 3640 0 0 {name=l377 lab=s6}
C {lab_pin.sym} 290 3610 0 1 {name=l378 lab=t6}
C {lab_pin.sym} 290 3640 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 290 3670 0 1 {name=l380 lab=tp6}
C {nmos_rvt.sym} 440 3640 0 0 {name=N96 nfin=1 l=20n}
C {lab_pin.sym} 420 3640 0 0 {name=l381 lab=s6}
C {lab_pin.sym} 460 3610 0 1 {name=l382 lab=t6}
C {lab_pin.sym} 460 3640 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 460 3670 0 1 {name=l384 lab=tn6}
C {nmos_rvt.sym} 610 3640 0 0 {name=N97 nfin=1 l=20n}
C {lab_pin.sym} 590 3640 0 0 {name=l385 lab=s6}
C {lab_pin.sym} 630 3610 0 1 {name=l386 lab=tn6}
C {lab_pin.sym} 630 3640 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 630 3670 0 1 {name=l388 lab=vss}
C {nmos_rvt.sym} 780 3640 0 0 {name=N98 nfin=1 l=20n}
C {lab_pin.sym} 760 3640 0 0 {name=l389 lab=t6}
C {lab_pin.sym} 800 3610 0 1 {name=l390 lab=tp6}
C {lab_pin.sym} 800 3640 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 800 3670 0 1 {name=l392 lab=vss}
C {pmos_rvt.sym} 950 3640 0 0 {name=N99 nfin=1 l=20n}
C {lab_pin.sym} 930 3640 0 0 {name=l393 lab=t6}
C {lab_pin.sym} 970 3610 0 1 {name=l394 lab=tn6}
C {lab_pin.sym} 970 3640 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 970 3670 0 1 {name=l396 lab=vdd}
C {pmos_rvt.sym} 1120 3640 0 0 {name=N100 nfin=2 l=20n}
C {lab_pin.sym} 1100 3640 0 0 {name=l397 lab=t6}
C {lab_pin.sym} 1140 3610 0 1 {name=l398 lab=u6}
C {lab_pin.sym} 1140 3640 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 1140 3670 0 1 {name=l400 lab=vdd}
C {nmos_rvt.sym} 1290 3640 0 0 {name=N101 nfin=2 l=20n}
C {lab_pin.sym} 1270 3640 0 0 {name=l401 lab=t6}
C {lab_pin.sym} 1310 3610 0 1 {name=l402 lab=u6}
C {lab_pin.sym} 1310 3640 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 1310 3670 0 1 {name=l404 lab=vss}
T {second polarity for the falling-edge counter} 60 3810 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 3900 0 0 {name=N102 nfin=2 l=20n}
C {lab_pin.sym} 80 3900 0 0 {name=l405 lab=tick_p}
C {lab_pin.sym} 120 3870 0 1 {name=l406 lab=tick_n}
C {lab_pin.sym} 120 3900 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 120 3930 0 1 {name=l408 lab=vdd}
C {nmos_rvt.sym} 270 3900 0 0 {name=N103 nfin=2 l=20n}
C {lab_pin.sym} 250 3900 0 0 {name=l409 lab=tick_p}
C {lab_pin.sym} 290 3870 0 1 {name=l410 lab=tick_n}
C {lab_pin.sym} 290 3900 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 290 3930 0 1 {name=l412 lab=vss}
T {wire loads} 60 4070 0 0 0.2 0.2 {}
C {capa.sym} 100 4160 0 0 {name=Cwb m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 4130 0 1 {name=l413 lab=wb}
C {lab_pin.sym} 100 4190 0 1 {name=l414 lab=vss}
C {capa.sym} 210 4160 0 0 {name=Crun_p m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 210 4130 0 1 {name=l415 lab=run_p}
C {lab_pin.sym} 210 4190 0 1 {name=l416 lab=vss}
C {capa.sym} 320 4160 0 0 {name=Cwnb m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 4130 0 1 {name=l417 lab=wnb}
C {lab_pin.sym} 320 4190 0 1 {name=l418 lab=vss}
C {capa.sym} 430 4160 0 0 {name=Crun_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 430 4130 0 1 {name=l419 lab=run_n}
C {lab_pin.sym} 430 4190 0 1 {name=l420 lab=vss}
C {capa.sym} 540 4160 0 0 {name=Crst_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 4130 0 1 {name=l421 lab=rst_n}
C {lab_pin.sym} 540 4190 0 1 {name=l422 lab=vss}
C {capa.sym} 650 4160 0 0 {name=Cs0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 650 4130 0 1 {name=l423 lab=s0}
C {lab_pin.sym} 650 4190 0 1 {name=l424 lab=vss}
C {capa.sym} 760 4160 0 0 {name=Cs1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 4130 0 1 {name=l425 lab=s1}
C {lab_pin.sym} 760 4190 0 1 {name=l426 lab=vss}
C {capa.sym} 870 4160 0 0 {name=Cs2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 870 4130 0 1 {name=l427 lab=s2}
C {lab_pin.sym} 870 4190 0 1 {name=l428 lab=vss}
C {capa.sym} 980 4160 0 0 {name=Cs3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 4130 0 1 {name=l429 lab=s3}
C {lab_pin.sym} 980 4190 0 1 {name=l430 lab=vss}
C {capa.sym} 1090 4160 0 0 {name=Cs4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1090 4130 0 1 {name=l431 lab=s4}
C {lab_pin.sym} 1090 4190 0 1 {name=l432 lab=vss}
C {capa.sym} 1200 4160 0 0 {name=Cs5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 4130 0 1 {name=l433 lab=s5}
C {lab_pin.sym} 1200 4190 0 1 {name=l434 lab=vss}
C {capa.sym} 1310 4160 0 0 {name=Cs6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1310 4130 0 1 {name=l435 lab=s6}
C {lab_pin.sym} 1310 4190 0 1 {name=l436 lab=vss}
C {capa.sym} 1420 4160 0 0 {name=Chp0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1420 4130 0 1 {name=l437 lab=hp0}
C {lab_pin.sym} 1420 4190 0 1 {name=l438 lab=vss}
C {capa.sym} 1530 4160 0 0 {name=Chp1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1530 4130 0 1 {name=l439 lab=hp1}
C {lab_pin.sym} 1530 4190 0 1 {name=l440 lab=vss}
C {capa.sym} 1640 4160 0 0 {name=Chp2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1640 4130 0 1 {name=l441 lab=hp2}
C {lab_pin.sym} 1640 4190 0 1 {name=l442 lab=vss}
C {capa.sym} 1750 4160 0 0 {name=Chp3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1750 4130 0 1 {name=l443 lab=hp3}
C {lab_pin.sym} 1750 4190 0 1 {name=l444 lab=vss}
C {capa.sym} 1860 4160 0 0 {name=Chp4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1860 4130 0 1 {name=l445 lab=hp4}
C {lab_pin.sym} 1860 4190 0 1 {name=l446 lab=vss}
C {capa.sym} 1970 4160 0 0 {name=Chp5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1970 4130 0 1 {name=l447 lab=hp5}
C {lab_pin.sym} 1970 4190 0 1 {name=l448 lab=vss}
C {capa.sym} 2080 4160 0 0 {name=Chp6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2080 4130 0 1 {name=l449 lab=hp6}
C {lab_pin.sym} 2080 4190 0 1 {name=l450 lab=vss}
C {capa.sym} 2190 4160 0 0 {name=Chn0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2190 4130 0 1 {name=l451 lab=hn0}
C {lab_pin.sym} 2190 4190 0 1 {name=l452 lab=vss}
C {capa.sym} 2300 4160 0 0 {name=Chn1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2300 4130 0 1 {name=l453 lab=hn1}
C {lab_pin.sym} 2300 4190 0 1 {name=l454 lab=vss}
C {capa.sym} 2410 4160 0 0 {name=Chn2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2410 4130 0 1 {name=l455 lab=hn2}
C {lab_pin.sym} 2410 4190 0 1 {name=l456 lab=vss}
C {capa.sym} 2520 4160 0 0 {name=Chn3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2520 4130 0 1 {name=l457 lab=hn3}
C {lab_pin.sym} 2520 4190 0 1 {name=l458 lab=vss}
C {capa.sym} 2630 4160 0 0 {name=Chn4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2630 4130 0 1 {name=l459 lab=hn4}
C {lab_pin.sym} 2630 4190 0 1 {name=l460 lab=vss}
C {capa.sym} 2740 4160 0 0 {name=Chn5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2740 4130 0 1 {name=l461 lab=hn5}
C {lab_pin.sym} 2740 4190 0 1 {name=l462 lab=vss}
C {capa.sym} 2850 4160 0 0 {name=Chn6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2850 4130 0 1 {name=l463 lab=hn6}
C {lab_pin.sym} 2850 4190 0 1 {name=l464 lab=vss}
C {capa.sym} 2960 4160 0 0 {name=Ct0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2960 4130 0 1 {name=l465 lab=t0}
C {lab_pin.sym} 2960 4190 0 1 {name=l466 lab=vss}
C {capa.sym} 3070 4160 0 0 {name=Ct1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3070 4130 0 1 {name=l467 lab=t1}
C {lab_pin.sym} 3070 4190 0 1 {name=l468 lab=vss}
C {capa.sym} 3180 4160 0 0 {name=Ct2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3180 4130 0 1 {name=l469 lab=t2}
C {lab_pin.sym} 3180 4190 0 1 {name=l470 lab=vss}
C {capa.sym} 3290 4160 0 0 {name=Ct3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3290 4130 0 1 {name=l471 lab=t3}
C {lab_pin.sym} 3290 4190 0 1 {name=l472 lab=vss}
C {capa.sym} 3400 4160 0 0 {name=Ct4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3400 4130 0 1 {name=l473 lab=t4}
C {lab_pin.sym} 3400 4190 0 1 {name=l474 lab=vss}
C {capa.sym} 3510 4160 0 0 {name=Ct5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3510 4130 0 1 {name=l475 lab=t5}
C {lab_pin.sym} 3510 4190 0 1 {name=l476 lab=vss}
C {capa.sym} 3620 4160 0 0 {name=Ct6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3620 4130 0 1 {name=l477 lab=t6}
C {lab_pin.sym} 3620 4190 0 1 {name=l478 lab=vss}
C {capa.sym} 3730 4160 0 0 {name=Ctp0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3730 4130 0 1 {name=l479 lab=tp0}
C {lab_pin.sym} 3730 4190 0 1 {name=l480 lab=vss}
C {capa.sym} 3840 4160 0 0 {name=Ctp1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3840 4130 0 1 {name=l481 lab=tp1}
C {lab_pin.sym} 3840 4190 0 1 {name=l482 lab=vss}
C {capa.sym} 3950 4160 0 0 {name=Ctp2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3950 4130 0 1 {name=l483 lab=tp2}
C {lab_pin.sym} 3950 4190 0 1 {name=l484 lab=vss}
C {capa.sym} 4060 4160 0 0 {name=Ctp3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4060 4130 0 1 {name=l485 lab=tp3}
C {lab_pin.sym} 4060 4190 0 1 {name=l486 lab=vss}
C {capa.sym} 4170 4160 0 0 {name=Ctp4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4170 4130 0 1 {name=l487 lab=tp4}
C {lab_pin.sym} 4170 4190 0 1 {name=l488 lab=vss}
C {capa.sym} 4280 4160 0 0 {name=Ctp5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4280 4130 0 1 {name=l489 lab=tp5}
C {lab_pin.sym} 4280 4190 0 1 {name=l490 lab=vss}
C {capa.sym} 4390 4160 0 0 {name=Ctp6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4390 4130 0 1 {name=l491 lab=tp6}
C {lab_pin.sym} 4390 4190 0 1 {name=l492 lab=vss}
C {capa.sym} 4500 4160 0 0 {name=Ctn0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4500 4130 0 1 {name=l493 lab=tn0}
C {lab_pin.sym} 4500 4190 0 1 {name=l494 lab=vss}
C {capa.sym} 4610 4160 0 0 {name=Ctn1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4610 4130 0 1 {name=l495 lab=tn1}
C {lab_pin.sym} 4610 4190 0 1 {name=l496 lab=vss}
C {capa.sym} 4720 4160 0 0 {name=Ctn2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4720 4130 0 1 {name=l497 lab=tn2}
C {lab_pin.sym} 4720 4190 0 1 {name=l498 lab=vss}
C {capa.sym} 4830 4160 0 0 {name=Ctn3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4830 4130 0 1 {name=l499 lab=tn3}
C {lab_pin.sym} 4830 4190 0 1 {name=l500 lab=vss}
C {capa.sym} 4940 4160 0 0 {name=Ctn4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4940 4130 0 1 {name=l501 lab=tn4}
C {lab_pin.sym} 4940 4190 0 1 {name=l502 lab=vss}
C {capa.sym} 5050 4160 0 0 {name=Ctn5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5050 4130 0 1 {name=l503 lab=tn5}
C {lab_pin.sym} 5050 4190 0 1 {name=l504 lab=vss}
C {capa.sym} 5160 4160 0 0 {name=Ctn6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5160 4130 0 1 {name=l505 lab=tn6}
C {lab_pin.sym} 5160 4190 0 1 {name=l506 lab=vss}
C {capa.sym} 5270 4160 0 0 {name=Ctick_p m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5270 4130 0 1 {name=l507 lab=tick_p}
C {lab_pin.sym} 5270 4190 0 1 {name=l508 lab=vss}
C {capa.sym} 5380 4160 0 0 {name=Ctick_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5380 4130 0 1 {name=l509 lab=tick_n}
C {lab_pin.sym} 5380 4190 0 1 {name=l510 lab=vss}
C {capa.sym} 5490 4160 0 0 {name=Cu1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5490 4130 0 1 {name=l511 lab=u1}
C {lab_pin.sym} 5490 4190 0 1 {name=l512 lab=vss}
C {capa.sym} 5600 4160 0 0 {name=Cu2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5600 4130 0 1 {name=l513 lab=u2}
C {lab_pin.sym} 5600 4190 0 1 {name=l514 lab=vss}
C {capa.sym} 5710 4160 0 0 {name=Cu3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5710 4130 0 1 {name=l515 lab=u3}
C {lab_pin.sym} 5710 4190 0 1 {name=l516 lab=vss}
C {capa.sym} 5820 4160 0 0 {name=Cu4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5820 4130 0 1 {name=l517 lab=u4}
C {lab_pin.sym} 5820 4190 0 1 {name=l518 lab=vss}
C {capa.sym} 5930 4160 0 0 {name=Cu5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 5930 4130 0 1 {name=l519 lab=u5}
C {lab_pin.sym} 5930 4190 0 1 {name=l520 lab=vss}
C {capa.sym} 6040 4160 0 0 {name=Cu6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 6040 4130 0 1 {name=l521 lab=u6}
C {lab_pin.sym} 6040 4190 0 1 {name=l522 lab=vss}
