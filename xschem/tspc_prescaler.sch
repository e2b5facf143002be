v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 40 0 0 {name=p2 lab=run}
C {ipin.sym} 0 80 0 0 {name=p3 lab=mcb}
C {opin.sym} 200 0 0 0 {name=p4 lab=pout}
C {iopin.sym} 400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} 400 40 0 0 {name=p6 lab=vss}
T {every device at l = 40n, twice the minimum, for flicker: the divider has speed to spare} 0 160 0 0 0.25 0.25 {}
T {clock input, 2 fins: about two lane inputs of load on divclk} 0 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 390 0 0 {name=N1 nfin=2 l=40n}
C {lab_pin.sym} 80 390 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 360 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 390 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 420 0 1 {name=l4 lab=ckb}
C {nmos_rvt.sym} 100 550 0 0 {name=N2 nfin=2 l=40n}
C {lab_pin.sym} 80 550 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 120 520 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 120 550 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 580 0 1 {name=l8 lab=vss}
T {clock driver, 4 fins: twelve clocked gates of three flops} 420 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 520 390 0 0 {name=N3 nfin=4 l=40n}
C {lab_pin.sym} 500 390 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 540 360 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 540 390 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 420 0 1 {name=l12 lab=ck}
C {nmos_rvt.sym} 520 550 0 0 {name=N4 nfin=4 l=40n}
C {lab_pin.sym} 500 550 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 540 520 0 1 {name=l14 lab=ck}
C {lab_pin.sym} 540 550 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 580 0 1 {name=l16 lab=vss}
T {release synchronizer, 1 fin: run is slow and rst loads only four gates} 840 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 940 390 0 0 {name=N5 nfin=1 l=40n}
C {lab_pin.sym} 920 390 0 0 {name=l17 lab=run}
C {lab_pin.sym} 960 360 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 960 390 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 960 420 0 1 {name=l20 lab=sx1}
C {pmos_rvt.sym} 940 550 0 0 {name=N6 nfin=1 l=40n}
C {lab_pin.sym} 920 550 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 960 520 0 1 {name=l22 lab=sx1}
C {lab_pin.sym} 960 550 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 960 580 0 1 {name=l24 lab=xs}
C {nmos_rvt.sym} 940 710 0 0 {name=N7 nfin=1 l=40n}
C {lab_pin.sym} 920 710 0 0 {name=l25 lab=run}
C {lab_pin.sym} 960 680 0 1 {name=l26 lab=xs}
C {lab_pin.sym} 960 710 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 960 740 0 1 {name=l28 lab=vss}
C {pmos_rvt.sym} 940 870 0 0 {name=N8 nfin=1 l=40n}
C {lab_pin.sym} 920 870 0 0 {name=l29 lab=run}
C {lab_pin.sym} 960 840 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 960 870 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 960 900 0 1 {name=l32 lab=runb}
C {nmos_rvt.sym} 940 1030 0 0 {name=N9 nfin=1 l=40n}
C {lab_pin.sym} 920 1030 0 0 {name=l33 lab=run}
C {lab_pin.sym} 960 1000 0 1 {name=l34 lab=runb}
C {lab_pin.sym} 960 1030 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 960 1060 0 1 {name=l36 lab=vss}
C {pmos_rvt.sym} 940 1190 0 0 {name=N10 nfin=1 l=40n}
C {lab_pin.sym} 920 1190 0 0 {name=l37 lab=runb}
C {lab_pin.sym} 960 1160 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 960 1190 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 960 1220 0 1 {name=l40 lab=sy1}
C {pmos_rvt.sym} 940 1350 0 0 {name=N11 nfin=1 l=40n}
C {lab_pin.sym} 920 1350 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 960 1320 0 1 {name=l42 lab=sy1}
C {lab_pin.sym} 960 1350 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 960 1380 0 1 {name=l44 lab=ys}
C {nmos_rvt.sym} 940 1510 0 0 {name=N12 nfin=1 l=40n}
C {lab_pin.sym} 920 1510 0 0 {name=l45 lab=xs}
C {lab_pin.sym} 960 1480 0 1 {name=l46 lab=ys}
C {lab_pin.sym} 960 1510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 960 1540 0 1 {name=l48 lab=sy2}
C {nmos_rvt.sym} 940 1670 0 0 {name=N13 nfin=1 l=40n}
C {lab_pin.sym} 920 1670 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 960 1640 0 1 {name=l50 lab=sy2}
C {lab_pin.sym} 960 1670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 960 1700 0 1 {name=l52 lab=vss}
C {nmos_rvt.sym} 940 1830 0 0 {name=N14 nfin=1 l=40n}
C {lab_pin.sym} 920 1830 0 0 {name=l53 lab=runb}
C {lab_pin.sym} 960 1800 0 1 {name=l54 lab=ys}
C {lab_pin.sym} 960 1830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 960 1860 0 1 {name=l56 lab=vss}
C {pmos_rvt.sym} 940 1990 0 0 {name=N15 nfin=1 l=40n}
C {lab_pin.sym} 920 1990 0 0 {name=l57 lab=ys}
C {lab_pin.sym} 960 1960 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 960 1990 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 960 2020 0 1 {name=l60 lab=rst}
C {nmos_rvt.sym} 940 2150 0 0 {name=N16 nfin=1 l=40n}
C {lab_pin.sym} 920 2150 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 960 2120 0 1 {name=l62 lab=rst}
C {lab_pin.sym} 960 2150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 960 2180 0 1 {name=l64 lab=sy3}
C {nmos_rvt.sym} 940 2310 0 0 {name=N17 nfin=1 l=40n}
C {lab_pin.sym} 920 2310 0 0 {name=l65 lab=ys}
C {lab_pin.sym} 960 2280 0 1 {name=l66 lab=sy3}
C {lab_pin.sym} 960 2310 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 960 2340 0 1 {name=l68 lab=vss}
T {flop A input OAI21, 2 fins, 3 in the three-high pull-up that sets the divide by 3 limit} 1260 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 1360 390 0 0 {name=N18 nfin=2 l=40n}
C {lab_pin.sym} 1340 390 0 0 {name=l69 lab=an}
C {lab_pin.sym} 1380 360 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1380 390 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 420 0 1 {name=l72 lab=ax1}
C {pmos_rvt.sym} 1360 550 0 0 {name=N19 nfin=3 l=40n}
C {lab_pin.sym} 1340 550 0 0 {name=l73 lab=pout}
C {lab_pin.sym} 1380 520 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1380 550 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1380 580 0 1 {name=l76 lab=ax2}
C {pmos_rvt.sym} 1360 710 0 0 {name=N20 nfin=3 l=40n}
C {lab_pin.sym} 1340 710 0 0 {name=l77 lab=mcb}
C {lab_pin.sym} 1380 680 0 1 {name=l78 lab=ax2}
C {lab_pin.sym} 1380 710 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1380 740 0 1 {name=l80 lab=ax1}
C {pmos_rvt.sym} 1360 870 0 0 {name=N21 nfin=3 l=40n}
C {lab_pin.sym} 1340 870 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 1380 840 0 1 {name=l82 lab=ax1}
C {lab_pin.sym} 1380 870 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1380 900 0 1 {name=l84 lab=xa}
C {nmos_rvt.sym} 1360 1030 0 0 {name=N22 nfin=2 l=40n}
C {lab_pin.sym} 1340 1030 0 0 {name=l85 lab=an}
C {lab_pin.sym} 1380 1000 0 1 {name=l86 lab=xa}
C {lab_pin.sym} 1380 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1380 1060 0 1 {name=l88 lab=ax3}
C {nmos_rvt.sym} 1360 1190 0 0 {name=N23 nfin=2 l=40n}
C {lab_pin.sym} 1340 1190 0 0 {name=l89 lab=pout}
C {lab_pin.sym} 1380 1160 0 1 {name=l90 lab=ax3}
C {lab_pin.sym} 1380 1190 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1380 1220 0 1 {name=l92 lab=vss}
C {nmos_rvt.sym} 1360 1350 0 0 {name=N24 nfin=2 l=40n}
C {lab_pin.sym} 1340 1350 0 0 {name=l93 lab=mcb}
C {lab_pin.sym} 1380 1320 0 1 {name=l94 lab=ax3}
C {lab_pin.sym} 1380 1350 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1380 1380 0 1 {name=l96 lab=vss}
T {flop A evaluate and output, 2 fins, reset 1 fin} 1680 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 1780 390 0 0 {name=N25 nfin=2 l=40n}
C {lab_pin.sym} 1760 390 0 0 {name=l97 lab=rst}
C {lab_pin.sym} 1800 360 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1800 390 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1800 420 0 1 {name=l100 lab=ay1}
C {pmos_rvt.sym} 1780 550 0 0 {name=N26 nfin=2 l=40n}
C {lab_pin.sym} 1760 550 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 1800 520 0 1 {name=l102 lab=ay1}
C {lab_pin.sym} 1800 550 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1800 580 0 1 {name=l104 lab=ya}
C {nmos_rvt.sym} 1780 710 0 0 {name=N27 nfin=2 l=40n}
C {lab_pin.sym} 1760 710 0 0 {name=l105 lab=xa}
C {lab_pin.sym} 1800 680 0 1 {name=l106 lab=ya}
C {lab_pin.sym} 1800 710 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1800 740 0 1 {name=l108 lab=ay2}
C {nmos_rvt.sym} 1780 870 0 0 {name=N28 nfin=2 l=40n}
C {lab_pin.sym} 1760 870 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 1800 840 0 1 {name=l110 lab=ay2}
C {lab_pin.sym} 1800 870 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1800 900 0 1 {name=l112 lab=vss}
C {nmos_rvt.sym} 1780 1030 0 0 {name=N29 nfin=1 l=40n}
C {lab_pin.sym} 1760 1030 0 0 {name=l113 lab=rst}
C {lab_pin.sym} 1800 1000 0 1 {name=l114 lab=ya}
C {lab_pin.sym} 1800 1030 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1800 1060 0 1 {name=l116 lab=vss}
C {pmos_rvt.sym} 1780 1190 0 0 {name=N30 nfin=2 l=40n}
C {lab_pin.sym} 1760 1190 0 0 {name=l117 lab=ya}
C {lab_pin.sym} 1800 1160 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1800 1190 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1800 1220 0 1 {name=l120 lab=an}
C {nmos_rvt.sym} 1780 1350 0 0 {name=N31 nfin=2 l=40n}
C {lab_pin.sym} 1760 1350 0 0 {name=l121 lab=ck}
C {lab_pin.sym} 1800 1320 0 1 {name=l122 lab=an}
C {lab_pin.sym} 1800 1350 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1800 1380 0 1 {name=l124 lab=ay3}
C {nmos_rvt.sym} 1780 1510 0 0 {name=N32 nfin=2 l=40n}
C {lab_pin.sym} 1760 1510 0 0 {name=l125 lab=ya}
C {lab_pin.sym} 1800 1480 0 1 {name=l126 lab=ay3}
C {lab_pin.sym} 1800 1510 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1800 1540 0 1 {name=l128 lab=vss}
T {flop B input, 1 fin: a full clock period to settle} 2100 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 2200 390 0 0 {name=N33 nfin=1 l=40n}
C {lab_pin.sym} 2180 390 0 0 {name=l129 lab=an}
C {lab_pin.sym} 2220 360 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2220 390 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2220 420 0 1 {name=l132 lab=bx1}
C {pmos_rvt.sym} 2200 550 0 0 {name=N34 nfin=1 l=40n}
C {lab_pin.sym} 2180 550 0 0 {name=l133 lab=ck}
C {lab_pin.sym} 2220 520 0 1 {name=l134 lab=bx1}
C {lab_pin.sym} 2220 550 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2220 580 0 1 {name=l136 lab=xb}
C {nmos_rvt.sym} 2200 710 0 0 {name=N35 nfin=1 l=40n}
C {lab_pin.sym} 2180 710 0 0 {name=l137 lab=an}
C {lab_pin.sym} 2220 680 0 1 {name=l138 lab=xb}
C {lab_pin.sym} 2220 710 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2220 740 0 1 {name=l140 lab=vss}
T {flop B evaluate and output, 2 fins: b sets the DIV edge} 0 2500 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 2590 0 0 {name=N36 nfin=2 l=40n}
C {lab_pin.sym} 80 2590 0 0 {name=l141 lab=rst}
C {lab_pin.sym} 120 2560 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 120 2590 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 120 2620 0 1 {name=l144 lab=by1}
C {pmos_rvt.sym} 100 2750 0 0 {name=N37 nfin=2 l=40n}
C {lab_pin.sym} 80 2750 0 0 {name=l145 lab=ck}
C {lab_pin.sym} 120 2720 0 1 {name=l146 lab=by1}
C {lab_pin.sym} 120 2750 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 120 2780 0 1 {name=l148 lab=yb}
C {nmos_rvt.sym} 100 2910 0 0 {name=N38 nfin=2 l=40n}
C {lab_pin.sym} 80 2910 0 0 {name=l149 lab=xb}
C {lab_pin.sym} 120 2880 0 1 {name=l150 lab=yb}
C {lab_pin.sym} 120 2910 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 120 2940 0 1 {name=l152 lab=by2}
C {nmos_rvt.sym} 100 3070 0 0 {name=N39 nfin=2 l=40n}
C {lab_pin.sym} 80 3070 0 0 {name=l153 lab=ck}
C {lab_pin.sym} 120 3040 0 1 {name=l154 lab=by2}
C {lab_pin.sym} 120 3070 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 120 3100 0 1 {name=l156 lab=vss}
C {nmos_rvt.sym} 100 3230 0 0 {name=N40 nfin=1 l=40n}
C {lab_pin.sym} 80 3230 0 0 {name=l157 lab=rst}
C {lab_pin.sym} 120 3200 0 1 {name=l158 lab=yb}
C {lab_pin.sym} 120 3230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 120 3260 0 1 {name=l160 lab=vss}
C {pmos_rvt.sym} 100 3390 0 0 {name=N41 nfin=2 l=40n}
C {lab_pin.sym} 80 3390 0 0 {name=l161 lab=yb}
C {lab_pin.sym} 120 3360 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 120 3390 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 120 3420 0 1 {name=l164 lab=b}
C {nmos_rvt.sym} 100 3550 0 0 {name=N42 nfin=2 l=40n}
C {lab_pin.sym} 80 3550 0 0 {name=l165 lab=ck}
C {lab_pin.sym} 120 3520 0 1 {name=l166 lab=b}
C {lab_pin.sym} 120 3550 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 120 3580 0 1 {name=l168 lab=by3}
C {nmos_rvt.sym} 100 3710 0 0 {name=N43 nfin=2 l=40n}
C {lab_pin.sym} 80 3710 0 0 {name=l169 lab=yb}
C {lab_pin.sym} 120 3680 0 1 {name=l170 lab=by3}
C {lab_pin.sym} 120 3710 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 120 3740 0 1 {name=l172 lab=vss}
T {output inverter, 4 fins: the counter clock, the retiming flop clock and flop A} 420 2500 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 520 2590 0 0 {name=N44 nfin=4 l=40n}
C {lab_pin.sym} 500 2590 0 0 {name=l173 lab=b}
C {lab_pin.sym} 540 2560 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 540 2590 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 540 2620 0 1 {name=l176 lab=pout}
C {nmos_rvt.sym} 520 2750 0 0 {name=N45 nfin=4 l=40n}
C {lab_pin.sym} 500 2750 0 0 {name=l177 lab=b}
C {lab_pin.sym} 540 2720 0 1 {name=l178 lab=pout}
C {lab_pin.sym} 540 2750 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 540 2780 0 1 {name=l180 lab=vss}
T {wire load of each net owned here} 0 3900 0 0 0.2 0.2 {}
C {capa.sym} 0 3960 0 0 {name=C1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 3930 0 1 {name=l181 lab=ckb}
C {lab_pin.sym} 0 3990 0 1 {name=l182 lab=vss}
C {capa.sym} 140 3960 0 0 {name=C2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 3930 0 1 {name=l183 lab=ck}
C {lab_pin.sym} 140 3990 0 1 {name=l184 lab=vss}
C {capa.sym} 280 3960 0 0 {name=C3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 280 3930 0 1 {name=l185 lab=sx1}
C {lab_pin.sym} 280 3990 0 1 {name=l186 lab=vss}
C {capa.sym} 420 3960 0 0 {name=C4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 420 3930 0 1 {name=l187 lab=xs}
C {lab_pin.sym} 420 3990 0 1 {name=l188 lab=vss}
C {capa.sym} 560 3960 0 0 {name=C5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 560 3930 0 1 {name=l189 lab=runb}
C {lab_pin.sym} 560 3990 0 1 {name=l190 lab=vss}
C {capa.sym} 700 3960 0 0 {name=C6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 3930 0 1 {name=l191 lab=sy1}
C {lab_pin.sym} 700 3990 0 1 {name=l192 lab=vss}
C {capa.sym} 840 3960 0 0 {name=C7 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 3930 0 1 {name=l193 lab=ys}
C {lab_pin.sym} 840 3990 0 1 {name=l194 lab=vss}
C {capa.sym} 980 3960 0 0 {name=C8 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 3930 0 1 {name=l195 lab=sy2}
C {lab_pin.sym} 980 3990 0 1 {name=l196 lab=vss}
C {capa.sym} 1120 3960 0 0 {name=C9 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1120 3930 0 1 {name=l197 lab=rst}
C {lab_pin.sym} 1120 3990 0 1 {name=l198 lab=vss}
C {capa.sym} 1260 3960 0 0 {name=C10 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1260 3930 0 1 {name=l199 lab=sy3}
C {lab_pin.sym} 1260 3990 0 1 {name=l200 lab=vss}
C {capa.sym} 1400 3960 0 0 {name=C11 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 3930 0 1 {name=l201 lab=an}
C {lab_pin.sym} 1400 3990 0 1 {name=l202 lab=vss}
C {capa.sym} 1540 3960 0 0 {name=C12 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1540 3930 0 1 {name=l203 lab=ax1}
C {lab_pin.sym} 1540 3990 0 1 {name=l204 lab=vss}
C {capa.sym} 0 4120 0 0 {name=C13 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 4090 0 1 {name=l205 lab=pout}
C {lab_pin.sym} 0 4150 0 1 {name=l206 lab=vss}
C {capa.sym} 140 4120 0 0 {name=C14 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 4090 0 1 {name=l207 lab=ax2}
C {lab_pin.sym} 140 4150 0 1 {name=l208 lab=vss}
C {capa.sym} 280 4120 0 0 {name=C15 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 280 4090 0 1 {name=l209 lab=xa}
C {lab_pin.sym} 280 4150 0 1 {name=l210 lab=vss}
C {capa.sym} 420 4120 0 0 {name=C16 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 420 4090 0 1 {name=l211 lab=ax3}
C {lab_pin.sym} 420 4150 0 1 {name=l212 lab=vss}
C {capa.sym} 560 4120 0 0 {name=C17 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 560 4090 0 1 {name=l213 lab=ay1}
C {lab_pin.sym} 560 4150 0 1 {name=l214 lab=vss}
C {capa.sym} 700 4120 0 0 {name=C18 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 4090 0 1 {name=l215 lab=ya}
C {lab_pin.sym} 700 4150 0 1 {name=l216 lab=vss}
C {capa.sym} 840 4120 0 0 {name=C19 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 4090 0 1 {name=l217 lab=ay2}
C {lab_pin.sym} 840 4150 0 1 {name=l218 lab=vss}
C {capa.sym} 980 4120 0 0 {name=C20 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 4090 0 1 {name=l219 lab=ay3}
C {lab_pin.sym} 980 4150 0 1 {name=l220 lab=vss}
C {capa.sym} 1120 4120 0 0 {name=C21 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1120 4090 0 1 {name=l221 lab=bx1}
C {lab_pin.sym} 1120 4150 0 1 {name=l222 lab=vss}
C {capa.sym} 1260 4120 0 0 {name=C22 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1260 4090 0 1 {name=l223 lab=xb}
C {lab_pin.sym} 1260 4150 0 1 {name=l224 lab=vss}
C {capa.sym} 1400 4120 0 0 {name=C23 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 4090 0 1 {name=l225 lab=by1}
C {lab_pin.sym} 1400 4150 0 1 {name=l226 lab=vss}
C {capa.sym} 1540 4120 0 0 {name=C24 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1540 4090 0 1 {name=l227 lab=yb}
C {lab_pin.sym} 1540 4150 0 1 {name=l228 lab=vss}
C {capa.sym} 0 4280 0 0 {name=C25 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 4250 0 1 {name=l229 lab=by2}
C {lab_pin.sym} 0 4310 0 1 {name=l230 lab=vss}
C {capa.sym} 140 4280 0 0 {name=C26 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 4250 0 1 {name=l231 lab=b}
C {lab_pin.sym} 140 4310 0 1 {name=l232 lab=vss}
C {capa.sym} 280 4280 0 0 {name=C27 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 280 4250 0 1 {name=l233 lab=by3}
C {lab_pin.sym} 280 4310 0 1 {name=l234 lab=vss}
