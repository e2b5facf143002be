DCO core
========

The DCO is a four-stage differential ring starved from a virtual supply, vtop. A replica bias sets
the ring current to eight times a reference current, which is the voltage vref across the
conductance on the summing node vr: a reference resistor and the DAC legs that are steered to vr.
Capacitor bands on every ring node set the coarse range, and the phase path (``spice/phases.sp``)
reads the ring. Every logic input passes a ``bit_buffer`` inside ``dco.sp``.

Ring and bands
--------------

Each ``ring_stage`` has two inverters from vtop and a cross-coupled pair. The stages are
non-inverting for the differential signal, and the loop closes with one crossing at stage 0 (stage
0 reads r3n on its positive input). Stage k drives rkp and rkn, which lag r0 by k·T/8. The
inverters have 128 rvt fins and the cross-coupled pair 24 lvt fins, all 40 nm long. The pair is
small because its junctions and gates load every ring node, and lvt because a 32-fin rvt pair let
the ring wake latched at ss_hot (see the note on the DCO on junction areas).

Every ring node carries a ``band_bank`` of five binary-weighted ideal capacitors (1.3 fF unit)
switched to vss by nMOS devices scaled with the capacitor. Band 0 switches nothing in and is the
fastest.

Replica bias
------------

The starving device (``Nstarve``, 256 fins, 40 nm) and its replica (``Nreplica``, 32 fins) share
the gate line vbp, and each has a source resistor in the same 1:8 ratio (50 Ω and 400 Ω). An
amplifier compares the replica drain, vr, with vref and moves vbp, through an nMOS level shifter
(16 fins) and a diode, until the two are equal. vref is two thirds of vdd from a 2.4 MΩ and 4.9 MΩ
divider with 2 pF across its upper resistor and 0.98 pF across its lower one. Both resistors have
the same time constant with their capacitors, so vref is the same fraction of vdd at every
frequency, from the supply ramp on, while the divider's own noise is filtered above 33 kHz. The
divider is never switched off and draws 96 nA, so the filter never has to recharge after standby.
The amplifier's pair has 16 fins and its output 75 fF (see the note on the second jitter attempt).
The replica then carries vref times the conductance on vr, and the starving device eight times
that. The replica branch's own noise reaches the ring at that ratio, which was 1:16 until the
junction areas (see the note on the DCO on junction areas). The first cut held vr at vtop instead, which made
the bias itself a conductance and the operating point ill-conditioned (see the note on the bias
reference voltage).

The bias devices run with 0.25 to 0.19 V on vbp at tt and down to 0.15 V at ss_hot with FINE 511,
where the ring draws the most current, so the level shifter still has room at ss_hot. The
degeneration is about 30 to 50 mV of I·R on the starving device. A first sizing (100 Ω, a 192-fin
device and an 8-fin level shifter) reached the level shifter's floor of 0.14 V on vbp at tt with
FINE 511, on the 32-fin slvt ring stage then in the tree and an 11 MΩ LSB, and vr fell 60 mV below
vref, so the degeneration was halved, the devices widened and the level shifter doubled.

DAC
---

The DAC has fifteen 32-LSB segments (``dac_segment``) and five binary legs of 1 to 16 LSB
(``dac_binary``), 9 MΩ for one LSB. Each leg is an ideal resistor to vss whose top is steered by a
pair of pMOS switches, to vr when its bit is high and to vdump otherwise, so no leg ever turns off
and a code change moves a leg between two nodes at the same voltage. Each leg's resistor is its
nominal value less the on-resistance of its switch at tt (20 kΩ a fin at a 0.46 V gate drive), and
the segments' switches have eight fins, the 8-LSB leg's two and the 16-LSB leg's four.

``dump_holder`` holds vdump at vr. It is a five-transistor amplifier with half the bias
amplifier's tail current, driving an 8-fin pMOS that sources the dumped current and a 43 kΩ bleed, with
30 fF of Miller compensation. The dumped current never reaches vr, so it cannot enter the replica
loop. After a step from FINE 256 to 511 vdump overshoots by up to 70 mV and returns within about
0.5 ns, and in steady state it is within 2 to 5 mV of vr.

Full scale is 18 to 20 % of the band's centre at tt. The DAC's share of the ring current is a
ratio of resistors, so it does not move with the corner, but the frequency's response to the
current does (15 to 17 % at ss_hot, 19 to 21 % at ff_cold).

Tuning at tt
------------

