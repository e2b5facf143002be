DCO wake-up bench
=================

The wake-up bench measures how long the replica bias and the ring take to reach a steady ring when
the logic leaves standby. The deck (``benches/wake.sp``) holds the DCO with its phase path, the 32
lane inputs and the divider on divclk, the codes held at a band near 4 GHz and FINE 256, and ph_en
and div_run low, as the sequencer leaves them until after the baseline reading. The supply ramps
in 20 ps at time zero with both enables low, and every node starts at zero (``uic``), so the
standby state comes from 6 ns of transient rather than from an operating point. One source with a
15 ps edge then drives bias_en and dco_en together, each through its own ``bit_buffer``.

``benches/wake.py`` reads the differential r0p − r0n and vbp, the starving device's gate line.
The wake time runs from the 50 % crossing of dco_en at the DCO to the rising crossing that starts
the first ring cycle from which every period is within 0.5 % of the final period and the mean of
vbp over every cycle is within 1 % of its final value. The final values are the means over the
last three cycles of the 4 ns after the enable. A run with fewer than six steady cycles at its end,
or a ring that stops before the end, raises.

=========================================  ================  ================  ================
Run                                        ss_hot            tt                ff_cold
=========================================  ================  ================  ================
Band, FINE                                 5, 256            11, 256           20, 256
Final frequency, ph_en low (GHz)           4.002             4.039             4.103
Wake time (ns)                             1.62              1.34              0.89
CPU minutes                                0.84              0.97              1.34
=========================================  ================  ================  ================

All three corners settle within one reference period (4 ns), so a standby exit that waits one
REF cycle after the enables rise has the ring steady.

vdump is not part of the criterion. It is kicked to about −0.15 V when the enables rise and
reaches vr only 2.5 ns later at ff_cold. Its current is dumped and never reaches vr, so the ring
does not see it, but a FINE step taken in the first 3 ns after the enable would steer legs
between two nodes at different voltages.

The first run at ff_cold did not settle, because the replica loop held a limit cycle (see the note
on the replica loop ringing). The figures above are with its fix.

Since the bias stays on in standby (see the note on the replica bias kept on in standby), the deck
starts the bias after the supply ramp and raises dco_en alone 8 ns later. The wake time is now
taken to 0.1 % of the final frequency, cycle by cycle, without the vbp criterion, and the bench
also prints vbp's largest excursion at the enable and the supply power in standby. The figures
above are from the earlier deck.
