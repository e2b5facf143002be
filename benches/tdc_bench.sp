* gated ring TDC bench: one reference period a slot, with DIV, trim and reset set slot by slot

* expects vdd, rscale, cscale and wire from the corner, period, high (REF's high time, at whose end
* the logic samples), stop and maxstep from the run, and
* for each slot k = 1..40: divk (DIV's source edge after REF's), hask (1 for a DIV edge), trimk
* (1 for trim mode from this slot's REF edge) and resetk (1 for a reset pulse after the sample)
.param first=3n edge=15p divhigh={period/4} enable=1.5n release=0.7n rsource=1k

* supplies
vsupply vdd 0 {vdd}

* REF and DIV through a source resistance, with the wire to the TDC
vref ref_src 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {high-edge} {period})
rdref ref_src ref {rsource*rscale}
vdiv div_src 0 pwl(
+ 0 0 {first+0*period+div1-edge} 0 {first+0*period+div1} {vdd*has1} {first+0*period+div1+divhigh-edge} {vdd*has1}
+ {first+0*period+div1+divhigh} 0 {first+1*period+div2-edge} 0 {first+1*period+div2} {vdd*has2} {first+1*period+div2+divhigh-edge} {vdd*has2}
+ {first+1*period+div2+divhigh} 0 {first+2*period+div3-edge} 0 {first+2*period+div3} {vdd*has3} {first+2*period+div3+divhigh-edge} {vdd*has3}
+ {first+2*period+div3+divhigh} 0 {first+3*period+div4-edge} 0 {first+3*period+div4} {vdd*has4} {first+3*period+div4+divhigh-edge} {vdd*has4}
+ {first+3*period+div4+divhigh} 0 {first+4*period+div5-edge} 0 {first+4*period+div5} {vdd*has5} {first+4*period+div5+divhigh-edge} {vdd*has5}
+ {first+4*period+div5+divhigh} 0 {first+5*period+div6-edge} 0 {first+5*period+div6} {vdd*has6} {first+5*period+div6+divhigh-edge} {vdd*has6}
+ {first+5*period+div6+divhigh} 0 {first+6*period+div7-edge} 0 {first+6*period+div7} {vdd*has7} {first+6*period+div7+divhigh-edge} {vdd*has7}
+ {first+6*period+div7+divhigh} 0 {first+7*period+div8-edge} 0 {first+7*period+div8} {vdd*has8} {first+7*period+div8+divhigh-edge} {vdd*has8}
+ {first+7*period+div8+divhigh} 0 {first+8*period+div9-edge} 0 {first+8*period+div9} {vdd*has9} {first+8*period+div9+divhigh-edge} {vdd*has9}
+ {first+8*period+div9+divhigh} 0 {first+9*period+div10-edge} 0 {first+9*period+div10} {vdd*has10} {first+9*period+div10+divhigh-edge} {vdd*has10}
+ {first+9*period+div10+divhigh} 0 {first+10*period+div11-edge} 0 {first+10*period+div11} {vdd*has11} {first+10*period+div11+divhigh-edge} {vdd*has11}
+ {first+10*period+div11+divhigh} 0 {first+11*period+div12-edge} 0 {first+11*period+div12} {vdd*has12} {first+11*period+div12+divhigh-edge} {vdd*has12}
+ {first+11*period+div12+divhigh} 0 {first+12*period+div13-edge} 0 {first+12*period+div13} {vdd*has13} {first+12*period+div13+divhigh-edge} {vdd*has13}
+ {first+12*period+div13+divhigh} 0 {first+13*period+div14-edge} 0 {first+13*period+div14} {vdd*has14} {first+13*period+div14+divhigh-edge} {vdd*has14}
+ {first+13*period+div14+divhigh} 0 {first+14*period+div15-edge} 0 {first+14*period+div15} {vdd*has15} {first+14*period+div15+divhigh-edge} {vdd*has15}
+ {first+14*period+div15+divhigh} 0 {first+15*period+div16-edge} 0 {first+15*period+div16} {vdd*has16} {first+15*period+div16+divhigh-edge} {vdd*has16}
+ {first+15*period+div16+divhigh} 0 {first+16*period+div17-edge} 0 {first+16*period+div17} {vdd*has17} {first+16*period+div17+divhigh-edge} {vdd*has17}
+ {first+16*period+div17+divhigh} 0 {first+17*period+div18-edge} 0 {first+17*period+div18} {vdd*has18} {first+17*period+div18+divhigh-edge} {vdd*has18}
+ {first+17*period+div18+divhigh} 0 {first+18*period+div19-edge} 0 {first+18*period+div19} {vdd*has19} {first+18*period+div19+divhigh-edge} {vdd*has19}
+ {first+18*period+div19+divhigh} 0 {first+19*period+div20-edge} 0 {first+19*period+div20} {vdd*has20} {first+19*period+div20+divhigh-edge} {vdd*has20}
+ {first+19*period+div20+divhigh} 0 {first+20*period+div21-edge} 0 {first+20*period+div21} {vdd*has21} {first+20*period+div21+divhigh-edge} {vdd*has21}
+ {first+20*period+div21+divhigh} 0 {first+21*period+div22-edge} 0 {first+21*period+div22} {vdd*has22} {first+21*period+div22+divhigh-edge} {vdd*has22}
+ {first+21*period+div22+divhigh} 0 {first+22*period+div23-edge} 0 {first+22*period+div23} {vdd*has23} {first+22*period+div23+divhigh-edge} {vdd*has23}
+ {first+22*period+div23+divhigh} 0 {first+23*period+div24-edge} 0 {first+23*period+div24} {vdd*has24} {first+23*period+div24+divhigh-edge} {vdd*has24}
+ {first+23*period+div24+divhigh} 0 {first+24*period+div25-edge} 0 {first+24*period+div25} {vdd*has25} {first+24*period+div25+divhigh-edge} {vdd*has25}
+ {first+24*period+div25+divhigh} 0 {first+25*period+div26-edge} 0 {first+25*period+div26} {vdd*has26} {first+25*period+div26+divhigh-edge} {vdd*has26}
+ {first+25*period+div26+divhigh} 0 {first+26*period+div27-edge} 0 {first+26*period+div27} {vdd*has27} {first+26*period+div27+divhigh-edge} {vdd*has27}
+ {first+26*period+div27+divhigh} 0 {first+27*period+div28-edge} 0 {first+27*period+div28} {vdd*has28} {first+27*period+div28+divhigh-edge} {vdd*has28}
+ {first+27*period+div28+divhigh} 0 {first+28*period+div29-edge} 0 {first+28*period+div29} {vdd*has29} {first+28*period+div29+divhigh-edge} {vdd*has29}
+ {first+28*period+div29+divhigh} 0 {first+29*period+div30-edge} 0 {first+29*period+div30} {vdd*has30} {first+29*period+div30+divhigh-edge} {vdd*has30}
+ {first+29*period+div30+divhigh} 0 {first+30*period+div31-edge} 0 {first+30*period+div31} {vdd*has31} {first+30*period+div31+divhigh-edge} {vdd*has31}
+ {first+30*period+div31+divhigh} 0 {first+31*period+div32-edge} 0 {first+31*period+div32} {vdd*has32} {first+31*period+div32+divhigh-edge} {vdd*has32}
+ {first+31*period+div32+divhigh} 0 {first+32*period+div33-edge} 0 {first+32*period+div33} {vdd*has33} {first+32*period+div33+divhigh-edge} {vdd*has33}
+ {first+32*period+div33+divhigh} 0 {first+33*period+div34-edge} 0 {first+33*period+div34} {vdd*has34} {first+33*period+div34+divhigh-edge} {vdd*has34}
+ {first+33*period+div34+divhigh} 0 {first+34*period+div35-edge} 0 {first+34*period+div35} {vdd*has35} {first+34*period+div35+divhigh-edge} {vdd*has35}
+ {first+34*period+div35+divhigh} 0 {first+35*period+div36-edge} 0 {first+35*period+div36} {vdd*has36} {first+35*period+div36+divhigh-edge} {vdd*has36}
+ {first+35*period+div36+divhigh} 0 {first+36*period+div37-edge} 0 {first+36*period+div37} {vdd*has37} {first+36*period+div37+divhigh-edge} {vdd*has37}
+ {first+36*period+div37+divhigh} 0 {first+37*period+div38-edge} 0 {first+37*period+div38} {vdd*has38} {first+37*period+div38+divhigh-edge} {vdd*has38}
+ {first+37*period+div38+divhigh} 0 {first+38*period+div39-edge} 0 {first+38*period+div39} {vdd*has39} {first+38*period+div39+divhigh-edge} {vdd*has39}
+ {first+38*period+div39+divhigh} 0 {first+39*period+div40-edge} 0 {first+39*period+div40} {vdd*has40} {first+39*period+div40+divhigh-edge} {vdd*has40}
+ {first+39*period+div40+divhigh} 0
+ )
rddiv div_src div {rsource*rscale}

