Replica bias kept on in standby
===============================

Fault
-----

The replica bias was switched off in standby. Its 4-fin enable switches sat in the sources of the
reference diode and the amplifier's tail, an 8-fin switch in the source of the level shifter, a
1-fin switch in the source of the start-up gate's sensing device and a 4-fin switch in the source
of the dump holder's tail. With the enable low those sources floated (0.60 and 0.36 V on the
reference diode and the tail), and on enable nb was dragged 0.3 V inside one time step, at every
wake. The gate line vbp, shared by the replica and the starving device, was pulled to vdd, so the
whole bias restarted from a rail at every standby exit. A bias filter slow enough to help the
jitter would then add 100 ns or more to relock.

Change
------

The bias runs from its first start on, and only the ring's own starving gate is switched.

=======================  ==================================================================
Device                   Change
=======================  ==================================================================
Nrefen (8 fins)          new enable between vdd and the reference resistor, 21 mV at tt
Nbclamp (1 fin)          new clamp, holds nb at vss while the bias is off
N27, N28                 removed, the reference diode and the amplifier's tail go to vss
N14 (8 fins)             replaced by Rshift, 750 Ω, the degeneration it gave
Dump holder Nenable      removed, the holder runs with the bias and holds vdump in standby
Start-up gate (N20-N25)  removed
Ngaten (32 slvt fins)    new pass device from vbp to the starving gate, vgate
Rramp, Cramp             new 50 kΩ and 5 fF, ramp the pass device's gate over about 0.3 ns
Ngateoff (2 fins)        new clamp, holds vgate at vdd while dco_en is low
N19                      now driven by the complement of dco_en instead of bias_en and dco_en
=======================  ==================================================================

The start-up gate sensed vtop, which now sits at zero through standby with the bias running, so
it would have held vbp down and the amplifier's output up for the whole standby. The tail comes
from a resistor reference that starts by itself, and the replica loop has no state without
current once the tail runs. A run at ff_cold with bias_en and dco_en rising together from a
settled supply (the cold start), before the shifter's source resistor described below, had the
ring within 0.2 % of its final 4.1178 GHz from 1.5 ns and within 0.1 % from 2.5 ns.

The logic keeps BIAS_EN high in standby once the bias has started, and reset still sets it low.
TDC_RESET is high from reset (its reset value is now 1) and through standby, so no gated-ring node
sits at a mid level before the first window.

Failures met
------------

The first pass device was a 4-fin rvt transmission gate. The bias deck of the noise bench
(``.noise`` of the bias, holder and DAC into the ring's held supply, tt, band 11, FINE 272) gave
its nMOS 1.44e-21 A²/Hz of white current noise into the ring, against 2.43e-21 for the whole bias
before the change, because the channel's thermal noise sits directly on the starving gate below
the pole of the switch and the gate. With 32 slvt fins it gives 0.12e-21 and the bias totals
2.58e-21 (6 % above the bias before the change). The pMOS half conducted little at a vbp of 0.15
to 0.35 V and was dropped.

With the pass device's gate driven straight from dco_en, the starving gate's charge reached vbp
in about 40 ps and kicked it by 164 mV (4 fins) and 260 mV (32 fins) at tt, with the ring's
frequency off by up to 1.3 % until 1.4 ns. The 50 kΩ and 5 fF ramp lets the replica loop follow
the charge, and the kick fell to 41 mV at tt (50 mV in the final circuit).

The first blocks run at tt stopped in the noise bench's kick run, because the DCO's noise deck
still held a nodeset on the start-up gate's node, and ngspice stopped on that line with a nodeset
syntax error. That nodeset now starts vgate at vbp's level, its ramp node at vdd and the complement
of dco_en at zero. The DAC mismatch run of the DCO bench still prints the start-up gate's voltage
and was not changed or run.

Without N14 the level shifter lost the degeneration that the switch had given (30 mV at tt). The
replica loop then held vr 1 to 2 mV nearer vref, the bands moved up by 0.15 to 0.35 %, the tops
more than the bottoms, and at ss_hot N = 16 locked in band 4 at FINE 188, where the loop bandwidth
at 25 % high gain read 25.43 MHz against the specification's 25 MHz (24.79 before). A 750 Ω
resistor in the shifter's source restores the operating point of the old switch (vr within 0.4 mV
of the old value at tt and ss) and the ss_hot bandwidth reads 24.92 MHz. The row had 0.8 % of
margin before and has 0.3 % now.

