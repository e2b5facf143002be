* ishlock settling run: transistor TDC and reference path, co-simulated logic, behavioural oscillator and divider
* The script sets band_f0, band_f1, band_f2 (FINE 0, 256, 511 of the band in use), ratio, f_ref,
* t_first_div, t_reset, tstop and tmax, and writes the REF source vrefsrc and the logic subckt into the run folder.

* supply, reset and bench drivers
vsupply vdd 0 pwl(0 0 100p {vdd})
vground vss 0 0
vbench vbench 0 pwl(0 0 100p {vdd})
vrstsrc rstsrc vss pwl(0 0 {t_reset} 0 {t_reset+15p} {vdd})
xrefdrive refsrc ref vbench vss bit_buffer
xrstdrive rstsrc rst_n vbench vss bit_buffer

* reference path as in the IP
xrefbuf0 ref refi vdd vss bit_buffer
xrefbuf1 refi refb vdd vss bit_buffer

* logic at the reference rate
xlogic vdd vss refb rst_n sign busy s0 s1 s2 s3 s4 s5 s6 ca0 ca1 ca2 ca3 ca4 ca5
+ band0 band1 band2 band3 band4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4
+ bias_en dco_en ph_en div_run tdc_en tdc_trim tdc_reset ratio0 ratio1 lock cal_fail logic

* TDC
xtdc vdd vss refb div tdc_en tdc_trim tdc_reset s0 s1 s2 s3 s4 s5 s6
+ ca0 ca1 ca2 ca3 ca4 ca5 sign busy tdc

* behavioural oscillator and divider
* FINE is read from the DAC lines, the band's frequency is the quadratic through its three points,
* and one integrator holds the DCO's phase lead over N times the reference in DCO cycles. It starts
* when div_run rises, so the first DIV edge falls at t_first_div modulo the reference period.
bfine fine vss v={(32*(v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14)+v(t15))
+ + v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4))/vdd}
bfreq freq vss v={band_f0*(v(fine)-256)*(v(fine)-511)/(256*511) - band_f1*v(fine)*(v(fine)-511)/(256*255)
+ + band_f2*v(fine)*(v(fine)-256)/(511*255)}
bgate gate vss v={0.5*(1+tanh(40*(v(div_run)/vdd-0.5)))}
bphase vss lead i={1e-9*v(gate)*(v(freq)-ratio*f_ref)}
cphase lead vss 1n
rphase lead vss 1e15
bdiv divraw vss v={vdd*v(gate)*0.5*(1+tanh(100*sin(2*pi*(f_ref*(time-t_first_div)+v(lead)/ratio))))}
xdivbuf divraw div vdd vss bit_buffer

* wire loads
cw_ref ref vss {0.15f*wire*cscale}
cw_refi refi vss {0.15f*wire*cscale}
cw_refb refb vss {1f*wire*cscale}
cw_div div vss {1f*wire*cscale}
cw_divraw divraw vss {0.15f*wire*cscale}
cw_rst_n rst_n vss {0.15f*wire*cscale}

* The gated ring holds its state between windows and has no operating point, so the run starts
* from a supply ramp.
.option method=trap klu chgtol=1e-16
.tran 1p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(refb) v(div) v(sign) v(busy) v(tdc_en) v(div_run) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(b0) v(b1) v(b2) v(b3) v(b4)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(ca5)
rusage all
quit 0
.endc
