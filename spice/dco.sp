.subckt dco vdd vss bias_en dco_en ph_en band0 band1 band2 band3 band4
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk

* enables
xbuf_bias_en bias_en bias_en_q vdd vss bit_buffer
xbuf_dco_en dco_en dco_en_q vdd vss bit_buffer
xbuf_ph_en ph_en ph_en_q vdd vss bit_buffer

* band and fine codes
xbuf_band0 band0 band0_q vdd vss bit_buffer
xbuf_band1 band1 band1_q vdd vss bit_buffer
xbuf_band2 band2 band2_q vdd vss bit_buffer
xbuf_band3 band3 band3_q vdd vss bit_buffer
xbuf_band4 band4 band4_q vdd vss bit_buffer
xbuf_t1 t1 t1_q vdd vss bit_buffer
xbuf_t2 t2 t2_q vdd vss bit_buffer
xbuf_t3 t3 t3_q vdd vss bit_buffer
xbuf_t4 t4 t4_q vdd vss bit_buffer
xbuf_t5 t5 t5_q vdd vss bit_buffer
xbuf_t6 t6 t6_q vdd vss bit_buffer
xbuf_t7 t7 t7_q vdd vss bit_buffer
xbuf_t8 t8 t8_q vdd vss bit_buffer
xbuf_t9 t9 t9_q vdd vss bit_buffer
xbuf_t10 t10 t10_q vdd vss bit_buffer
xbuf_t11 t11 t11_q vdd vss bit_buffer
xbuf_t12 t12 t12_q vdd vss bit_buffer
xbuf_t13 t13 t13_q vdd vss bit_buffer
xbuf_t14 t14 t14_q vdd vss bit_buffer
xbuf_t15 t15 t15_q vdd vss bit_buffer
xbuf_b0 b0 b0_q vdd vss bit_buffer
xbuf_b1 b1 b1_q vdd vss bit_buffer
xbuf_b2 b2 b2_q vdd vss bit_buffer
xbuf_b3 b3 b3_q vdd vss bit_buffer
xbuf_b4 b4 b4_q vdd vss bit_buffer

* replica bias and starving device
xbias bias_en_q dco_en_q vr vtop vdd vss nb run replica_bias

* fine DAC, 15 segments of 32 LSB and the binary LSBs, steered between vr and the held dump node
xhold run nb vr vdump vdd vss dump_holder
xseg1 t1_q vr vdump vdd vss dac_segment
xseg2 t2_q vr vdump vdd vss dac_segment
xseg3 t3_q vr vdump vdd vss dac_segment
xseg4 t4_q vr vdump vdd vss dac_segment
xseg5 t5_q vr vdump vdd vss dac_segment
xseg6 t6_q vr vdump vdd vss dac_segment
xseg7 t7_q vr vdump vdd vss dac_segment
xseg8 t8_q vr vdump vdd vss dac_segment
xseg9 t9_q vr vdump vdd vss dac_segment
xseg10 t10_q vr vdump vdd vss dac_segment
xseg11 t11_q vr vdump vdd vss dac_segment
xseg12 t12_q vr vdump vdd vss dac_segment
xseg13 t13_q vr vdump vdd vss dac_segment
xseg14 t14_q vr vdump vdd vss dac_segment
xseg15 t15_q vr vdump vdd vss dac_segment
xbin b0_q b1_q b2_q b3_q b4_q vr vdump vdd vss dac_binary

* ring, the crossing is at stage 0
xstage0 r3n r3p r0p r0n vtop vss ring_stage
xstage1 r0p r0n r1p r1n vtop vss ring_stage
xstage2 r1p r1n r2p r2n vtop vss ring_stage
xstage3 r2p r2n r3p r3n vtop vss ring_stage

* band capacitors on every ring node
xband0p band0_q band1_q band2_q band3_q band4_q r0p vss band_bank
xband0n band0_q band1_q band2_q band3_q band4_q r0n vss band_bank
xband1p band0_q band1_q band2_q band3_q band4_q r1p vss band_bank
xband1n band0_q band1_q band2_q band3_q band4_q r1n vss band_bank
xband2p band0_q band1_q band2_q band3_q band4_q r2p vss band_bank
xband2n band0_q band1_q band2_q band3_q band4_q r2n vss band_bank
xband3p band0_q band1_q band2_q band3_q band4_q r3p vss band_bank
xband3n band0_q band1_q band2_q band3_q band4_q r3n vss band_bank

* phase buffers, divider clock buffer and dummy loads
xphases vdd vss ph_en_q dco_en_q r0p r0n r1p r1n r2p r2n r3p r3n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk phases

* wire loads
cw_bias_en_q bias_en_q vss {0.15f*wire*cscale}
cw_dco_en_q dco_en_q vss {0.15f*wire*cscale}
cw_ph_en_q ph_en_q vss {0.15f*wire*cscale}
cw_band0_q band0_q vss {0.15f*wire*cscale}
cw_band1_q band1_q vss {0.15f*wire*cscale}
cw_band2_q band2_q vss {0.15f*wire*cscale}
cw_band3_q band3_q vss {0.15f*wire*cscale}
cw_band4_q band4_q vss {0.15f*wire*cscale}
cw_t1_q t1_q vss {0.15f*wire*cscale}
cw_t2_q t2_q vss {0.15f*wire*cscale}
cw_t3_q t3_q vss {0.15f*wire*cscale}
cw_t4_q t4_q vss {0.15f*wire*cscale}
cw_t5_q t5_q vss {0.15f*wire*cscale}
cw_t6_q t6_q vss {0.15f*wire*cscale}
cw_t7_q t7_q vss {0.15f*wire*cscale}
cw_t8_q t8_q vss {0.15f*wire*cscale}
cw_t9_q t9_q vss {0.15f*wire*cscale}
cw_t10_q t10_q vss {0.15f*wire*cscale}
cw_t11_q t11_q vss {0.15f*wire*cscale}
cw_t12_q t12_q vss {0.15f*wire*cscale}
cw_t13_q t13_q vss {0.15f*wire*cscale}
cw_t14_q t14_q vss {0.15f*wire*cscale}
cw_t15_q t15_q vss {0.15f*wire*cscale}
cw_b0_q b0_q vss {0.15f*wire*cscale}
cw_b1_q b1_q vss {0.15f*wire*cscale}
cw_b2_q b2_q vss {0.15f*wire*cscale}
cw_b3_q b3_q vss {0.15f*wire*cscale}
cw_b4_q b4_q vss {0.15f*wire*cscale}
.ends
