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
T {phase detector: two kit flip-flops, held in reset while disabled, in reset or in trim} 60 -90 0 0 0.2 0.2 {}
C {kit_dffasrhqnx1.sym} 180 0 0 0 {name=U1}
C {lab_pin.sym} 180 70 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 180 -70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 100 -10 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 100 10 0 0 {name=l5 lab=rn}
C {lab_pin.sym} 100 30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=upn}
C {kit_dffasrhqnx1.sym} 480 0 0 0 {name=U2}
C {lab_pin.sym} 480 70 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 480 -70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -30 0 0 {name=l10 lab=div}
C {lab_pin.sym} 400 -10 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 10 0 0 {name=l12 lab=rn}
C {lab_pin.sym} 400 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 560 -30 0 1 {name=l14 lab=dnn}
C {kit_invx1.sym} 780 0 0 0 {name=U3}
C {lab_pin.sym} 780 40 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 -40 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l17 lab=en}
C {lab_pin.sym} 860 0 0 1 {name=l18 lab=en_n}
C {kit_invx1.sym} 1080 0 0 0 {name=U4}
C {lab_pin.sym} 1080 40 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1080 -40 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l21 lab=trim}
C {lab_pin.sym} 1160 0 0 1 {name=l22 lab=trim_n}
T {reset path: hold buffers give at least 40 ps at ff_cold so both flops always clear} 60 170 0 0 0.2 0.2 {}
C {kit_nor2xp33.sym} 180 260 0 0 {name=U5}
C {lab_pin.sym} 180 310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 180 210 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 100 250 0 0 {name=l25 lab=upn}
C {lab_pin.sym} 100 270 0 0 {name=l26 lab=dnn}
C {lab_pin.sym} 260 250 0 1 {name=l27 lab=both}
C {kit_hb1xp67.sym} 480 260 0 0 {name=U6}
C {lab_pin.sym} 480 300 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 480 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=both}
C {lab_pin.sym} 560 260 0 1 {name=l31 lab=dl0}
C {kit_hb1xp67.sym} 780 260 0 0 {name=U7}
C {lab_pin.sym} 780 300 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 780 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=dl0}
C {lab_pin.sym} 860 260 0 1 {name=l35 lab=dl1}
C {kit_hb1xp67.sym} 1080 260 0 0 {name=U8}
C {lab_pin.sym} 1080 300 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1080 220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1000 260 0 0 {name=l38 lab=dl1}
C {lab_pin.sym} 1160 260 0 1 {name=l39 lab=both_d}
C {kit_nor4xp25.sym} 1380 260 0 0 {name=U9}
C {lab_pin.sym} 1380 330 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1380 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1300 290 0 0 {name=l42 lab=en_n}
C {lab_pin.sym} 1300 270 0 0 {name=l43 lab=trim}
C {lab_pin.sym} 1300 250 0 0 {name=l44 lab=rst}
C {lab_pin.sym} 1300 230 0 0 {name=l45 lab=both_d}
C {lab_pin.sym} 1460 230 0 1 {name=l46 lab=rn}
T {window: matched XOR and XNOR, then NAND and NOR give both polarities with equal delay} 60 430 0 0 0.2 0.2 {}
C {kit_xor2xp5.sym} 180 520 0 0 {name=U10}
C {lab_pin.sym} 180 570 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 180 470 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 100 510 0 0 {name=l49 lab=upn}
C {lab_pin.sym} 100 530 0 0 {name=l50 lab=dnn}
C {lab_pin.sym} 260 510 0 1 {name=l51 lab=x}
C {kit_xnor2xp5.sym} 480 520 0 0 {name=U11}
C {lab_pin.sym} 480 570 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 480 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 400 510 0 0 {name=l54 lab=upn}
C {lab_pin.sym} 400 530 0 0 {name=l55 lab=dnn}
C {lab_pin.sym} 560 510 0 1 {name=l56 lab=xn}
C {kit_nand2xp5.sym} 780 520 0 0 {name=U12}
C {lab_pin.sym} 780 570 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 780 470 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 700 510 0 0 {name=l59 lab=xn}
C {lab_pin.sym} 700 530 0 0 {name=l60 lab=qnt}
C {lab_pin.sym} 860 510 0 1 {name=l61 lab=win}
C {kit_nor2xp33.sym} 1080 520 0 0 {name=U13}
C {lab_pin.sym} 1080 570 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1080 470 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1000 510 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1000 530 0 0 {name=l65 lab=tog}
C {lab_pin.sym} 1160 510 0 1 {name=l66 lab=win_n}
T {trim toggle: opens the window for every other reference period} 60 690 0 0 0.2 0.2 {}
C {kit_dffasrhqnx1.sym} 180 780 0 0 {name=U14}
C {lab_pin.sym} 180 850 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 180 710 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 100 750 0 0 {name=l69 lab=ref}
C {lab_pin.sym} 100 770 0 0 {name=l70 lab=qnt}
C {lab_pin.sym} 100 790 0 0 {name=l71 lab=tren}
C {lab_pin.sym} 100 810 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 260 750 0 1 {name=l73 lab=qnt}
C {kit_nor3xp33.sym} 480 780 0 0 {name=U15}
C {lab_pin.sym} 480 840 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 480 720 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 400 760 0 0 {name=l76 lab=trim_n}
C {lab_pin.sym} 400 780 0 0 {name=l77 lab=en_n}
C {lab_pin.sym} 400 800 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 560 760 0 1 {name=l79 lab=tren}
C {kit_invx1.sym} 780 780 0 0 {name=U16}
C {lab_pin.sym} 780 820 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 780 740 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 700 780 0 0 {name=l82 lab=qnt}
C {lab_pin.sym} 860 780 0 1 {name=l83 lab=tog}
T {sign: DN sampled by UP through matched inverters, so the decision point is centred; forced to 1 when idle or in trim} 60 950 0 0 0.2 0.2 {}
C {kit_invx1.sym} 180 1040 0 0 {name=U17}
C {lab_pin.sym} 180 1080 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 180 1000 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 100 1040 0 0 {name=l86 lab=upn}
C {lab_pin.sym} 260 1040 0 1 {name=l87 lab=up}
C {kit_invx1.sym} 480 1040 0 0 {name=U18}
C {lab_pin.sym} 480 1080 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 480 1000 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 400 1040 0 0 {name=l90 lab=dnn}
C {lab_pin.sym} 560 1040 0 1 {name=l91 lab=dn}
C {kit_dffasrhqnx1.sym} 780 1040 0 0 {name=U19}
C {lab_pin.sym} 780 1110 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 780 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 700 1010 0 0 {name=l94 lab=up}
C {lab_pin.sym} 700 1030 0 0 {name=l95 lab=dn}
C {lab_pin.sym} 700 1050 0 0 {name=l96 lab=sgr}
C {lab_pin.sym} 700 1070 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 860 1010 0 1 {name=l98 lab=sign}
C {kit_nor2xp33.sym} 1080 1040 0 0 {name=U20}
C {lab_pin.sym} 1080 1090 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1080 990 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1000 1030 0 0 {name=l101 lab=trim}
C {lab_pin.sym} 1000 1050 0 0 {name=l102 lab=en_n}
C {lab_pin.sym} 1160 1030 0 1 {name=l103 lab=sgr}
T {busy: the window buffered, with an equal dummy on its complement} 60 1210 0 0 0.2 0.2 {}
C {kit_bufx2.sym} 180 1300 0 0 {name=U21}
C {lab_pin.sym} 180 1340 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 180 1260 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 100 1300 0 0 {name=l106 lab=win}
C {lab_pin.sym} 260 1300 0 1 {name=l107 lab=busy}
C {kit_bufx2.sym} 480 1300 0 0 {name=U22}
C {lab_pin.sym} 480 1340 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 480 1260 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 400 1300 0 0 {name=l110 lab=win_n}
C {lab_pin.sym} 560 1300 0 1 {name=l111 lab=busy_dummy}
T {wire loads} 60 1470 0 0 0.2 0.2 {}
C {capa.sym} 100 1560 0 0 {name=Cupn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1530 0 1 {name=l112 lab=upn}
C {lab_pin.sym} 100 1590 0 1 {name=l113 lab=vss}
C {capa.sym} 210 1560 0 0 {name=Cdnn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 210 1530 0 1 {name=l114 lab=dnn}
C {lab_pin.sym} 210 1590 0 1 {name=l115 lab=vss}
C {capa.sym} 320 1560 0 0 {name=Cen_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 1530 0 1 {name=l116 lab=en_n}
C {lab_pin.sym} 320 1590 0 1 {name=l117 lab=vss}
C {capa.sym} 430 1560 0 0 {name=Ctrim_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 430 1530 0 1 {name=l118 lab=trim_n}
C {lab_pin.sym} 430 1590 0 1 {name=l119 lab=vss}
C {capa.sym} 540 1560 0 0 {name=Cboth m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 1530 0 1 {name=l120 lab=both}
C {lab_pin.sym} 540 1590 0 1 {name=l121 lab=vss}
C {capa.sym} 650 1560 0 0 {name=Cdl0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 650 1530 0 1 {name=l122 lab=dl0}
C {lab_pin.sym} 650 1590 0 1 {name=l123 lab=vss}
C {capa.sym} 760 1560 0 0 {name=Cdl1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 1530 0 1 {name=l124 lab=dl1}
C {lab_pin.sym} 760 1590 0 1 {name=l125 lab=vss}
C {capa.sym} 870 1560 0 0 {name=Cboth_d m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 870 1530 0 1 {name=l126 lab=both_d}
C {lab_pin.sym} 870 1590 0 1 {name=l127 lab=vss}
C {capa.sym} 980 1560 0 0 {name=Crn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 1530 0 1 {name=l128 lab=rn}
C {lab_pin.sym} 980 1590 0 1 {name=l129 lab=vss}
C {capa.sym} 1090 1560 0 0 {name=Cx m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1090 1530 0 1 {name=l130 lab=x}
C {lab_pin.sym} 1090 1590 0 1 {name=l131 lab=vss}
C {capa.sym} 1200 1560 0 0 {name=Cxn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1530 0 1 {name=l132 lab=xn}
C {lab_pin.sym} 1200 1590 0 1 {name=l133 lab=vss}
C {capa.sym} 1310 1560 0 0 {name=Cwin m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1310 1530 0 1 {name=l134 lab=win}
C {lab_pin.sym} 1310 1590 0 1 {name=l135 lab=vss}
C {capa.sym} 1420 1560 0 0 {name=Cwin_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1420 1530 0 1 {name=l136 lab=win_n}
C {lab_pin.sym} 1420 1590 0 1 {name=l137 lab=vss}
C {capa.sym} 1530 1560 0 0 {name=Cqnt m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1530 1530 0 1 {name=l138 lab=qnt}
C {lab_pin.sym} 1530 1590 0 1 {name=l139 lab=vss}
C {capa.sym} 1640 1560 0 0 {name=Ctren m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1640 1530 0 1 {name=l140 lab=tren}
C {lab_pin.sym} 1640 1590 0 1 {name=l141 lab=vss}
C {capa.sym} 1750 1560 0 0 {name=Ctog m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1750 1530 0 1 {name=l142 lab=tog}
C {lab_pin.sym} 1750 1590 0 1 {name=l143 lab=vss}
C {capa.sym} 1860 1560 0 0 {name=Cup m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1860 1530 0 1 {name=l144 lab=up}
C {lab_pin.sym} 1860 1590 0 1 {name=l145 lab=vss}
C {capa.sym} 1970 1560 0 0 {name=Cdn m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1970 1530 0 1 {name=l146 lab=dn}
C {lab_pin.sym} 1970 1590 0 1 {name=l147 lab=vss}
C {capa.sym} 2080 1560 0 0 {name=Csign m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2080 1530 0 1 {name=l148 lab=sign}
C {lab_pin.sym} 2080 1590 0 1 {name=l149 lab=vss}
C {capa.sym} 2190 1560 0 0 {name=Csgr m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2190 1530 0 1 {name=l150 lab=sgr}
C {lab_pin.sym} 2190 1590 0 1 {name=l151 lab=vss}
C {capa.sym} 2300 1560 0 0 {name=Cbusy m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2300 1530 0 1 {name=l152 lab=busy}
C {lab_pin.sym} 2300 1590 0 1 {name=l153 lab=vss}
C {capa.sym} 2410 1560 0 0 {name=Cbusy_dummy m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 2410 1530 0 1 {name=l154 lab=busy_dummy}
C {lab_pin.sym} 2410 1590 0 1 {name=l155 lab=vss}
