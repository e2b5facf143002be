* counted tap: s0's Schmitt tap ramped slowly up and then down, loaded as in the TDC

* expects vdd, cscale and wire from the corner
.param ramp=20n settle=0.5n
vsupply vdd 0 {vdd}
vin in 0 pwl(0 0 {settle} 0 {settle+ramp} {vdd} {settle+2*ramp} 0)
cw_in in 0 {0.15f*wire*cscale}

* the counter's first flop and the state buffer, as on the tap in the TDC
xtap in tick vdd 0 schmitt_tap
xflop tick 0 vdd q qn vdd 0 toggle_flop
xread tick s0 vdd 0 bit_buffer

* the tap switches slowly near its thresholds, so even this ramp reads them about 20 mV outside
* the DC values (451 mV and 255 mV at tt), and a DC sweep does not converge at ff_cold
.option method=trap klu
.tran 2p {settle+2*ramp} 0 2p uic
.meas tran rising_v find v(in) when v(tick)={vdd/2} rise=1 td={settle}
.meas tran falling_v find v(in) when v(tick)={vdd/2} fall=1 td={settle}

.control
run
quit 0
.endc
