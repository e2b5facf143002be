* gated ring-oscillator TDC: window, ring, cycle counters and buffers to the logic

.subckt tdc vdd vss ref div tdc_en tdc_trim tdc_reset s0 s1 s2 s3 s4 s5 s6
+ ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 sign busy

* control bits from the logic
xb_en vss vdd tdc_en en BUFx2_ASAP7_75t_R
xb_trim vss vdd tdc_trim trim BUFx2_ASAP7_75t_R
xb_reset vss vdd tdc_reset rst BUFx2_ASAP7_75t_R

* window, gated ring and the two cycle counters
xpfd ref div en trim rst win win_n sign_i busy vdd vss pfd_window
xring win win_n rst r0 r1 r2 r3 r4 r5 r6 tick_p tick_n vdd vss gated_ring
* ca counts rising edges of s0, cb falling edges, half a ring cycle apart
xca tick_p rst qa0 qa1 qa2 qa3 qa4 qa5 vdd vss cycle_counter
xcb tick_n rst qb0 qb1 qb2 qb3 qb4 qb5 vdd vss cycle_counter

* ring state to the logic, true polarity, one equal buffer on every stage
xo_s0 vss vdd r0 s0 BUFx2_ASAP7_75t_R
xo_s1 vss vdd r1 s1 BUFx2_ASAP7_75t_R
xo_s2 vss vdd r2 s2 BUFx2_ASAP7_75t_R
xo_s3 vss vdd r3 s3 BUFx2_ASAP7_75t_R
xo_s4 vss vdd r4 s4 BUFx2_ASAP7_75t_R
xo_s5 vss vdd r5 s5 BUFx2_ASAP7_75t_R
xo_s6 vss vdd r6 s6 BUFx2_ASAP7_75t_R

* counts and sign to the logic
xo_ca0 vss vdd qa0 ca0 BUFx2_ASAP7_75t_R
xo_ca1 vss vdd qa1 ca1 BUFx2_ASAP7_75t_R
xo_ca2 vss vdd qa2 ca2 BUFx2_ASAP7_75t_R
xo_ca3 vss vdd qa3 ca3 BUFx2_ASAP7_75t_R
xo_ca4 vss vdd qa4 ca4 BUFx2_ASAP7_75t_R
xo_ca5 vss vdd qa5 ca5 BUFx2_ASAP7_75t_R
xo_cb0 vss vdd qb0 cb0 BUFx2_ASAP7_75t_R
xo_cb1 vss vdd qb1 cb1 BUFx2_ASAP7_75t_R
xo_cb2 vss vdd qb2 cb2 BUFx2_ASAP7_75t_R
xo_cb3 vss vdd qb3 cb3 BUFx2_ASAP7_75t_R
xo_cb4 vss vdd qb4 cb4 BUFx2_ASAP7_75t_R
xo_cb5 vss vdd qb5 cb5 BUFx2_ASAP7_75t_R
xo_sign vss vdd sign_i sign BUFx2_ASAP7_75t_R

* wire loads
cw_en en vss {0.15f*wire*cscale}
cw_trim trim vss {0.15f*wire*cscale}
cw_rst rst vss {0.15f*wire*cscale}

.ends
