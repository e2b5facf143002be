* gated ring-oscillator TDC: window, ring, cycle counter and buffers to the logic

.subckt tdc vdd vss ref div tdc_en tdc_trim tdc_reset s0 s1 s2 s3 s4 s5 s6
+ ca0 ca1 ca2 ca3 ca4 ca5 sign busy

* control bits from the logic
xb_en tdc_en en vdd vss bit_buffer
xb_trim tdc_trim trim vdd vss bit_buffer
xb_reset tdc_reset rst vdd vss bit_buffer

* window, gated ring and the counter of s0's tap
xpfd ref div en trim rst win win_n sign_i busy_i vdd vss pfd_window
xring win win_n rst r0 r1 r2 r3 r4 r5 r6 t0 vdd vss gated_ring
xcount t0 rst q0 q1 q2 q3 q4 q5 vdd vss cycle_counter

* s0 as the counted tap reads it, s1..s6 from the ring nodes
xo_s0 t0 s0 vdd vss bit_buffer
xo_s1 r1 s1 vdd vss bit_buffer
xo_s2 r2 s2 vdd vss bit_buffer
xo_s3 r3 s3 vdd vss bit_buffer
xo_s4 r4 s4 vdd vss bit_buffer
xo_s5 r5 s5 vdd vss bit_buffer
xo_s6 r6 s6 vdd vss bit_buffer

* count, sign and busy
xo_ca0 q0 ca0 vdd vss bit_buffer
xo_ca1 q1 ca1 vdd vss bit_buffer
xo_ca2 q2 ca2 vdd vss bit_buffer
xo_ca3 q3 ca3 vdd vss bit_buffer
xo_ca4 q4 ca4 vdd vss bit_buffer
xo_ca5 q5 ca5 vdd vss bit_buffer
xo_sign sign_i sign vdd vss bit_buffer
xo_busy busy_i busy vdd vss bit_buffer

* wire loads
cw_en en vss {0.15f*wire*cscale}
cw_trim trim vss {0.15f*wire*cscale}
cw_rst rst vss {0.15f*wire*cscale}

.ends