The table comes from ``measure_bands`` at tt (0.7 V, 25 C, nominal passives, wire = 1), run as
``python3 -m benches.dco tt FOLDER`` with one worker on commit da1fdb2. FINE 256 was run for the
bands nearest 3.5, 3.75, 4.0 and 4.25 GHz and for band 9, which the straight line between its ends
put nearest 4 GHz before band 10's middle was in, and the gain of the other bands is the chord from
FINE 0 to 511.

====  ========  ========  ========  ==========
Band  FINE 0    FINE 256  FINE 511  Gain
      (GHz)     (GHz)     (GHz)     (MHz/LSB)
====  ========  ========  ========  ==========
   0     4.868         —     5.838       1.898
   1     4.715         —     5.661       1.851
   2     4.547         —     5.468       1.801
   3     4.413         —     5.312       1.758
   4     4.251         —     5.123       1.705
   5     4.132         —     4.985       1.668
   6     4.002         —     4.832       1.625
   7     3.898     4.327     4.711       1.591
   8     3.761         —     4.545       1.535
   9     3.666     4.070     4.436       1.506
  10     3.563     3.958     4.314       1.469
  11     3.480         —     4.215       1.439
  12     3.378     3.753     4.094       1.400
  13     3.303         —     4.005       1.372
  14     3.219         —     3.905       1.342
  15     3.151     3.504     3.827       1.323
  16     3.050         —     3.704       1.280
  17     2.991         —     3.632       1.255
  18     2.921         —     3.549       1.228
  19     2.865         —     3.483       1.208
  20     2.796         —     3.399       1.181
  21     2.744         —     3.338       1.161
  22     2.685         —     3.268       1.140
  23     2.638         —     3.212       1.123
  24     2.573         —     3.133       1.095
  25     2.529         —     3.080       1.078
  26     2.480         —     3.021       1.059
  27     2.439         —     2.973       1.045
  28     2.388         —     2.911       1.024
  29     2.350         —     2.866       1.009
  30     2.307         —     2.814       0.991
  31     2.272         —     2.771       0.976
====  ========  ========  ========  ==========

=====================================================  ====================
Figure at tt                                           Value
=====================================================  ====================
dco_low_ghz (band 31, FINE 0)                          2.272
dco_high_ghz (band 0, FINE 511)                        5.838
band_overlap_pct                                       13.8
Largest band step (mean of the ends, band 3 to 4)      3.7 %
DAC full scale, in % of the band's centre              18.1 to 19.8
Bands for N = 14, 15, 16, 17                           15, 12, 10, 7
Band nearest 4 GHz, its FINE 256 frequency             10, 3.938 GHz
kdco there                                             1.469 MHz/LSB (0.037 %)
FINE 256 above the chord of the ends                   0.41 to 0.53 %
fine_margin_pct                                        7.86
Ring power at band 10, FINE 511                        0.590 mW
Cost (5 runs, 21,604 steps)                            486 CPU seconds
=====================================================  ====================

The DCO's bias at band 10 moves from 0.247 to 0.210 V on vbp and from 0.454 to 0.478 V on vtop
from FINE 0 to 511, with vr within 1 mV of vref and vdump within 2.4 mV of vr.

Bias offsets and the range budget
---------------------------------

``bias_shift`` (``python3 -m benches.dco tt FOLDER --bias --points 10,256``) runs the tuning deck
at one point once as it is and once for each bias device with a 10 mV threshold offset on that
device alone (``alter`` of its delvtrand, checked in the log), and prints
``dco_bias_shift_pct_per_10mv``, the largest shift. At tt, band 10, FINE 256 (3,957.7 MHz, commit
da1fdb2):

=================================  ====================
Device, +10 mV                     Frequency shift (%)
=================================  ====================
Nreplica                           −5.17
Nstarve                            +5.07
Nampa, Nampb (amplifier pair)      +1.96, −1.92
Nloada, Nloadb (amplifier mirror)  −0.84, +0.95
Ntail, Nshift, Ndiode              −0.10, +0.06, −0.05
Holder pair                        +0.01, 0.00
=================================  ====================

The worst device moves the frequency by 5.2 % per 10 mV, and the root sum of squares over the
devices is 7.8 %, so the 3σ shift of a die is 23.5 % at σ = 10 mV. That shift moves every band
alike, so it adds to the range budget of the architecture (3.5 to 4.25 GHz at every corner) as
±23.5 % on top of the corners: a slow die at ss_hot needs its top band 23.5 % above 4.25 GHz and a
fast die at ff_cold its bottom 23.5 % below 3.5 GHz. The corners below do not cover that, so the
range budget is not closed with these bias devices (see the note on the range under mismatch). The
replica and the starving device set it. They run at about 0.15 V of overdrive with 40 mV across
their source resistors. Twice their degeneration was tried once, on the earlier 1:16 bias, and took
the DAC's range in band 0 at ss_hot from 23 to 14 % of FINE 0, so the starving device keeps 50 Ω.

