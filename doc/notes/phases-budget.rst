Phase path and its spacing budget
=================================

Design
------

Each of the nine phase buffers reads one ring stage with a pMOS pair (8 fins), whose tail
is an ideal 0.8 kOhm resistor behind a 16-fin bias switch and whose loads are ideal
8.5 kOhm resistors to vss. Buffer k and buffer k+4 read the same stage with swapped inputs,
so the ap output of one and the an output of the other carry the same phase. The averaging
network joins those two nodes through 100 Ohm and ties neighbouring phases through 8 kOhm
on both layers.

A second pMOS pair (lvt, 10 fins) reads each buffer's averaged ap and an nodes before any
single-ended device. Its tail is a 24-fin switch of its own, because a tail resistor from the
first pair's switch left it too little headroom, and its loads are ideal 3.5 kOhm resistors,
which swing from 0 to about 0.48 V. A tail device moves only the pair's common mode, so its
offset does not move the crossing. The first inverter (8-fin rvt pMOS, 4-fin slvt nMOS) reads
the falling dn node, a second inverter (8/8 fins) drives the gate, and a NOR with a 12-fin
series pMOS drives PH.

Every tail switch of the phase path (both pairs of the nine buffers and the three dummy loads,
408 fins of gate) is driven from dco_en by one ``enable_inverter`` (2 fins), so the buffers are
biased whenever the ring runs and the ring's load does not change when the phases are released.
ph_en acts only on the gate that drives PH. It enters through the project's own ``bit_buffer``,
and two ``sync_flop`` cells (transmission-gate flip-flops with an asynchronous reset, 24 one-fin
devices each) clocked by divclk pass each of its edges on two divider clock cycles later, and
they are reset only while dco_en is low. Each buffer latches that enable only while its own phase
is low, so the first PH pulse after release and the last before a hold are whole, and with ph_en
low the latch holds PH low. No kit cell is left in the phase path, and its decks run at
ngspice's default chgtol.

The divider clock buffer is identical, and its gate is always enabled. With dco_en low the whole
path draws only leakage. Once the ring has run and stopped, divclk rests high. Three dummy
inputs (first pair, tail and loads) on stages 1 to 3 give every ring stage three buffer
inputs.

=========  =========  ================================================================
Port       Direction  Description
=========  =========  ================================================================
vdd, vss   supply
ph_en      in         High runs the phase buffers, low holds PH low
dco_en     in         High biases every buffer and dummy load (the DCO's buffered enable)
r0p..r3n   in         Ring stage outputs
ph0..ph7   out        PH[k] follows rkp for k = 0..3, r(k-4)n for k = 4..7
divclk     out        Divider clock from r0p and r0n, not gated by ph_en
=========  =========  ================================================================

The ring stage is the first cut's (rvt, 128-fin inverters and a 64-fin cross-coupled pair
at 40 nm). A smaller slvt stage was tried and withdrawn, because it cut the DAC's gain to
under a third (see the note on that ring change).

Device budget
-------------

The budget was measured one device at a time: a 10 mV threshold shift on one device of
ring stage 0 or of buffer 0, mismatch off elsewhere, with the four ring stages starved by
one pMOS at a fixed gate (3.63 GHz), the phase path and the 32 lane inputs, a largest step
of 2 ps and the spacings averaged over the last nanosecond of a 2.4 ns run. By symmetry
the variance of every spacing is the sum over the devices of one stage or one buffer of
the squared spacing shifts that each causes, counted twice for the first and second pair,
whose mirror devices (N3, N23) were not run. N20 and N8 moved the spacings by 0.03 ps and
0.01 ps rms with the withdrawn ring stage and are left out.

==========  ===========================  ===============  ===============  ==============
Device      Role                         Largest spacing  RMS over the     Spacing
                                         shift (ps)       spacings (ps)    variance (ps²)
==========  ===========================  ===============  ===============  ==============
Ring N1     inverter pMOS (and N3)       0.99             1.25             1.58
Ring N2     inverter nMOS (and N4)       1.59             2.04             4.15
Ring N5     cross-coupled pMOS (and N7)  0.18             0.28             0.08
Ring N6     cross-coupled nMOS (and N8)  0.17             0.27             0.07
N2, N3      first pair                   0.22 each        0.32 each        0.20
N22, N23    second pair                  0.08 each        0.11 each        0.03
N4          first inverter pMOS          0.31             0.44             0.19
N5          first inverter nMOS          0.08             0.10             0.01
N21         second inverter nMOS         0.12             0.17             0.03
N7          gate pMOS                    0.21             0.29             0.08
Sum                                                                        6.41
==========  ===========================  ===============  ===============  ==============

The sum is a spacing sigma of 2.53 ps against the plan's 0.64 ps (0.41 ps²). The
buffers use 0.54 ps² against 1.81 ps² in the first cut. The ring's devices use
5.87 ps², and its main nMOS alone 4.15 ps². With the first cut's buffer the same ring nMOS
moved the spacings by 1.04 ps rms (ring at 2.96 GHz). The first cut's single-ended inverter
switched on the falling an node away from the differential crossing, which most likely hid
part of the ring's error, so the first cut's ring share of 2.5 ps² was low.

Mismatch run
------------

``python3 -m benches.mismatch`` runs the DCO of ``spice/dco.sp`` with its phase path and the
32 lane inputs for seeds 1 to 40 at tt, with delvtrand of 10 mV sigma on every transistor
instance. Each seed is tuned to 3.5 GHz by one corrective run.

