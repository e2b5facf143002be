Phase path: first inverter switching in weak inversion
======================================================

With the resistor-loaded pair, the first inverter first read the ap node, whose
rising edge makes the rising phase through the inverter's nMOS. A 10 mV shift of
that nMOS moved the phase by 1.8 ps (run K, with the ring at 8.3 GHz because the
bench's starving device had been widened to 256 fins without retuning its gate). At 0.7 V the thresholds (about 0.35 V and
0.3 V) leave some 50 mV of total overdrive at an inverter's switching point, and the
ap node only reaches about 0.5 V, so the nMOS switched the next stage while still in
weak inversion, where 10 mV changes its current by about 30 %.

The inverter now reads the an node, whose falling edge turns on the pMOS with up to
0.6 V of drive, and it is 16 fins wide against an 8-fin nMOS, with a second inverter
to buffer it from the gate. In the same 8.3 GHz setting the shift then cost 0.5 ps
(run U). The inverter (now an 8-fin pMOS and a 4-fin slvt nMOS) reads the loads of a second
differential pair, which swing from 0 to about 0.48 V, and its pMOS costs 0.44 ps rms over
the spacings at 3.63 GHz.
