* noise of the devices that drive one ring node, at bias points along the cycle: one copy of the
* ring stage for each point, every terminal held at the point's voltage, and the held output's
* current summed by a chain of current-controlled sources

* expects vdd, rscale, cscale, wire and mismatch from the corner, and for every point k (1..20)
* inp_k, inn_k, outp_k, outn_k and top_k from the run

.subckt held_stage sense_in sense_out inp=0 inn=0 outp=0 outn=0 top=0
vinp inp 0 {inp}
vinn inn 0 {inn}
voutn outn 0 {outn}
vtop vtop 0 {top}
vhold held 0 {outp}
vsense held outp 0
xstage inp inn outp outn vtop 0 ring_stage
hsum sense_out sense_in vsense 1
.ends

vinput input 0 0 ac 1
rinput input 0 1k
vbase sense0 0 0
xp1 sense0 sense1 held_stage inp={inp_1} inn={inn_1} outp={outp_1} outn={outn_1} top={top_1}
xp2 sense1 sense2 held_stage inp={inp_2} inn={inn_2} outp={outp_2} outn={outn_2} top={top_2}
xp3 sense2 sense3 held_stage inp={inp_3} inn={inn_3} outp={outp_3} outn={outn_3} top={top_3}
xp4 sense3 sense4 held_stage inp={inp_4} inn={inn_4} outp={outp_4} outn={outn_4} top={top_4}
xp5 sense4 sense5 held_stage inp={inp_5} inn={inn_5} outp={outp_5} outn={outn_5} top={top_5}
xp6 sense5 sense6 held_stage inp={inp_6} inn={inn_6} outp={outp_6} outn={outn_6} top={top_6}
xp7 sense6 sense7 held_stage inp={inp_7} inn={inn_7} outp={outp_7} outn={outn_7} top={top_7}
xp8 sense7 sense8 held_stage inp={inp_8} inn={inn_8} outp={outp_8} outn={outn_8} top={top_8}
xp9 sense8 sense9 held_stage inp={inp_9} inn={inn_9} outp={outp_9} outn={outn_9} top={top_9}
xp10 sense9 sense10 held_stage inp={inp_10} inn={inn_10} outp={outp_10} outn={outn_10} top={top_10}
xp11 sense10 sense11 held_stage inp={inp_11} inn={inn_11} outp={outp_11} outn={outn_11} top={top_11}
xp12 sense11 sense12 held_stage inp={inp_12} inn={inn_12} outp={outp_12} outn={outn_12} top={top_12}
xp13 sense12 sense13 held_stage inp={inp_13} inn={inn_13} outp={outp_13} outn={outn_13} top={top_13}
xp14 sense13 sense14 held_stage inp={inp_14} inn={inn_14} outp={outp_14} outn={outn_14} top={top_14}
xp15 sense14 sense15 held_stage inp={inp_15} inn={inn_15} outp={outp_15} outn={outn_15} top={top_15}
xp16 sense15 sense16 held_stage inp={inp_16} inn={inn_16} outp={outp_16} outn={outn_16} top={top_16}
xp17 sense16 sense17 held_stage inp={inp_17} inn={inn_17} outp={outp_17} outn={outn_17} top={top_17}
xp18 sense17 sense18 held_stage inp={inp_18} inn={inn_18} outp={outp_18} outn={outn_18} top={top_18}
xp19 sense18 sense19 held_stage inp={inp_19} inn={inn_19} outp={outp_19} outn={outn_19} top={top_19}
xp20 sense19 sense20 held_stage inp={inp_20} inn={inn_20} outp={outp_20} outn={outn_20} top={top_20}

* the per-device spectra need a summary point at every frequency
.options sparse
.noise v(sense20) vinput dec 1 1e3 1e9 1

.control
set filetype=ascii
run
setplot noise1
write noise_points.raw all
setplot noise2
print inoise_total onoise_total
rusage all
.endc
