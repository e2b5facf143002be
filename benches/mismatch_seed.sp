* mismatch seed: the dco with its phase path and lane inputs at one band and fine code

* expects vdd, rscale, cscale, wire and mismatch from the corner, and
* band, fine, stop and maxstep from the run
.param rsource=1k
.func codebit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}
.func thermbit(code, k) {code >= 32*k ? vdd : 0}

* supply and enables
vsupply vdd 0 {vdd}
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en {rsource*rscale}
cw_bias_en bias_en 0 {1f*wire*cscale}
vdco_en dco_en_src 0 {vdd}
rdco_en dco_en_src dco_en {rsource*rscale}
cw_dco_en dco_en 0 {1f*wire*cscale}
vph_en ph_en_src 0 {vdd}
rph_en ph_en_src ph_en {rsource*rscale}
cw_ph_en ph_en 0 {1f*wire*cscale}

* band code
vband0 band0_src 0 {codebit(band, 0)}
rband0 band0_src band0 {rsource*rscale}
cw_band0 band0 0 {1f*wire*cscale}
vband1 band1_src 0 {codebit(band, 1)}
rband1 band1_src band1 {rsource*rscale}
cw_band1 band1 0 {1f*wire*cscale}
vband2 band2_src 0 {codebit(band, 2)}
rband2 band2_src band2 {rsource*rscale}
cw_band2 band2 0 {1f*wire*cscale}
vband3 band3_src 0 {codebit(band, 3)}
rband3 band3_src band3 {rsource*rscale}
cw_band3 band3 0 {1f*wire*cscale}
vband4 band4_src 0 {codebit(band, 4)}
rband4 band4_src band4 {rsource*rscale}
cw_band4 band4 0 {1f*wire*cscale}

* fine code, thermometer segments
vt1 t1_src 0 {thermbit(fine, 1)}
rt1 t1_src t1 {rsource*rscale}
cw_t1 t1 0 {1f*wire*cscale}
vt2 t2_src 0 {thermbit(fine, 2)}
rt2 t2_src t2 {rsource*rscale}
cw_t2 t2 0 {1f*wire*cscale}
vt3 t3_src 0 {thermbit(fine, 3)}
rt3 t3_src t3 {rsource*rscale}
cw_t3 t3 0 {1f*wire*cscale}
vt4 t4_src 0 {thermbit(fine, 4)}
rt4 t4_src t4 {rsource*rscale}
cw_t4 t4 0 {1f*wire*cscale}
vt5 t5_src 0 {thermbit(fine, 5)}
rt5 t5_src t5 {rsource*rscale}
cw_t5 t5 0 {1f*wire*cscale}
vt6 t6_src 0 {thermbit(fine, 6)}
rt6 t6_src t6 {rsource*rscale}
cw_t6 t6 0 {1f*wire*cscale}
vt7 t7_src 0 {thermbit(fine, 7)}
rt7 t7_src t7 {rsource*rscale}
cw_t7 t7 0 {1f*wire*cscale}
vt8 t8_src 0 {thermbit(fine, 8)}
rt8 t8_src t8 {rsource*rscale}
cw_t8 t8 0 {1f*wire*cscale}
vt9 t9_src 0 {thermbit(fine, 9)}
rt9 t9_src t9 {rsource*rscale}
cw_t9 t9 0 {1f*wire*cscale}
vt10 t10_src 0 {thermbit(fine, 10)}
rt10 t10_src t10 {rsource*rscale}
cw_t10 t10 0 {1f*wire*cscale}
vt11 t11_src 0 {thermbit(fine, 11)}
rt11 t11_src t11 {rsource*rscale}
cw_t11 t11 0 {1f*wire*cscale}
vt12 t12_src 0 {thermbit(fine, 12)}
rt12 t12_src t12 {rsource*rscale}
cw_t12 t12 0 {1f*wire*cscale}
vt13 t13_src 0 {thermbit(fine, 13)}
rt13 t13_src t13 {rsource*rscale}
cw_t13 t13 0 {1f*wire*cscale}
vt14 t14_src 0 {thermbit(fine, 14)}
rt14 t14_src t14 {rsource*rscale}
cw_t14 t14 0 {1f*wire*cscale}
vt15 t15_src 0 {thermbit(fine, 15)}
rt15 t15_src t15 {rsource*rscale}
cw_t15 t15 0 {1f*wire*cscale}

