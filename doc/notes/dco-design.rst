DCO core
========

The DCO is a four-stage differential ring starved from a virtual supply, vtop. A replica bias sets
the ring current to sixteen times a reference current, which is the voltage vref across the
conductance on the summing node vr: a reference resistor and the DAC legs that are steered to vr.
Capacitor bands on every ring node set the coarse range, and the phase path (``spice/phases.sp``)
reads the ring. Every logic input passes a ``bit_buffer`` inside ``dco.sp``.

Ring and bands
--------------

Each ``ring_stage`` has two inverters from vtop and a cross-coupled pair. The stages are
non-inverting for the differential signal, and the loop closes with one crossing at stage 0 (stage
0 reads r3n on its positive input). Stage k drives rkp and rkn, which lag r0 by k·T/8.

Every ring node carries a ``band_bank`` of five binary-weighted ideal capacitors (1.3 fF unit)
switched to vss by nMOS devices scaled with the capacitor. Band 0 switches nothing in and is the
fastest.

Replica bias
------------

The starving device (``Nstarve``, 256 fins, 40 nm) and its replica (``Nreplica``, 16 fins) share
the gate line vbp, and each has a source resistor in the same 1:16 ratio (50 Ω and 800 Ω). An
amplifier compares the replica drain, vr, with vref and moves vbp, through an nMOS level shifter
(16 fins) and a diode, until the two are equal. vref is two thirds of vdd from a 2.4 MΩ and 4.9 MΩ
divider with 2 pF across its upper resistor and 0.98 pF across its lower one. Both resistors have
the same time constant with their capacitors, so vref is the same fraction of vdd at every
frequency, from the supply ramp on, while the divider's own noise is filtered above 33 kHz. The
divider is never switched off and draws 96 nA, so the filter never has to recharge after standby.
The amplifier's pair has 16 fins and its output 75 fF (see the note on the second jitter attempt).
The replica then carries vref times the conductance on vr, and the starving device sixteen times
that. The first cut held vr at vtop instead, which made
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
(``dac_binary``), 18 MΩ for one LSB. Each leg is an ideal resistor to vss whose top is steered by a
pair of pMOS switches, to vr when its bit is high and to vdump otherwise, so no leg ever turns off
and a code change moves a leg between two nodes at the same voltage. Each leg's resistor is its
nominal value less the on-resistance of its switch at tt (20 kΩ a fin at a 0.46 V gate drive), and
the segments' switches have four fins and the 16-LSB leg's two.

``dump_holder`` holds vdump at vr. It is a five-transistor amplifier with half the bias
amplifier's tail current, driving a pMOS that sources the dumped current and a 43 kΩ bleed, with
30 fF of Miller compensation. The dumped current never reaches vr, so it cannot enter the replica
loop. After a step from FINE 256 to 511 vdump overshoots by up to 70 mV and returns within about
0.5 ns, and in steady state it is within 2 to 5 mV of vr.

Full scale is about 17 % of the mid-scale frequency at tt with the 128-fin ring stage. The
share of the DAC in the ring current is a ratio of resistors, so it does not move with the corner,
but the frequency's response to the current does: the same DAC gave 26 % with 11 MΩ a LSB on the
128-fin rvt stage and 17 % on a 32-fin slvt stage tried at the same time.

Tuning at tt
------------

The table comes from ``measure_bands`` at tt (0.7 V, 25 C, nominal passives, wire = 1) with the
128-fin rvt ring stage, two workers. FINE 256 was run for the bands nearest 3.5, 3.75, 4.0 and
4.25 GHz, and the gain of the other bands is the chord from FINE 0 to 511.

====  ========  ========  ========  ==========
Band  FINE 0    FINE 256  FINE 511  Gain
      (GHz)     (GHz)     (GHz)     (MHz/LSB)
