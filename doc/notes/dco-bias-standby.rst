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
N27, N28, N14            removed, the diode, the tail and the level shifter go to vss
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
settled supply (the cold start) had the ring within 0.2 % of its final 4.1178 GHz from 1.5 ns and
within 0.1 % from 2.5 ns.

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
the charge, and the kick fell to 41 mV at tt.

The first blocks run at tt stopped in the noise bench's kick run, because the DCO's noise deck
still held a nodeset on the start-up gate's node, and ngspice stopped on that line with a nodeset
syntax error. That nodeset now starts vgate at vbp's level, its ramp node at vdd and the complement
of dco_en at zero. The DAC mismatch run of the DCO bench still prints the start-up gate's voltage
and was not changed or run.

With the bias on the DCO draws 81 to 144 µW in standby, where it drew 0.12 µW before. The power
budget gives the bias about 30 µW in standby, and the measured figure is three to five times
that. The specification's 0.3 mW applies to the whole IP, with about 50 µW for the logic.
At tt the 152 µA are the replica with its DAC legs (47 µA), the level shifter (40 µA), the
amplifier's reference and tail (21 and 18 µA) and the dump holder with its bleed (25 µA). The standby bench of the
DCO still drives bias_en low and was not run.

Wake-up bench
-------------

The wake-up bench now starts the bias 0.1 ns after the supply ramp, lets it settle for 8 ns, and
raises dco_en alone. It fails when vbp moves by more than 1 mV in the last nanosecond before the
enable. It prints the time from dco_en to the first ring cycle from which every cycle's frequency
is within 0.1 % of the final one (the mean of the last four cycles of 6 ns), the largest excursion
of vbp from its level at the enable, and the supply power averaged over the last nanosecond of
standby.

The ring's frequency drifts down by about 0.1 % over the first 3 to 4 ns after the enable while
vbp stays within 0.1 mV, so the drift is not the bias's. Its cause was not traced. At tt it sets
the wake time to 0.1 %, which is 2.0 ns where the ring is within 0.33 % from 1.5 ns.

=========================================  ==========  ==========  ==========
Figure                                     ss_hot      tt          ff_cold
=========================================  ==========  ==========  ==========
Band, FINE                                 5, 256      11, 256     20, 256
Final frequency, ph_en low (GHz)           3.9948      4.0449      4.1177
Wake time to 0.1 % (ns)                    2.21        1.99        1.29
Largest excursion of vbp at enable (mV)    51.5        41.0        44.7
DCO supply in standby (µW)                 80.6        106.3       144.0
CPU minutes                                1.30        1.64        1.74
=========================================  ==========  ==========  ==========

The tt run above was a development run with the same deck and extra probes.

Blocks bench
------------

The blocks bench ran once at tt with this change (one worker, 14.0 CPU-minutes). The figures before
are those of the results table.

==========================================  ================  ================
Figure at tt                                Before            After
==========================================  ================  ================
Lowest DCO frequency (GHz)                  2.288             2.292
Highest DCO frequency (GHz)                 6.149             6.163
Band overlap (%)                            12.41             12.49
Model jitter, nominal and ±25 % gain (ps)   3.718 to 4.362    3.831 to 4.504
Model relock (ns)                           204               204
Wake time (ns), band 11, FINE 265           1.42 (0.5 %)      1.98 (0.1 %)
==========================================  ================  ================

The jitter rose by 0.14 ps, mostly in the DAC and bias term (4.00 ps at 25 % low gain), and stays
under the specification's 5 ps at tt. The stretch target of 4 ps was missed before and still is.
The loop, TDC and mismatch benches were not run, and the blocks bench ran at tt only.