* fine code, binary bits
vb0 b0_src 0 {codebit(fine, 0)}
rb0 b0_src b0 {rsource*rscale}
cw_b0 b0 0 {1f*wire*cscale}
vb1 b1_src 0 {codebit(fine, 1)}
rb1 b1_src b1 {rsource*rscale}
cw_b1 b1 0 {1f*wire*cscale}
vb2 b2_src 0 {codebit(fine, 2)}
rb2 b2_src b2 {rsource*rscale}
cw_b2 b2 0 {1f*wire*cscale}
vb3 b3_src 0 {codebit(fine, 3)}
rb3 b3_src b3 {rsource*rscale}
cw_b3 b3 0 {1f*wire*cscale}
vb4 b4_src 0 {codebit(fine, 4)}
rb4 b4_src b4 {rsource*rscale}
cw_b4 b4 0 {1f*wire*cscale}

* dco with its phase path, every phase loaded by four lane inputs
xdco vdd 0 bias_en dco_en ph_en band0 band1 band2 band3 band4
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk dco
xlane00 ph0 lane00 vdd 0 lane_input
xlane01 ph0 lane01 vdd 0 lane_input
xlane02 ph0 lane02 vdd 0 lane_input
xlane03 ph0 lane03 vdd 0 lane_input
cw_ph0 ph0 0 {2f*wire*cscale}
xlane10 ph1 lane10 vdd 0 lane_input
xlane11 ph1 lane11 vdd 0 lane_input
xlane12 ph1 lane12 vdd 0 lane_input
xlane13 ph1 lane13 vdd 0 lane_input
cw_ph1 ph1 0 {2f*wire*cscale}
xlane20 ph2 lane20 vdd 0 lane_input
xlane21 ph2 lane21 vdd 0 lane_input
xlane22 ph2 lane22 vdd 0 lane_input
xlane23 ph2 lane23 vdd 0 lane_input
cw_ph2 ph2 0 {2f*wire*cscale}
xlane30 ph3 lane30 vdd 0 lane_input
xlane31 ph3 lane31 vdd 0 lane_input
xlane32 ph3 lane32 vdd 0 lane_input
xlane33 ph3 lane33 vdd 0 lane_input
cw_ph3 ph3 0 {2f*wire*cscale}
xlane40 ph4 lane40 vdd 0 lane_input
xlane41 ph4 lane41 vdd 0 lane_input
xlane42 ph4 lane42 vdd 0 lane_input
xlane43 ph4 lane43 vdd 0 lane_input
cw_ph4 ph4 0 {2f*wire*cscale}
xlane50 ph5 lane50 vdd 0 lane_input
xlane51 ph5 lane51 vdd 0 lane_input
xlane52 ph5 lane52 vdd 0 lane_input
xlane53 ph5 lane53 vdd 0 lane_input
cw_ph5 ph5 0 {2f*wire*cscale}
xlane60 ph6 lane60 vdd 0 lane_input
xlane61 ph6 lane61 vdd 0 lane_input
xlane62 ph6 lane62 vdd 0 lane_input
xlane63 ph6 lane63 vdd 0 lane_input
cw_ph6 ph6 0 {2f*wire*cscale}
xlane70 ph7 lane70 vdd 0 lane_input
xlane71 ph7 lane71 vdd 0 lane_input
xlane72 ph7 lane72 vdd 0 lane_input
xlane73 ph7 lane73 vdd 0 lane_input
cw_ph7 ph7 0 {2f*wire*cscale}

* the ring is held in a travelling-wave state for the operating point and released at
* zero, so the bias starts settled and the ring starts without a supply ramp
.ic v(xdco.r0p)={0.6*vdd} v(xdco.r0n)=0 v(xdco.r1p)={0.6*vdd} v(xdco.r1n)=0
+ v(xdco.r2p)=0 v(xdco.r2n)={0.6*vdd} v(xdco.r3p)=0 v(xdco.r3n)={0.6*vdd}

* the phase gates start released, as they are two divider clock cycles after ph_en
.ic v(xdco.xphases.s1)={vdd} v(xdco.xphases.en_q)={vdd} v(xdco.xphases.en)={vdd}

.option method=trap
.tran 1p {stop} 0 {maxstep}

.control
set wr_singlescale
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
run
rusage all
wrdata phases.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
.endc