The run took 192 CPU seconds (12 runs of one slot).

Corners
-------

``measure_bands`` was run at ss_hot (0.665 V, 105 C, passives 1.15) and at ff_cold (0.735 V,
−20 C, passives 0.85) with the same netlists and settings as the tt table.

=====================================  =============  =============  =============
Figure                                 ss_hot         tt             ff_cold
=====================================  =============  =============  =============
dco_low_ghz                            1.746          2.272          2.987
dco_high_ghz                           4.842          5.838          6.875
band_overlap_pct                       11.0           13.8           15.3
fine_margin_pct                        5.43           7.86           9.52
Largest band step (%)                  4.4            3.7            3.0
DAC full scale (% of band centre)      15.4 to 17.1   18.1 to 19.8   19.3 to 21.1
Bands for N = 14 to 17                 7, 5, 3, 2     15, 12, 10, 7  28, 24, 20, 17
kdco near 4 GHz (MHz/LSB)              1.245 (b. 3)   1.469 (b. 10)  1.615 (b. 20)
vbp at band 0, FINE 511 (V)            0.183          0.210          0.240
CPU seconds                            345            486            699
=====================================  =============  =============  =============

Every corner covers 3.5 to 4.25 GHz with overlaps of 11 % or more. With the 3σ shift of the bias
devices on top (the section above), a slow die at ss_hot would reach 3.70 GHz in band 0 at
FINE 511 and a fast die at ff_cold 3.69 GHz in band 31 at FINE 0, so the range is not covered at
3σ. At ff_cold every run starts with ``uic``, because the operating point does not converge, and
the first slot of each run settles 2.5 ns while the bias rings in from its rail (see the note on
the DCO on junction areas).

Enable, start-up and standby
----------------------------

The gate line, the amplifier, the holder and vtop run only while bias_en and
dco_en are both high (``run``). bias_en alone also powers the amplifier's tail reference. With
either low, the gate line is pulled to vdd, vtop to vss, the amplifier output to vss and the
holder's gate to vdd. A start-up gate pulls the gate line down and lifts the amplifier output while
vtop is below about 0.4 V.

The standby run (``standby_current``, ``benches/dco_standby.sp``) starts from zero with every
enable low and the codes at band 0 and FINE 511, ramps the supply in 20 ps and runs 20 ns. The
supply current of the DCO, its phase path and the 32 lane inputs is averaged over the last
nanosecond and over the one before.

=====================================================  ==================
Standby at tt                                          Value
=====================================================  ==================
Supply current, 19 to 20 ns                            196 nA
Supply current, 18 to 19 ns                            198 nA
Run (15.5 s CPU, 20 ns, commit da1fdb2)                gear, 10 ps cap
=====================================================  ==================

vdump charges to about 0.6 V during the supply ramp, before the holder's gate has reached vdd,
and decays through the bleed and the Miller capacitor with a time constant near 1.7 ns, so the
current is still several microamperes 1 ns after the ramp. The two last nanoseconds agree within
1.2 %, so what is left is the vref divider's 96 nA and leakage, which the junctions and the wider
replica branch raise. Before the divider stayed on, the same run gave 73 and 74 nA.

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

Leaf cells
----------

==============  ================================================  ====================================
Cell            Ports                                             Contents
==============  ================================================  ====================================
ring_stage      inp inn outp outn vtop vss                        two inverters, cross-coupled pair
band_bank       b0 b1 b2 b3 b4 node vss                           five switched capacitors
dac_segment     on vr vdump vdd vss                               32-LSB leg and its steering pair
dac_binary      b0 b1 b2 b3 b4 vr vdump vdd vss                   1 to 16 LSB legs and their pairs
dump_holder     run nb vr vdump vdd vss                           amplifier and holding device
replica_bias    bias_en dco_en vr vtop vdd vss nb run             amplifier, vref, replica, starving
                                                                  device, start-up
bit_buffer      in out vdd vss                                    two inverters for each logic bit
==============  ================================================  ====================================

Bench
-----

The tuning bench is described in the note on the DCO tuning bench. ``python3 -m benches.dco CORNER
FOLDER`` writes the band table to FOLDER/summary.json, and ``--points``, ``--reference``,
``--bias``, ``--standby``, ``--dac`` and ``--seeded`` run the other measurements (the last is
described in the note on the range under mismatch, the wake-up bench in its own note).