* logic bits: enable once, trim from the REF fall before its slot, reset after the sample
ven en_src 0 pwl(0 0 {enable-edge} 0 {enable} {vdd})
rden en_src tdc_en {rsource*rscale}
vtrim trim_src 0 pwl(
+ 0 0 {first+0*period-0.8*(period-high)-edge} {vdd*0} {first+0*period-0.8*(period-high)} {vdd*trim1} {first+1*period-0.8*(period-high)-edge} {vdd*trim1}
+ {first+1*period-0.8*(period-high)} {vdd*trim2} {first+2*period-0.8*(period-high)-edge} {vdd*trim2} {first+2*period-0.8*(period-high)} {vdd*trim3} {first+3*period-0.8*(period-high)-edge} {vdd*trim3}
+ {first+3*period-0.8*(period-high)} {vdd*trim4} {first+4*period-0.8*(period-high)-edge} {vdd*trim4} {first+4*period-0.8*(period-high)} {vdd*trim5} {first+5*period-0.8*(period-high)-edge} {vdd*trim5}
+ {first+5*period-0.8*(period-high)} {vdd*trim6} {first+6*period-0.8*(period-high)-edge} {vdd*trim6} {first+6*period-0.8*(period-high)} {vdd*trim7} {first+7*period-0.8*(period-high)-edge} {vdd*trim7}
+ {first+7*period-0.8*(period-high)} {vdd*trim8} {first+8*period-0.8*(period-high)-edge} {vdd*trim8} {first+8*period-0.8*(period-high)} {vdd*trim9} {first+9*period-0.8*(period-high)-edge} {vdd*trim9}
+ {first+9*period-0.8*(period-high)} {vdd*trim10} {first+10*period-0.8*(period-high)-edge} {vdd*trim10} {first+10*period-0.8*(period-high)} {vdd*trim11} {first+11*period-0.8*(period-high)-edge} {vdd*trim11}
+ {first+11*period-0.8*(period-high)} {vdd*trim12} {first+12*period-0.8*(period-high)-edge} {vdd*trim12} {first+12*period-0.8*(period-high)} {vdd*trim13} {first+13*period-0.8*(period-high)-edge} {vdd*trim13}
+ {first+13*period-0.8*(period-high)} {vdd*trim14} {first+14*period-0.8*(period-high)-edge} {vdd*trim14} {first+14*period-0.8*(period-high)} {vdd*trim15} {first+15*period-0.8*(period-high)-edge} {vdd*trim15}
+ {first+15*period-0.8*(period-high)} {vdd*trim16} {first+16*period-0.8*(period-high)-edge} {vdd*trim16} {first+16*period-0.8*(period-high)} {vdd*trim17} {first+17*period-0.8*(period-high)-edge} {vdd*trim17}
+ {first+17*period-0.8*(period-high)} {vdd*trim18} {first+18*period-0.8*(period-high)-edge} {vdd*trim18} {first+18*period-0.8*(period-high)} {vdd*trim19} {first+19*period-0.8*(period-high)-edge} {vdd*trim19}
+ {first+19*period-0.8*(period-high)} {vdd*trim20} {first+20*period-0.8*(period-high)-edge} {vdd*trim20} {first+20*period-0.8*(period-high)} {vdd*trim21} {first+21*period-0.8*(period-high)-edge} {vdd*trim21}
+ {first+21*period-0.8*(period-high)} {vdd*trim22} {first+22*period-0.8*(period-high)-edge} {vdd*trim22} {first+22*period-0.8*(period-high)} {vdd*trim23} {first+23*period-0.8*(period-high)-edge} {vdd*trim23}
+ {first+23*period-0.8*(period-high)} {vdd*trim24} {first+24*period-0.8*(period-high)-edge} {vdd*trim24} {first+24*period-0.8*(period-high)} {vdd*trim25} {first+25*period-0.8*(period-high)-edge} {vdd*trim25}
+ {first+25*period-0.8*(period-high)} {vdd*trim26} {first+26*period-0.8*(period-high)-edge} {vdd*trim26} {first+26*period-0.8*(period-high)} {vdd*trim27} {first+27*period-0.8*(period-high)-edge} {vdd*trim27}
+ {first+27*period-0.8*(period-high)} {vdd*trim28} {first+28*period-0.8*(period-high)-edge} {vdd*trim28} {first+28*period-0.8*(period-high)} {vdd*trim29} {first+29*period-0.8*(period-high)-edge} {vdd*trim29}
+ {first+29*period-0.8*(period-high)} {vdd*trim30} {first+30*period-0.8*(period-high)-edge} {vdd*trim30} {first+30*period-0.8*(period-high)} {vdd*trim31} {first+31*period-0.8*(period-high)-edge} {vdd*trim31}
+ {first+31*period-0.8*(period-high)} {vdd*trim32} {first+32*period-0.8*(period-high)-edge} {vdd*trim32} {first+32*period-0.8*(period-high)} {vdd*trim33} {first+33*period-0.8*(period-high)-edge} {vdd*trim33}
+ {first+33*period-0.8*(period-high)} {vdd*trim34} {first+34*period-0.8*(period-high)-edge} {vdd*trim34} {first+34*period-0.8*(period-high)} {vdd*trim35} {first+35*period-0.8*(period-high)-edge} {vdd*trim35}
+ {first+35*period-0.8*(period-high)} {vdd*trim36} {first+36*period-0.8*(period-high)-edge} {vdd*trim36} {first+36*period-0.8*(period-high)} {vdd*trim37} {first+37*period-0.8*(period-high)-edge} {vdd*trim37}
+ {first+37*period-0.8*(period-high)} {vdd*trim38} {first+38*period-0.8*(period-high)-edge} {vdd*trim38} {first+38*period-0.8*(period-high)} {vdd*trim39} {first+39*period-0.8*(period-high)-edge} {vdd*trim39}
+ {first+39*period-0.8*(period-high)} {vdd*trim40}
+ )
rdtrim trim_src tdc_trim {rsource*rscale}
vreset reset_src 0 pwl(
+ 0 {vdd} {release-edge} {vdd} {release} 0 {first+0*period+high+0.3*(period-high)-edge} 0
+ {first+0*period+high+0.3*(period-high)} {vdd*reset1} {first+0*period+high+0.7*(period-high)-edge} {vdd*reset1} {first+0*period+high+0.7*(period-high)} 0 {first+1*period+high+0.3*(period-high)-edge} 0
+ {first+1*period+high+0.3*(period-high)} {vdd*reset2} {first+1*period+high+0.7*(period-high)-edge} {vdd*reset2} {first+1*period+high+0.7*(period-high)} 0 {first+2*period+high+0.3*(period-high)-edge} 0
+ {first+2*period+high+0.3*(period-high)} {vdd*reset3} {first+2*period+high+0.7*(period-high)-edge} {vdd*reset3} {first+2*period+high+0.7*(period-high)} 0 {first+3*period+high+0.3*(period-high)-edge} 0
+ {first+3*period+high+0.3*(period-high)} {vdd*reset4} {first+3*period+high+0.7*(period-high)-edge} {vdd*reset4} {first+3*period+high+0.7*(period-high)} 0 {first+4*period+high+0.3*(period-high)-edge} 0
+ {first+4*period+high+0.3*(period-high)} {vdd*reset5} {first+4*period+high+0.7*(period-high)-edge} {vdd*reset5} {first+4*period+high+0.7*(period-high)} 0 {first+5*period+high+0.3*(period-high)-edge} 0
+ {first+5*period+high+0.3*(period-high)} {vdd*reset6} {first+5*period+high+0.7*(period-high)-edge} {vdd*reset6} {first+5*period+high+0.7*(period-high)} 0 {first+6*period+high+0.3*(period-high)-edge} 0
+ {first+6*period+high+0.3*(period-high)} {vdd*reset7} {first+6*period+high+0.7*(period-high)-edge} {vdd*reset7} {first+6*period+high+0.7*(period-high)} 0 {first+7*period+high+0.3*(period-high)-edge} 0
+ {first+7*period+high+0.3*(period-high)} {vdd*reset8} {first+7*period+high+0.7*(period-high)-edge} {vdd*reset8} {first+7*period+high+0.7*(period-high)} 0 {first+8*period+high+0.3*(period-high)-edge} 0
+ {first+8*period+high+0.3*(period-high)} {vdd*reset9} {first+8*period+high+0.7*(period-high)-edge} {vdd*reset9} {first+8*period+high+0.7*(period-high)} 0 {first+9*period+high+0.3*(period-high)-edge} 0
+ {first+9*period+high+0.3*(period-high)} {vdd*reset10} {first+9*period+high+0.7*(period-high)-edge} {vdd*reset10} {first+9*period+high+0.7*(period-high)} 0 {first+10*period+high+0.3*(period-high)-edge} 0
+ {first+10*period+high+0.3*(period-high)} {vdd*reset11} {first+10*period+high+0.7*(period-high)-edge} {vdd*reset11} {first+10*period+high+0.7*(period-high)} 0 {first+11*period+high+0.3*(period-high)-edge} 0
+ {first+11*period+high+0.3*(period-high)} {vdd*reset12} {first+11*period+high+0.7*(period-high)-edge} {vdd*reset12} {first+11*period+high+0.7*(period-high)} 0 {first+12*period+high+0.3*(period-high)-edge} 0
+ {first+12*period+high+0.3*(period-high)} {vdd*reset13} {first+12*period+high+0.7*(period-high)-edge} {vdd*reset13} {first+12*period+high+0.7*(period-high)} 0 {first+13*period+high+0.3*(period-high)-edge} 0
+ {first+13*period+high+0.3*(period-high)} {vdd*reset14} {first+13*period+high+0.7*(period-high)-edge} {vdd*reset14} {first+13*period+high+0.7*(period-high)} 0 {first+14*period+high+0.3*(period-high)-edge} 0
+ {first+14*period+high+0.3*(period-high)} {vdd*reset15} {first+14*period+high+0.7*(period-high)-edge} {vdd*reset15} {first+14*period+high+0.7*(period-high)} 0 {first+15*period+high+0.3*(period-high)-edge} 0
+ {first+15*period+high+0.3*(period-high)} {vdd*reset16} {first+15*period+high+0.7*(period-high)-edge} {vdd*reset16} {first+15*period+high+0.7*(period-high)} 0 {first+16*period+high+0.3*(period-high)-edge} 0
+ {first+16*period+high+0.3*(period-high)} {vdd*reset17} {first+16*period+high+0.7*(period-high)-edge} {vdd*reset17} {first+16*period+high+0.7*(period-high)} 0 {first+17*period+high+0.3*(period-high)-edge} 0
+ {first+17*period+high+0.3*(period-high)} {vdd*reset18} {first+17*period+high+0.7*(period-high)-edge} {vdd*reset18} {first+17*period+high+0.7*(period-high)} 0 {first+18*period+high+0.3*(period-high)-edge} 0
+ {first+18*period+high+0.3*(period-high)} {vdd*reset19} {first+18*period+high+0.7*(period-high)-edge} {vdd*reset19} {first+18*period+high+0.7*(period-high)} 0 {first+19*period+high+0.3*(period-high)-edge} 0
+ {first+19*period+high+0.3*(period-high)} {vdd*reset20} {first+19*period+high+0.7*(period-high)-edge} {vdd*reset20} {first+19*period+high+0.7*(period-high)} 0 {first+20*period+high+0.3*(period-high)-edge} 0
+ {first+20*period+high+0.3*(period-high)} {vdd*reset21} {first+20*period+high+0.7*(period-high)-edge} {vdd*reset21} {first+20*period+high+0.7*(period-high)} 0 {first+21*period+high+0.3*(period-high)-edge} 0
+ {first+21*period+high+0.3*(period-high)} {vdd*reset22} {first+21*period+high+0.7*(period-high)-edge} {vdd*reset22} {first+21*period+high+0.7*(period-high)} 0 {first+22*period+high+0.3*(period-high)-edge} 0
+ {first+22*period+high+0.3*(period-high)} {vdd*reset23} {first+22*period+high+0.7*(period-high)-edge} {vdd*reset23} {first+22*period+high+0.7*(period-high)} 0 {first+23*period+high+0.3*(period-high)-edge} 0
+ {first+23*period+high+0.3*(period-high)} {vdd*reset24} {first+23*period+high+0.7*(period-high)-edge} {vdd*reset24} {first+23*period+high+0.7*(period-high)} 0 {first+24*period+high+0.3*(period-high)-edge} 0
+ {first+24*period+high+0.3*(period-high)} {vdd*reset25} {first+24*period+high+0.7*(period-high)-edge} {vdd*reset25} {first+24*period+high+0.7*(period-high)} 0 {first+25*period+high+0.3*(period-high)-edge} 0
+ {first+25*period+high+0.3*(period-high)} {vdd*reset26} {first+25*period+high+0.7*(period-high)-edge} {vdd*reset26} {first+25*period+high+0.7*(period-high)} 0 {first+26*period+high+0.3*(period-high)-edge} 0
+ {first+26*period+high+0.3*(period-high)} {vdd*reset27} {first+26*period+high+0.7*(period-high)-edge} {vdd*reset27} {first+26*period+high+0.7*(period-high)} 0 {first+27*period+high+0.3*(period-high)-edge} 0
+ {first+27*period+high+0.3*(period-high)} {vdd*reset28} {first+27*period+high+0.7*(period-high)-edge} {vdd*reset28} {first+27*period+high+0.7*(period-high)} 0 {first+28*period+high+0.3*(period-high)-edge} 0
+ {first+28*period+high+0.3*(period-high)} {vdd*reset29} {first+28*period+high+0.7*(period-high)-edge} {vdd*reset29} {first+28*period+high+0.7*(period-high)} 0 {first+29*period+high+0.3*(period-high)-edge} 0
+ {first+29*period+high+0.3*(period-high)} {vdd*reset30} {first+29*period+high+0.7*(period-high)-edge} {vdd*reset30} {first+29*period+high+0.7*(period-high)} 0 {first+30*period+high+0.3*(period-high)-edge} 0
+ {first+30*period+high+0.3*(period-high)} {vdd*reset31} {first+30*period+high+0.7*(period-high)-edge} {vdd*reset31} {first+30*period+high+0.7*(period-high)} 0 {first+31*period+high+0.3*(period-high)-edge} 0
+ {first+31*period+high+0.3*(period-high)} {vdd*reset32} {first+31*period+high+0.7*(period-high)-edge} {vdd*reset32} {first+31*period+high+0.7*(period-high)} 0 {first+32*period+high+0.3*(period-high)-edge} 0
+ {first+32*period+high+0.3*(period-high)} {vdd*reset33} {first+32*period+high+0.7*(period-high)-edge} {vdd*reset33} {first+32*period+high+0.7*(period-high)} 0 {first+33*period+high+0.3*(period-high)-edge} 0
+ {first+33*period+high+0.3*(period-high)} {vdd*reset34} {first+33*period+high+0.7*(period-high)-edge} {vdd*reset34} {first+33*period+high+0.7*(period-high)} 0 {first+34*period+high+0.3*(period-high)-edge} 0
+ {first+34*period+high+0.3*(period-high)} {vdd*reset35} {first+34*period+high+0.7*(period-high)-edge} {vdd*reset35} {first+34*period+high+0.7*(period-high)} 0 {first+35*period+high+0.3*(period-high)-edge} 0
+ {first+35*period+high+0.3*(period-high)} {vdd*reset36} {first+35*period+high+0.7*(period-high)-edge} {vdd*reset36} {first+35*period+high+0.7*(period-high)} 0 {first+36*period+high+0.3*(period-high)-edge} 0
+ {first+36*period+high+0.3*(period-high)} {vdd*reset37} {first+36*period+high+0.7*(period-high)-edge} {vdd*reset37} {first+36*period+high+0.7*(period-high)} 0 {first+37*period+high+0.3*(period-high)-edge} 0
+ {first+37*period+high+0.3*(period-high)} {vdd*reset38} {first+37*period+high+0.7*(period-high)-edge} {vdd*reset38} {first+37*period+high+0.7*(period-high)} 0 {first+38*period+high+0.3*(period-high)-edge} 0
+ {first+38*period+high+0.3*(period-high)} {vdd*reset39} {first+38*period+high+0.7*(period-high)-edge} {vdd*reset39} {first+38*period+high+0.7*(period-high)} 0 {first+39*period+high+0.3*(period-high)-edge} 0
+ {first+39*period+high+0.3*(period-high)} {vdd*reset40} {first+39*period+high+0.7*(period-high)-edge} {vdd*reset40} {first+39*period+high+0.7*(period-high)} 0
+ )
rdreset reset_src tdc_reset {rsource*rscale}
cw_ref ref 0 {1f*wire*cscale}
cw_div div 0 {1f*wire*cscale}
cw_en tdc_en 0 {1f*wire*cscale}
cw_trim tdc_trim 0 {1f*wire*cscale}
cw_reset tdc_reset 0 {1f*wire*cscale}

