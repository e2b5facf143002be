v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=rst}
C {opin.sym} -100 80 0 0 {name=p3 lab=c0}
C {opin.sym} -100 120 0 0 {name=p4 lab=c1}
C {opin.sym} -100 160 0 0 {name=p5 lab=c2}
C {opin.sym} -100 200 0 0 {name=p6 lab=c3}
C {opin.sym} -100 240 0 0 {name=p7 lab=c4}
C {opin.sym} -100 280 0 0 {name=p8 lab=c5}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
T {reset inverter: 2 fins for the six flops' NAND inputs} 60 -90 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=N1 nfin=2 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=rst_n}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 270 0 0 0 {name=N2 nfin=2 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=rst_n}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=vss}
T {ripple chain: bit k toggles when bit k-1 falls} 60 170 0 0 0.2 0.2 {}
C {toggle_flop.sym} 180 260 0 0 {name=U1}
C {lab_pin.sym} 100 240 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 100 260 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 100 280 0 0 {name=l11 lab=rst_n}
C {lab_pin.sym} 260 240 0 1 {name=l12 lab=c0}
C {lab_pin.sym} 260 260 0 1 {name=l13 lab=cn0}
C {lab_pin.sym} 180 200 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 180 320 0 1 {name=l15 lab=vss}
C {toggle_flop.sym} 480 260 0 0 {name=U2}
C {lab_pin.sym} 400 240 0 0 {name=l16 lab=cn0}
C {lab_pin.sym} 400 260 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 400 280 0 0 {name=l18 lab=rst_n}
C {lab_pin.sym} 560 240 0 1 {name=l19 lab=c1}
C {lab_pin.sym} 560 260 0 1 {name=l20 lab=cn1}
C {lab_pin.sym} 480 200 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 320 0 1 {name=l22 lab=vss}
C {toggle_flop.sym} 780 260 0 0 {name=U3}
C {lab_pin.sym} 700 240 0 0 {name=l23 lab=cn1}
C {lab_pin.sym} 700 260 0 0 {name=l24 lab=rst}
C {lab_pin.sym} 700 280 0 0 {name=l25 lab=rst_n}
C {lab_pin.sym} 860 240 0 1 {name=l26 lab=c2}
C {lab_pin.sym} 860 260 0 1 {name=l27 lab=cn2}
C {lab_pin.sym} 780 200 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 780 320 0 1 {name=l29 lab=vss}
C {toggle_flop.sym} 1080 260 0 0 {name=U4}
C {lab_pin.sym} 1000 240 0 0 {name=l30 lab=cn2}
C {lab_pin.sym} 1000 260 0 0 {name=l31 lab=rst}
C {lab_pin.sym} 1000 280 0 0 {name=l32 lab=rst_n}
C {lab_pin.sym} 1160 240 0 1 {name=l33 lab=c3}
C {lab_pin.sym} 1160 260 0 1 {name=l34 lab=cn3}
C {lab_pin.sym} 1080 200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1080 320 0 1 {name=l36 lab=vss}
C {toggle_flop.sym} 1380 260 0 0 {name=U5}
C {lab_pin.sym} 1300 240 0 0 {name=l37 lab=cn3}
C {lab_pin.sym} 1300 260 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 1300 280 0 0 {name=l39 lab=rst_n}
C {lab_pin.sym} 1460 240 0 1 {name=l40 lab=c4}
C {lab_pin.sym} 1460 260 0 1 {name=l41 lab=cn4}
C {lab_pin.sym} 1380 200 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1380 320 0 1 {name=l43 lab=vss}
C {toggle_flop.sym} 1680 260 0 0 {name=U6}
C {lab_pin.sym} 1600 240 0 0 {name=l44 lab=cn4}
C {lab_pin.sym} 1600 260 0 0 {name=l45 lab=rst}
C {lab_pin.sym} 1600 280 0 0 {name=l46 lab=rst_n}
C {lab_pin.sym} 1760 240 0 1 {name=l47 lab=c5}
C {lab_pin.sym} 1760 260 0 1 {name=l48 lab=cn5}
C {lab_pin.sym} 1680 200 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1680 320 0 1 {name=l50 lab=vss}
T {wire loads} 60 430 0 0 0.2 0.2 {}
C {capa.sym} 100 520 0 0 {name=Crst_n m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 490 0 1 {name=l51 lab=rst_n}
C {lab_pin.sym} 100 550 0 1 {name=l52 lab=vss}
