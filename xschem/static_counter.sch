v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ck}
C {ipin.sym} 0 40 0 0 {name=p2 lab=run}
C {ipin.sym} 0 80 0 0 {name=p3 lab=ratio0}
C {ipin.sym} 0 120 0 0 {name=p4 lab=ratio1}
C {opin.sym} 200 0 0 0 {name=p5 lab=mcb}
C {opin.sym} 200 40 0 0 {name=p6 lab=divd}
C {iopin.sym} 400 0 0 0 {name=p7 lab=vdd}
C {iopin.sym} 400 40 0 0 {name=p8 lab=vss}
T {every device at l = 40n, twice the minimum, for flicker: the divider has speed to spare} 0 160 0 0 0.25 0.25 {}
T {clock phases, 3 and 4 fins: each phase drives sixteen gates of the four flops} 0 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 390 0 0 {name=N1 nfin=3 l=40n}
C {lab_pin.sym} 80 390 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 120 360 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 390 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 420 0 1 {name=l4 lab=ckn}
C {nmos_rvt.sym} 100 550 0 0 {name=N2 nfin=3 l=40n}
C {lab_pin.sym} 80 550 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 120 520 0 1 {name=l6 lab=ckn}
C {lab_pin.sym} 120 550 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 580 0 1 {name=l8 lab=vss}
C {pmos_rvt.sym} 100 710 0 0 {name=N3 nfin=4 l=40n}
C {lab_pin.sym} 80 710 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 120 680 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 120 710 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 740 0 1 {name=l12 lab=ckp}
C {nmos_rvt.sym} 100 870 0 0 {name=N4 nfin=4 l=40n}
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
T {twisted ring feedback, 1 fin: seven states in four flops} 840 300 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 940 390 0 0 {name=N7 nfin=1 l=40n}
C {lab_pin.sym} 920 390 0 0 {name=l25 lab=q3}
C {lab_pin.sym} 960 360 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 960 390 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 960 420 0 1 {name=l28 lab=fx}
C {pmos_rvt.sym} 940 550 0 0 {name=N8 nfin=1 l=40n}
C {lab_pin.sym} 920 550 0 0 {name=l29 lab=q2}
C {lab_pin.sym} 960 520 0 1 {name=l30 lab=fx}
C {lab_pin.sym} 960 550 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 960 580 0 1 {name=l32 lab=d0}
C {nmos_rvt.sym} 940 710 0 0 {name=N9 nfin=1 l=40n}
C {lab_pin.sym} 920 710 0 0 {name=l33 lab=q3}
C {lab_pin.sym} 960 680 0 1 {name=l34 lab=d0}
C {lab_pin.sym} 960 710 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 960 740 0 1 {name=l36 lab=vss}
C {nmos_rvt.sym} 940 870 0 0 {name=N10 nfin=1 l=40n}
C {lab_pin.sym} 920 870 0 0 {name=l37 lab=q2}
C {lab_pin.sym} 960 840 0 1 {name=l38 lab=d0}
C {lab_pin.sym} 960 870 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 960 900 0 1 {name=l40 lab=vss}
T {flop 0 master, 1 fin, clocked keeper} 1260 300 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1360 390 0 0 {name=N11 nfin=1 l=40n}
C {lab_pin.sym} 1340 390 0 0 {name=l41 lab=ckn}
C {lab_pin.sym} 1380 360 0 1 {name=l42 lab=d0}
C {lab_pin.sym} 1380 390 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1380 420 0 1 {name=l44 lab=m0}
C {pmos_rvt.sym} 1360 550 0 0 {name=N12 nfin=1 l=40n}
C {lab_pin.sym} 1340 550 0 0 {name=l45 lab=ckp}
C {lab_pin.sym} 1380 520 0 1 {name=l46 lab=d0}
C {lab_pin.sym} 1380 550 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1380 580 0 1 {name=l48 lab=m0}
C {pmos_rvt.sym} 1360 710 0 0 {name=N13 nfin=1 l=40n}
C {lab_pin.sym} 1340 710 0 0 {name=l49 lab=m0}
C {lab_pin.sym} 1380 680 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1380 710 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1380 740 0 1 {name=l52 lab=mb0}
C {nmos_rvt.sym} 1360 870 0 0 {name=N14 nfin=1 l=40n}
C {lab_pin.sym} 1340 870 0 0 {name=l53 lab=m0}
C {lab_pin.sym} 1380 840 0 1 {name=l54 lab=mb0}
C {lab_pin.sym} 1380 870 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1380 900 0 1 {name=l56 lab=vss}
C {pmos_rvt.sym} 1360 1030 0 0 {name=N15 nfin=1 l=40n}
C {lab_pin.sym} 1340 1030 0 0 {name=l57 lab=mb0}
C {lab_pin.sym} 1380 1000 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1380 1030 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1380 1060 0 1 {name=l60 lab=mk0}
C {pmos_rvt.sym} 1360 1190 0 0 {name=N16 nfin=1 l=40n}
C {lab_pin.sym} 1340 1190 0 0 {name=l61 lab=ckn}
C {lab_pin.sym} 1380 1160 0 1 {name=l62 lab=mk0}
C {lab_pin.sym} 1380 1190 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1380 1220 0 1 {name=l64 lab=m0}
C {nmos_rvt.sym} 1360 1350 0 0 {name=N17 nfin=1 l=40n}
C {lab_pin.sym} 1340 1350 0 0 {name=l65 lab=ckp}
C {lab_pin.sym} 1380 1320 0 1 {name=l66 lab=m0}
C {lab_pin.sym} 1380 1350 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1380 1380 0 1 {name=l68 lab=mj0}
C {nmos_rvt.sym} 1360 1510 0 0 {name=N18 nfin=1 l=40n}
C {lab_pin.sym} 1340 1510 0 0 {name=l69 lab=mb0}
C {lab_pin.sym} 1380 1480 0 1 {name=l70 lab=mj0}
C {lab_pin.sym} 1380 1510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1380 1540 0 1 {name=l72 lab=vss}
T {flop 0 slave, 1 fin, NOR with rst and clocked keeper} 1680 300 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1780 390 0 0 {name=N19 nfin=1 l=40n}
C {lab_pin.sym} 1760 390 0 0 {name=l73 lab=ckp}
C {lab_pin.sym} 1800 360 0 1 {name=l74 lab=mb0}
C {lab_pin.sym} 1800 390 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1800 420 0 1 {name=l76 lab=s0}
C {pmos_rvt.sym} 1780 550 0 0 {name=N20 nfin=1 l=40n}
C {lab_pin.sym} 1760 550 0 0 {name=l77 lab=ckn}
C {lab_pin.sym} 1800 520 0 1 {name=l78 lab=mb0}
C {lab_pin.sym} 1800 550 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1800 580 0 1 {name=l80 lab=s0}
C {pmos_rvt.sym} 1780 710 0 0 {name=N21 nfin=1 l=40n}
C {lab_pin.sym} 1760 710 0 0 {name=l81 lab=s0}
C {lab_pin.sym} 1800 680 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1800 710 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1800 740 0 1 {name=l84 lab=sx0}
C {pmos_rvt.sym} 1780 870 0 0 {name=N22 nfin=1 l=40n}
C {lab_pin.sym} 1760 870 0 0 {name=l85 lab=rst}
C {lab_pin.sym} 1800 840 0 1 {name=l86 lab=sx0}
C {lab_pin.sym} 1800 870 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1800 900 0 1 {name=l88 lab=q0}
C {nmos_rvt.sym} 1780 1030 0 0 {name=N23 nfin=1 l=40n}
C {lab_pin.sym} 1760 1030 0 0 {name=l89 lab=s0}
C {lab_pin.sym} 1800 1000 0 1 {name=l90 lab=q0}
C {lab_pin.sym} 1800 1030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1800 1060 0 1 {name=l92 lab=vss}
C {nmos_rvt.sym} 1780 1190 0 0 {name=N24 nfin=1 l=40n}
C {lab_pin.sym} 1760 1190 0 0 {name=l93 lab=rst}
C {lab_pin.sym} 1800 1160 0 1 {name=l94 lab=q0}
C {lab_pin.sym} 1800 1190 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1800 1220 0 1 {name=l96 lab=vss}
C {pmos_rvt.sym} 1780 1350 0 0 {name=N25 nfin=1 l=40n}
C {lab_pin.sym} 1760 1350 0 0 {name=l97 lab=q0}
C {lab_pin.sym} 1800 1320 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1800 1350 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1800 1380 0 1 {name=l100 lab=sk0}
C {pmos_rvt.sym} 1780 1510 0 0 {name=N26 nfin=1 l=40n}
C {lab_pin.sym} 1760 1510 0 0 {name=l101 lab=ckp}
C {lab_pin.sym} 1800 1480 0 1 {name=l102 lab=sk0}
C {lab_pin.sym} 1800 1510 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1800 1540 0 1 {name=l104 lab=s0}
C {nmos_rvt.sym} 1780 1670 0 0 {name=N27 nfin=1 l=40n}
C {lab_pin.sym} 1760 1670 0 0 {name=l105 lab=ckn}
C {lab_pin.sym} 1800 1640 0 1 {name=l106 lab=s0}
C {lab_pin.sym} 1800 1670 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1800 1700 0 1 {name=l108 lab=sj0}
C {nmos_rvt.sym} 1780 1830 0 0 {name=N28 nfin=1 l=40n}
C {lab_pin.sym} 1760 1830 0 0 {name=l109 lab=q0}
C {lab_pin.sym} 1800 1800 0 1 {name=l110 lab=sj0}
C {lab_pin.sym} 1800 1830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1800 1860 0 1 {name=l112 lab=vss}
T {flop 1 master, 1 fin, clocked keeper} 2100 300 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 2200 390 0 0 {name=N29 nfin=1 l=40n}
C {lab_pin.sym} 2180 390 0 0 {name=l113 lab=ckn}
C {lab_pin.sym} 2220 360 0 1 {name=l114 lab=q0}
C {lab_pin.sym} 2220 390 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2220 420 0 1 {name=l116 lab=m1}
C {pmos_rvt.sym} 2200 550 0 0 {name=N30 nfin=1 l=40n}
C {lab_pin.sym} 2180 550 0 0 {name=l117 lab=ckp}
C {lab_pin.sym} 2220 520 0 1 {name=l118 lab=q0}
C {lab_pin.sym} 2220 550 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2220 580 0 1 {name=l120 lab=m1}
C {pmos_rvt.sym} 2200 710 0 0 {name=N31 nfin=1 l=40n}
C {lab_pin.sym} 2180 710 0 0 {name=l121 lab=m1}
C {lab_pin.sym} 2220 680 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2220 710 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2220 740 0 1 {name=l124 lab=mb1}
C {nmos_rvt.sym} 2200 870 0 0 {name=N32 nfin=1 l=40n}
C {lab_pin.sym} 2180 870 0 0 {name=l125 lab=m1}
C {lab_pin.sym} 2220 840 0 1 {name=l126 lab=mb1}
C {lab_pin.sym} 2220 870 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2220 900 0 1 {name=l128 lab=vss}
C {pmos_rvt.sym} 2200 1030 0 0 {name=N33 nfin=1 l=40n}
C {lab_pin.sym} 2180 1030 0 0 {name=l129 lab=mb1}
C {lab_pin.sym} 2220 1000 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2220 1030 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2220 1060 0 1 {name=l132 lab=mk1}
C {pmos_rvt.sym} 2200 1190 0 0 {name=N34 nfin=1 l=40n}
C {lab_pin.sym} 2180 1190 0 0 {name=l133 lab=ckn}
C {lab_pin.sym} 2220 1160 0 1 {name=l134 lab=mk1}
C {lab_pin.sym} 2220 1190 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2220 1220 0 1 {name=l136 lab=m1}
C {nmos_rvt.sym} 2200 1350 0 0 {name=N35 nfin=1 l=40n}
C {lab_pin.sym} 2180 1350 0 0 {name=l137 lab=ckp}
C {lab_pin.sym} 2220 1320 0 1 {name=l138 lab=m1}
C {lab_pin.sym} 2220 1350 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2220 1380 0 1 {name=l140 lab=mj1}
C {nmos_rvt.sym} 2200 1510 0 0 {name=N36 nfin=1 l=40n}
C {lab_pin.sym} 2180 1510 0 0 {name=l141 lab=mb1}
C {lab_pin.sym} 2220 1480 0 1 {name=l142 lab=mj1}
C {lab_pin.sym} 2220 1510 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2220 1540 0 1 {name=l144 lab=vss}
T {flop 1 slave, 1 fin, NOR with rst and clocked keeper} 0 2020 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 2110 0 0 {name=N37 nfin=1 l=40n}
C {lab_pin.sym} 80 2110 0 0 {name=l145 lab=ckp}
C {lab_pin.sym} 120 2080 0 1 {name=l146 lab=mb1}
C {lab_pin.sym} 120 2110 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 120 2140 0 1 {name=l148 lab=s1}
C {pmos_rvt.sym} 100 2270 0 0 {name=N38 nfin=1 l=40n}
C {lab_pin.sym} 80 2270 0 0 {name=l149 lab=ckn}
C {lab_pin.sym} 120 2240 0 1 {name=l150 lab=mb1}
C {lab_pin.sym} 120 2270 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 120 2300 0 1 {name=l152 lab=s1}
C {pmos_rvt.sym} 100 2430 0 0 {name=N39 nfin=1 l=40n}
C {lab_pin.sym} 80 2430 0 0 {name=l153 lab=s1}
C {lab_pin.sym} 120 2400 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 120 2430 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 120 2460 0 1 {name=l156 lab=sx1}
C {pmos_rvt.sym} 100 2590 0 0 {name=N40 nfin=1 l=40n}
C {lab_pin.sym} 80 2590 0 0 {name=l157 lab=rst}
C {lab_pin.sym} 120 2560 0 1 {name=l158 lab=sx1}
C {lab_pin.sym} 120 2590 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 120 2620 0 1 {name=l160 lab=q1}
C {nmos_rvt.sym} 100 2750 0 0 {name=N41 nfin=1 l=40n}
C {lab_pin.sym} 80 2750 0 0 {name=l161 lab=s1}
C {lab_pin.sym} 120 2720 0 1 {name=l162 lab=q1}
C {lab_pin.sym} 120 2750 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 120 2780 0 1 {name=l164 lab=vss}
C {nmos_rvt.sym} 100 2910 0 0 {name=N42 nfin=1 l=40n}
C {lab_pin.sym} 80 2910 0 0 {name=l165 lab=rst}
C {lab_pin.sym} 120 2880 0 1 {name=l166 lab=q1}
C {lab_pin.sym} 120 2910 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 120 2940 0 1 {name=l168 lab=vss}
C {pmos_rvt.sym} 100 3070 0 0 {name=N43 nfin=1 l=40n}
C {lab_pin.sym} 80 3070 0 0 {name=l169 lab=q1}
C {lab_pin.sym} 120 3040 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 120 3070 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 120 3100 0 1 {name=l172 lab=sk1}
C {pmos_rvt.sym} 100 3230 0 0 {name=N44 nfin=1 l=40n}
C {lab_pin.sym} 80 3230 0 0 {name=l173 lab=ckp}
C {lab_pin.sym} 120 3200 0 1 {name=l174 lab=sk1}
C {lab_pin.sym} 120 3230 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 120 3260 0 1 {name=l176 lab=s1}
C {nmos_rvt.sym} 100 3390 0 0 {name=N45 nfin=1 l=40n}
C {lab_pin.sym} 80 3390 0 0 {name=l177 lab=ckn}
C {lab_pin.sym} 120 3360 0 1 {name=l178 lab=s1}
C {lab_pin.sym} 120 3390 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 120 3420 0 1 {name=l180 lab=sj1}
C {nmos_rvt.sym} 100 3550 0 0 {name=N46 nfin=1 l=40n}
C {lab_pin.sym} 80 3550 0 0 {name=l181 lab=q1}
C {lab_pin.sym} 120 3520 0 1 {name=l182 lab=sj1}
C {lab_pin.sym} 120 3550 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 120 3580 0 1 {name=l184 lab=vss}
T {flop 2 master, 1 fin, clocked keeper} 420 2020 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 520 2110 0 0 {name=N47 nfin=1 l=40n}
C {lab_pin.sym} 500 2110 0 0 {name=l185 lab=ckn}
C {lab_pin.sym} 540 2080 0 1 {name=l186 lab=q1}
C {lab_pin.sym} 540 2110 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 540 2140 0 1 {name=l188 lab=m2}
C {pmos_rvt.sym} 520 2270 0 0 {name=N48 nfin=1 l=40n}
C {lab_pin.sym} 500 2270 0 0 {name=l189 lab=ckp}
C {lab_pin.sym} 540 2240 0 1 {name=l190 lab=q1}
C {lab_pin.sym} 540 2270 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 540 2300 0 1 {name=l192 lab=m2}
C {pmos_rvt.sym} 520 2430 0 0 {name=N49 nfin=1 l=40n}
C {lab_pin.sym} 500 2430 0 0 {name=l193 lab=m2}
C {lab_pin.sym} 540 2400 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 540 2430 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 540 2460 0 1 {name=l196 lab=mb2}
C {nmos_rvt.sym} 520 2590 0 0 {name=N50 nfin=1 l=40n}
C {lab_pin.sym} 500 2590 0 0 {name=l197 lab=m2}
C {lab_pin.sym} 540 2560 0 1 {name=l198 lab=mb2}
C {lab_pin.sym} 540 2590 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 540 2620 0 1 {name=l200 lab=vss}
C {pmos_rvt.sym} 520 2750 0 0 {name=N51 nfin=1 l=40n}
C {lab_pin.sym} 500 2750 0 0 {name=l201 lab=mb2}
C {lab_pin.sym} 540 2720 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 540 2750 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 540 2780 0 1 {name=l204 lab=mk2}
C {pmos_rvt.sym} 520 2910 0 0 {name=N52 nfin=1 l=40n}
C {lab_pin.sym} 500 2910 0 0 {name=l205 lab=ckn}
C {lab_pin.sym} 540 2880 0 1 {name=l206 lab=mk2}
C {lab_pin.sym} 540 2910 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 540 2940 0 1 {name=l208 lab=m2}
C {nmos_rvt.sym} 520 3070 0 0 {name=N53 nfin=1 l=40n}
C {lab_pin.sym} 500 3070 0 0 {name=l209 lab=ckp}
C {lab_pin.sym} 540 3040 0 1 {name=l210 lab=m2}
C {lab_pin.sym} 540 3070 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 540 3100 0 1 {name=l212 lab=mj2}
C {nmos_rvt.sym} 520 3230 0 0 {name=N54 nfin=1 l=40n}
C {lab_pin.sym} 500 3230 0 0 {name=l213 lab=mb2}
C {lab_pin.sym} 540 3200 0 1 {name=l214 lab=mj2}
C {lab_pin.sym} 540 3230 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 540 3260 0 1 {name=l216 lab=vss}
T {flop 2 slave, 1 fin, NOR with rst and clocked keeper} 840 2020 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 940 2110 0 0 {name=N55 nfin=1 l=40n}
C {lab_pin.sym} 920 2110 0 0 {name=l217 lab=ckp}
C {lab_pin.sym} 960 2080 0 1 {name=l218 lab=mb2}
C {lab_pin.sym} 960 2110 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 960 2140 0 1 {name=l220 lab=s2}
C {pmos_rvt.sym} 940 2270 0 0 {name=N56 nfin=1 l=40n}
C {lab_pin.sym} 920 2270 0 0 {name=l221 lab=ckn}
C {lab_pin.sym} 960 2240 0 1 {name=l222 lab=mb2}
C {lab_pin.sym} 960 2270 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 960 2300 0 1 {name=l224 lab=s2}
C {pmos_rvt.sym} 940 2430 0 0 {name=N57 nfin=1 l=40n}
C {lab_pin.sym} 920 2430 0 0 {name=l225 lab=s2}
C {lab_pin.sym} 960 2400 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 960 2430 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 960 2460 0 1 {name=l228 lab=sx2}
C {pmos_rvt.sym} 940 2590 0 0 {name=N58 nfin=1 l=40n}
C {lab_pin.sym} 920 2590 0 0 {name=l229 lab=rst}
C {lab_pin.sym} 960 2560 0 1 {name=l230 lab=sx2}
C {lab_pin.sym} 960 2590 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 960 2620 0 1 {name=l232 lab=q2}
C {nmos_rvt.sym} 940 2750 0 0 {name=N59 nfin=1 l=40n}
C {lab_pin.sym} 920 2750 0 0 {name=l233 lab=s2}
C {lab_pin.sym} 960 2720 0 1 {name=l234 lab=q2}
C {lab_pin.sym} 960 2750 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 960 2780 0 1 {name=l236 lab=vss}
C {nmos_rvt.sym} 940 2910 0 0 {name=N60 nfin=1 l=40n}
C {lab_pin.sym} 920 2910 0 0 {name=l237 lab=rst}
C {lab_pin.sym} 960 2880 0 1 {name=l238 lab=q2}
C {lab_pin.sym} 960 2910 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 960 2940 0 1 {name=l240 lab=vss}
C {pmos_rvt.sym} 940 3070 0 0 {name=N61 nfin=1 l=40n}
C {lab_pin.sym} 920 3070 0 0 {name=l241 lab=q2}
C {lab_pin.sym} 960 3040 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 960 3070 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 960 3100 0 1 {name=l244 lab=sk2}
C {pmos_rvt.sym} 940 3230 0 0 {name=N62 nfin=1 l=40n}
C {lab_pin.sym} 920 3230 0 0 {name=l245 lab=ckp}
C {lab_pin.sym} 960 3200 0 1 {name=l246 lab=sk2}
C {lab_pin.sym} 960 3230 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 960 3260 0 1 {name=l248 lab=s2}
C {nmos_rvt.sym} 940 3390 0 0 {name=N63 nfin=1 l=40n}
C {lab_pin.sym} 920 3390 0 0 {name=l249 lab=ckn}
C {lab_pin.sym} 960 3360 0 1 {name=l250 lab=s2}
C {lab_pin.sym} 960 3390 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 960 3420 0 1 {name=l252 lab=sj2}
C {nmos_rvt.sym} 940 3550 0 0 {name=N64 nfin=1 l=40n}
C {lab_pin.sym} 920 3550 0 0 {name=l253 lab=q2}
C {lab_pin.sym} 960 3520 0 1 {name=l254 lab=sj2}
C {lab_pin.sym} 960 3550 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 960 3580 0 1 {name=l256 lab=vss}
T {flop 3 master, 1 fin, clocked keeper} 1260 2020 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1360 2110 0 0 {name=N65 nfin=1 l=40n}
C {lab_pin.sym} 1340 2110 0 0 {name=l257 lab=ckn}
C {lab_pin.sym} 1380 2080 0 1 {name=l258 lab=q2}
C {lab_pin.sym} 1380 2110 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1380 2140 0 1 {name=l260 lab=m3}
C {pmos_rvt.sym} 1360 2270 0 0 {name=N66 nfin=1 l=40n}
C {lab_pin.sym} 1340 2270 0 0 {name=l261 lab=ckp}
C {lab_pin.sym} 1380 2240 0 1 {name=l262 lab=q2}
C {lab_pin.sym} 1380 2270 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1380 2300 0 1 {name=l264 lab=m3}
C {pmos_rvt.sym} 1360 2430 0 0 {name=N67 nfin=1 l=40n}
C {lab_pin.sym} 1340 2430 0 0 {name=l265 lab=m3}
C {lab_pin.sym} 1380 2400 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 1380 2430 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1380 2460 0 1 {name=l268 lab=mb3}
C {nmos_rvt.sym} 1360 2590 0 0 {name=N68 nfin=1 l=40n}
C {lab_pin.sym} 1340 2590 0 0 {name=l269 lab=m3}
C {lab_pin.sym} 1380 2560 0 1 {name=l270 lab=mb3}
C {lab_pin.sym} 1380 2590 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1380 2620 0 1 {name=l272 lab=vss}
C {pmos_rvt.sym} 1360 2750 0 0 {name=N69 nfin=1 l=40n}
C {lab_pin.sym} 1340 2750 0 0 {name=l273 lab=mb3}
C {lab_pin.sym} 1380 2720 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 1380 2750 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1380 2780 0 1 {name=l276 lab=mk3}
C {pmos_rvt.sym} 1360 2910 0 0 {name=N70 nfin=1 l=40n}
C {lab_pin.sym} 1340 2910 0 0 {name=l277 lab=ckn}
C {lab_pin.sym} 1380 2880 0 1 {name=l278 lab=mk3}
C {lab_pin.sym} 1380 2910 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1380 2940 0 1 {name=l280 lab=m3}
C {nmos_rvt.sym} 1360 3070 0 0 {name=N71 nfin=1 l=40n}
C {lab_pin.sym} 1340 3070 0 0 {name=l281 lab=ckp}
C {lab_pin.sym} 1380 3040 0 1 {name=l282 lab=m3}
C {lab_pin.sym} 1380 3070 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1380 3100 0 1 {name=l284 lab=mj3}
C {nmos_rvt.sym} 1360 3230 0 0 {name=N72 nfin=1 l=40n}
C {lab_pin.sym} 1340 3230 0 0 {name=l285 lab=mb3}
C {lab_pin.sym} 1380 3200 0 1 {name=l286 lab=mj3}
C {lab_pin.sym} 1380 3230 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1380 3260 0 1 {name=l288 lab=vss}
T {flop 3 slave, 1 fin, NOR with rst and clocked keeper} 1680 2020 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 1780 2110 0 0 {name=N73 nfin=1 l=40n}
C {lab_pin.sym} 1760 2110 0 0 {name=l289 lab=ckp}
C {lab_pin.sym} 1800 2080 0 1 {name=l290 lab=mb3}
C {lab_pin.sym} 1800 2110 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1800 2140 0 1 {name=l292 lab=s3}
C {pmos_rvt.sym} 1780 2270 0 0 {name=N74 nfin=1 l=40n}
C {lab_pin.sym} 1760 2270 0 0 {name=l293 lab=ckn}
C {lab_pin.sym} 1800 2240 0 1 {name=l294 lab=mb3}
C {lab_pin.sym} 1800 2270 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1800 2300 0 1 {name=l296 lab=s3}
C {pmos_rvt.sym} 1780 2430 0 0 {name=N75 nfin=1 l=40n}
C {lab_pin.sym} 1760 2430 0 0 {name=l297 lab=s3}
C {lab_pin.sym} 1800 2400 0 1 {name=l298 lab=vdd}
C {lab_pin.sym} 1800 2430 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1800 2460 0 1 {name=l300 lab=sx3}
C {pmos_rvt.sym} 1780 2590 0 0 {name=N76 nfin=1 l=40n}
C {lab_pin.sym} 1760 2590 0 0 {name=l301 lab=rst}
C {lab_pin.sym} 1800 2560 0 1 {name=l302 lab=sx3}
C {lab_pin.sym} 1800 2590 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1800 2620 0 1 {name=l304 lab=q3}
C {nmos_rvt.sym} 1780 2750 0 0 {name=N77 nfin=1 l=40n}
C {lab_pin.sym} 1760 2750 0 0 {name=l305 lab=s3}
C {lab_pin.sym} 1800 2720 0 1 {name=l306 lab=q3}
C {lab_pin.sym} 1800 2750 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1800 2780 0 1 {name=l308 lab=vss}
C {nmos_rvt.sym} 1780 2910 0 0 {name=N78 nfin=1 l=40n}
C {lab_pin.sym} 1760 2910 0 0 {name=l309 lab=rst}
C {lab_pin.sym} 1800 2880 0 1 {name=l310 lab=q3}
C {lab_pin.sym} 1800 2910 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1800 2940 0 1 {name=l312 lab=vss}
C {pmos_rvt.sym} 1780 3070 0 0 {name=N79 nfin=1 l=40n}
C {lab_pin.sym} 1760 3070 0 0 {name=l313 lab=q3}
C {lab_pin.sym} 1800 3040 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 1800 3070 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1800 3100 0 1 {name=l316 lab=sk3}
C {pmos_rvt.sym} 1780 3230 0 0 {name=N80 nfin=1 l=40n}
C {lab_pin.sym} 1760 3230 0 0 {name=l317 lab=ckp}
C {lab_pin.sym} 1800 3200 0 1 {name=l318 lab=sk3}
C {lab_pin.sym} 1800 3230 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 1800 3260 0 1 {name=l320 lab=s3}
C {nmos_rvt.sym} 1780 3390 0 0 {name=N81 nfin=1 l=40n}
C {lab_pin.sym} 1760 3390 0 0 {name=l321 lab=ckn}
C {lab_pin.sym} 1800 3360 0 1 {name=l322 lab=s3}
C {lab_pin.sym} 1800 3390 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1800 3420 0 1 {name=l324 lab=sj3}
C {nmos_rvt.sym} 1780 3550 0 0 {name=N82 nfin=1 l=40n}
C {lab_pin.sym} 1760 3550 0 0 {name=l325 lab=q3}
C {lab_pin.sym} 1800 3520 0 1 {name=l326 lab=sj3}
C {lab_pin.sym} 1800 3550 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1800 3580 0 1 {name=l328 lab=vss}
T {AOI33 mode control, 2 fins: ratio0 adds state 1000, ratio1 adds 1110 and 0111} 2100 2020 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 2200 2110 0 0 {name=N83 nfin=2 l=40n}
C {lab_pin.sym} 2180 2110 0 0 {name=l329 lab=ratio0}
C {lab_pin.sym} 2220 2080 0 1 {name=l330 lab=mcb}
C {lab_pin.sym} 2220 2110 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 2220 2140 0 1 {name=l332 lab=ona1}
C {nmos_rvt.sym} 2200 2270 0 0 {name=N84 nfin=2 l=40n}
C {lab_pin.sym} 2180 2270 0 0 {name=l333 lab=q0}
C {lab_pin.sym} 2220 2240 0 1 {name=l334 lab=ona1}
C {lab_pin.sym} 2220 2270 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2220 2300 0 1 {name=l336 lab=ona2}
C {nmos_rvt.sym} 2200 2430 0 0 {name=N85 nfin=2 l=40n}
C {lab_pin.sym} 2180 2430 0 0 {name=l337 lab=s1}
C {lab_pin.sym} 2220 2400 0 1 {name=l338 lab=ona2}
C {lab_pin.sym} 2220 2430 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 2220 2460 0 1 {name=l340 lab=vss}
C {nmos_rvt.sym} 2200 2590 0 0 {name=N86 nfin=2 l=40n}
C {lab_pin.sym} 2180 2590 0 0 {name=l341 lab=ratio1}
C {lab_pin.sym} 2220 2560 0 1 {name=l342 lab=mcb}
C {lab_pin.sym} 2220 2590 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 2220 2620 0 1 {name=l344 lab=onb1}
C {nmos_rvt.sym} 2200 2750 0 0 {name=N87 nfin=2 l=40n}
C {lab_pin.sym} 2180 2750 0 0 {name=l345 lab=q1}
C {lab_pin.sym} 2220 2720 0 1 {name=l346 lab=onb1}
C {lab_pin.sym} 2220 2750 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 2220 2780 0 1 {name=l348 lab=onb2}
C {nmos_rvt.sym} 2200 2910 0 0 {name=N88 nfin=2 l=40n}
C {lab_pin.sym} 2180 2910 0 0 {name=l349 lab=q2}
C {lab_pin.sym} 2220 2880 0 1 {name=l350 lab=onb2}
C {lab_pin.sym} 2220 2910 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 2220 2940 0 1 {name=l352 lab=vss}
C {pmos_rvt.sym} 2200 3070 0 0 {name=N89 nfin=2 l=40n}
C {lab_pin.sym} 2180 3070 0 0 {name=l353 lab=ratio0}
C {lab_pin.sym} 2220 3040 0 1 {name=l354 lab=vdd}
C {lab_pin.sym} 2220 3070 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 2220 3100 0 1 {name=l356 lab=op1}
C {pmos_rvt.sym} 2200 3230 0 0 {name=N90 nfin=2 l=40n}
C {lab_pin.sym} 2180 3230 0 0 {name=l357 lab=q0}
C {lab_pin.sym} 2220 3200 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 2220 3230 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 2220 3260 0 1 {name=l360 lab=op1}
C {pmos_rvt.sym} 2200 3390 0 0 {name=N91 nfin=2 l=40n}
C {lab_pin.sym} 2180 3390 0 0 {name=l361 lab=s1}
C {lab_pin.sym} 2220 3360 0 1 {name=l362 lab=vdd}
C {lab_pin.sym} 2220 3390 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 2220 3420 0 1 {name=l364 lab=op1}
C {pmos_rvt.sym} 2200 3550 0 0 {name=N92 nfin=2 l=40n}
C {lab_pin.sym} 2180 3550 0 0 {name=l365 lab=ratio1}
C {lab_pin.sym} 2220 3520 0 1 {name=l366 lab=op1}
C {lab_pin.sym} 2220 3550 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 2220 3580 0 1 {name=l368 lab=mcb}
C {pmos_rvt.sym} 2200 3710 0 0 {name=N93 nfin=2 l=40n}
C {lab_pin.sym} 2180 3710 0 0 {name=l369 lab=q1}
C {lab_pin.sym} 2220 3680 0 1 {name=l370 lab=op1}
C {lab_pin.sym} 2220 3710 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 2220 3740 0 1 {name=l372 lab=mcb}
C {pmos_rvt.sym} 2200 3870 0 0 {name=N94 nfin=2 l=40n}
C {lab_pin.sym} 2180 3870 0 0 {name=l373 lab=q2}
C {lab_pin.sym} 2220 3840 0 1 {name=l374 lab=op1}
C {lab_pin.sym} 2220 3870 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 2220 3900 0 1 {name=l376 lab=mcb}
T {DIV decode, 1 fin: high in four states of seven} 0 4060 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 4150 0 0 {name=N95 nfin=1 l=40n}
C {lab_pin.sym} 80 4150 0 0 {name=l377 lab=q3}
C {lab_pin.sym} 120 4120 0 1 {name=l378 lab=vdd}
C {lab_pin.sym} 120 4150 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 120 4180 0 1 {name=l380 lab=divd}
C {nmos_rvt.sym} 100 4310 0 0 {name=N96 nfin=1 l=40n}
C {lab_pin.sym} 80 4310 0 0 {name=l381 lab=q3}
C {lab_pin.sym} 120 4280 0 1 {name=l382 lab=divd}
C {lab_pin.sym} 120 4310 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 120 4340 0 1 {name=l384 lab=vss}
T {wire load of each net owned here} 0 4500 0 0 0.2 0.2 {}
C {capa.sym} 0 4560 0 0 {name=C1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 4530 0 1 {name=l385 lab=ckn}
C {lab_pin.sym} 0 4590 0 1 {name=l386 lab=vss}
C {capa.sym} 140 4560 0 0 {name=C2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 4530 0 1 {name=l387 lab=ckp}
C {lab_pin.sym} 140 4590 0 1 {name=l388 lab=vss}
C {capa.sym} 280 4560 0 0 {name=C3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 280 4530 0 1 {name=l389 lab=rst}
C {lab_pin.sym} 280 4590 0 1 {name=l390 lab=vss}
C {capa.sym} 420 4560 0 0 {name=C4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 420 4530 0 1 {name=l391 lab=q3}
C {lab_pin.sym} 420 4590 0 1 {name=l392 lab=vss}
C {capa.sym} 560 4560 0 0 {name=C5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 560 4530 0 1 {name=l393 lab=fx}
C {lab_pin.sym} 560 4590 0 1 {name=l394 lab=vss}
C {capa.sym} 700 4560 0 0 {name=C6 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 4530 0 1 {name=l395 lab=q2}
C {lab_pin.sym} 700 4590 0 1 {name=l396 lab=vss}
C {capa.sym} 840 4560 0 0 {name=C7 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 4530 0 1 {name=l397 lab=d0}
C {lab_pin.sym} 840 4590 0 1 {name=l398 lab=vss}
C {capa.sym} 980 4560 0 0 {name=C8 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 4530 0 1 {name=l399 lab=m0}
C {lab_pin.sym} 980 4590 0 1 {name=l400 lab=vss}
C {capa.sym} 1120 4560 0 0 {name=C9 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1120 4530 0 1 {name=l401 lab=mb0}
C {lab_pin.sym} 1120 4590 0 1 {name=l402 lab=vss}
C {capa.sym} 1260 4560 0 0 {name=C10 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1260 4530 0 1 {name=l403 lab=mk0}
C {lab_pin.sym} 1260 4590 0 1 {name=l404 lab=vss}
C {capa.sym} 1400 4560 0 0 {name=C11 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 4530 0 1 {name=l405 lab=mj0}
C {lab_pin.sym} 1400 4590 0 1 {name=l406 lab=vss}
C {capa.sym} 1540 4560 0 0 {name=C12 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1540 4530 0 1 {name=l407 lab=s0}
C {lab_pin.sym} 1540 4590 0 1 {name=l408 lab=vss}
C {capa.sym} 0 4720 0 0 {name=C13 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 4690 0 1 {name=l409 lab=sx0}
C {lab_pin.sym} 0 4750 0 1 {name=l410 lab=vss}
C {capa.sym} 140 4720 0 0 {name=C14 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 4690 0 1 {name=l411 lab=q0}
C {lab_pin.sym} 140 4750 0 1 {name=l412 lab=vss}
C {capa.sym} 280 4720 0 0 {name=C15 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 280 4690 0 1 {name=l413 lab=sk0}
C {lab_pin.sym} 280 4750 0 1 {name=l414 lab=vss}
C {capa.sym} 420 4720 0 0 {name=C16 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 420 4690 0 1 {name=l415 lab=sj0}
C {lab_pin.sym} 420 4750 0 1 {name=l416 lab=vss}
C {capa.sym} 560 4720 0 0 {name=C17 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 560 4690 0 1 {name=l417 lab=m1}
C {lab_pin.sym} 560 4750 0 1 {name=l418 lab=vss}
C {capa.sym} 700 4720 0 0 {name=C18 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 4690 0 1 {name=l419 lab=mb1}
C {lab_pin.sym} 700 4750 0 1 {name=l420 lab=vss}
C {capa.sym} 840 4720 0 0 {name=C19 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 4690 0 1 {name=l421 lab=mk1}
C {lab_pin.sym} 840 4750 0 1 {name=l422 lab=vss}
C {capa.sym} 980 4720 0 0 {name=C20 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 4690 0 1 {name=l423 lab=mj1}
C {lab_pin.sym} 980 4750 0 1 {name=l424 lab=vss}
C {capa.sym} 1120 4720 0 0 {name=C21 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1120 4690 0 1 {name=l425 lab=s1}
C {lab_pin.sym} 1120 4750 0 1 {name=l426 lab=vss}
C {capa.sym} 1260 4720 0 0 {name=C22 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1260 4690 0 1 {name=l427 lab=sx1}
C {lab_pin.sym} 1260 4750 0 1 {name=l428 lab=vss}
C {capa.sym} 1400 4720 0 0 {name=C23 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 4690 0 1 {name=l429 lab=q1}
C {lab_pin.sym} 1400 4750 0 1 {name=l430 lab=vss}
C {capa.sym} 1540 4720 0 0 {name=C24 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1540 4690 0 1 {name=l431 lab=sk1}
C {lab_pin.sym} 1540 4750 0 1 {name=l432 lab=vss}
C {capa.sym} 0 4880 0 0 {name=C25 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 4850 0 1 {name=l433 lab=sj1}
C {lab_pin.sym} 0 4910 0 1 {name=l434 lab=vss}
C {capa.sym} 140 4880 0 0 {name=C26 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 4850 0 1 {name=l435 lab=m2}
C {lab_pin.sym} 140 4910 0 1 {name=l436 lab=vss}
C {capa.sym} 280 4880 0 0 {name=C27 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 280 4850 0 1 {name=l437 lab=mb2}
C {lab_pin.sym} 280 4910 0 1 {name=l438 lab=vss}
C {capa.sym} 420 4880 0 0 {name=C28 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 420 4850 0 1 {name=l439 lab=mk2}
C {lab_pin.sym} 420 4910 0 1 {name=l440 lab=vss}
C {capa.sym} 560 4880 0 0 {name=C29 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 560 4850 0 1 {name=l441 lab=mj2}
C {lab_pin.sym} 560 4910 0 1 {name=l442 lab=vss}
C {capa.sym} 700 4880 0 0 {name=C30 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 4850 0 1 {name=l443 lab=s2}
C {lab_pin.sym} 700 4910 0 1 {name=l444 lab=vss}
C {capa.sym} 840 4880 0 0 {name=C31 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 4850 0 1 {name=l445 lab=sx2}
C {lab_pin.sym} 840 4910 0 1 {name=l446 lab=vss}
C {capa.sym} 980 4880 0 0 {name=C32 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 4850 0 1 {name=l447 lab=sk2}
C {lab_pin.sym} 980 4910 0 1 {name=l448 lab=vss}
C {capa.sym} 1120 4880 0 0 {name=C33 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1120 4850 0 1 {name=l449 lab=sj2}
C {lab_pin.sym} 1120 4910 0 1 {name=l450 lab=vss}
C {capa.sym} 1260 4880 0 0 {name=C34 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1260 4850 0 1 {name=l451 lab=m3}
C {lab_pin.sym} 1260 4910 0 1 {name=l452 lab=vss}
C {capa.sym} 1400 4880 0 0 {name=C35 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 4850 0 1 {name=l453 lab=mb3}
C {lab_pin.sym} 1400 4910 0 1 {name=l454 lab=vss}
C {capa.sym} 1540 4880 0 0 {name=C36 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1540 4850 0 1 {name=l455 lab=mk3}
C {lab_pin.sym} 1540 4910 0 1 {name=l456 lab=vss}
C {capa.sym} 0 5040 0 0 {name=C37 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 5010 0 1 {name=l457 lab=mj3}
C {lab_pin.sym} 0 5070 0 1 {name=l458 lab=vss}
C {capa.sym} 140 5040 0 0 {name=C38 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 140 5010 0 1 {name=l459 lab=s3}
C {lab_pin.sym} 140 5070 0 1 {name=l460 lab=vss}
C {capa.sym} 280 5040 0 0 {name=C39 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 280 5010 0 1 {name=l461 lab=sx3}
C {lab_pin.sym} 280 5070 0 1 {name=l462 lab=vss}
C {capa.sym} 420 5040 0 0 {name=C40 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 420 5010 0 1 {name=l463 lab=sk3}
C {lab_pin.sym} 420 5070 0 1 {name=l464 lab=vss}
C {capa.sym} 560 5040 0 0 {name=C41 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 560 5010 0 1 {name=l465 lab=sj3}
C {lab_pin.sym} 560 5070 0 1 {name=l466 lab=vss}
C {capa.sym} 700 5040 0 0 {name=C42 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 700 5010 0 1 {name=l467 lab=mcb}
C {lab_pin.sym} 700 5070 0 1 {name=l468 lab=vss}
C {capa.sym} 840 5040 0 0 {name=C43 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 5010 0 1 {name=l469 lab=ona1}
C {lab_pin.sym} 840 5070 0 1 {name=l470 lab=vss}
C {capa.sym} 980 5040 0 0 {name=C44 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 5010 0 1 {name=l471 lab=ona2}
C {lab_pin.sym} 980 5070 0 1 {name=l472 lab=vss}
C {capa.sym} 1120 5040 0 0 {name=C45 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1120 5010 0 1 {name=l473 lab=onb1}
C {lab_pin.sym} 1120 5070 0 1 {name=l474 lab=vss}
C {capa.sym} 1260 5040 0 0 {name=C46 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1260 5010 0 1 {name=l475 lab=onb2}
C {lab_pin.sym} 1260 5070 0 1 {name=l476 lab=vss}
C {capa.sym} 1400 5040 0 0 {name=C47 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 5010 0 1 {name=l477 lab=op1}
C {lab_pin.sym} 1400 5070 0 1 {name=l478 lab=vss}
C {capa.sym} 1540 5040 0 0 {name=C48 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1540 5010 0 1 {name=l479 lab=divd}
C {lab_pin.sym} 1540 5070 0 1 {name=l480 lab=vss}
