.subckt ishlock vdd vss ref rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lock cal_fail

* reference buffer
xrefbuf0 ref refi vdd vss bit_buffer
xrefbuf1 refi refb vdd vss bit_buffer

* logic at the reference rate
xlogic vdd vss refb rst_n sign busy s0 s1 s2 s3 s4 s5 s6 ca0 ca1 ca2 ca3 ca4 ca5
+ band0 band1 band2 band3 band4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4
+ bias_en dco_en ph_en div_run tdc_en tdc_trim tdc_reset ratio0 ratio1 lock cal_fail logic

* oscillator, divider and TDC
xdco vdd vss bias_en dco_en ph_en band0 band1 band2 band3 band4
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk dco
xdiv vdd vss divclk div_run ratio0 ratio1 div divider
xtdc vdd vss refb div tdc_en tdc_trim tdc_reset s0 s1 s2 s3 s4 s5 s6
+ ca0 ca1 ca2 ca3 ca4 ca5 sign busy tdc

* wire loads: 1 fF on REF, DIV and each code bit, 0.15 fF on every other net
cw_refb refb vss {1f*wire*cscale}
cw_div div vss {1f*wire*cscale}
cw_band0 band0 vss {1f*wire*cscale}
cw_band1 band1 vss {1f*wire*cscale}
cw_band2 band2 vss {1f*wire*cscale}
cw_band3 band3 vss {1f*wire*cscale}
cw_band4 band4 vss {1f*wire*cscale}
cw_t1 t1 vss {1f*wire*cscale}
cw_t2 t2 vss {1f*wire*cscale}
cw_t3 t3 vss {1f*wire*cscale}
cw_t4 t4 vss {1f*wire*cscale}
cw_t5 t5 vss {1f*wire*cscale}
cw_t6 t6 vss {1f*wire*cscale}
cw_t7 t7 vss {1f*wire*cscale}
cw_t8 t8 vss {1f*wire*cscale}
cw_t9 t9 vss {1f*wire*cscale}
cw_t10 t10 vss {1f*wire*cscale}
cw_t11 t11 vss {1f*wire*cscale}
cw_t12 t12 vss {1f*wire*cscale}
cw_t13 t13 vss {1f*wire*cscale}
cw_t14 t14 vss {1f*wire*cscale}
cw_t15 t15 vss {1f*wire*cscale}
cw_b0 b0 vss {1f*wire*cscale}
cw_b1 b1 vss {1f*wire*cscale}
cw_b2 b2 vss {1f*wire*cscale}
cw_b3 b3 vss {1f*wire*cscale}
cw_b4 b4 vss {1f*wire*cscale}
cw_ratio0 ratio0 vss {1f*wire*cscale}
cw_ratio1 ratio1 vss {1f*wire*cscale}
cw_refi refi vss {0.15f*wire*cscale}
cw_divclk divclk vss {0.15f*wire*cscale}
cw_sign sign vss {0.15f*wire*cscale}
cw_busy busy vss {0.15f*wire*cscale}
cw_bias_en bias_en vss {0.15f*wire*cscale}
cw_dco_en dco_en vss {0.15f*wire*cscale}
cw_ph_en ph_en vss {0.15f*wire*cscale}
cw_div_run div_run vss {0.15f*wire*cscale}
cw_tdc_en tdc_en vss {0.15f*wire*cscale}
cw_tdc_trim tdc_trim vss {0.15f*wire*cscale}
cw_tdc_reset tdc_reset vss {0.15f*wire*cscale}
cw_s0 s0 vss {0.15f*wire*cscale}
cw_s1 s1 vss {0.15f*wire*cscale}
cw_s2 s2 vss {0.15f*wire*cscale}
cw_s3 s3 vss {0.15f*wire*cscale}
cw_s4 s4 vss {0.15f*wire*cscale}
cw_s5 s5 vss {0.15f*wire*cscale}
cw_s6 s6 vss {0.15f*wire*cscale}
cw_ca0 ca0 vss {0.15f*wire*cscale}
cw_ca1 ca1 vss {0.15f*wire*cscale}
cw_ca2 ca2 vss {0.15f*wire*cscale}
cw_ca3 ca3 vss {0.15f*wire*cscale}
cw_ca4 ca4 vss {0.15f*wire*cscale}
cw_ca5 ca5 vss {0.15f*wire*cscale}
cw_lock lock vss {0.15f*wire*cscale}
cw_cal_fail cal_fail vss {0.15f*wire*cscale}

.ends ishlock
