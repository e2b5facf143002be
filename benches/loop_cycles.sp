* ishlock reference cycles on transistors alone, the co-simulated logic acting
* The script sets t_reset, tstop and tmax, and writes the REF source vrefsrc and the logic subckt
* (with its presets, the IP awake from the supply ramp) into the run folder.

* package: the supply reaches the IP through a bond wire and package of typical resistance and
* inductance, decoupled on chip, so the currents of the blocks couple through it
.param rpackage=0.1 lpackage=1n cdecouple=100p

* The board supply ramps over one period of the package's resonance, which would leave an unloaded
* rail without ringing at the end of the ramp.
.param tramp={6.283185307*sqrt(lpackage*cdecouple*cscale)}

* supply, reset and bench drivers
vsupply vboard 0 pwl(0 0 {tramp} {vdd})
rpackage vboard vbond {rpackage}
lpackage vbond vdd {lpackage}
cdecouple vdd vss {cdecouple*cscale}
vground vss 0 0
vbench vbench 0 {vdd}
vrstsrc rstsrc vss pwl(0 0 {t_reset} 0 {t_reset+15p} {vdd})
xrefdrive refsrc ref vbench vss bit_buffer
xrstdrive rstsrc rst_n vbench vss bit_buffer
cw_ref ref vss {0.15f*wire*cscale}
cw_rst_n rst_n vss {0.15f*wire*cscale}

* the IP
xip vdd vss ref rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lock cal_fail ishlock
cw_lock lock vss {0.15f*wire*cscale}
cw_cal_fail cal_fail vss {0.15f*wire*cscale}

* four lane inputs and 2 fF of wire on every phase
xlane_ph0_0 ph0 lane_ph0_0 vdd vss lane_input
xlane_ph0_1 ph0 lane_ph0_1 vdd vss lane_input
xlane_ph0_2 ph0 lane_ph0_2 vdd vss lane_input
xlane_ph0_3 ph0 lane_ph0_3 vdd vss lane_input
cw_ph0 ph0 vss {2f*wire*cscale}
xlane_ph1_0 ph1 lane_ph1_0 vdd vss lane_input
xlane_ph1_1 ph1 lane_ph1_1 vdd vss lane_input
xlane_ph1_2 ph1 lane_ph1_2 vdd vss lane_input
xlane_ph1_3 ph1 lane_ph1_3 vdd vss lane_input
cw_ph1 ph1 vss {2f*wire*cscale}
xlane_ph2_0 ph2 lane_ph2_0 vdd vss lane_input
xlane_ph2_1 ph2 lane_ph2_1 vdd vss lane_input
xlane_ph2_2 ph2 lane_ph2_2 vdd vss lane_input
xlane_ph2_3 ph2 lane_ph2_3 vdd vss lane_input
cw_ph2 ph2 vss {2f*wire*cscale}
xlane_ph3_0 ph3 lane_ph3_0 vdd vss lane_input
xlane_ph3_1 ph3 lane_ph3_1 vdd vss lane_input
xlane_ph3_2 ph3 lane_ph3_2 vdd vss lane_input
xlane_ph3_3 ph3 lane_ph3_3 vdd vss lane_input
cw_ph3 ph3 vss {2f*wire*cscale}
xlane_ph4_0 ph4 lane_ph4_0 vdd vss lane_input
xlane_ph4_1 ph4 lane_ph4_1 vdd vss lane_input
xlane_ph4_2 ph4 lane_ph4_2 vdd vss lane_input
xlane_ph4_3 ph4 lane_ph4_3 vdd vss lane_input
cw_ph4 ph4 vss {2f*wire*cscale}
xlane_ph5_0 ph5 lane_ph5_0 vdd vss lane_input
xlane_ph5_1 ph5 lane_ph5_1 vdd vss lane_input
xlane_ph5_2 ph5 lane_ph5_2 vdd vss lane_input
xlane_ph5_3 ph5 lane_ph5_3 vdd vss lane_input
cw_ph5 ph5 vss {2f*wire*cscale}
xlane_ph6_0 ph6 lane_ph6_0 vdd vss lane_input
xlane_ph6_1 ph6 lane_ph6_1 vdd vss lane_input
xlane_ph6_2 ph6 lane_ph6_2 vdd vss lane_input
xlane_ph6_3 ph6 lane_ph6_3 vdd vss lane_input
cw_ph6 ph6 vss {2f*wire*cscale}
xlane_ph7_0 ph7 lane_ph7_0 vdd vss lane_input
xlane_ph7_1 ph7 lane_ph7_1 vdd vss lane_input
xlane_ph7_2 ph7 lane_ph7_2 vdd vss lane_input
xlane_ph7_3 ph7 lane_ph7_3 vdd vss lane_input
cw_ph7 ph7 vss {2f*wire*cscale}

* The gated ring holds its state between windows and has no operating point, so the run starts
* from the supply ramp. The logic shows bias_en and the codes at their presets from time zero, so
* the bias starts with the supply and not at an enable's edge. It shows dco_en from the release of
* reset, because dco_en low is the only reset of the phase path's enable flops; the ring holds the
* pattern set here, latched, until then. The gated ring of the TDC is reset by the logic before its
* first window.
.ic v(xip.xdco.r0p)={0.6*vdd} v(xip.xdco.r0n)=0 v(xip.xdco.r1p)={0.6*vdd} v(xip.xdco.r1n)=0
+ v(xip.xdco.r2p)=0 v(xip.xdco.r2n)={0.6*vdd} v(xip.xdco.r3p)=0 v(xip.xdco.r3n)={0.6*vdd}
.option method=trap
.tran 1p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata cycles.dat v(xip.refb) v(xip.div) v(xip.divclk) v(ph0) v(xip.dco_en) v(xip.ph_en) v(xip.div_run)
+ v(xip.tdc_en) v(xip.tdc_reset) v(xip.busy)
+ v(xip.t1) v(xip.t2) v(xip.t3) v(xip.t4) v(xip.t5) v(xip.t6) v(xip.t7) v(xip.t8) v(xip.t9) v(xip.t10)
+ v(xip.t11) v(xip.t12) v(xip.t13) v(xip.t14) v(xip.t15) v(xip.b0) v(xip.b1) v(xip.b2) v(xip.b3) v(xip.b4)
+ v(xip.s0) v(xip.s1) v(xip.s2) v(xip.s3) v(xip.s4) v(xip.s5) v(xip.s6)
+ v(xip.ca0) v(xip.ca1) v(xip.ca2) v(xip.ca3) v(xip.ca4) v(xip.ca5) v(vdd) i(vsupply)
rusage all
quit 0
.endc
