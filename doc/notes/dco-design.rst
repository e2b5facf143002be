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
mismatch on, for seeds 1 to 40 by default.

Tuning at tt
------------

The tuning table below comes from ``measure_dco`` at tt (0.7 V, 25 C, nominal passives, wire = 1),
96 decks on two workers, with the phase path of ``spice/phases.sp`` and its leaf cells as they stood
during the run. The phase path changed twice while the run was going (at about bands 11 to 14), and
the points of those bands are a few tenths of a percent off the trend of their neighbours (band 13
has a fine gain 2 % above the trend). The figures below are not moved by that.

====  ========  ========  ========  ==========
Band  FINE 0    FINE 256  FINE 511  Gain
      (GHz)     (GHz)     (GHz)     (MHz/LSB)
====  ========  ========  ========  ==========
   0     4.959     5.425     5.867       1.777
   1     4.783     5.237     5.667       1.730
   2     4.600     5.041     5.460       1.683
   3     4.450     4.877     5.285       1.634
   4     4.274     4.688     5.084       1.585
   5     4.142     4.547     4.932       1.546
   6     4.002     4.397     4.772       1.506
   7     3.886     4.271     4.637       1.470
   8     3.737     4.110     4.465       1.424
   9     3.635     3.999     4.346       1.392
  10     3.526     3.882     4.221       1.359
  11     3.435     3.783     4.115       1.329
  12     3.328     3.667     3.990       1.295
  13     3.247     3.595     3.913       1.303
  14     3.174     3.499     3.810       1.244
  15     3.101     3.419     3.723       1.219
  16     2.996     3.305     3.601       1.183
  17     2.930     3.233     3.523       1.161
  18     2.858     3.155     3.439       1.137
  19     2.798     3.090     3.369       1.115
  20     2.727     3.011     3.284       1.091
  21     2.672     2.951     3.219       1.071
  22     2.612     2.886     3.149       1.051
  23     2.562     2.831     3.090       1.033
  24     2.496     2.759     3.011       1.009
  25     2.450     2.709     2.957       0.992
  26     2.400     2.654     2.898       0.974
  27     2.357     2.607     2.847       0.959
  28     2.306     2.551     2.786       0.940
  29     2.267     2.508     2.740       0.926
  30     2.224     2.461     2.689       0.910
  31     2.187     2.421     2.645       0.896
====  ========  ========  ========  ==========

=====================================================  ====================
Figure at tt                                           Value
=====================================================  ====================
dco_low_ghz (band 31, FINE 0)                          2.187
dco_high_ghz (band 0, FINE 511)                        5.867
band_overlap_pct (bands 0 and 1)                       12.4
Largest band step at mid-scale (band 3 to 4)           4.03 %
DAC full scale, in % of the mid-scale frequency        16.7 to 18.9
Band nearest 4 GHz, its mid-scale frequency            9, 3.999 GHz
kdco there                                             1.392 MHz/LSB (0.0348 %)
Fractional gain over the bands                         0.0328 to 0.0370 %/LSB
fine_margin_pct (3.75 GHz in band 11)                  8.39
Power of ring, DAC and bias (band 9, FINE 256)         0.570 mW
Of which the ring                                      0.491 mW
One run (3.5 ns, 3,515 steps, shared machine)          104 to 196 s
=====================================================  ====================

Corners
-------

At ss_hot and ff_cold the tuning bench was run once on a subset of bands, with a frozen copy of the
phase path netlists: bands 0, 1 and 31 at every FINE code, then the bands whose mid-scale frequency,
predicted from the tt table, is nearest 3.5, 4.0 and 4.25 GHz. The ss_hot points of that second
step ran 4.5 ns instead of 3.5 ns, because PH0 at band 31 gave only three edges in 3.5 ns. The fine
margin is taken over the bands run, which hold the nearest band to each target by that prediction.

=====================================  =============  =============  =============
Figure                                 ss_hot         tt             ff_cold
=====================================  =============  =============  =============
dco_low_ghz                            1.731          2.187          2.747
dco_high_ghz                           5.172          5.867          6.519
Overlap of bands 0 and 1 (%)           10.6           12.4           13.3
Least overlap of the pairs run (%)     10.6           12.4           13.3
Band step 0 to 1 at mid-scale (%)      4.41           3.60           2.82
DAC full scale (% of mid-scale)        15.3 to 17.7   16.7 to 18.9   16.9 to 19.0
Band nearest 4 GHz                     4              9              16
kdco there (MHz/LSB)                   1.284          1.392          see below
fine_margin_pct (%)                    6.9            8.4            8.5 (4.25)
Ring, DAC and bias power (mW)          0.460          0.570          0.705
One run (s, shared machine)            127 to 187     104 to 196     128 to 182
=====================================  =============  =============  =============

At ss_hot the fine margins at 3.5, 4.0 and 4.25 GHz are 6.9, 7.3 and 7.5 %. The ff_cold run
stopped before its last points because the build folder with the kit netlist was removed while it
ran, so at ff_cold band 16 (3.990 GHz at mid-scale) has no FINE 511 point and its gain is the chord
from FINE 0 to 256 (1.456 MHz/LSB), 4.0 GHz has no margin, and 3.5 GHz in band 23 has only its lower
side (9.7 %). The margin at 4.25 GHz in band 13 is 8.5 %.

The range moves by much less than the ±24 to 38 % that an RC-set ring would show, because the
ring current follows the replica conductance and the frequency follows the transistors at a nearly
fixed vtop. Every corner covers 3.5 to 4.25 GHz with a band overlap near 10 % or more.

Start-up and standby
--------------------

Every tuning run starts from a supply ramp with a differential kick on r0. A run from a supply ramp
with every ring node at zero (all nodes equal) and no kick also started, at band 16 and FINE 256
with stand-in loads, and oscillated within 0.5 ns, but that start relies on numerical noise. The
common-mode latch states (each stage with both outputs equal) started cleanly in a first-cut ring
with an ideal vtop, and were not repeated with the final sizes. A FINE step from 0 to 511 at band 0
settles in about 0.4 ns without ringing. The standby operating point (``standby_current``) did not converge: gmin and source stepping both
failed and the run was stopped after 4 minutes in its transient fallback. The absence of static
current with both enables low therefore rests on the circuit (every path from vdd is switched by
run or bias_en) and is not a measured figure.

DAC under mismatch
------------------

``dac_mismatch`` at tt ran for seeds 1 and 2 only; one seed takes about 5 minutes (see the note
on the DAC run). Both seeds are monotonic at every carry.

==========================================  ==================
Figure (tt, seeds 1 and 2)                  Value
==========================================  ==================
Worst carry step                            0.808 LSB
Largest carry step                          0.881 LSB
DAC gain at the operating point             0.260 µA/LSB
Gain spread between the two seeds           8.6 %
Lowest vtop at the operating points         0.366 V
==========================================  ==================

The gain here is the DC current into vtop with the ring at its metastable point, so it differs
from the oscillating gain, and two seeds give no spread over 40.
