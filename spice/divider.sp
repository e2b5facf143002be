.subckt divider vdd vss clk div_run ratio0 ratio1 div

* logic bits
xbuf_run div_run run vdd vss bit_buffer
xbuf_ratio0 ratio0 ratio0_buf vdd vss bit_buffer
xbuf_ratio1 ratio1 ratio1_buf vdd vss bit_buffer

* pout clocks the counter and the retiming flop and feeds back into flop A
xprescaler clk run mcb pout vdd vss tspc_prescaler
xcounter pout run ratio0_buf ratio1_buf mcb divd vdd vss static_counter
xretime pout divd run div vdd vss retime_flop

* wire loads
crun run vss {0.15f*wire*cscale}
cratio0 ratio0_buf vss {0.15f*wire*cscale}
cratio1 ratio1_buf vss {0.15f*wire*cscale}
.ends