* the TDC, each output loaded by the wire to the logic, whose input is sensed, not driven
xtdc vdd 0 ref div tdc_en tdc_trim tdc_reset s0 s1 s2 s3 s4 s5 s6
+ ca0 ca1 ca2 ca3 ca4 ca5 sign busy tdc
cl_s0 s0 0 {1f*wire*cscale}
cl_s1 s1 0 {1f*wire*cscale}
cl_s2 s2 0 {1f*wire*cscale}
cl_s3 s3 0 {1f*wire*cscale}
cl_s4 s4 0 {1f*wire*cscale}
cl_s5 s5 0 {1f*wire*cscale}
cl_s6 s6 0 {1f*wire*cscale}
cl_ca0 ca0 0 {1f*wire*cscale}
cl_ca1 ca1 0 {1f*wire*cscale}
cl_ca2 ca2 0 {1f*wire*cscale}
cl_ca3 ca3 0 {1f*wire*cscale}
cl_ca4 ca4 0 {1f*wire*cscale}
cl_ca5 ca5 0 {1f*wire*cscale}
cl_sign sign 0 {1f*wire*cscale}
cl_busy busy 0 {1f*wire*cscale}

.option method=trap klu
.tran {maxstep} {stop} 0 {maxstep} uic
.meas tran supply_current avg i(vsupply) from={first} to={stop}

* the control block ends with quit, or batch mode would run the transient twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(ref) v(div) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(ca5) v(sign) v(busy) v(xtdc.r0) v(xtdc.t0) v(xtdc.win)
rusage totiter traniter tranpoints
quit 0
.endc
