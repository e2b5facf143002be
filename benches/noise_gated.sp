* noise of one gated-ring stage while its output moves: one copy held in a rising edge (input low,
* output at a quarter of the supply) and one in a falling edge (input high, output at three
* quarters), the window open, every ring node held

* expects vdd, rscale, cscale, wire and mismatch from the corner
.param low={vdd/4} high={3*vdd/4}

vsupply vdd 0 {vdd}
vwin win 0 {vdd}
vwin_n win_n 0 0
vrst rst 0 0

* rising copy, stage 1 charges r1
vrise0 rise0 0 0
vrise1 rise1h 0 {low}
vrisesense rise1h rise1 0
vrise2 rise2 0 {vdd}
vrise3 rise3 0 0
vrise4 rise4 0 {vdd}
vrise5 rise5 0 0
vrise6 rise6 0 {vdd}
xrise win win_n rst rise0 rise1 rise2 rise3 rise4 rise5 rise6 rise_tap vdd 0 gated_ring
cw_rise_tap rise_tap 0 {0.15f*wire*cscale}

* falling copy, stage 1 discharges r1
vfall0 fall0 0 {vdd}
vfall1 fall1h 0 {high}
vfallsense fall1h fall1 0
vfall2 fall2 0 0
vfall3 fall3 0 {vdd}
vfall4 fall4 0 0
vfall5 fall5 0 {vdd}
vfall6 fall6 0 0
xfall win win_n rst fall0 fall1 fall2 fall3 fall4 fall5 fall6 fall_tap vdd 0 gated_ring
cw_fall_tap fall_tap 0 {0.15f*wire*cscale}

* the reset's inverse starts high; from zero the operating point at ff_cold passes through a
* singular matrix
.nodeset v(xrise.rst_n)={vdd} v(xfall.rst_n)={vdd}

* both output currents summed into one noise output
hrise sum_mid 0 vrisesense 1
hfall sense sum_mid vfallsense 1

vinput input 0 0 ac 1
rinput input 0 1k

.options sparse

.control
set filetype=ascii
op
print i(vrisesense) i(vfallsense)
* the per-device spectra need a summary point at every frequency
noise v(sense) vinput dec 1 1e3 1e9 1
setplot noise1
write noise_gated.raw all
rusage all
.endc
