* phase path: eight phase buffers, averaging network, divider clock buffer and dummy loads

.subckt phases vdd vss ph_en dco_en r0p r0n r1p r1n r2p r2n r3p r3n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 divclk

* enables
XEN ph_en on vdd vss bit_buffer
XDCOOFF dco_en dco_off vdd vss enable_inverter

* ph_en reaches the gates two divider clock cycles after each of its edges, and each buffer takes
* it through a master latch open while its phase is high into a latch open while it is low, so the
* first and the last pulse are whole wherever in the ring's cycle it lands. An asynchronous reset
* from ph_en cut the last pulse to 83 % at ss_hot, so the flops are reset only while the DCO is
* stopped
XS1 divclk on dco_en s1 vdd vss sync_flop
XS2 divclk s1 dco_en en_q vdd vss sync_flop

* the eight latches through a buffer, because the flop's own 1-fin output left en between 0.4 and
* 0.6 V for hundreds of picoseconds at ss_hot and cut the first pulse of ph2 to 66 %
XENQ en_q en vdd vss bit_buffer

* phase buffers; buffer k and buffer k+4 read the same ring stage with swapped inputs. Every tail
* switch of the path follows dco_en, so the ring sees the same load whether the phases run or not
XB0 r0p r0n dco_off en a0 b0 ph0 vdd vss phase_buffer
XB1 r1p r1n dco_off en a1 b1 ph1 vdd vss phase_buffer
XB2 r2p r2n dco_off en a2 b2 ph2 vdd vss phase_buffer
XB3 r3p r3n dco_off en a3 b3 ph3 vdd vss phase_buffer
XB4 r0n r0p dco_off en a4 b4 ph4 vdd vss phase_buffer
XB5 r1n r1p dco_off en a5 b5 ph5 vdd vss phase_buffer
XB6 r2n r2p dco_off en a6 b6 ph6 vdd vss phase_buffer
XB7 r3n r3p dco_off en a7 b7 ph7 vdd vss phase_buffer
XAVG a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 phase_avg

* divider clock, never gated
XB8 r0p r0n dco_off vdd apd and divclk vdd vss phase_buffer

* dummy inputs, so every ring stage carries three buffer inputs
XD1 r1p r1n dco_off vdd vss dummy_load
XD2 r2p r2n dco_off vdd vss dummy_load
XD3 r3p r3n dco_off vdd vss dummy_load

* wire
CW1 on vss {0.15f*wire*cscale}
CW2 s1 vss {0.15f*wire*cscale}
CW3 en vss {0.15f*wire*cscale}
CW6 en_q vss {0.15f*wire*cscale}
CW4 dco_off vss {0.15f*wire*cscale}

.ends phases
