Phase path: second resistor-loaded stage without headroom
=========================================================

Two attempts added a second differential stage between the averaging network and
the first inverter, to steepen the node that the inverter reads.

The first used an nMOS-input stage. At 0.7 V the pMOS pair's sources sit at the
ring's common mode (about 0.2 V) plus 0.35 V, so the loaded nodes reached only 0.34 V
and centred at 0.17 V, below the nMOS threshold. The second stage barely conducted
and the first nominal run lost PH7 altogether.

The second used a second pMOS pair with 10 kOhm loads (runs R and R2, ring at
8.3 GHz). Its output centred at 0.26 V
against the inverter's 0.4 V threshold, PH stayed high for about 80 % of the period,
and the inverter's pMOS cost 1.2 ps per 10 mV. With 16 kOhm loads the output
centred but slowed, and that pMOS still cost 0.75 ps. Both were dropped.
