* divider count: RATIO stepped through 14 to 17 within one transient at one DCO frequency

* expects vdd, rscale, cscale, wire and mismatch from the corner, and from the run the clock's
* period, edge and swing, the release, ratio1..ratio4 and the changes at2..at4, maxstep and stop
.param rsource=1k bitedge=20p ramp=20p
.func bit(ratio, k) {vdd*(floor((ratio-14)/pow(2, k)) - 2*floor((ratio-14)/pow(2, k+1)))}

* supply and DCO enable; the operating point of the divider does not converge, so the run powers
* up from zero with div_run low
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vdco_en dco_en_src 0 pwl(0 0 {ramp} {vdd})
rdco_en dco_en_src dco_en {rsource*rscale}
cw_dco_en dco_en 0 {0.15f*wire*cscale}

* ring stage 0 as the DCO drives it
vclock_p r0p 0 pulse(0 {swing} 0 {edge} {edge} {period/2-edge} {period})
vclock_n r0n 0 pulse({swing} 0 0 {edge} {edge} {period/2-edge} {period})
cw_r0p r0p 0 {0.15f*wire*cscale}
cw_r0n r0n 0 {0.15f*wire*cscale}

* divider clock buffer as in the phase path, biased while the DCO runs
xdco_off dco_en dco_off vdd 0 enable_inverter
xdivclk_buffer r0p r0n dco_off vdd apd and divclk vdd 0 phase_buffer
cw_dco_off dco_off 0 {0.15f*wire*cscale}
cw_divclk divclk 0 {0.15f*wire*cscale}

* the phase gate's two synchronising flops also load divclk
xsync1 divclk vdd vdd s1 vdd 0 sync_flop
xsync2 divclk s1 vdd en vdd 0 sync_flop
cw_s1 s1 0 {0.15f*wire*cscale}
cw_en en 0 {0.15f*wire*cscale}

* release and ratio bits, from the logic through bit buffers
vrun run_src 0 pwl(0 0 {release} 0 {release+bitedge} {vdd})
xrun run_src div_run vdd 0 bit_buffer
cw_div_run div_run 0 {0.15f*wire*cscale}
vratio0 ratio0_src 0 pwl(0 {bit(ratio1,0)} {at2} {bit(ratio1,0)} {at2+bitedge} {bit(ratio2,0)}
+ {at3} {bit(ratio2,0)} {at3+bitedge} {bit(ratio3,0)} {at4} {bit(ratio3,0)} {at4+bitedge} {bit(ratio4,0)})
xratio0 ratio0_src ratio0 vdd 0 bit_buffer
cw_ratio0 ratio0 0 {1f*wire*cscale}
vratio1 ratio1_src 0 pwl(0 {bit(ratio1,1)} {at2} {bit(ratio1,1)} {at2+bitedge} {bit(ratio2,1)}
+ {at3} {bit(ratio2,1)} {at3+bitedge} {bit(ratio3,1)} {at4} {bit(ratio3,1)} {at4+bitedge} {bit(ratio4,1)})
xratio1 ratio1_src ratio1 vdd 0 bit_buffer
cw_ratio1 ratio1 0 {1f*wire*cscale}

* divider, and the PFD's DIV flop as its load
xdiv vdd 0 divclk div_run ratio0 ratio1 div divider
xpfd_dn vdd div 0 dn dn_n vdd 0 reset_flop
cw_div div 0 {1f*wire*cscale}
cw_dn dn 0 {0.15f*wire*cscale}
cw_dn_n dn_n 0 {0.15f*wire*cscale}

.option method=trap
.tran {maxstep} {stop} 0 {maxstep} uic

.control
set wr_singlescale
set wr_vecnames
save v(r0p) v(r0n) v(div)
run
rusage all
wrdata divider_ratios.dat v(r0p) v(r0n) v(div)
.endc
