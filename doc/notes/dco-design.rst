DCO core
========

The DCO is a four-stage differential ring starved from a virtual supply, vtop. A replica bias sets
the ring current from the conductance on its replica node, vr, where a reference resistor and the
fine DAC's resistor legs sit side by side. Capacitor bands on every ring node set the coarse range,
and the phase path (``spice/phases.sp``) reads the ring.

Ring and bands
--------------

Each ``ring_stage`` has two inverters from vtop (128 fins, 40 nm) and a cross-coupled pair at half
their drive. The stages are non-inverting for the differential signal, and the loop closes with one
crossing at stage 0 (stage 0 reads r3n on its positive input). Stage k drives rkp and rkn, which lag
r0 by k·T/8.

A ring of this size behaves as a conductance: at a fixed vtop its current does not depend on the
band, and the frequency goes as 1/C. Every ring node carries a ``band_bank`` of five binary-weighted
ideal capacitors (1.3 fF unit) switched to vss by nMOS devices scaled with the capacitor. Band 0
switches nothing in and is the fastest.

Replica bias and DAC
--------------------

The starving device (192 fins) and its replica (12 fins) share a gate line. An amplifier compares
vtop with the replica drain and moves the gate line, through an nMOS level shifter and a diode,
until the two are equal. The replica then carries vr times the conductance on vr, and the starving
device sixteen times that, at the same drain voltage. The conductance on vr is the 11.6 kΩ reference
resistor in parallel with the DAC legs that are switched on.

The DAC has fifteen 32-LSB segments (``dac_segment``, 753 kΩ each) and five binary legs of 1 to 16
LSB (``dac_binary``, 24.1 MΩ for one LSB). Each leg is an ideal resistor in series with a one-fin
switch to vss whose on-resistance is about 1 % of the smallest resistor it serves. A 10 mV threshold
offset moves a leg's weight by a few ppm, and the offsets of the amplifier and the two mirror
devices scale every code alike, so no device can make the DAC non-monotonic.

Enable and start-up
-------------------

The gate line, the amplifier and vtop run only while bias_en and dco_en are both high. bias_en
alone also powers the amplifier's tail reference. With either low, the gate line is pulled to vdd,
vtop to vss and the amplifier output to vss, so no static path is left. A start-up gate pulls the
gate line down and lifts the amplifier output while vtop is below about 0.4 V. From a supply ramp
the bias settles within 0.8 ns.

Ports
-----

=====================  =========  ===========================================================
Port                   Direction  Function
=====================  =========  ===========================================================
vdd, vss               supply     0.7 V
bias_en, dco_en        in         enables, both high to run
ph_en                  in         phase output enable, to the phase path
band0 to band4         in         BAND[4:0], band 0 fastest
t1 to t15              in         FINE[8:5] in thermometer code, 32 LSB each
b0 to b4               in         FINE[4:0], 1 to 16 LSB
ph0 to ph7, divclk     out        from the phase path
=====================  =========  ===========================================================

Every logic input passes a BUFx2_ASAP7_75t_R inside ``dco.sp``.

Leaf cells
----------

==============  ================================================  ====================================
Cell            Ports                                             Contents
==============  ================================================  ====================================
ring_stage      inp inn outp outn vtop vss                        two inverters, cross-coupled pair
band_bank       b0 b1 b2 b3 b4 node vss                           five switched capacitors
dac_segment     on vr vss                                         32-LSB leg
dac_binary      b0 b1 b2 b3 b4 vr vss                             1 to 16 LSB legs
replica_bias    bias_en dco_en vr vtop vdd vss                    amplifier, replica, starving device
==============  ================================================  ====================================

Bench
-----

``benches/dco.py`` writes one deck for each band at FINE 0, 256 and 511. Each deck ramps the supply
and enables from zero in 20 ps, sets r0p and r0n apart as the initial condition, and runs 3.5 ns
with trap integration and a 1 ps maximum step. Every phase output carries four ``lane_input`` cells
and 2 fF of wire, and every code input 1 fF. The frequency is taken from the PH0 rising edges after
1 ns. The power of ring, DAC and bias is the sum of the currents that enter ``replica_bias`` from
vdd. The DAC mismatch run takes operating points at both sides of every thermometer carry, with
mismatch on, for seeds 1 to 40.
