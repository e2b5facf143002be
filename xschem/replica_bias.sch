v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=bias_en}
C {ipin.sym} -300 40 0 0 {name=p2 lab=dco_en}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vr}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vtop}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {opin.sym} -150 240 0 0 {name=p7 lab=nb}
C {opin.sym} -150 280 0 0 {name=p8 lab=run}
T {run follows bias_en and ringb is the complement of dco_en; minimum devices, static in operation} 60 30 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 100 0 0 {name=N1 nfin=1 l=20n}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=bias_en}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=runb}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=vdd}
C {pmos_rvt.sym} 320 100 0 0 {name=Nringp nfin=1 l=20n}
C {lab_pin.sym} 300 100 0 0 {name=l5 lab=dco_en}
C {lab_pin.sym} 340 70 0 1 {name=l6 lab=ringb}
C {lab_pin.sym} 340 100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 340 130 0 1 {name=l8 lab=vdd}
C {nmos_rvt.sym} 540 100 0 0 {name=N3 nfin=1 l=20n}
C {lab_pin.sym} 520 100 0 0 {name=l9 lab=bias_en}
C {lab_pin.sym} 560 70 0 1 {name=l10 lab=runb}
C {lab_pin.sym} 560 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 560 130 0 1 {name=l12 lab=vss}
C {nmos_rvt.sym} 760 100 0 0 {name=Nringn nfin=1 l=20n}
C {lab_pin.sym} 740 100 0 0 {name=l13 lab=dco_en}
C {lab_pin.sym} 780 70 0 1 {name=l14 lab=ringb}
C {lab_pin.sym} 780 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 130 0 1 {name=l16 lab=vss}
C {pmos_rvt.sym} 980 100 0 0 {name=N5 nfin=1 l=20n}
C {lab_pin.sym} 960 100 0 0 {name=l17 lab=runb}
C {lab_pin.sym} 1000 70 0 1 {name=l18 lab=run}
C {lab_pin.sym} 1000 100 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1000 130 0 1 {name=l20 lab=vdd}
C {nmos_rvt.sym} 1200 100 0 0 {name=N6 nfin=1 l=20n}
C {lab_pin.sym} 1180 100 0 0 {name=l21 lab=runb}
C {lab_pin.sym} 1220 70 0 1 {name=l22 lab=run}
C {lab_pin.sym} 1220 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l24 lab=vss}
T {amplifier: the replica drain against vref; minimum length keeps it working at a low common mode during start-up. The pair has 16 fins because its noise reaches the ring as a share of vref, and 8 fins gave a sixth to a quarter of it once vref was filtered. 75 fF on its output keeps the crossover that 8 fins had with 60 fF; with 20 fF the replica loop held a 620 MHz limit cycle at ff_cold} 60 190 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 260 0 0 {name=Nampa nfin=16 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l25 lab=vref}
C {lab_pin.sym} 120 230 0 1 {name=l26 lab=a}
C {lab_pin.sym} 120 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 290 0 1 {name=l28 lab=tail}
C {nmos_rvt.sym} 320 260 0 0 {name=Nampb nfin=16 l=20n}
C {lab_pin.sym} 300 260 0 0 {name=l29 lab=vr}
C {lab_pin.sym} 340 230 0 1 {name=l30 lab=amp}
C {lab_pin.sym} 340 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 290 0 1 {name=l32 lab=tail}
C {pmos_rvt.sym} 540 260 0 0 {name=Nloada nfin=4 l=40n}
C {lab_pin.sym} 520 260 0 0 {name=l33 lab=a}
C {lab_pin.sym} 560 230 0 1 {name=l34 lab=a}
C {lab_pin.sym} 560 260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 560 290 0 1 {name=l36 lab=vdd}
C {pmos_rvt.sym} 760 260 0 0 {name=Nloadb nfin=4 l=40n}
C {lab_pin.sym} 740 260 0 0 {name=l37 lab=a}
C {lab_pin.sym} 780 230 0 1 {name=l38 lab=amp}
C {lab_pin.sym} 780 260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 780 290 0 1 {name=l40 lab=vdd}
C {capa.sym} 980 260 0 0 {name=C1 m=1 value="\{75f*cscale\}"}
C {lab_pin.sym} 980 230 0 1 {name=l41 lab=amp}
C {lab_pin.sym} 980 290 0 1 {name=l42 lab=vss}
C {nmos_rvt.sym} 1200 260 0 0 {name=N12 nfin=1 l=20n}
C {lab_pin.sym} 1180 260 0 0 {name=l43 lab=runb}
C {lab_pin.sym} 1220 230 0 1 {name=l44 lab=amp}
C {lab_pin.sym} 1220 260 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 290 0 1 {name=l46 lab=vss}
T {tail current mirrored from a resistor reference. The enable sits between vdd and the resistor, 8 fins for a drop of about 20 mV at tt, and a 1-fin clamp holds nb at vss while the bias is off, so no device's source floats. Once started the bias stays on through standby} 60 350 0 0 0.2 0.2 {}
C {res.sym} 100 420 0 0 {name=R1 value="\{13k*rscale\}" m=1}
C {lab_pin.sym} 100 390 0 1 {name=l47 lab=rtop}
C {lab_pin.sym} 100 450 0 1 {name=l48 lab=nb}
C {nmos_rvt.sym} 320 420 0 0 {name=Ntailref nfin=4 l=20n}
C {lab_pin.sym} 300 420 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 340 390 0 1 {name=l50 lab=nb}
C {lab_pin.sym} 340 420 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 340 450 0 1 {name=l52 lab=vss}
C {pmos_rvt.sym} 540 420 0 0 {name=Nrefen nfin=8 l=20n}
C {lab_pin.sym} 520 420 0 0 {name=l200 lab=runb}
C {lab_pin.sym} 560 390 0 1 {name=l201 lab=rtop}
C {lab_pin.sym} 560 420 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 560 450 0 1 {name=l203 lab=vdd}
C {nmos_rvt.sym} 980 420 0 0 {name=Nbclamp nfin=1 l=20n}
C {lab_pin.sym} 960 420 0 0 {name=l204 lab=runb}
C {lab_pin.sym} 1000 390 0 1 {name=l205 lab=nb}
C {lab_pin.sym} 1000 420 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1000 450 0 1 {name=l207 lab=vss}
C {nmos_rvt.sym} 760 420 0 0 {name=Ntail nfin=4 l=20n}
C {lab_pin.sym} 740 420 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 780 390 0 1 {name=l58 lab=tail}
C {lab_pin.sym} 780 420 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 780 450 0 1 {name=l60 lab=vss}
T {level shift from the amplifier to the pMOS gate line. 16 fins, because ss_hot at FINE 511 needs vbp at 0.15 V and 8 fins stopped at 0.14 V. 750 ohm in its source keeps the degeneration that its former 8-fin enable switch gave (30 mV at tt): without it the tuning curves moved and the loop bandwidth at ss_hot read 25.4 MHz} 60 510 0 0 0.2 0.2 {}
C {nmos_rvt.sym} 100 580 0 0 {name=Nshift nfin=16 l=20n}
C {lab_pin.sym} 80 580 0 0 {name=l65 lab=amp}
C {lab_pin.sym} 120 550 0 1 {name=l66 lab=vbp}
C {lab_pin.sym} 120 580 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 610 0 1 {name=l68 lab=n2}
C {res.sym} 320 580 0 0 {name=Rshift value="\{750*rscale\}" m=1}
C {lab_pin.sym} 320 550 0 1 {name=l226 lab=n2}
C {lab_pin.sym} 320 610 0 1 {name=l227 lab=vss}
C {pmos_rvt.sym} 540 580 0 0 {name=Ndiode nfin=8 l=40n}
C {lab_pin.sym} 520 580 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 560 550 0 1 {name=l74 lab=vbp}
C {lab_pin.sym} 560 580 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 560 610 0 1 {name=l76 lab=vdd}
C {pmos_rvt.sym} 760 580 0 0 {name=N16 nfin=2 l=20n}
C {lab_pin.sym} 740 580 0 0 {name=l77 lab=run}
C {lab_pin.sym} 780 550 0 1 {name=l78 lab=vbp}
C {lab_pin.sym} 780 580 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 780 610 0 1 {name=l80 lab=vdd}
T {replica and starving device at a 1:8 ratio of fins and degeneration: the ring current is eight times vref times the conductance on vr. The replica branch's noise reaches the ring at that ratio, and 1:16 gave 5.2 ps of jitter at ss_hot once the devices had junction areas. Fins and source resistors are set for overdrive and degeneration within the ss_hot headroom. 400 fF holds the vtop ripple near 5 mV.} 60 670 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 740 0 0 {name=Nreplica nfin=32 l=40n}
C {lab_pin.sym} 80 740 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 120 710 0 1 {name=l82 lab=vr}
C {lab_pin.sym} 120 740 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 120 770 0 1 {name=l84 lab=sr}
C {pmos_rvt.sym} 320 740 0 0 {name=Nstarve nfin=256 l=40n}
C {lab_pin.sym} 300 740 0 0 {name=l85 lab=vgate}
C {lab_pin.sym} 340 710 0 1 {name=l86 lab=vtop}
C {lab_pin.sym} 340 740 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 340 770 0 1 {name=l88 lab=sv}
C {res.sym} 540 740 0 0 {name=R2 value="\{5.8k*rscale\}" m=1}
C {lab_pin.sym} 540 710 0 1 {name=l89 lab=vr}
C {lab_pin.sym} 540 770 0 1 {name=l90 lab=vss}
C {capa.sym} 760 740 0 0 {name=C2 m=1 value="\{400f*cscale\}"}
C {lab_pin.sym} 760 710 0 1 {name=l91 lab=vtop}
C {lab_pin.sym} 760 770 0 1 {name=l92 lab=vss}
C {nmos_rvt.sym} 980 740 0 0 {name=N19 nfin=4 l=20n}
C {lab_pin.sym} 960 740 0 0 {name=l93 lab=ringb}
C {lab_pin.sym} 1000 710 0 1 {name=l94 lab=vtop}
C {lab_pin.sym} 1000 740 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1000 770 0 1 {name=l96 lab=vss}
C {res.sym} 1200 740 0 0 {name=Rreplica value="\{400*rscale\}" m=1}
C {lab_pin.sym} 1200 710 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1200 770 0 1 {name=l152 lab=sr}
C {res.sym} 1420 740 0 0 {name=Rstarve value="\{50*rscale\}" m=1}
C {lab_pin.sym} 1420 710 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1420 770 0 1 {name=l154 lab=sv}
T {ring gate: only the starving device's gate is switched, by dco_en, and a 2-fin clamp holds it at vdd while dco_en is low. An nMOS alone passes vbp, which stays between 0.15 and 0.35 V. 32 slvt fins, because its channel noise reaches the ring as gate noise: 4 rvt fins gave 1.4e-21 A2/Hz, more than half the bias's white noise, and 32 slvt fins give 0.12. 50k with 5 fF ramp its gate over about 0.3 ns, so the starving gate's charge reaches vbp slowly enough for the replica loop to follow (260 mV kick on vbp with a hard edge, 50 mV with the ramp, at tt)} 60 830 0 0 0.2 0.2 {}
C {nmos_slvt.sym} 100 900 0 0 {name=Ngaten nfin=32 l=20n}
C {lab_pin.sym} 80 900 0 0 {name=l208 lab=gon}
C {lab_pin.sym} 120 870 0 1 {name=l209 lab=vgate}
C {lab_pin.sym} 120 900 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 120 930 0 1 {name=l211 lab=vbp}
C {res.sym} 320 900 0 0 {name=Rramp value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 320 870 0 1 {name=l212 lab=dco_en}
C {lab_pin.sym} 320 930 0 1 {name=l213 lab=gon}
C {capa.sym} 760 900 0 0 {name=Cramp m=1 value="\{5f*cscale\}"}
C {lab_pin.sym} 760 870 0 1 {name=l214 lab=gon}
C {lab_pin.sym} 760 930 0 1 {name=l215 lab=vss}
C {pmos_rvt.sym} 540 900 0 0 {name=Ngateoff nfin=2 l=20n}
C {lab_pin.sym} 520 900 0 0 {name=l216 lab=dco_en}
C {lab_pin.sym} 560 870 0 1 {name=l217 lab=vgate}
C {lab_pin.sym} 560 900 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 560 930 0 1 {name=l219 lab=vdd}
T {wire loads} 60 990 0 0 0.2 0.2 {}
C {capa.sym} 100 1060 0 0 {name=Cw0 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1030 0 1 {name=l121 lab=runb}
C {lab_pin.sym} 100 1090 0 1 {name=l122 lab=vss}
C {capa.sym} 320 1060 0 0 {name=Cw1 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 1030 0 1 {name=l123 lab=run}
C {lab_pin.sym} 320 1090 0 1 {name=l124 lab=vss}
C {capa.sym} 540 1060 0 0 {name=Cw2 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 1030 0 1 {name=l125 lab=ringb}
C {lab_pin.sym} 540 1090 0 1 {name=l126 lab=vss}
C {capa.sym} 760 1060 0 0 {name=Cw3 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 1030 0 1 {name=l127 lab=a}
C {lab_pin.sym} 760 1090 0 1 {name=l128 lab=vss}
C {capa.sym} 980 1060 0 0 {name=Cw4 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 1030 0 1 {name=l129 lab=amp}
C {lab_pin.sym} 980 1090 0 1 {name=l130 lab=vss}
C {capa.sym} 1200 1060 0 0 {name=Cw5 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1030 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 1200 1090 0 1 {name=l132 lab=vss}
C {capa.sym} 540 1220 0 0 {name=Cw8 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 1190 0 1 {name=l137 lab=nb}
C {lab_pin.sym} 540 1250 0 1 {name=l138 lab=vss}
C {capa.sym} 760 1220 0 0 {name=Cw9 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 1190 0 1 {name=l139 lab=vbp}
C {lab_pin.sym} 760 1250 0 1 {name=l140 lab=vss}
C {capa.sym} 1200 1220 0 0 {name=Cw11 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1190 0 1 {name=l143 lab=vr}
C {lab_pin.sym} 1200 1250 0 1 {name=l144 lab=vss}
C {capa.sym} 100 1380 0 0 {name=Cw12 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1350 0 1 {name=l145 lab=vtop}
C {lab_pin.sym} 100 1410 0 1 {name=l146 lab=vss}
C {capa.sym} 760 1380 0 0 {name=Cw15 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 1350 0 1 {name=l155 lab=sr}
C {lab_pin.sym} 760 1410 0 1 {name=l156 lab=vss}
C {capa.sym} 980 1380 0 0 {name=Cw16 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 980 1350 0 1 {name=l157 lab=sv}
C {lab_pin.sym} 980 1410 0 1 {name=l158 lab=vss}
C {capa.sym} 100 1540 0 0 {name=Cw18 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 100 1510 0 1 {name=l220 lab=rtop}
C {lab_pin.sym} 100 1570 0 1 {name=l221 lab=vss}
C {capa.sym} 320 1540 0 0 {name=Cw19 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 320 1510 0 1 {name=l222 lab=vgate}
C {lab_pin.sym} 320 1570 0 1 {name=l223 lab=vss}
C {capa.sym} 540 1540 0 0 {name=Cw20 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 540 1510 0 1 {name=l224 lab=gon}
C {lab_pin.sym} 540 1570 0 1 {name=l225 lab=vss}
C {capa.sym} 760 1540 0 0 {name=Cw10 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 760 1510 0 1 {name=l228 lab=n2}
C {lab_pin.sym} 760 1570 0 1 {name=l229 lab=vss}
T {reference for the replica drain, two thirds of vdd. A fixed voltage rather than vtop, because the ring itself behaves nearly as a conductance and a bias that copies one settles slowly and amplifies offsets} 60 1480 0 0 0.2 0.2 {}
T {divider and filter: 2.4M and 4.9M with 2p and 0.98p put the corner at 33 kHz, far below the 1 to 100 MHz that carry the bias's jitter, where the former 24k and 46k gave a third of the ring's current noise. One time constant on both resistors keeps vref at the same fraction of vdd from the supply ramp on, and the divider stays on in standby (96 nA), so a wake-up never waits for the filter. 4.9M keeps the ratio that 46k had with its enable switch in series} 60 1620 0 0 0.2 0.2 {}
C {res.sym} 100 1550 0 0 {name=Rrefa value="\{2.4meg*rscale\}" m=1}
C {lab_pin.sym} 100 1520 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 100 1580 0 1 {name=l160 lab=vref}
C {res.sym} 320 1550 0 0 {name=Rrefb value="\{4.9meg*rscale\}" m=1}
C {lab_pin.sym} 320 1520 0 1 {name=l161 lab=vref}
C {lab_pin.sym} 320 1580 0 1 {name=l162 lab=vss}
C {capa.sym} 1200 1380 0 0 {name=Cw17 m=1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1350 0 1 {name=l167 lab=vref}
C {lab_pin.sym} 1200 1410 0 1 {name=l168 lab=vss}
C {capa.sym} 540 1550 0 0 {name=Crefa m=1 value="\{2p*cscale\}"}
C {lab_pin.sym} 540 1520 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 540 1580 0 1 {name=l164 lab=vref}
C {capa.sym} 760 1550 0 0 {name=Crefb m=1 value="\{0.98p*cscale\}"}
C {lab_pin.sym} 760 1520 0 1 {name=l165 lab=vref}
C {lab_pin.sym} 760 1580 0 1 {name=l166 lab=vss}