====  ========  ========  ========  ==========
   0     5.199         —     6.148       1.858
   1     5.013         —     5.938       1.810
   2     4.823         —     5.725       1.765
   3     4.662         —     5.542       1.723
   4     4.478         —     5.333       1.673
   5     4.341         —     5.173       1.628
   6     4.195         —     5.007       1.590
   7     4.072         —     4.865       1.552
   8     3.915     4.320     4.685       1.508
   9     3.811         —     4.559       1.464
  10     3.699         —     4.429       1.427
  11     3.605     3.978     4.316       1.391
  12     3.494         —     4.186       1.355
  13     3.408     3.765     4.086       1.326
  14     3.318         —     3.981       1.299
  15     3.240         —     3.893       1.278
  16     3.129     3.452     3.764       1.244
  17     3.063         —     3.684       1.215
  18     2.989         —     3.597       1.191
  19     2.926         —     3.523       1.168
  20     2.850         —     3.435       1.145
  21     2.793         —     3.368       1.124
  22     2.732         —     3.295       1.102
  23     2.679         —     3.233       1.084
  24     2.610         —     3.151       1.059
  25     2.562         —     3.094       1.041
  26     2.510         —     3.032       1.022
  27     2.465         —     2.979       1.006
  28     2.410         —     2.915       0.989
  29     2.371         —     2.866       0.970
  30     2.326         —     2.813       0.954
  31     2.288         —     2.767       0.939
====  ========  ========  ========  ==========

=====================================================  ====================
Figure at tt                                           Value
=====================================================  ====================
dco_low_ghz (band 31, FINE 0)                          2.288
dco_high_ghz (band 0, FINE 511)                        6.148
band_overlap_pct                                       12.4
Largest band step (mean of the ends, band 3 to 4)      4.0 %
DAC full scale, in % of the band's centre              16.7 to 19.0
Bands for N = 14, 15, 16, 17                           16, 13, 11, 9
Band nearest 4 GHz, its FINE 256 frequency             11, 3.978 GHz
kdco there                                             1.391 MHz/LSB (0.035 %)
FINE 256 above the chord of the ends                   0.15 to 0.45 %
fine_margin_pct                                        7.28
Ring power at band 11, FINE 511                        0.592 mW
Largest drift within a window                          0.14 % (band 31, FINE 511)
Cost (8 runs, 26,952 steps)                            1314 CPU seconds
=====================================================  ====================

The DCO's bias at band 11 moves from 0.247 to 0.210 V on vbp and from 0.452 to 0.475 V on vtop
from FINE 0 to 511, with vr within 1.5 mV of vref and vdump within 3 mV of vr.

Bias offsets and the range budget
---------------------------------

``bias_shift`` (``python3 -m benches.dco tt FOLDER --bias --points 11,256``) runs the tuning deck
at one point once as it is and once for each bias device with a 10 mV threshold offset on that
device alone (``alter`` of its delvtrand, checked in the log), and prints
``dco_bias_shift_pct_per_10mv``, the largest shift. At tt, band 11, FINE 256 (3,978.9 MHz):

=================================  ====================
Device, +10 mV                     Frequency shift (%)
=================================  ====================
Nreplica                           −4.90
Nstarve                            +4.76
Nampa, Nampb (amplifier pair)      +1.82, −1.82
Nloada, Nloadb (amplifier mirror)  −0.98, +1.05
Ntail, Nshift, Ndiode              −0.06, +0.04, −0.07
Holder pair                        −0.01, −0.02
=================================  ====================

The worst device moves the frequency by 4.9 % per 10 mV, half the 9.6 % of the first cut, and the
root sum of squares over the devices is 7.4 %, so the 3σ shift of a die is 22 % at σ = 10 mV. That
shift moves every band alike, so it adds to the range budget of the architecture (3.5 to 4.25 GHz
at every corner) as ±22 % on top of the corners: a slow die at ss_hot needs its top band 22 %
above 4.25 GHz and a fast die at ff_cold its bottom 22 % below 3.5 GHz. The range at tt (2.29 to
6.15 GHz) does not cover that, so the range budget is not closed with these bias devices. The
replica and the starving device set it. They run at about 0.15 V of overdrive with 40 mV across
their source resistors.

