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

A third series of attempts placed a pMOS pair after the averaging network again, this time in
front of the first inverter with the network still on the first pair's loads (ring at a fixed
bias near 2.9 GHz).

- An slvt pair of 4 fins behind a 2 kOhm tail from the shared bias switch left its loads at
  0 to 0.27 V. The shared switch dropped the tail's headroom, and with slvt thresholds the
  device on the high input (0.49 V) was never off, so the pair did not steer its current.
- lvt and a 0.5 kOhm tail gave 0 to 0.30 V for the same reasons, and the first inverter never
  switched.
- A tail switch of its own (4 fins, then 16) raised the tail node to 0.66 V, but the 4-fin
  lvt pair could not carry enough current into 4 kOhm, and the loads reached only 0.32 V.

The working version has a 10-fin lvt pair with its own 24-fin tail switch and 3.5 kOhm loads.
Its loads swing from 0 to 0.48 V, and the first inverter (8-fin rvt pMOS, 4-fin slvt nMOS)
has its threshold inside that swing. With the withdrawn slvt ring stage at 2.9 GHz, a 10 mV
shift on the first inverter's pMOS then moved the spacings by 0.63 ps rms against 1.34 ps
without the second pair, and one device of the second pair moved them by 0.16 ps.
