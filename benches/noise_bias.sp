* current noise of the replica bias and the DAC into the ring's supply: the bias, the dump holder
* and the DAC wired as in the DCO, the codes held at their buffered levels, the ring's supply held
* at its mean in the cycle and the noise of the current into it read

* expects vdd, rscale, cscale, wire and mismatch from the corner, and band, fine and top from the run
.func codebit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}
.func thermbit(code, k) {code >= 32*k ? vdd : 0}

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vt1 t1 0 {thermbit(fine,1)}
vt2 t2 0 {thermbit(fine,2)}
vt3 t3 0 {thermbit(fine,3)}
vt4 t4 0 {thermbit(fine,4)}
vt5 t5 0 {thermbit(fine,5)}
vt6 t6 0 {thermbit(fine,6)}
vt7 t7 0 {thermbit(fine,7)}
vt8 t8 0 {thermbit(fine,8)}
vt9 t9 0 {thermbit(fine,9)}
vt10 t10 0 {thermbit(fine,10)}
vt11 t11 0 {thermbit(fine,11)}
vt12 t12 0 {thermbit(fine,12)}
vt13 t13 0 {thermbit(fine,13)}
vt14 t14 0 {thermbit(fine,14)}
vt15 t15 0 {thermbit(fine,15)}
vb0 b0 0 {codebit(fine,0)}
vb1 b1 0 {codebit(fine,1)}
vb2 b2 0 {codebit(fine,2)}
vb3 b3 0 {codebit(fine,3)}
vb4 b4 0 {codebit(fine,4)}

* replica bias and starving device, holder and DAC
xbias en en vr vtop vdd 0 nb run replica_bias
xhold run nb vr vdump vdd 0 dump_holder
xseg1 t1 vr vdump vdd 0 dac_segment
xseg2 t2 vr vdump vdd 0 dac_segment
xseg3 t3 vr vdump vdd 0 dac_segment
xseg4 t4 vr vdump vdd 0 dac_segment
xseg5 t5 vr vdump vdd 0 dac_segment
xseg6 t6 vr vdump vdd 0 dac_segment
xseg7 t7 vr vdump vdd 0 dac_segment
xseg8 t8 vr vdump vdd 0 dac_segment
xseg9 t9 vr vdump vdd 0 dac_segment
xseg10 t10 vr vdump vdd 0 dac_segment
xseg11 t11 vr vdump vdd 0 dac_segment
xseg12 t12 vr vdump vdd 0 dac_segment
xseg13 t13 vr vdump vdd 0 dac_segment
xseg14 t14 vr vdump vdd 0 dac_segment
xseg15 t15 vr vdump vdd 0 dac_segment
xbin b0 b1 b2 b3 b4 vr vdump vdd 0 dac_binary

* held supply
vhold_top held_top 0 {top}
vsense held_top vtop 0
hout sense 0 vsense 1

vinput input 0 0 ac 1
rinput input 0 1k

.options sparse

.control
set filetype=ascii
* the per-device spectra need a summary point at every frequency
noise v(sense) vinput dec 1 1e3 1e9 1
setplot noise1
write noise_bias.raw all
rusage all
.endc