Twice the degeneration (100 Ω and 1.6 kΩ, the same devices) was run once. The replica's shift at
tt fell to −3.37 % and the starving device's to +3.32 % per 10 mV, but at ss_hot, band 0, FINE 511
vbp fell to 0.131 V, vr sat 6 mV under vref and the DAC's range in band 0 shrank from 23 to 14 %
of FINE 0 (5.09 GHz at FINE 511 against 5.53 GHz). The bias keeps 50 Ω, the largest value tried
that leaves the DAC its range at ss_hot. A value between the two was not run. The 2 % per 10 mV of
the plan would need about four times the degeneration, which the design review found leaves the
ring too little voltage at ss_hot.

The run took 539 CPU seconds (12 runs of one slot).

Corners
-------

``measure_bands`` was run once at ss_hot (0.665 V, 105 C, passives 1.15) and at ff_cold (0.735 V,
−20 C, passives 0.85) with the same netlists as the tt table. The ss_hot run stopped after four of
its seven runs when the deck changed under it and was finished from its own run folders, so its
cost is the sum of the runs.

=====================================  =============  =============  =============
Figure                                 ss_hot         tt             ff_cold
=====================================  =============  =============  =============
dco_low_ghz                            1.762          2.288          2.992
dco_high_ghz                           5.181          6.148          7.095
band_overlap_pct                       9.6            12.4           13.9
fine_margin_pct                        5.42           7.28           8.70
Largest band step (%)                  4.8            4.0            3.8
DAC full scale (% of band centre)      14.3 to 16.4   16.7 to 19.0   17.7 to 20.1
Bands for N = 14 to 17                 8, 6, 5, 3     16, 13, 11, 9  28, 24, 20, 18
kdco near 4 GHz (MHz/LSB)              1.165 (b. 5)   1.391 (b. 11)  1.544 (b. 20)
vbp at band 0, FINE 511 (V)            0.181          0.210          0.241
CPU seconds                            999            1,314          2,108
=====================================  =============  =============  =============

Every corner covers 3.5 to 4.25 GHz with overlaps near 10 % or more. With the 3σ shift of the
bias devices on top (the section above), a slow die at ss_hot would need 5.19 GHz in band 0 at
FINE 511, against 5.18 GHz, and a fast die at ff_cold 2.87 GHz in band 31 at FINE 0, against
2.99 GHz, so the range is not covered there.

At ff_cold every run fell back to ``uic`` (the operating point did not converge), which with the
failed attempts explains most of its cost. Its FINE 511 points drifted by up to 1.7 % between the
halves of their windows (bands 0, 2, 15 and 19), against at most 0.23 % at ss_hot and 0.14 % at
tt. The cause was a limit cycle of the replica loop at ff_cold, not settling (see the note on the
replica loop ringing). The table above was measured with the amplifier's 20 fF capacitor. With
60 fF the ff_cold table reads dco_low_ghz 2.992, dco_high_ghz 7.102, band_overlap_pct 14.0 and
fine_margin_pct 9.24, with bands 28, 24, 20 and 17 for N = 14 to 17, and its FINE 511 column
moved by up to ±0.57 % from the one above.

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
Supply current, 19 to 20 ns                            170 nA
Supply current, 18 to 19 ns                            171 nA
Run (27.4 s CPU, 20 ns)                                gear, 10 ps cap
=====================================================  ==================

vdump charges to about 0.42 V during the supply ramp, before the holder's gate has reached vdd,
and decays through the bleed and the Miller capacitor with a time constant near 2 ns, so the
current is still several microamperes 1 ns after the ramp. The two last nanoseconds agree within
1 %, so what is left is the vref divider's 96 nA and leakage. Before the divider stayed on, the
same run gave 73 and 74 nA.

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
