Phase path and its spacing budget
=================================

Design
------

Each of the nine phase buffers reads one ring stage with a pMOS pair (8 fins), whose
tail is an ideal 0.8 kOhm resistor behind a 16-fin bias switch and whose loads are
ideal 8.5 kOhm resistors to vss. Only the pair's own thresholds can then move the
crossing. Buffer k and buffer k+4 read the same stage with swapped inputs, so the
ap output of one and the an output of the other carry the same phase. The
averaging network joins those two nodes through 100 Ohm, which averages the two
pairs' offsets without slowing the node, and ties neighbouring phases through
8 kOhm on both layers. Each buffer reads its falling an node with a 16/8-fin
inverter, so the rising phase is made by that inverter's pMOS, which has the larger
drive at 0.7 V. A second inverter (8/8 fins) drives the gate, a NOR with a 12-fin
series pMOS that drives PH.

ph_en enters through a kit buffer, and a kit inverter makes the switch signal that
turns every phase buffer's tail off, which parks the an nodes at vss and holds PH
low. Two kit flip-flops clocked by divclk release the gate enable two divider clock
cycles after the bias is on, and each buffer latches it only while its own phase is
low, so the first PH pulse after release is whole. The divider clock buffer is
identical, with its switch tied on and its gate always enabled. Three dummy inputs
(pair, tail and loads) on stages 1 to 3 give every ring stage three buffer inputs.

=========  =========  =================================================
Port       Direction  Description
=========  =========  =================================================
vdd, vss   supply
ph_en      in         High runs the phase buffers, low holds PH low
r0p..r3n   in         Ring stage outputs
ph0..ph7   out        PH[k] follows rkp for k = 0..3, r(k-4)n for k = 4..7
divclk     out        Divider clock from r0p and r0n, never gated
=========  =========  =================================================

Device budget
-------------

The budget was measured one device at a time: a 10 mV threshold shift on one device
of buffer 0, mismatch off elsewhere, with the DCO's earlier 32-fin ring stage at a
fixed bias and 3.5 GHz (run U35). By symmetry the variance of every spacing is the
sum over devices of the squared spacing shifts that one buffer's devices cause. N3
mirrors N2 and was not probed. N1, N6, N8, N9 and N20 were probed only with the ring
at 8.3 GHz (run U), where each moved a phase by 0.06 ps or less, and are left out.

======================  ===================  ====================  ==================
Device                  Role                 Largest phase shift   Spacing variance
                                             per 10 mV (ps)        (ps squared)
======================  ===================  ====================  ==================
N2, N3                  input pair           0.35 each             0.27 each
N4                      first inverter pMOS  0.74                  1.11
N5                      first inverter nMOS  0.15                  0.05
N21                     second inverter nMOS 0.14                  0.04
N7                      gate pMOS            0.21                  0.09
Sum                                                                1.81 (sigma 1.35)
======================  ===================  ====================  ==================

At 3.5 GHz the averaged nodes rise at only 13 mV/ps at 0.35 V, against 27 mV/ps with
the ring at 8.3 GHz, so every device that reads them costs about twice as much.

The plan's budget is a spacing sigma of 0.64 ps, a variance of 0.41 ps squared, for
everything including the ring. The phase buffers alone use 1.81, and one device,
the first inverter's pMOS, uses 1.11 of it.

Mismatch run
------------

``python3 -m benches.mismatch`` at tt (run folder ``mismatch_tt``) ran the DCO of
``spice/dco.sp`` at band 14 and FINE 256 (3.498 GHz without mismatch), with its phase
path and the 32 lane inputs, for seeds 1 to 40. Each seed averages four periods
after 1.6 ns of settling.

========  ===========  ============
Spacing   Mean (ps)    Sigma (ps)
========  ===========  ============
0         -0.04        2.11
1         0.25         1.94
2         -0.04        2.26
3         0.24         1.95
4         0.30         2.04
5         -0.20        2.18
6         -0.05        2.35
7         -0.46        2.27
========  ===========  ============

The figure, the largest |mean| + 3 sigma, is 7.25 ps against the specification's
2.5 ps, so the phase spacing row is not met. Mismatch also moved the DCO's period
from 286 ps to between 236 ps and 364 ps over the seeds.

A shorter run with mismatch only in the phase path (DCO cells without mismatch,
same band and code, seeds 1 to 8, run folder ``mismatch_tt_phasesonly``) gave
spacing sigmas of 0.69 ps to 2.19 ps, about 1.3 ps in quadrature mean, close to the
1.35 ps of the device budget. The DCO's own devices therefore add about 1.7 ps, and
either part alone misses the 0.64 ps budget.

Why the budget does not close
-----------------------------

A node that averages its neighbours must still be in transition when they switch,
so its slope is at most about vdd over two phase spacings (10 mV/ps at 3.5 GHz) for
full averaging and about twice that for half. The first stage that reads such a
node adds its own threshold shift over that slope. At 0.7 V an inverter's switching
point leaves some 50 mV of total overdrive, so that stage switches in weak
inversion, where 10 mV moves its current by about 30 %. The input pair itself faces
the ring's differential slope of about 24 mV/ps, which puts each pair device at
about 0.42 ps per 10 mV before any averaging. Averaging therefore trades the pair's
error for the reading stage's error, and the best arrangement found keeps the
network weak and averages only the two buffers that make the same phase.

Figures
-------

Phase path with 32 lane inputs, ring at a fixed bias near 4 GHz, mismatch off
(``benches.phases.measure_phase_path``, run folders ``path_<corner>_4.0``):

====================================  ========  ========  =========  ===========
Figure                                tt        ss_hot    ff_cold    tt, wire=2
====================================  ========  ========  =========  ===========
Ring frequency (GHz)                  3.96      4.01      4.00       3.96
Phase path power (mW)                 0.79      0.62      1.04       0.84
Buffer delay, ring crossing to PH0    19.4 ps   21.8 ps   17.0 ps    25.1 ps
PH rise time, 20 to 80 %              9.3 ps    15.3 ps   6.1 ps     15.6 ps
PH slope at vdd/2 (mV/ps)             50        29        82         30
Largest nominal spacing error (ps)    0.015     0.009     0.018      0.015
====================================  ========  ========  =========  ===========

The phase path draws 0.79 mW at tt against the plan's 2.5 mW.

Release
-------

``benches.phases.measure_release`` at tt (ring near 4 GHz, ph_en rising at 1.2 ns,
run folder ``release_tt``) found every PH below 65 mV before release and the
narrowest first pulse at 93 % of a steady pulse, so no runt pulse leaves.

Standby
-------

With ph_en low and every ring node at vss (the DCO's stopped state), an operating
point at tt gives 111 uA, 78 uW, from the phase path supply, with PH and divclk at
vss. Nearly all of it is the divider clock buffer, whose pair conducts fully with
both inputs at vss and whose bias switch is tied on because ph_en must not gate it.
The phases port list carries no DCO enable that could switch it off.

