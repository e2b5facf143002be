v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=div}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 120 0 0 {name=p4 lab=trim}
C {ipin.sym} -200 160 0 0 {name=p5 lab=rst}
C {opin.sym} -100 200 0 0 {name=p6 lab=win}
C {opin.sym} -100 240 0 0 {name=p7 lab=win_n}
C {opin.sym} -100 280 0 0 {name=p8 lab=sign}
C {opin.sym} -100 320 0 0 {name=p9 lab=busy}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vss}
T {control: the phase flops run only when enabled, out of reset and out of trim; the trim toggle only in trim} 60 -90 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=Nenbp nfin=1 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=en_n}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 270 0 0 0 {name=Nenbn nfin=1 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=en_n}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 440 0 0 0 {name=Ntrimbp nfin=1 l=20n}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=trim}
C {lab_pin.sym} 460 -30 0 1 {name=l10 lab=trim_n}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 30 0 1 {name=l12 lab=vdd}
C {nmos_rvt.sym} 610 0 0 0 {name=Ntrimbn nfin=1 l=20n}
C {lab_pin.sym} 590 0 0 0 {name=l13 lab=trim}
C {lab_pin.sym} 630 -30 0 1 {name=l14 lab=trim_n}
C {lab_pin.sym} 630 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 630 30 0 1 {name=l16 lab=vss}
C {pmos_rvt.sym} 780 0 0 0 {name=Nholdp1 nfin=1 l=20n}
C {lab_pin.sym} 760 0 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 800 -30 0 1 {name=l18 lab=hold1}
C {lab_pin.sym} 800 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=vdd}
C {pmos_rvt.sym} 950 0 0 0 {name=Nholdp2 nfin=1 l=20n}
C {lab_pin.sym} 930 0 0 0 {name=l21 lab=trim}
C {lab_pin.sym} 970 -30 0 1 {name=l22 lab=hold2}
C {lab_pin.sym} 970 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 970 30 0 1 {name=l24 lab=hold1}
C {pmos_rvt.sym} 1120 0 0 0 {name=Nholdp3 nfin=1 l=20n}
C {lab_pin.sym} 1100 0 0 0 {name=l25 lab=en_n}
C {lab_pin.sym} 1140 -30 0 1 {name=l26 lab=run}
C {lab_pin.sym} 1140 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1140 30 0 1 {name=l28 lab=hold2}
C {nmos_rvt.sym} 1290 0 0 0 {name=Nholdn1 nfin=1 l=20n}
C {lab_pin.sym} 1270 0 0 0 {name=l29 lab=rst}
C {lab_pin.sym} 1310 -30 0 1 {name=l30 lab=run}
C {lab_pin.sym} 1310 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1310 30 0 1 {name=l32 lab=vss}
C {nmos_rvt.sym} 1460 0 0 0 {name=Nholdn2 nfin=1 l=20n}
C {lab_pin.sym} 1440 0 0 0 {name=l33 lab=trim}
C {lab_pin.sym} 1480 -30 0 1 {name=l34 lab=run}
C {lab_pin.sym} 1480 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1480 30 0 1 {name=l36 lab=vss}
C {nmos_rvt.sym} 1630 0 0 0 {name=Nholdn3 nfin=1 l=20n}
C {lab_pin.sym} 1610 0 0 0 {name=l37 lab=en_n}
C {lab_pin.sym} 1650 -30 0 1 {name=l38 lab=run}
C {lab_pin.sym} 1650 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1650 30 0 1 {name=l40 lab=vss}
C {pmos_rvt.sym} 1800 0 0 0 {name=Nholdp nfin=1 l=20n}
C {lab_pin.sym} 1780 0 0 0 {name=l41 lab=run}
C {lab_pin.sym} 1820 -30 0 1 {name=l42 lab=hold}
C {lab_pin.sym} 1820 0 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l44 lab=vdd}
C {nmos_rvt.sym} 1970 0 0 0 {name=Nholdn nfin=1 l=20n}
C {lab_pin.sym} 1950 0 0 0 {name=l45 lab=run}
C {lab_pin.sym} 1990 -30 0 1 {name=l46 lab=hold}
C {lab_pin.sym} 1990 0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1990 30 0 1 {name=l48 lab=vss}
T {trim toggle control: reset unless trim is set} 60 170 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 260 0 0 {name=Ntogp1 nfin=1 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l49 lab=rst}
C {lab_pin.sym} 120 230 0 1 {name=l50 lab=tog1}
C {lab_pin.sym} 120 260 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 290 0 1 {name=l52 lab=vdd}
C {pmos_rvt.sym} 270 260 0 0 {name=Ntogp2 nfin=1 l=20n}
C {lab_pin.sym} 250 260 0 0 {name=l53 lab=trim_n}
C {lab_pin.sym} 290 230 0 1 {name=l54 lab=tog2}
C {lab_pin.sym} 290 260 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 290 290 0 1 {name=l56 lab=tog1}
C {pmos_rvt.sym} 440 260 0 0 {name=Ntogp3 nfin=1 l=20n}
C {lab_pin.sym} 420 260 0 0 {name=l57 lab=en_n}
C {lab_pin.sym} 460 230 0 1 {name=l58 lab=tog_run}
C {lab_pin.sym} 460 260 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 460 290 0 1 {name=l60 lab=tog2}
C {nmos_rvt.sym} 610 260 0 0 {name=Ntogn1 nfin=1 l=20n}
C {lab_pin.sym} 590 260 0 0 {name=l61 lab=rst}
C {lab_pin.sym} 630 230 0 1 {name=l62 lab=tog_run}
C {lab_pin.sym} 630 260 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 630 290 0 1 {name=l64 lab=vss}
C {nmos_rvt.sym} 780 260 0 0 {name=Ntogn2 nfin=1 l=20n}
C {lab_pin.sym} 760 260 0 0 {name=l65 lab=trim_n}
C {lab_pin.sym} 800 230 0 1 {name=l66 lab=tog_run}
C {lab_pin.sym} 800 260 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 800 290 0 1 {name=l68 lab=vss}
C {nmos_rvt.sym} 950 260 0 0 {name=Ntogn3 nfin=1 l=20n}
C {lab_pin.sym} 930 260 0 0 {name=l69 lab=en_n}
C {lab_pin.sym} 970 230 0 1 {name=l70 lab=tog_run}
C {lab_pin.sym} 970 260 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 970 290 0 1 {name=l72 lab=vss}
C {pmos_rvt.sym} 1120 260 0 0 {name=Ntogrp nfin=1 l=20n}
C {lab_pin.sym} 1100 260 0 0 {name=l73 lab=tog_run}
C {lab_pin.sym} 1140 230 0 1 {name=l74 lab=tog_rst}
C {lab_pin.sym} 1140 260 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1140 290 0 1 {name=l76 lab=vdd}
C {nmos_rvt.sym} 1290 260 0 0 {name=Ntogrn nfin=1 l=20n}
C {lab_pin.sym} 1270 260 0 0 {name=l77 lab=tog_run}
C {lab_pin.sym} 1310 230 0 1 {name=l78 lab=tog_rst}
C {lab_pin.sym} 1310 260 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1310 290 0 1 {name=l80 lab=vss}
T {phase flops: UP on REF, DN on DIV, both cleared by clear} 60 430 0 0 0.2 0.2 {}
C {reset_flop.sym} 180 520 0 0 {name=up}
C {lab_pin.sym} 100 500 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 100 520 0 0 {name=l82 lab=ref}
C {lab_pin.sym} 100 540 0 0 {name=l83 lab=clear}
C {lab_pin.sym} 260 500 0 1 {name=l84 lab=up}
C {lab_pin.sym} 260 520 0 1 {name=l85 lab=up_n}
C {lab_pin.sym} 180 460 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 180 580 0 1 {name=l87 lab=vss}
C {reset_flop.sym} 480 520 0 0 {name=dn}
C {lab_pin.sym} 400 500 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 400 520 0 0 {name=l89 lab=div}
C {lab_pin.sym} 400 540 0 0 {name=l90 lab=clear}
C {lab_pin.sym} 560 500 0 1 {name=l91 lab=dn}
C {lab_pin.sym} 560 520 0 1 {name=l92 lab=dn_n}
C {lab_pin.sym} 480 460 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 480 580 0 1 {name=l94 lab=vss}
T {reset delay: NAND, four 1-fin inverters each loaded by 1f and a NAND, for at least 40 ps at ff_cold, so both flops always reach a full level} 60 690 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 780 0 0 {name=Nbothpu nfin=1 l=20n}
C {lab_pin.sym} 80 780 0 0 {name=l95 lab=up}
C {lab_pin.sym} 120 750 0 1 {name=l96 lab=both_n}
C {lab_pin.sym} 120 780 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 120 810 0 1 {name=l98 lab=vdd}
C {pmos_rvt.sym} 270 780 0 0 {name=Nbothpd nfin=1 l=20n}
C {lab_pin.sym} 250 780 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 290 750 0 1 {name=l100 lab=both_n}
C {lab_pin.sym} 290 780 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 290 810 0 1 {name=l102 lab=vdd}
C {nmos_rvt.sym} 440 780 0 0 {name=Nbothnu nfin=1 l=20n}
C {lab_pin.sym} 420 780 0 0 {name=l103 lab=up}
C {lab_pin.sym} 460 750 0 1 {name=l104 lab=both_n}
C {lab_pin.sym} 460 780 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 460 810 0 1 {name=l106 lab=bothx}
C {nmos_rvt.sym} 610 780 0 0 {name=Nbothnd nfin=1 l=20n}
C {lab_pin.sym} 590 780 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 630 750 0 1 {name=l108 lab=bothx}
C {lab_pin.sym} 630 780 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 630 810 0 1 {name=l110 lab=vss}
C {pmos_rvt.sym} 780 780 0 0 {name=Ndelay1p nfin=1 l=20n}
C {lab_pin.sym} 760 780 0 0 {name=l111 lab=both_n}
C {lab_pin.sym} 800 750 0 1 {name=l112 lab=delay1}
C {lab_pin.sym} 800 780 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 800 810 0 1 {name=l114 lab=vdd}
C {nmos_rvt.sym} 950 780 0 0 {name=Ndelay1n nfin=1 l=20n}
C {lab_pin.sym} 930 780 0 0 {name=l115 lab=both_n}
C {lab_pin.sym} 970 750 0 1 {name=l116 lab=delay1}
C {lab_pin.sym} 970 780 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 970 810 0 1 {name=l118 lab=vss}
C {pmos_rvt.sym} 1120 780 0 0 {name=Ndelay2p nfin=1 l=20n}
C {lab_pin.sym} 1100 780 0 0 {name=l119 lab=delay1}
C {lab_pin.sym} 1140 750 0 1 {name=l120 lab=delay2}
C {lab_pin.sym} 1140 780 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1140 810 0 1 {name=l122 lab=vdd}
C {nmos_rvt.sym} 1290 780 0 0 {name=Ndelay2n nfin=1 l=20n}
C {lab_pin.sym} 1270 780 0 0 {name=l123 lab=delay1}
C {lab_pin.sym} 1310 750 0 1 {name=l124 lab=delay2}
C {lab_pin.sym} 1310 780 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1310 810 0 1 {name=l126 lab=vss}
C {pmos_rvt.sym} 1460 780 0 0 {name=Ndelay3p nfin=1 l=20n}
C {lab_pin.sym} 1440 780 0 0 {name=l127 lab=delay2}
C {lab_pin.sym} 1480 750 0 1 {name=l128 lab=delay3}
C {lab_pin.sym} 1480 780 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1480 810 0 1 {name=l130 lab=vdd}
C {nmos_rvt.sym} 1630 780 0 0 {name=Ndelay3n nfin=1 l=20n}
C {lab_pin.sym} 1610 780 0 0 {name=l131 lab=delay2}
C {lab_pin.sym} 1650 750 0 1 {name=l132 lab=delay3}
C {lab_pin.sym} 1650 780 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1650 810 0 1 {name=l134 lab=vss}
C {pmos_rvt.sym} 1800 780 0 0 {name=Ndelay4p nfin=1 l=20n}
C {lab_pin.sym} 1780 780 0 0 {name=l135 lab=delay3}
C {lab_pin.sym} 1820 750 0 1 {name=l136 lab=delay4}
C {lab_pin.sym} 1820 780 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1820 810 0 1 {name=l138 lab=vdd}
C {nmos_rvt.sym} 1970 780 0 0 {name=Ndelay4n nfin=1 l=20n}
C {lab_pin.sym} 1950 780 0 0 {name=l139 lab=delay3}
C {lab_pin.sym} 1990 750 0 1 {name=l140 lab=delay4}
C {lab_pin.sym} 1990 780 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1990 810 0 1 {name=l142 lab=vss}
C {capa.sym} 2140 780 0 0 {name=Cslow1 m=1 value="\{1f*cscale\}"}
C {lab_pin.sym} 2140 750 0 1 {name=l143 lab=delay1}
C {lab_pin.sym} 2140 810 0 1 {name=l144 lab=vss}
C {capa.sym} 2250 780 0 0 {name=Cslow2 m=1 value="\{1f*cscale\}"}
C {lab_pin.sym} 2250 750 0 1 {name=l145 lab=delay2}
C {lab_pin.sym} 2250 810 0 1 {name=l146 lab=vss}
C {capa.sym} 2360 780 0 0 {name=Cslow3 m=1 value="\{1f*cscale\}"}
C {lab_pin.sym} 2360 750 0 1 {name=l147 lab=delay3}
C {lab_pin.sym} 2360 810 0 1 {name=l148 lab=vss}
C {capa.sym} 2470 780 0 0 {name=Cslow4 m=1 value="\{1f*cscale\}"}
C {lab_pin.sym} 2470 750 0 1 {name=l149 lab=delay4}
C {lab_pin.sym} 2470 810 0 1 {name=l150 lab=vss}
T {clear: the delayed coincidence, or hold} 60 950 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1040 0 0 {name=Nclearpr nfin=1 l=20n}
C {lab_pin.sym} 80 1040 0 0 {name=l151 lab=run}
C {lab_pin.sym} 120 1010 0 1 {name=l152 lab=clear}
C {lab_pin.sym} 120 1040 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 120 1070 0 1 {name=l154 lab=vdd}
C {pmos_rvt.sym} 270 1040 0 0 {name=Nclearpd nfin=1 l=20n}
C {lab_pin.sym} 250 1040 0 0 {name=l155 lab=delay4}
C {lab_pin.sym} 290 1010 0 1 {name=l156 lab=clear}
C {lab_pin.sym} 290 1040 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 290 1070 0 1 {name=l158 lab=vdd}
C {nmos_rvt.sym} 440 1040 0 0 {name=Nclearnr nfin=1 l=20n}
C {lab_pin.sym} 420 1040 0 0 {name=l159 lab=run}
C {lab_pin.sym} 460 1010 0 1 {name=l160 lab=clear}
C {lab_pin.sym} 460 1040 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 460 1070 0 1 {name=l162 lab=clearx}
C {nmos_rvt.sym} 610 1040 0 0 {name=Nclearnd nfin=1 l=20n}
C {lab_pin.sym} 590 1040 0 0 {name=l163 lab=delay4}
C {lab_pin.sym} 630 1010 0 1 {name=l164 lab=clearx}
C {lab_pin.sym} 630 1040 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 630 1070 0 1 {name=l166 lab=vss}
T {trim window: a toggle on REF gives exactly one reference period every other period} 60 1210 0 0 0.2 0.2 {}
C {toggle_flop.sym} 180 1300 0 0 {name=trim_toggle}
C {lab_pin.sym} 100 1280 0 0 {name=l167 lab=ref}
C {lab_pin.sym} 100 1300 0 0 {name=l168 lab=tog_rst}
C {lab_pin.sym} 100 1320 0 0 {name=l169 lab=tog_run}
C {lab_pin.sym} 260 1280 0 1 {name=l170 lab=tq}
C {lab_pin.sym} 260 1300 0 1 {name=l171 lab=tq_n}
C {lab_pin.sym} 180 1240 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 180 1360 0 1 {name=l173 lab=vss}
T {sign: a mutual exclusion element on UP and DN grants the first edge, symmetric in its two NANDs. A flop that sampled DN on UP decided 18 to 40 ps away from zero, by its set-up time, and folded the transfer there} 60 1470 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1560 0 0 {name=Nmrpu nfin=1 l=20n}
C {lab_pin.sym} 80 1560 0 0 {name=lsg1 lab=up}
C {lab_pin.sym} 120 1530 0 1 {name=lsg2 lab=g_ref_n}
C {lab_pin.sym} 120 1560 0 1 {name=lsg3 lab=vdd}
C {lab_pin.sym} 120 1590 0 1 {name=lsg4 lab=vdd}
C {pmos_rvt.sym} 270 1560 0 0 {name=Nmrpx nfin=1 l=20n}
C {lab_pin.sym} 250 1560 0 0 {name=lsg5 lab=g_div_n}
C {lab_pin.sym} 290 1530 0 1 {name=lsg6 lab=g_ref_n}
C {lab_pin.sym} 290 1560 0 1 {name=lsg7 lab=vdd}
C {lab_pin.sym} 290 1590 0 1 {name=lsg8 lab=vdd}
C {nmos_rvt.sym} 440 1560 0 0 {name=Nmrnx nfin=1 l=20n}
C {lab_pin.sym} 420 1560 0 0 {name=lsg9 lab=g_div_n}
C {lab_pin.sym} 460 1530 0 1 {name=lsg10 lab=g_ref_n}
C {lab_pin.sym} 460 1560 0 1 {name=lsg11 lab=vss}
C {lab_pin.sym} 460 1590 0 1 {name=lsg12 lab=mr}
C {nmos_rvt.sym} 610 1560 0 0 {name=Nmrnu nfin=1 l=20n}
C {lab_pin.sym} 590 1560 0 0 {name=lsg13 lab=up}
C {lab_pin.sym} 630 1530 0 1 {name=lsg14 lab=mr}
C {lab_pin.sym} 630 1560 0 1 {name=lsg15 lab=vss}
C {lab_pin.sym} 630 1590 0 1 {name=lsg16 lab=vss}
C {pmos_rvt.sym} 780 1560 0 0 {name=Nmdpd nfin=1 l=20n}
C {lab_pin.sym} 760 1560 0 0 {name=lsg17 lab=dn}
C {lab_pin.sym} 800 1530 0 1 {name=lsg18 lab=g_div_n}
C {lab_pin.sym} 800 1560 0 1 {name=lsg19 lab=vdd}
C {lab_pin.sym} 800 1590 0 1 {name=lsg20 lab=vdd}
C {pmos_rvt.sym} 950 1560 0 0 {name=Nmdpx nfin=1 l=20n}
C {lab_pin.sym} 930 1560 0 0 {name=lsg21 lab=g_ref_n}
C {lab_pin.sym} 970 1530 0 1 {name=lsg22 lab=g_div_n}
C {lab_pin.sym} 970 1560 0 1 {name=lsg23 lab=vdd}
C {lab_pin.sym} 970 1590 0 1 {name=lsg24 lab=vdd}
C {nmos_rvt.sym} 1120 1560 0 0 {name=Nmdnx nfin=1 l=20n}
C {lab_pin.sym} 1100 1560 0 0 {name=lsg25 lab=g_ref_n}
C {lab_pin.sym} 1140 1530 0 1 {name=lsg26 lab=g_div_n}
C {lab_pin.sym} 1140 1560 0 1 {name=lsg27 lab=vss}
C {lab_pin.sym} 1140 1590 0 1 {name=lsg28 lab=md}
C {nmos_rvt.sym} 1290 1560 0 0 {name=Nmdnd nfin=1 l=20n}
C {lab_pin.sym} 1270 1560 0 0 {name=lsg29 lab=dn}
C {lab_pin.sym} 1310 1530 0 1 {name=lsg30 lab=md}
C {lab_pin.sym} 1310 1560 0 1 {name=lsg31 lab=vss}
C {lab_pin.sym} 1310 1590 0 1 {name=lsg32 lab=vss}
T {grants pass only while clear is low, because UP falling first during clear would grant DN} 1500 1470 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 1500 1560 0 0 {name=Nsrpc nfin=1 l=20n}
C {lab_pin.sym} 1480 1560 0 0 {name=lsg33 lab=clear}
C {lab_pin.sym} 1520 1530 0 1 {name=lsg34 lab=sr1}
C {lab_pin.sym} 1520 1560 0 1 {name=lsg35 lab=vdd}
C {lab_pin.sym} 1520 1590 0 1 {name=lsg36 lab=vdd}
C {pmos_rvt.sym} 1670 1560 0 0 {name=Nsrpg nfin=1 l=20n}
C {lab_pin.sym} 1650 1560 0 0 {name=lsg37 lab=g_ref_n}
C {lab_pin.sym} 1690 1530 0 1 {name=lsg38 lab=set_ref}
C {lab_pin.sym} 1690 1560 0 1 {name=lsg39 lab=vdd}
C {lab_pin.sym} 1690 1590 0 1 {name=lsg40 lab=sr1}
C {nmos_rvt.sym} 1840 1560 0 0 {name=Nsrng nfin=1 l=20n}
C {lab_pin.sym} 1820 1560 0 0 {name=lsg41 lab=g_ref_n}
C {lab_pin.sym} 1860 1530 0 1 {name=lsg42 lab=set_ref}
C {lab_pin.sym} 1860 1560 0 1 {name=lsg43 lab=vss}
C {lab_pin.sym} 1860 1590 0 1 {name=lsg44 lab=vss}
C {nmos_rvt.sym} 2010 1560 0 0 {name=Nsrnc nfin=1 l=20n}
C {lab_pin.sym} 1990 1560 0 0 {name=lsg45 lab=clear}
C {lab_pin.sym} 2030 1530 0 1 {name=lsg46 lab=set_ref}
C {lab_pin.sym} 2030 1560 0 1 {name=lsg47 lab=vss}
C {lab_pin.sym} 2030 1590 0 1 {name=lsg48 lab=vss}
C {pmos_rvt.sym} 2180 1560 0 0 {name=Nsdpc nfin=1 l=20n}
C {lab_pin.sym} 2160 1560 0 0 {name=lsg49 lab=clear}
C {lab_pin.sym} 2200 1530 0 1 {name=lsg50 lab=sd1}
C {lab_pin.sym} 2200 1560 0 1 {name=lsg51 lab=vdd}
C {lab_pin.sym} 2200 1590 0 1 {name=lsg52 lab=vdd}
C {pmos_rvt.sym} 2350 1560 0 0 {name=Nsdpg nfin=1 l=20n}
C {lab_pin.sym} 2330 1560 0 0 {name=lsg53 lab=g_div_n}
C {lab_pin.sym} 2370 1530 0 1 {name=lsg54 lab=set_div}
C {lab_pin.sym} 2370 1560 0 1 {name=lsg55 lab=vdd}
C {lab_pin.sym} 2370 1590 0 1 {name=lsg56 lab=sd1}
C {nmos_rvt.sym} 2520 1560 0 0 {name=Nsdng nfin=1 l=20n}
C {lab_pin.sym} 2500 1560 0 0 {name=lsg57 lab=g_div_n}
C {lab_pin.sym} 2540 1530 0 1 {name=lsg58 lab=set_div}
C {lab_pin.sym} 2540 1560 0 1 {name=lsg59 lab=vss}
C {lab_pin.sym} 2540 1590 0 1 {name=lsg60 lab=vss}
C {nmos_rvt.sym} 2690 1560 0 0 {name=Nsdnc nfin=1 l=20n}
C {lab_pin.sym} 2670 1560 0 0 {name=lsg61 lab=clear}
C {lab_pin.sym} 2710 1530 0 1 {name=lsg62 lab=set_div}
C {lab_pin.sym} 2710 1560 0 1 {name=lsg63 lab=vss}
C {lab_pin.sym} 2710 1590 0 1 {name=lsg64 lab=vss}
T {sign latch: set by the DIV grant, reset by the REF grant or hold, read as 1 when REF came first} 2900 1470 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 2900 1560 0 0 {name=Nsgpf nfin=1 l=20n}
C {lab_pin.sym} 2880 1560 0 0 {name=lsg65 lab=div_first}
C {lab_pin.sym} 2920 1530 0 1 {name=lsg66 lab=sg1}
C {lab_pin.sym} 2920 1560 0 1 {name=lsg67 lab=vdd}
C {lab_pin.sym} 2920 1590 0 1 {name=lsg68 lab=vdd}
C {pmos_rvt.sym} 3070 1560 0 0 {name=Nsgps nfin=1 l=20n}
C {lab_pin.sym} 3050 1560 0 0 {name=lsg69 lab=set_div}
C {lab_pin.sym} 3090 1530 0 1 {name=lsg70 lab=sign}
C {lab_pin.sym} 3090 1560 0 1 {name=lsg71 lab=vdd}
C {lab_pin.sym} 3090 1590 0 1 {name=lsg72 lab=sg1}
C {nmos_rvt.sym} 3240 1560 0 0 {name=Nsgns nfin=1 l=20n}
C {lab_pin.sym} 3220 1560 0 0 {name=lsg73 lab=set_div}
C {lab_pin.sym} 3260 1530 0 1 {name=lsg74 lab=sign}
C {lab_pin.sym} 3260 1560 0 1 {name=lsg75 lab=vss}
C {lab_pin.sym} 3260 1590 0 1 {name=lsg76 lab=vss}
C {nmos_rvt.sym} 3410 1560 0 0 {name=Nsgnf nfin=1 l=20n}
C {lab_pin.sym} 3390 1560 0 0 {name=lsg77 lab=div_first}
C {lab_pin.sym} 3430 1530 0 1 {name=lsg78 lab=sign}
C {lab_pin.sym} 3430 1560 0 1 {name=lsg79 lab=vss}
C {lab_pin.sym} 3430 1590 0 1 {name=lsg80 lab=vss}
C {pmos_rvt.sym} 3580 1560 0 0 {name=Ndfph nfin=1 l=20n}
C {lab_pin.sym} 3560 1560 0 0 {name=lsg81 lab=hold}
C {lab_pin.sym} 3600 1530 0 1 {name=lsg82 lab=df1}
C {lab_pin.sym} 3600 1560 0 1 {name=lsg83 lab=vdd}
C {lab_pin.sym} 3600 1590 0 1 {name=lsg84 lab=vdd}
C {pmos_rvt.sym} 3750 1560 0 0 {name=Ndfps nfin=1 l=20n}
C {lab_pin.sym} 3730 1560 0 0 {name=lsg85 lab=sign}
C {lab_pin.sym} 3770 1530 0 1 {name=lsg86 lab=df2}
C {lab_pin.sym} 3770 1560 0 1 {name=lsg87 lab=vdd}
C {lab_pin.sym} 3770 1590 0 1 {name=lsg88 lab=df1}
C {pmos_rvt.sym} 3920 1560 0 0 {name=Ndfpr nfin=1 l=20n}
C {lab_pin.sym} 3900 1560 0 0 {name=lsg89 lab=set_ref}
C {lab_pin.sym} 3940 1530 0 1 {name=lsg90 lab=div_first}
C {lab_pin.sym} 3940 1560 0 1 {name=lsg91 lab=vdd}
C {lab_pin.sym} 3940 1590 0 1 {name=lsg92 lab=df2}
C {nmos_rvt.sym} 4090 1560 0 0 {name=Ndfnr nfin=1 l=20n}
C {lab_pin.sym} 4070 1560 0 0 {name=lsg93 lab=set_ref}
C {lab_pin.sym} 4110 1530 0 1 {name=lsg94 lab=div_first}
C {lab_pin.sym} 4110 1560 0 1 {name=lsg95 lab=vss}
C {lab_pin.sym} 4110 1590 0 1 {name=lsg96 lab=vss}
C {nmos_rvt.sym} 4260 1560 0 0 {name=Ndfnh nfin=1 l=20n}
C {lab_pin.sym} 4240 1560 0 0 {name=lsg97 lab=hold}
C {lab_pin.sym} 4280 1530 0 1 {name=lsg98 lab=div_first}
C {lab_pin.sym} 4280 1560 0 1 {name=lsg99 lab=vss}
C {lab_pin.sym} 4280 1590 0 1 {name=lsg100 lab=vss}
C {nmos_rvt.sym} 4430 1560 0 0 {name=Ndfns nfin=1 l=20n}
C {lab_pin.sym} 4410 1560 0 0 {name=lsg101 lab=sign}
C {lab_pin.sym} 4450 1530 0 1 {name=lsg102 lab=div_first}
C {lab_pin.sym} 4450 1560 0 1 {name=lsg103 lab=vss}
C {lab_pin.sym} 4450 1590 0 1 {name=lsg104 lab=vss}
T {window low: not (UP xor DN or trim window), 2-fin complex gate, since a 1-fin gate swallowed windows under 45 ps at ss_hot} 60 1730 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 1820 0 0 {name=Nwlnu nfin=2 l=20n}
C {lab_pin.sym} 80 1820 0 0 {name=l181 lab=up}
C {lab_pin.sym} 120 1790 0 1 {name=l182 lab=wl}
C {lab_pin.sym} 120 1820 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 120 1850 0 1 {name=l184 lab=wl1}
C {nmos_rvt.sym} 270 1820 0 0 {name=Nwlnd nfin=2 l=20n}
C {lab_pin.sym} 250 1820 0 0 {name=l185 lab=dn_late}
C {lab_pin.sym} 290 1790 0 1 {name=l186 lab=wl1}
C {lab_pin.sym} 290 1820 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 290 1850 0 1 {name=l188 lab=vss}
C {nmos_rvt.sym} 440 1820 0 0 {name=Nwlnun nfin=2 l=20n}
C {lab_pin.sym} 420 1820 0 0 {name=l189 lab=up_late}
C {lab_pin.sym} 460 1790 0 1 {name=l190 lab=wl}
C {lab_pin.sym} 460 1820 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 460 1850 0 1 {name=l192 lab=wl2}
C {nmos_rvt.sym} 610 1820 0 0 {name=Nwlndn nfin=2 l=20n}
C {lab_pin.sym} 590 1820 0 0 {name=l193 lab=dn}
C {lab_pin.sym} 630 1790 0 1 {name=l194 lab=wl2}
C {lab_pin.sym} 630 1820 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 630 1850 0 1 {name=l196 lab=vss}
C {nmos_rvt.sym} 780 1820 0 0 {name=Nwlnt nfin=2 l=20n}
C {lab_pin.sym} 760 1820 0 0 {name=l197 lab=tq}
C {lab_pin.sym} 800 1790 0 1 {name=l198 lab=wl}
C {lab_pin.sym} 800 1820 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 800 1850 0 1 {name=l200 lab=vss}
C {pmos_rvt.sym} 950 1820 0 0 {name=Nwlpu nfin=2 l=20n}
C {lab_pin.sym} 930 1820 0 0 {name=l201 lab=up}
C {lab_pin.sym} 970 1790 0 1 {name=l202 lab=wl3}
C {lab_pin.sym} 970 1820 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 970 1850 0 1 {name=l204 lab=vdd}
C {pmos_rvt.sym} 1120 1820 0 0 {name=Nwlpd nfin=2 l=20n}
C {lab_pin.sym} 1100 1820 0 0 {name=l205 lab=dn_late}
C {lab_pin.sym} 1140 1790 0 1 {name=l206 lab=wl3}
C {lab_pin.sym} 1140 1820 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1140 1850 0 1 {name=l208 lab=vdd}
C {pmos_rvt.sym} 1290 1820 0 0 {name=Nwlpun nfin=2 l=20n}
C {lab_pin.sym} 1270 1820 0 0 {name=l209 lab=up_late}
C {lab_pin.sym} 1310 1790 0 1 {name=l210 lab=wl4}
C {lab_pin.sym} 1310 1820 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1310 1850 0 1 {name=l212 lab=wl3}
C {pmos_rvt.sym} 1460 1820 0 0 {name=Nwlpdn nfin=2 l=20n}
C {lab_pin.sym} 1440 1820 0 0 {name=l213 lab=dn}
C {lab_pin.sym} 1480 1790 0 1 {name=l214 lab=wl4}
C {lab_pin.sym} 1480 1820 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1480 1850 0 1 {name=l216 lab=wl3}
C {pmos_rvt.sym} 1630 1820 0 0 {name=Nwlpt nfin=2 l=20n}
C {lab_pin.sym} 1610 1820 0 0 {name=l217 lab=tq}
C {lab_pin.sym} 1650 1790 0 1 {name=l218 lab=wl}
C {lab_pin.sym} 1650 1820 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1650 1850 0 1 {name=l220 lab=wl4}
T {window end: each complement two more 1-fin inverters late, so a window of 20 ps still opens the gate fully at ss_hot} 60 1860 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 1950 0 0 {name=Nuplate1p nfin=1 l=20n}
C {lab_pin.sym} 80 1950 0 0 {name=l221 lab=up_n}
C {lab_pin.sym} 120 1920 0 1 {name=l222 lab=up_mid}
C {lab_pin.sym} 120 1950 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 120 1980 0 1 {name=l224 lab=vdd}
C {nmos_rvt.sym} 270 1950 0 0 {name=Nuplate1n nfin=1 l=20n}
C {lab_pin.sym} 250 1950 0 0 {name=l225 lab=up_n}
C {lab_pin.sym} 290 1920 0 1 {name=l226 lab=up_mid}
C {lab_pin.sym} 290 1950 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 290 1980 0 1 {name=l228 lab=vss}
C {pmos_rvt.sym} 440 1950 0 0 {name=Nuplate2p nfin=1 l=20n}
C {lab_pin.sym} 420 1950 0 0 {name=l229 lab=up_mid}
C {lab_pin.sym} 460 1920 0 1 {name=l230 lab=up_late}
C {lab_pin.sym} 460 1950 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 460 1980 0 1 {name=l232 lab=vdd}
C {nmos_rvt.sym} 610 1950 0 0 {name=Nuplate2n nfin=1 l=20n}
C {lab_pin.sym} 590 1950 0 0 {name=l233 lab=up_mid}
C {lab_pin.sym} 630 1920 0 1 {name=l234 lab=up_late}
C {lab_pin.sym} 630 1950 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 630 1980 0 1 {name=l236 lab=vss}
C {pmos_rvt.sym} 780 1950 0 0 {name=Ndnlate1p nfin=1 l=20n}
C {lab_pin.sym} 760 1950 0 0 {name=l237 lab=dn_n}
C {lab_pin.sym} 800 1920 0 1 {name=l238 lab=dn_mid}
C {lab_pin.sym} 800 1950 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 800 1980 0 1 {name=l240 lab=vdd}
C {nmos_rvt.sym} 950 1950 0 0 {name=Ndnlate1n nfin=1 l=20n}
C {lab_pin.sym} 930 1950 0 0 {name=l241 lab=dn_n}
C {lab_pin.sym} 970 1920 0 1 {name=l242 lab=dn_mid}
C {lab_pin.sym} 970 1950 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 970 1980 0 1 {name=l244 lab=vss}
C {pmos_rvt.sym} 1120 1950 0 0 {name=Ndnlate2p nfin=1 l=20n}
C {lab_pin.sym} 1100 1950 0 0 {name=l245 lab=dn_mid}
C {lab_pin.sym} 1140 1920 0 1 {name=l246 lab=dn_late}
C {lab_pin.sym} 1140 1950 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1140 1980 0 1 {name=l248 lab=vdd}
C {nmos_rvt.sym} 1290 1950 0 0 {name=Ndnlate2n nfin=1 l=20n}
C {lab_pin.sym} 1270 1950 0 0 {name=l249 lab=dn_mid}
C {lab_pin.sym} 1310 1920 0 1 {name=l250 lab=dn_late}
C {lab_pin.sym} 1310 1950 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1310 1980 0 1 {name=l252 lab=vss}
T {window high: the window low inverted, so the headers see the footers' pulse whole} 60 1990 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2080 0 0 {name=Nwhp nfin=2 l=20n}
C {lab_pin.sym} 80 2080 0 0 {name=l253 lab=wl}
C {lab_pin.sym} 120 2050 0 1 {name=l254 lab=wh}
C {lab_pin.sym} 120 2080 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 120 2110 0 1 {name=l256 lab=vdd}
C {nmos_rvt.sym} 270 2080 0 0 {name=Nwhn nfin=2 l=20n}
C {lab_pin.sym} 250 2080 0 0 {name=l257 lab=wl}
C {lab_pin.sym} 290 2050 0 1 {name=l258 lab=wh}
C {lab_pin.sym} 290 2080 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 290 2110 0 1 {name=l260 lab=vss}
T {footer side: an always-on 1-fin pass gate, about one inverter's delay, so footers and headers switch within 2 ps} 60 2150 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 2200 0 0 {name=Npassn nfin=1 l=20n}
C {lab_pin.sym} 80 2200 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 120 2170 0 1 {name=l262 lab=wl}
C {lab_pin.sym} 120 2200 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 120 2230 0 1 {name=l264 lab=wl_pass}
C {pmos_rvt.sym} 270 2200 0 0 {name=Npassp nfin=1 l=20n}
C {lab_pin.sym} 250 2200 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 290 2170 0 1 {name=l266 lab=wl}
C {lab_pin.sym} 290 2200 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 290 2230 0 1 {name=l268 lab=wl_pass}
T {gate drivers: 4 fins each for the seven 2-fin footers or headers} 60 2250 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2340 0 0 {name=Nwinp nfin=4 l=20n}
C {lab_pin.sym} 80 2340 0 0 {name=l269 lab=wl_pass}
C {lab_pin.sym} 120 2310 0 1 {name=l270 lab=win}
C {lab_pin.sym} 120 2340 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 120 2370 0 1 {name=l272 lab=vdd}
C {nmos_rvt.sym} 270 2340 0 0 {name=Nwinn nfin=4 l=20n}
C {lab_pin.sym} 250 2340 0 0 {name=l273 lab=wl_pass}
C {lab_pin.sym} 290 2310 0 1 {name=l274 lab=win}
C {lab_pin.sym} 290 2340 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 290 2370 0 1 {name=l276 lab=vss}
C {pmos_rvt.sym} 440 2340 0 0 {name=Nwinbp nfin=4 l=20n}
C {lab_pin.sym} 420 2340 0 0 {name=l277 lab=wh}
C {lab_pin.sym} 460 2310 0 1 {name=l278 lab=win_n}
C {lab_pin.sym} 460 2340 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 460 2370 0 1 {name=l280 lab=vdd}
C {nmos_rvt.sym} 610 2340 0 0 {name=Nwinbn nfin=4 l=20n}
C {lab_pin.sym} 590 2340 0 0 {name=l281 lab=wh}
C {lab_pin.sym} 630 2310 0 1 {name=l282 lab=win_n}
C {lab_pin.sym} 630 2340 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 630 2370 0 1 {name=l284 lab=vss}
T {busy: the window, 1 fin} 60 2510 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2600 0 0 {name=Nbusyp nfin=1 l=20n}
C {lab_pin.sym} 80 2600 0 0 {name=l285 lab=win_n}
C {lab_pin.sym} 120 2570 0 1 {name=l286 lab=busy}
C {lab_pin.sym} 120 2600 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 120 2630 0 1 {name=l288 lab=vdd}
C {nmos_rvt.sym} 270 2600 0 0 {name=Nbusyn nfin=1 l=20n}
C {lab_pin.sym} 250 2600 0 0 {name=l289 lab=win_n}
C {lab_pin.sym} 290 2570 0 1 {name=l290 lab=busy}
C {lab_pin.sym} 290 2600 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 290 2630 0 1 {name=l292 lab=vss}
T {wire loads} 60 2770 0 0 0.2 0.2 {}
C {capa.sym} 100 2860 0 0 {name=Cen_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 2830 0 1 {name=l293 lab=en_n}
C {lab_pin.sym} 100 2890 0 1 {name=l294 lab=vss}
C {capa.sym} 210 2860 0 0 {name=Ctrim_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 210 2830 0 1 {name=l295 lab=trim_n}
C {lab_pin.sym} 210 2890 0 1 {name=l296 lab=vss}
C {capa.sym} 320 2860 0 0 {name=Chold1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 2830 0 1 {name=l297 lab=hold1}
C {lab_pin.sym} 320 2890 0 1 {name=l298 lab=vss}
C {capa.sym} 430 2860 0 0 {name=Chold2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 430 2830 0 1 {name=l299 lab=hold2}
C {lab_pin.sym} 430 2890 0 1 {name=l300 lab=vss}
C {capa.sym} 540 2860 0 0 {name=Crun m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 2830 0 1 {name=l301 lab=run}
C {lab_pin.sym} 540 2890 0 1 {name=l302 lab=vss}
C {capa.sym} 650 2860 0 0 {name=Chold m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 650 2830 0 1 {name=l303 lab=hold}
C {lab_pin.sym} 650 2890 0 1 {name=l304 lab=vss}
C {capa.sym} 760 2860 0 0 {name=Ctog1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 2830 0 1 {name=l305 lab=tog1}
C {lab_pin.sym} 760 2890 0 1 {name=l306 lab=vss}
C {capa.sym} 870 2860 0 0 {name=Ctog2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 870 2830 0 1 {name=l307 lab=tog2}
C {lab_pin.sym} 870 2890 0 1 {name=l308 lab=vss}
C {capa.sym} 980 2860 0 0 {name=Ctog_run m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 2830 0 1 {name=l309 lab=tog_run}
C {lab_pin.sym} 980 2890 0 1 {name=l310 lab=vss}
C {capa.sym} 1090 2860 0 0 {name=Ctog_rst m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1090 2830 0 1 {name=l311 lab=tog_rst}
C {lab_pin.sym} 1090 2890 0 1 {name=l312 lab=vss}
C {capa.sym} 1200 2860 0 0 {name=Cclear m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 2830 0 1 {name=l313 lab=clear}
C {lab_pin.sym} 1200 2890 0 1 {name=l314 lab=vss}
C {capa.sym} 1310 2860 0 0 {name=Cup m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1310 2830 0 1 {name=l315 lab=up}
C {lab_pin.sym} 1310 2890 0 1 {name=l316 lab=vss}
C {capa.sym} 1420 2860 0 0 {name=Cup_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1420 2830 0 1 {name=l317 lab=up_n}
C {lab_pin.sym} 1420 2890 0 1 {name=l318 lab=vss}
C {capa.sym} 1530 2860 0 0 {name=Cdn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1530 2830 0 1 {name=l319 lab=dn}
C {lab_pin.sym} 1530 2890 0 1 {name=l320 lab=vss}
C {capa.sym} 1640 2860 0 0 {name=Cdn_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1640 2830 0 1 {name=l321 lab=dn_n}
C {lab_pin.sym} 1640 2890 0 1 {name=l322 lab=vss}
C {capa.sym} 1750 2860 0 0 {name=Cboth_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1750 2830 0 1 {name=l323 lab=both_n}
C {lab_pin.sym} 1750 2890 0 1 {name=l324 lab=vss}
C {capa.sym} 1860 2860 0 0 {name=Cbothx m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1860 2830 0 1 {name=l325 lab=bothx}
C {lab_pin.sym} 1860 2890 0 1 {name=l326 lab=vss}
C {capa.sym} 1970 2860 0 0 {name=Cdelay1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1970 2830 0 1 {name=l327 lab=delay1}
C {lab_pin.sym} 1970 2890 0 1 {name=l328 lab=vss}
C {capa.sym} 2080 2860 0 0 {name=Cdelay2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2080 2830 0 1 {name=l329 lab=delay2}
C {lab_pin.sym} 2080 2890 0 1 {name=l330 lab=vss}
C {capa.sym} 2190 2860 0 0 {name=Cdelay3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2190 2830 0 1 {name=l331 lab=delay3}
C {lab_pin.sym} 2190 2890 0 1 {name=l332 lab=vss}
C {capa.sym} 2300 2860 0 0 {name=Cdelay4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2300 2830 0 1 {name=l333 lab=delay4}
C {lab_pin.sym} 2300 2890 0 1 {name=l334 lab=vss}
C {capa.sym} 2410 2860 0 0 {name=Cclearx m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2410 2830 0 1 {name=l335 lab=clearx}
C {lab_pin.sym} 2410 2890 0 1 {name=l336 lab=vss}
C {capa.sym} 2520 2860 0 0 {name=Ctq m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2520 2830 0 1 {name=l337 lab=tq}
C {lab_pin.sym} 2520 2890 0 1 {name=l338 lab=vss}
C {capa.sym} 2630 2860 0 0 {name=Ctq_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2630 2830 0 1 {name=l339 lab=tq_n}
C {lab_pin.sym} 2630 2890 0 1 {name=l340 lab=vss}
C {capa.sym} 2740 2860 0 0 {name=Cdiv_first m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2740 2830 0 1 {name=l341 lab=div_first}
C {lab_pin.sym} 2740 2890 0 1 {name=l342 lab=vss}
C {capa.sym} 2850 2860 0 0 {name=Csign m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2850 2830 0 1 {name=l343 lab=sign}
C {lab_pin.sym} 2850 2890 0 1 {name=l344 lab=vss}
C {capa.sym} 3100 2860 0 0 {name=Cw_g_ref_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3100 2830 0 1 {name=lsgw0a lab=g_ref_n}
C {lab_pin.sym} 3100 2890 0 1 {name=lsgw0b lab=vss}
C {capa.sym} 3270 2860 0 0 {name=Cw_g_div_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3270 2830 0 1 {name=lsgw1a lab=g_div_n}
C {lab_pin.sym} 3270 2890 0 1 {name=lsgw1b lab=vss}
C {capa.sym} 3440 2860 0 0 {name=Cw_mr m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3440 2830 0 1 {name=lsgw2a lab=mr}
C {lab_pin.sym} 3440 2890 0 1 {name=lsgw2b lab=vss}
C {capa.sym} 3610 2860 0 0 {name=Cw_md m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3610 2830 0 1 {name=lsgw3a lab=md}
C {lab_pin.sym} 3610 2890 0 1 {name=lsgw3b lab=vss}
C {capa.sym} 3780 2860 0 0 {name=Cw_set_ref m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3780 2830 0 1 {name=lsgw4a lab=set_ref}
C {lab_pin.sym} 3780 2890 0 1 {name=lsgw4b lab=vss}
C {capa.sym} 3950 2860 0 0 {name=Cw_set_div m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3950 2830 0 1 {name=lsgw5a lab=set_div}
C {lab_pin.sym} 3950 2890 0 1 {name=lsgw5b lab=vss}
C {capa.sym} 4120 2860 0 0 {name=Cw_sr1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4120 2830 0 1 {name=lsgw6a lab=sr1}
C {lab_pin.sym} 4120 2890 0 1 {name=lsgw6b lab=vss}
C {capa.sym} 4290 2860 0 0 {name=Cw_sd1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4290 2830 0 1 {name=lsgw7a lab=sd1}
C {lab_pin.sym} 4290 2890 0 1 {name=lsgw7b lab=vss}
C {capa.sym} 4460 2860 0 0 {name=Cw_sg1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4460 2830 0 1 {name=lsgw8a lab=sg1}
C {lab_pin.sym} 4460 2890 0 1 {name=lsgw8b lab=vss}
C {capa.sym} 4630 2860 0 0 {name=Cw_df1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4630 2830 0 1 {name=lsgw9a lab=df1}
C {lab_pin.sym} 4630 2890 0 1 {name=lsgw9b lab=vss}
C {capa.sym} 4800 2860 0 0 {name=Cw_df2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4800 2830 0 1 {name=lsgw10a lab=df2}
C {lab_pin.sym} 4800 2890 0 1 {name=lsgw10b lab=vss}
C {capa.sym} 2960 2860 0 0 {name=Cwl m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2960 2830 0 1 {name=l345 lab=wl}
C {lab_pin.sym} 2960 2890 0 1 {name=l346 lab=vss}
C {capa.sym} 3070 2860 0 0 {name=Cwl1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3070 2830 0 1 {name=l347 lab=wl1}
C {lab_pin.sym} 3070 2890 0 1 {name=l348 lab=vss}
C {capa.sym} 3180 2860 0 0 {name=Cwl2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3180 2830 0 1 {name=l349 lab=wl2}
C {lab_pin.sym} 3180 2890 0 1 {name=l350 lab=vss}
C {capa.sym} 3290 2860 0 0 {name=Cwl3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3290 2830 0 1 {name=l351 lab=wl3}
C {lab_pin.sym} 3290 2890 0 1 {name=l352 lab=vss}
C {capa.sym} 3400 2860 0 0 {name=Cwl4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3400 2830 0 1 {name=l353 lab=wl4}
C {lab_pin.sym} 3400 2890 0 1 {name=l354 lab=vss}
C {capa.sym} 3840 2860 0 0 {name=Cwh m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 3840 2830 0 1 {name=l355 lab=wh}
C {lab_pin.sym} 3840 2890 0 1 {name=l356 lab=vss}
C {capa.sym} 4060 2860 0 0 {name=Cwin m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4060 2830 0 1 {name=l357 lab=win}
C {lab_pin.sym} 4060 2890 0 1 {name=l358 lab=vss}
C {capa.sym} 4170 2860 0 0 {name=Cwin_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4170 2830 0 1 {name=l359 lab=win_n}
C {lab_pin.sym} 4170 2890 0 1 {name=l360 lab=vss}
C {capa.sym} 4280 2860 0 0 {name=Cbusy m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 4280 2830 0 1 {name=l361 lab=busy}
C {lab_pin.sym} 4280 2890 0 1 {name=l362 lab=vss}
C {capa.sym} 100 3000 0 0 {name=Cup_mid m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 2970 0 1 {name=l363 lab=up_mid}
C {lab_pin.sym} 100 3030 0 1 {name=l364 lab=vss}
C {capa.sym} 210 3000 0 0 {name=Cup_late m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 210 2970 0 1 {name=l365 lab=up_late}
C {lab_pin.sym} 210 3030 0 1 {name=l366 lab=vss}
C {capa.sym} 320 3000 0 0 {name=Cdn_mid m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 2970 0 1 {name=l367 lab=dn_mid}
C {lab_pin.sym} 320 3030 0 1 {name=l368 lab=vss}
C {capa.sym} 430 3000 0 0 {name=Cdn_late m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 430 2970 0 1 {name=l369 lab=dn_late}
C {lab_pin.sym} 430 3030 0 1 {name=l370 lab=vss}
C {capa.sym} 540 3000 0 0 {name=Cwl_pass m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 2970 0 1 {name=l371 lab=wl_pass}
C {lab_pin.sym} 540 3030 0 1 {name=l372 lab=vss}
