.subckt divider vdd vss clk div_run ratio0 ratio1 div

* logic bits
xbuf_run vss vdd div_run run BUFx2_ASAP7_75t_R
xbuf_ratio0 vss vdd ratio0 ratio0_buf BUFx2_ASAP7_75t_R
xbuf_ratio1 vss vdd ratio1 ratio1_buf BUFx2_ASAP7_75t_R

* pout clocks the counter and the retiming flop and feeds back into flop A
xprescaler clk run mcb pout vdd vss tspc_prescaler
xcounter pout run ratio0_buf ratio1_buf mcb divd vdd vss static_counter
xretime pout divd run div vdd vss retime_flop

* wire loads
crun run vss {0.15f*wire*cscale}
cratio0 ratio0_buf vss {0.15f*wire*cscale}
cratio1 ratio1_buf vss {0.15f*wire*cscale}
.ends