With the bias on the DCO draws 81 to 144 µW in standby, where it drew 0.12 µW before. The power
budget gives the bias about 30 µW in standby, and the measured figure is three to five times that.
The specification's 0.3 mW applies to the whole IP, with about 50 µW for the logic. At tt the 152 µA
are the replica with its DAC legs (47 µA), the level shifter (40 µA), the amplifier's reference and
tail (21 and 18 µA) and the dump holder with its bleed (25 µA). The standby bench of the DCO still
drives bias_en low and was not run.

Wake-up bench
-------------

The wake-up bench now starts the bias 0.1 ns after the supply ramp, lets it settle for 8 ns, and
raises dco_en alone. It fails when vbp moves by more than 1 mV in the last nanosecond before the
enable. It prints the time from dco_en to the first ring cycle from which every cycle's frequency
is within 0.1 % of the final one (the mean of the last four cycles of 6 ns), the largest excursion
of vbp from its level at the enable, and the supply power averaged over the last nanosecond of
standby.

The ring's frequency drifts down by about 0.1 % over the first 3 to 4 ns after the enable while
vbp stays within 0.1 mV, so the drift is not the bias's. Its cause was not traced. In the
development run at tt it set the wake time to 0.1 %, 2.0 ns, where the ring was within 0.33 % from
1.5 ns.

=========================================  ==========  ==========  ==========
Figure                                     ss_hot      tt          ff_cold
=========================================  ==========  ==========  ==========
Band, FINE                                 5, 256      11, 256     20, 256
Final frequency, ph_en low (GHz)           3.9855      4.0381      4.1105
Final frequency before the change (GHz)    3.985       4.039       4.112
Wake time to 0.1 % (ns)                    2.24        1.78        1.31
Largest excursion of vbp at enable (mV)    57.7        50.0        44.7
DCO supply in standby (µW)                 80.4        106.0       143.7
CPU minutes                                1.19        1.47        1.05
=========================================  ==========  ==========  ==========

Blocks bench
------------

The blocks bench ran with the final circuit at tt (14.1 CPU-minutes) and ss_hot (8.7), one worker
each. The figures before are those of the results table.

==========================================  ==============  ==============  ==============  ==============
Figure                                      tt before       tt after        ss_hot before   ss_hot after
==========================================  ==============  ==============  ==============  ==============
Lowest DCO frequency (GHz)                  2.288           2.287           1.753           1.753
Highest DCO frequency (GHz)                 6.149           6.149           5.161           5.164
Band overlap (%)                            12.41           12.43           9.587           9.628
Phase margin (deg)                          56.43 to 59.41  56.43 to 59.41  55.69 to 59.42  55.63 to 59.42
Bandwidth (MHz)                             10.43 to 22.79  10.50 to 22.78  10.84 to 24.79  10.86 to 24.92
Model jitter, nominal and ±25 % gain (ps)   3.718 to 4.362  3.828 to 4.496  4.172 to 4.775  4.158 to 4.754
Model cold lock (µs)                        0.98            0.98            1.004           1.004
Model relock (ns)                           204             204             204             204
Wake time (ns)                              see above       1.76            see above       2.23
==========================================  ==============  ==============  ==============  ==============

The blocks bench wakes the ring at the model's lock codes (band 11, FINE 265 at tt) and takes the
wake time to 0.1 % of the final frequency, where the earlier figures (0.94 to 1.98 ns) were to
0.5 % of the final period. At tt the jitter rose by 0.13 ps, mostly in the DAC and bias term
(4.00 ps at 25 % low gain), and at ss_hot it fell by 0.02 ps. Both stay under the specification's
5 ps, and the stretch target of 4 ps is missed as before. The ff_cold corner of the blocks bench and
the loop, TDC and mismatch benches were not run.
