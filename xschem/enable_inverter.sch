v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {2 fins for the gates of every tail switch in the phase path (408 fins). The small driver is deliberate,
because that load spreads the switches' turn-on over 70 to 120 ps at ff_cold and no tail node jumps within one time step.} 60 -110 0 0 0.2 0.2 {}
C {pmos_rvt.sym} 100 0 0 0 {name=Nenp nfin=2 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=out}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=vdd}
C {nmos_rvt.sym} 270 0 0 0 {name=Nenn nfin=2 l=20n}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 290 -30 0 1 {name=l6 lab=out}
C {lab_pin.sym} 290 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 290 30 0 1 {name=l8 lab=vss}
