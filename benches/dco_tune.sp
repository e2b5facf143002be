* dco tuning: band and fine codes stepped within one transient

* expects vdd, rscale, cscale, wire and mismatch from the corner, and
* stop, maxstep, the integration options and the .tran line, and for every slot its start
* (at2..at12), band1..band12 and fine1..fine12 from the run
.param edge=20p rsource=1k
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

* codes, changed with real edges at the start of every slot
vband0 band0_src 0 pwl(0 {codebit(band1,0)}
+ {at2} {codebit(band1,0)} {at2+edge} {codebit(band2,0)} {at3} {codebit(band2,0)}
+ {at3+edge} {codebit(band3,0)} {at4} {codebit(band3,0)} {at4+edge} {codebit(band4,0)}
+ {at5} {codebit(band4,0)} {at5+edge} {codebit(band5,0)} {at6} {codebit(band5,0)}
+ {at6+edge} {codebit(band6,0)} {at7} {codebit(band6,0)} {at7+edge} {codebit(band7,0)}
+ {at8} {codebit(band7,0)} {at8+edge} {codebit(band8,0)} {at9} {codebit(band8,0)}
+ {at9+edge} {codebit(band9,0)} {at10} {codebit(band9,0)} {at10+edge} {codebit(band10,0)}
+ {at11} {codebit(band10,0)} {at11+edge} {codebit(band11,0)} {at12} {codebit(band11,0)}
+ {at12+edge} {codebit(band12,0)})
rband0 band0_src band0 {rsource*rscale}
cw_band0 band0 0 {1f*wire*cscale}
vband1 band1_src 0 pwl(0 {codebit(band1,1)}
+ {at2} {codebit(band1,1)} {at2+edge} {codebit(band2,1)} {at3} {codebit(band2,1)}
+ {at3+edge} {codebit(band3,1)} {at4} {codebit(band3,1)} {at4+edge} {codebit(band4,1)}
+ {at5} {codebit(band4,1)} {at5+edge} {codebit(band5,1)} {at6} {codebit(band5,1)}
+ {at6+edge} {codebit(band6,1)} {at7} {codebit(band6,1)} {at7+edge} {codebit(band7,1)}
+ {at8} {codebit(band7,1)} {at8+edge} {codebit(band8,1)} {at9} {codebit(band8,1)}
+ {at9+edge} {codebit(band9,1)} {at10} {codebit(band9,1)} {at10+edge} {codebit(band10,1)}
+ {at11} {codebit(band10,1)} {at11+edge} {codebit(band11,1)} {at12} {codebit(band11,1)}
+ {at12+edge} {codebit(band12,1)})
rband1 band1_src band1 {rsource*rscale}
cw_band1 band1 0 {1f*wire*cscale}
vband2 band2_src 0 pwl(0 {codebit(band1,2)}
+ {at2} {codebit(band1,2)} {at2+edge} {codebit(band2,2)} {at3} {codebit(band2,2)}
+ {at3+edge} {codebit(band3,2)} {at4} {codebit(band3,2)} {at4+edge} {codebit(band4,2)}
+ {at5} {codebit(band4,2)} {at5+edge} {codebit(band5,2)} {at6} {codebit(band5,2)}
+ {at6+edge} {codebit(band6,2)} {at7} {codebit(band6,2)} {at7+edge} {codebit(band7,2)}
+ {at8} {codebit(band7,2)} {at8+edge} {codebit(band8,2)} {at9} {codebit(band8,2)}
+ {at9+edge} {codebit(band9,2)} {at10} {codebit(band9,2)} {at10+edge} {codebit(band10,2)}
+ {at11} {codebit(band10,2)} {at11+edge} {codebit(band11,2)} {at12} {codebit(band11,2)}
+ {at12+edge} {codebit(band12,2)})
rband2 band2_src band2 {rsource*rscale}
cw_band2 band2 0 {1f*wire*cscale}
vband3 band3_src 0 pwl(0 {codebit(band1,3)}
+ {at2} {codebit(band1,3)} {at2+edge} {codebit(band2,3)} {at3} {codebit(band2,3)}
+ {at3+edge} {codebit(band3,3)} {at4} {codebit(band3,3)} {at4+edge} {codebit(band4,3)}
+ {at5} {codebit(band4,3)} {at5+edge} {codebit(band5,3)} {at6} {codebit(band5,3)}
+ {at6+edge} {codebit(band6,3)} {at7} {codebit(band6,3)} {at7+edge} {codebit(band7,3)}
+ {at8} {codebit(band7,3)} {at8+edge} {codebit(band8,3)} {at9} {codebit(band8,3)}
+ {at9+edge} {codebit(band9,3)} {at10} {codebit(band9,3)} {at10+edge} {codebit(band10,3)}
+ {at11} {codebit(band10,3)} {at11+edge} {codebit(band11,3)} {at12} {codebit(band11,3)}
+ {at12+edge} {codebit(band12,3)})
rband3 band3_src band3 {rsource*rscale}
cw_band3 band3 0 {1f*wire*cscale}
vband4 band4_src 0 pwl(0 {codebit(band1,4)}
+ {at2} {codebit(band1,4)} {at2+edge} {codebit(band2,4)} {at3} {codebit(band2,4)}
+ {at3+edge} {codebit(band3,4)} {at4} {codebit(band3,4)} {at4+edge} {codebit(band4,4)}
+ {at5} {codebit(band4,4)} {at5+edge} {codebit(band5,4)} {at6} {codebit(band5,4)}
+ {at6+edge} {codebit(band6,4)} {at7} {codebit(band6,4)} {at7+edge} {codebit(band7,4)}
+ {at8} {codebit(band7,4)} {at8+edge} {codebit(band8,4)} {at9} {codebit(band8,4)}
+ {at9+edge} {codebit(band9,4)} {at10} {codebit(band9,4)} {at10+edge} {codebit(band10,4)}
+ {at11} {codebit(band10,4)} {at11+edge} {codebit(band11,4)} {at12} {codebit(band11,4)}
+ {at12+edge} {codebit(band12,4)})
rband4 band4_src band4 {rsource*rscale}
cw_band4 band4 0 {1f*wire*cscale}
vt1 t1_src 0 pwl(0 {thermbit(fine1,1)}
+ {at2} {thermbit(fine1,1)} {at2+edge} {thermbit(fine2,1)} {at3} {thermbit(fine2,1)}
+ {at3+edge} {thermbit(fine3,1)} {at4} {thermbit(fine3,1)} {at4+edge} {thermbit(fine4,1)}
+ {at5} {thermbit(fine4,1)} {at5+edge} {thermbit(fine5,1)} {at6} {thermbit(fine5,1)}
+ {at6+edge} {thermbit(fine6,1)} {at7} {thermbit(fine6,1)} {at7+edge} {thermbit(fine7,1)}
+ {at8} {thermbit(fine7,1)} {at8+edge} {thermbit(fine8,1)} {at9} {thermbit(fine8,1)}
+ {at9+edge} {thermbit(fine9,1)} {at10} {thermbit(fine9,1)} {at10+edge} {thermbit(fine10,1)}
+ {at11} {thermbit(fine10,1)} {at11+edge} {thermbit(fine11,1)} {at12} {thermbit(fine11,1)}
+ {at12+edge} {thermbit(fine12,1)})
rt1 t1_src t1 {rsource*rscale}
cw_t1 t1 0 {1f*wire*cscale}
vt2 t2_src 0 pwl(0 {thermbit(fine1,2)}
+ {at2} {thermbit(fine1,2)} {at2+edge} {thermbit(fine2,2)} {at3} {thermbit(fine2,2)}
+ {at3+edge} {thermbit(fine3,2)} {at4} {thermbit(fine3,2)} {at4+edge} {thermbit(fine4,2)}
+ {at5} {thermbit(fine4,2)} {at5+edge} {thermbit(fine5,2)} {at6} {thermbit(fine5,2)}
+ {at6+edge} {thermbit(fine6,2)} {at7} {thermbit(fine6,2)} {at7+edge} {thermbit(fine7,2)}
+ {at8} {thermbit(fine7,2)} {at8+edge} {thermbit(fine8,2)} {at9} {thermbit(fine8,2)}
+ {at9+edge} {thermbit(fine9,2)} {at10} {thermbit(fine9,2)} {at10+edge} {thermbit(fine10,2)}
+ {at11} {thermbit(fine10,2)} {at11+edge} {thermbit(fine11,2)} {at12} {thermbit(fine11,2)}
+ {at12+edge} {thermbit(fine12,2)})
rt2 t2_src t2 {rsource*rscale}
cw_t2 t2 0 {1f*wire*cscale}
vt3 t3_src 0 pwl(0 {thermbit(fine1,3)}
+ {at2} {thermbit(fine1,3)} {at2+edge} {thermbit(fine2,3)} {at3} {thermbit(fine2,3)}
+ {at3+edge} {thermbit(fine3,3)} {at4} {thermbit(fine3,3)} {at4+edge} {thermbit(fine4,3)}
+ {at5} {thermbit(fine4,3)} {at5+edge} {thermbit(fine5,3)} {at6} {thermbit(fine5,3)}
+ {at6+edge} {thermbit(fine6,3)} {at7} {thermbit(fine6,3)} {at7+edge} {thermbit(fine7,3)}
+ {at8} {thermbit(fine7,3)} {at8+edge} {thermbit(fine8,3)} {at9} {thermbit(fine8,3)}
+ {at9+edge} {thermbit(fine9,3)} {at10} {thermbit(fine9,3)} {at10+edge} {thermbit(fine10,3)}
+ {at11} {thermbit(fine10,3)} {at11+edge} {thermbit(fine11,3)} {at12} {thermbit(fine11,3)}
+ {at12+edge} {thermbit(fine12,3)})
rt3 t3_src t3 {rsource*rscale}
cw_t3 t3 0 {1f*wire*cscale}
vt4 t4_src 0 pwl(0 {thermbit(fine1,4)}
+ {at2} {thermbit(fine1,4)} {at2+edge} {thermbit(fine2,4)} {at3} {thermbit(fine2,4)}
+ {at3+edge} {thermbit(fine3,4)} {at4} {thermbit(fine3,4)} {at4+edge} {thermbit(fine4,4)}
+ {at5} {thermbit(fine4,4)} {at5+edge} {thermbit(fine5,4)} {at6} {thermbit(fine5,4)}
+ {at6+edge} {thermbit(fine6,4)} {at7} {thermbit(fine6,4)} {at7+edge} {thermbit(fine7,4)}
+ {at8} {thermbit(fine7,4)} {at8+edge} {thermbit(fine8,4)} {at9} {thermbit(fine8,4)}
+ {at9+edge} {thermbit(fine9,4)} {at10} {thermbit(fine9,4)} {at10+edge} {thermbit(fine10,4)}
+ {at11} {thermbit(fine10,4)} {at11+edge} {thermbit(fine11,4)} {at12} {thermbit(fine11,4)}
+ {at12+edge} {thermbit(fine12,4)})
rt4 t4_src t4 {rsource*rscale}
cw_t4 t4 0 {1f*wire*cscale}
vt5 t5_src 0 pwl(0 {thermbit(fine1,5)}
+ {at2} {thermbit(fine1,5)} {at2+edge} {thermbit(fine2,5)} {at3} {thermbit(fine2,5)}
+ {at3+edge} {thermbit(fine3,5)} {at4} {thermbit(fine3,5)} {at4+edge} {thermbit(fine4,5)}
+ {at5} {thermbit(fine4,5)} {at5+edge} {thermbit(fine5,5)} {at6} {thermbit(fine5,5)}
+ {at6+edge} {thermbit(fine6,5)} {at7} {thermbit(fine6,5)} {at7+edge} {thermbit(fine7,5)}
+ {at8} {thermbit(fine7,5)} {at8+edge} {thermbit(fine8,5)} {at9} {thermbit(fine8,5)}
+ {at9+edge} {thermbit(fine9,5)} {at10} {thermbit(fine9,5)} {at10+edge} {thermbit(fine10,5)}
+ {at11} {thermbit(fine10,5)} {at11+edge} {thermbit(fine11,5)} {at12} {thermbit(fine11,5)}
+ {at12+edge} {thermbit(fine12,5)})
rt5 t5_src t5 {rsource*rscale}
cw_t5 t5 0 {1f*wire*cscale}
vt6 t6_src 0 pwl(0 {thermbit(fine1,6)}
+ {at2} {thermbit(fine1,6)} {at2+edge} {thermbit(fine2,6)} {at3} {thermbit(fine2,6)}
+ {at3+edge} {thermbit(fine3,6)} {at4} {thermbit(fine3,6)} {at4+edge} {thermbit(fine4,6)}
+ {at5} {thermbit(fine4,6)} {at5+edge} {thermbit(fine5,6)} {at6} {thermbit(fine5,6)}
+ {at6+edge} {thermbit(fine6,6)} {at7} {thermbit(fine6,6)} {at7+edge} {thermbit(fine7,6)}
+ {at8} {thermbit(fine7,6)} {at8+edge} {thermbit(fine8,6)} {at9} {thermbit(fine8,6)}
+ {at9+edge} {thermbit(fine9,6)} {at10} {thermbit(fine9,6)} {at10+edge} {thermbit(fine10,6)}
+ {at11} {thermbit(fine10,6)} {at11+edge} {thermbit(fine11,6)} {at12} {thermbit(fine11,6)}
+ {at12+edge} {thermbit(fine12,6)})
rt6 t6_src t6 {rsource*rscale}
cw_t6 t6 0 {1f*wire*cscale}
vt7 t7_src 0 pwl(0 {thermbit(fine1,7)}
+ {at2} {thermbit(fine1,7)} {at2+edge} {thermbit(fine2,7)} {at3} {thermbit(fine2,7)}
+ {at3+edge} {thermbit(fine3,7)} {at4} {thermbit(fine3,7)} {at4+edge} {thermbit(fine4,7)}
+ {at5} {thermbit(fine4,7)} {at5+edge} {thermbit(fine5,7)} {at6} {thermbit(fine5,7)}
+ {at6+edge} {thermbit(fine6,7)} {at7} {thermbit(fine6,7)} {at7+edge} {thermbit(fine7,7)}
+ {at8} {thermbit(fine7,7)} {at8+edge} {thermbit(fine8,7)} {at9} {thermbit(fine8,7)}
+ {at9+edge} {thermbit(fine9,7)} {at10} {thermbit(fine9,7)} {at10+edge} {thermbit(fine10,7)}
+ {at11} {thermbit(fine10,7)} {at11+edge} {thermbit(fine11,7)} {at12} {thermbit(fine11,7)}
+ {at12+edge} {thermbit(fine12,7)})
rt7 t7_src t7 {rsource*rscale}
cw_t7 t7 0 {1f*wire*cscale}
vt8 t8_src 0 pwl(0 {thermbit(fine1,8)}
+ {at2} {thermbit(fine1,8)} {at2+edge} {thermbit(fine2,8)} {at3} {thermbit(fine2,8)}
+ {at3+edge} {thermbit(fine3,8)} {at4} {thermbit(fine3,8)} {at4+edge} {thermbit(fine4,8)}
+ {at5} {thermbit(fine4,8)} {at5+edge} {thermbit(fine5,8)} {at6} {thermbit(fine5,8)}
+ {at6+edge} {thermbit(fine6,8)} {at7} {thermbit(fine6,8)} {at7+edge} {thermbit(fine7,8)}
+ {at8} {thermbit(fine7,8)} {at8+edge} {thermbit(fine8,8)} {at9} {thermbit(fine8,8)}
+ {at9+edge} {thermbit(fine9,8)} {at10} {thermbit(fine9,8)} {at10+edge} {thermbit(fine10,8)}
+ {at11} {thermbit(fine10,8)} {at11+edge} {thermbit(fine11,8)} {at12} {thermbit(fine11,8)}
+ {at12+edge} {thermbit(fine12,8)})
rt8 t8_src t8 {rsource*rscale}
cw_t8 t8 0 {1f*wire*cscale}
vt9 t9_src 0 pwl(0 {thermbit(fine1,9)}
+ {at2} {thermbit(fine1,9)} {at2+edge} {thermbit(fine2,9)} {at3} {thermbit(fine2,9)}
+ {at3+edge} {thermbit(fine3,9)} {at4} {thermbit(fine3,9)} {at4+edge} {thermbit(fine4,9)}
+ {at5} {thermbit(fine4,9)} {at5+edge} {thermbit(fine5,9)} {at6} {thermbit(fine5,9)}
+ {at6+edge} {thermbit(fine6,9)} {at7} {thermbit(fine6,9)} {at7+edge} {thermbit(fine7,9)}
+ {at8} {thermbit(fine7,9)} {at8+edge} {thermbit(fine8,9)} {at9} {thermbit(fine8,9)}
+ {at9+edge} {thermbit(fine9,9)} {at10} {thermbit(fine9,9)} {at10+edge} {thermbit(fine10,9)}
+ {at11} {thermbit(fine10,9)} {at11+edge} {thermbit(fine11,9)} {at12} {thermbit(fine11,9)}
+ {at12+edge} {thermbit(fine12,9)})
rt9 t9_src t9 {rsource*rscale}
cw_t9 t9 0 {1f*wire*cscale}
vt10 t10_src 0 pwl(0 {thermbit(fine1,10)}
+ {at2} {thermbit(fine1,10)} {at2+edge} {thermbit(fine2,10)} {at3} {thermbit(fine2,10)}
+ {at3+edge} {thermbit(fine3,10)} {at4} {thermbit(fine3,10)} {at4+edge} {thermbit(fine4,10)}
+ {at5} {thermbit(fine4,10)} {at5+edge} {thermbit(fine5,10)} {at6} {thermbit(fine5,10)}
+ {at6+edge} {thermbit(fine6,10)} {at7} {thermbit(fine6,10)} {at7+edge} {thermbit(fine7,10)}
+ {at8} {thermbit(fine7,10)} {at8+edge} {thermbit(fine8,10)} {at9} {thermbit(fine8,10)}
+ {at9+edge} {thermbit(fine9,10)} {at10} {thermbit(fine9,10)} {at10+edge} {thermbit(fine10,10)}
+ {at11} {thermbit(fine10,10)} {at11+edge} {thermbit(fine11,10)} {at12} {thermbit(fine11,10)}
+ {at12+edge} {thermbit(fine12,10)})
rt10 t10_src t10 {rsource*rscale}
cw_t10 t10 0 {1f*wire*cscale}
vt11 t11_src 0 pwl(0 {thermbit(fine1,11)}
+ {at2} {thermbit(fine1,11)} {at2+edge} {thermbit(fine2,11)} {at3} {thermbit(fine2,11)}
+ {at3+edge} {thermbit(fine3,11)} {at4} {thermbit(fine3,11)} {at4+edge} {thermbit(fine4,11)}
+ {at5} {thermbit(fine4,11)} {at5+edge} {thermbit(fine5,11)} {at6} {thermbit(fine5,11)}
+ {at6+edge} {thermbit(fine6,11)} {at7} {thermbit(fine6,11)} {at7+edge} {thermbit(fine7,11)}
+ {at8} {thermbit(fine7,11)} {at8+edge} {thermbit(fine8,11)} {at9} {thermbit(fine8,11)}
+ {at9+edge} {thermbit(fine9,11)} {at10} {thermbit(fine9,11)} {at10+edge} {thermbit(fine10,11)}
+ {at11} {thermbit(fine10,11)} {at11+edge} {thermbit(fine11,11)} {at12} {thermbit(fine11,11)}
+ {at12+edge} {thermbit(fine12,11)})
rt11 t11_src t11 {rsource*rscale}
cw_t11 t11 0 {1f*wire*cscale}
vt12 t12_src 0 pwl(0 {thermbit(fine1,12)}
+ {at2} {thermbit(fine1,12)} {at2+edge} {thermbit(fine2,12)} {at3} {thermbit(fine2,12)}
+ {at3+edge} {thermbit(fine3,12)} {at4} {thermbit(fine3,12)} {at4+edge} {thermbit(fine4,12)}
+ {at5} {thermbit(fine4,12)} {at5+edge} {thermbit(fine5,12)} {at6} {thermbit(fine5,12)}
+ {at6+edge} {thermbit(fine6,12)} {at7} {thermbit(fine6,12)} {at7+edge} {thermbit(fine7,12)}
+ {at8} {thermbit(fine7,12)} {at8+edge} {thermbit(fine8,12)} {at9} {thermbit(fine8,12)}
+ {at9+edge} {thermbit(fine9,12)} {at10} {thermbit(fine9,12)} {at10+edge} {thermbit(fine10,12)}
+ {at11} {thermbit(fine10,12)} {at11+edge} {thermbit(fine11,12)} {at12} {thermbit(fine11,12)}
+ {at12+edge} {thermbit(fine12,12)})
rt12 t12_src t12 {rsource*rscale}
cw_t12 t12 0 {1f*wire*cscale}
vt13 t13_src 0 pwl(0 {thermbit(fine1,13)}
+ {at2} {thermbit(fine1,13)} {at2+edge} {thermbit(fine2,13)} {at3} {thermbit(fine2,13)}
+ {at3+edge} {thermbit(fine3,13)} {at4} {thermbit(fine3,13)} {at4+edge} {thermbit(fine4,13)}
+ {at5} {thermbit(fine4,13)} {at5+edge} {thermbit(fine5,13)} {at6} {thermbit(fine5,13)}
+ {at6+edge} {thermbit(fine6,13)} {at7} {thermbit(fine6,13)} {at7+edge} {thermbit(fine7,13)}
+ {at8} {thermbit(fine7,13)} {at8+edge} {thermbit(fine8,13)} {at9} {thermbit(fine8,13)}
+ {at9+edge} {thermbit(fine9,13)} {at10} {thermbit(fine9,13)} {at10+edge} {thermbit(fine10,13)}
+ {at11} {thermbit(fine10,13)} {at11+edge} {thermbit(fine11,13)} {at12} {thermbit(fine11,13)}
+ {at12+edge} {thermbit(fine12,13)})
rt13 t13_src t13 {rsource*rscale}
cw_t13 t13 0 {1f*wire*cscale}
vt14 t14_src 0 pwl(0 {thermbit(fine1,14)}
+ {at2} {thermbit(fine1,14)} {at2+edge} {thermbit(fine2,14)} {at3} {thermbit(fine2,14)}
+ {at3+edge} {thermbit(fine3,14)} {at4} {thermbit(fine3,14)} {at4+edge} {thermbit(fine4,14)}
+ {at5} {thermbit(fine4,14)} {at5+edge} {thermbit(fine5,14)} {at6} {thermbit(fine5,14)}
+ {at6+edge} {thermbit(fine6,14)} {at7} {thermbit(fine6,14)} {at7+edge} {thermbit(fine7,14)}
+ {at8} {thermbit(fine7,14)} {at8+edge} {thermbit(fine8,14)} {at9} {thermbit(fine8,14)}
+ {at9+edge} {thermbit(fine9,14)} {at10} {thermbit(fine9,14)} {at10+edge} {thermbit(fine10,14)}
+ {at11} {thermbit(fine10,14)} {at11+edge} {thermbit(fine11,14)} {at12} {thermbit(fine11,14)}
+ {at12+edge} {thermbit(fine12,14)})
rt14 t14_src t14 {rsource*rscale}
cw_t14 t14 0 {1f*wire*cscale}
vt15 t15_src 0 pwl(0 {thermbit(fine1,15)}
+ {at2} {thermbit(fine1,15)} {at2+edge} {thermbit(fine2,15)} {at3} {thermbit(fine2,15)}
+ {at3+edge} {thermbit(fine3,15)} {at4} {thermbit(fine3,15)} {at4+edge} {thermbit(fine4,15)}
+ {at5} {thermbit(fine4,15)} {at5+edge} {thermbit(fine5,15)} {at6} {thermbit(fine5,15)}
+ {at6+edge} {thermbit(fine6,15)} {at7} {thermbit(fine6,15)} {at7+edge} {thermbit(fine7,15)}
+ {at8} {thermbit(fine7,15)} {at8+edge} {thermbit(fine8,15)} {at9} {thermbit(fine8,15)}
+ {at9+edge} {thermbit(fine9,15)} {at10} {thermbit(fine9,15)} {at10+edge} {thermbit(fine10,15)}
+ {at11} {thermbit(fine10,15)} {at11+edge} {thermbit(fine11,15)} {at12} {thermbit(fine11,15)}
+ {at12+edge} {thermbit(fine12,15)})
rt15 t15_src t15 {rsource*rscale}
cw_t15 t15 0 {1f*wire*cscale}
vb0 b0_src 0 pwl(0 {codebit(fine1,0)}
+ {at2} {codebit(fine1,0)} {at2+edge} {codebit(fine2,0)} {at3} {codebit(fine2,0)}
+ {at3+edge} {codebit(fine3,0)} {at4} {codebit(fine3,0)} {at4+edge} {codebit(fine4,0)}
+ {at5} {codebit(fine4,0)} {at5+edge} {codebit(fine5,0)} {at6} {codebit(fine5,0)}
+ {at6+edge} {codebit(fine6,0)} {at7} {codebit(fine6,0)} {at7+edge} {codebit(fine7,0)}
+ {at8} {codebit(fine7,0)} {at8+edge} {codebit(fine8,0)} {at9} {codebit(fine8,0)}
+ {at9+edge} {codebit(fine9,0)} {at10} {codebit(fine9,0)} {at10+edge} {codebit(fine10,0)}
+ {at11} {codebit(fine10,0)} {at11+edge} {codebit(fine11,0)} {at12} {codebit(fine11,0)}
+ {at12+edge} {codebit(fine12,0)})
rb0 b0_src b0 {rsource*rscale}
cw_b0 b0 0 {1f*wire*cscale}
vb1 b1_src 0 pwl(0 {codebit(fine1,1)}
+ {at2} {codebit(fine1,1)} {at2+edge} {codebit(fine2,1)} {at3} {codebit(fine2,1)}
+ {at3+edge} {codebit(fine3,1)} {at4} {codebit(fine3,1)} {at4+edge} {codebit(fine4,1)}
+ {at5} {codebit(fine4,1)} {at5+edge} {codebit(fine5,1)} {at6} {codebit(fine5,1)}
+ {at6+edge} {codebit(fine6,1)} {at7} {codebit(fine6,1)} {at7+edge} {codebit(fine7,1)}
+ {at8} {codebit(fine7,1)} {at8+edge} {codebit(fine8,1)} {at9} {codebit(fine8,1)}
+ {at9+edge} {codebit(fine9,1)} {at10} {codebit(fine9,1)} {at10+edge} {codebit(fine10,1)}
+ {at11} {codebit(fine10,1)} {at11+edge} {codebit(fine11,1)} {at12} {codebit(fine11,1)}
+ {at12+edge} {codebit(fine12,1)})
rb1 b1_src b1 {rsource*rscale}
cw_b1 b1 0 {1f*wire*cscale}
vb2 b2_src 0 pwl(0 {codebit(fine1,2)}
+ {at2} {codebit(fine1,2)} {at2+edge} {codebit(fine2,2)} {at3} {codebit(fine2,2)}
+ {at3+edge} {codebit(fine3,2)} {at4} {codebit(fine3,2)} {at4+edge} {codebit(fine4,2)}
+ {at5} {codebit(fine4,2)} {at5+edge} {codebit(fine5,2)} {at6} {codebit(fine5,2)}
+ {at6+edge} {codebit(fine6,2)} {at7} {codebit(fine6,2)} {at7+edge} {codebit(fine7,2)}
+ {at8} {codebit(fine7,2)} {at8+edge} {codebit(fine8,2)} {at9} {codebit(fine8,2)}
+ {at9+edge} {codebit(fine9,2)} {at10} {codebit(fine9,2)} {at10+edge} {codebit(fine10,2)}
+ {at11} {codebit(fine10,2)} {at11+edge} {codebit(fine11,2)} {at12} {codebit(fine11,2)}
+ {at12+edge} {codebit(fine12,2)})
rb2 b2_src b2 {rsource*rscale}
cw_b2 b2 0 {1f*wire*cscale}
vb3 b3_src 0 pwl(0 {codebit(fine1,3)}
+ {at2} {codebit(fine1,3)} {at2+edge} {codebit(fine2,3)} {at3} {codebit(fine2,3)}
+ {at3+edge} {codebit(fine3,3)} {at4} {codebit(fine3,3)} {at4+edge} {codebit(fine4,3)}
+ {at5} {codebit(fine4,3)} {at5+edge} {codebit(fine5,3)} {at6} {codebit(fine5,3)}
+ {at6+edge} {codebit(fine6,3)} {at7} {codebit(fine6,3)} {at7+edge} {codebit(fine7,3)}
+ {at8} {codebit(fine7,3)} {at8+edge} {codebit(fine8,3)} {at9} {codebit(fine8,3)}
+ {at9+edge} {codebit(fine9,3)} {at10} {codebit(fine9,3)} {at10+edge} {codebit(fine10,3)}
+ {at11} {codebit(fine10,3)} {at11+edge} {codebit(fine11,3)} {at12} {codebit(fine11,3)}
+ {at12+edge} {codebit(fine12,3)})
rb3 b3_src b3 {rsource*rscale}
cw_b3 b3 0 {1f*wire*cscale}
vb4 b4_src 0 pwl(0 {codebit(fine1,4)}
+ {at2} {codebit(fine1,4)} {at2+edge} {codebit(fine2,4)} {at3} {codebit(fine2,4)}
+ {at3+edge} {codebit(fine3,4)} {at4} {codebit(fine3,4)} {at4+edge} {codebit(fine4,4)}
+ {at5} {codebit(fine4,4)} {at5+edge} {codebit(fine5,4)} {at6} {codebit(fine5,4)}
+ {at6+edge} {codebit(fine6,4)} {at7} {codebit(fine6,4)} {at7+edge} {codebit(fine7,4)}
+ {at8} {codebit(fine7,4)} {at8+edge} {codebit(fine8,4)} {at9} {codebit(fine8,4)}
+ {at9+edge} {codebit(fine9,4)} {at10} {codebit(fine9,4)} {at10+edge} {codebit(fine10,4)}
+ {at11} {codebit(fine10,4)} {at11+edge} {codebit(fine11,4)} {at12} {codebit(fine11,4)}
+ {at12+edge} {codebit(fine12,4)})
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
* zero, so the bias starts settled and the ring starts without a supply ramp; with uic the
* same state starts the ring and the bias starts from zero
.ic v(xdco.r0p)={0.6*vdd} v(xdco.r0n)=0 v(xdco.r1p)={0.6*vdd} v(xdco.r1n)=0
+ v(xdco.r2p)=0 v(xdco.r2n)={0.6*vdd} v(xdco.r3p)=0 v(xdco.r3n)={0.6*vdd}


.control
set wr_singlescale
save v(xdco.r0p) v(xdco.r0n) @n.xdco.xbias.nstarve[ids] v(xdco.vtop) v(xdco.xbias.vbp) v(xdco.vr) v(xdco.vdump)
run
rusage all
wrdata dco_tune.dat v(xdco.r0p) v(xdco.r0n) @n.xdco.xbias.nstarve[ids] v(xdco.vtop) v(xdco.xbias.vbp)
+ v(xdco.vr) v(xdco.vdump)
.endc