- The first run is at band 14 and FINE 256 (3.50 GHz without mismatch), 1.33 ns long with a
  largest step of 5 ps, and PH0's rising edges after 0.2 ns give the frequency.
- The tuning model, f proportional to (1 + 3.7e-4 FINE) / (1 + 0.043 band), fitted to the
  DCO's typical tuning table, gives the corrective code. The band is kept while FINE stays
  within 32 to 479.
- The second run at that code records 0.4 ns plus 4.2 periods with a largest step of 3 ps,
  and the spacings are averaged over the first three complete PH cycles after 0.4 ns.
- A seed whose tuned frequency is more than 2 % off 3.5 GHz fails the bench.

Both runs start from the operating point with the ring held by ``.ic`` and the phase gates
released. A known-answer run of seed 1 (first-cut phase path, 3.6 ns, largest step 1 ps)
gave the same spacings within 0.02 ps whether averaged over one cycle or eight after 0.4 ns.
With a largest step of 3 ps the three-cycle average stayed within 0.02 ps of that reference
and the frequency within 0.03 %, and with 5 ps within 0.1 ps and 0.14 %.

The run with the present phase path (run folder ``mismatch_tt3``, 30.8 CPU minutes) tuned
every seed to 3.464 to 3.550 GHz, from 2.95 to 4.55 GHz in the first runs, and gave these
spacings.

========  ===========  ============
Spacing   Mean (ps)    Sigma (ps)
========  ===========  ============
0         0.17         2.88
1         0.06         2.75
2         0.45         2.67
3         -0.06        2.95
4         -0.60        3.03
5         0.27         2.68
6         0.38         2.38
7         -0.67        2.43
========  ===========  ============

The largest \|mean\| + 3 sigma is 9.68 ps (spacing 4) against the specification's 2.5 ps,
so the phase spacing row is not met in this second recorded attempt, and the figure is worse
than the first cut's 7.25 ps. The device budget above accounts for it (a spacing sigma of
2.53 ps, read about 1.2 times high by the estimator). An earlier run of the same bench
(``mismatch_tt2``) read 9.71 ps and failed on seed 8, whose two runs straddled a rebuild of
the DAC's cells, so its corrective run landed at 3.265 GHz.

After the replica bias lost its reference switch (second jitter attempt), the same bench read
11.0 ps at tt, with spacing sigmas of 2.50 to 3.40 ps and the largest mean 1.15 ps (``signoff sim``
of the mismatch bench, 18.7 CPU-minutes on eight workers). The phase path did not change, but a
removed device shifts the random draws of the devices after it, so the 40 seeds are new samples.
The two figures, 9.68 and 11.0 ps, are about as far apart as forty samples let the estimate of a
sigma move (about ±11 % at one sigma).

After the tails of every buffer moved to dco_en, the same bench read 10.17 ps (``signoff sim``,
18.1 CPU-minutes on two workers), with spacing sigmas of 2.39 to 3.18 ps and the largest mean
0.89 ps. The enable inverter that was removed shifts the draws again.

With the withdrawn slvt ring stage (run folder ``mismatch_tt``, first run at band 17) the
same bench read 7.78 ps, with spacing sigmas of 1.48 to 2.47 ps. There seed 3 tuned to
3.372 GHz, because that ring cut the DAC's gain to about 1.0e-4 per LSB.

Simulation cost
---------------

CPU seconds are ngspice's analysis time at tt, one thread, on a shared machine.

============================================  ======  ==============
Run                                           Steps   CPU (s)
============================================  ======  ==============
First cut, one seed                           3,711   189
First run (operating point, 1.33 ns, 5 ps)    270     19 to 22 mean
Second run (operating point, 1.62 ns, 3 ps)   551     27 to 30 mean
One seed now                                          46 to 52
============================================  ======  ==============

The first cut's seed ramped the supply, settled for 1.6 ns and recorded four periods at a
largest step of 1 ps, with the kit's flip-flops, buffer and inverter in the deck. It also searched for the band with up to five 2.8 ns runs before the seeds. The
whole bench now takes 30 to 31 CPU minutes for 40 seeds (printed as ``cpu_minutes``, with
the script's own time), against the 40 core-minutes of its budget. Of the changes, the
largest steps of 3 and 5 ps instead of 1 ps, and the operating-point start in place of 1.6 ns
of settling, save the most. The kit's flip-flops, buffer and inverter are gone from the deck,
and it runs at the default chgtol.

Release
-------

``benches.phases.measure_release`` at tt (ring near 4 GHz, ph_en rising at 1.2 ns) found every
PH below 65 mV before release and the narrowest first pulse at 94 % of a steady pulse, so no
runt pulse leaves.

Standby
-------

With every ring node at vss, an operating point at tt gives these supply currents of the
phase path.

==================  ==================  =============
ph_en               dco_en              Current
==================  ==================  =============
low                 low                 61 nA
low                 high                1.42 mA
==================  ==================  =============

With dco_en low every tail is off, so the phase path draws only leakage in standby, against
111 µA in the first cut. The leakage rose from 10 nA with the lvt and slvt devices of the second
pair and the first inverter. With dco_en high and ph_en low all nine buffers and the dummy loads
are biased. Before their tails moved to dco_en, that row read 121 µA, the divider clock buffer
alone.

Not run
-------

The phase path's power, delay and edge rate at the corners and with doubled wire loads were
measured on the first cut and were not measured again with the second pair.
