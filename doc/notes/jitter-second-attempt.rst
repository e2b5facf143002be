Second jitter attempt with a filtered bias reference
====================================================

The replica bias sets the ring's current to sixteen times the replica's, so every noise current in
the replica's loop reaches the ring with sixteen times its amplitude. In the first cut that white
current noise gave 5.17 of the 5.57 ps at tt and held the jitter row at 6.17 ps with the loop gain
25% low. The second attempt filters the bias's reference, widens the amplifier's input pair, and
reads the bias's noise inside the integrated band.

Noise by device
---------------

The noise bench's bias deck (``.noise`` of the replica bias, the dump holder and the DAC with the
ring's supply held) gives each device's share of the current into the ring. The white part at
1 MHz, by group, in 1e-21 A²/Hz:

=================================  ======  ======  =======  ======  ======  =======
Group                              Before                   After
---------------------------------  -----------------------  -----------------------
                                   tt      ss_hot  ff_cold  tt      ss_hot  ff_cold
=================================  ======  ======  =======  ======  ======  =======
Reference divider (and switch)     1.22    1.61    1.10     0.13    0.10    0.23
Replica and its source resistor    1.28    1.06    1.55     1.28    1.04    1.56
Reference resistor on vr           0.36    0.34    0.37     0.36    0.34    0.37
Amplifier pair                     0.40    0.73    0.30     0.32    0.56    0.23
Amplifier mirror                   0.24    0.43    0.18     0.17    0.30    0.12
Starving device and its resistor   0.08    0.08    0.09     0.08    0.08    0.09
Total                              3.57    4.25    3.60     2.34    2.42    2.62
=================================  ======  ======  =======  ======  ======  =======

At 10 MHz the divider's share after the change is below 0.01 at every corner, and the other rows
are the same as at 1 MHz. The level shifter, its diode and its enable add 0.24 to 1.91 at 1 GHz and
nothing measurable in the band, because the replica loop takes them out below its bandwidth.

Changes
-------

The reference divider was 24 kΩ and 46 kΩ with an nMOS switch that turned it off with the bias.
It is now 2.4 MΩ and 4.9 MΩ, never switched, with 2 pF across the upper resistor and 0.98 pF
across the lower one. Both resistors have the same time constant with their capacitors, so vref
is the same fraction of vdd at every frequency. The supply ramp at power-up sets vref at once, and
since nothing is switched in standby the filter never has to recharge, so a wake-up does not wait
for it. The divider's noise is filtered above 33 kHz at tt (1.61 MΩ and 2.98 pF). 4.9 MΩ keeps the
ratio that 46 kΩ had with the switch's on-resistance in series, so vref at tt moved from 0.4697 V to
0.4699 V. The switch's resistance followed the corners and the resistors do not, so vref is 0.45%
lower at ss_hot and 0.26% higher at ff_cold than before. The divider draws 96 nA, which raised the
DCO's standby current at tt from 73 to 170 nA (0.12 µW, against the specification's 0.3 mW).

The amplifier's input pair went from 8 to 16 fins, which cut its noise by a fifth (its gm rose by
about 1.25), and its output capacitor from 60 to 75 fF to keep the replica loop's crossover where
the fix for the limit cycle at ff_cold had put it (see the note on the replica loop ringing). Two
other changes to the amplifier were run in ``.noise`` alone and not kept. Twice the tail current
with 120 fF gave about the same noise but left vr 8 mV below vref at ss_hot instead of 5 mV. Longer
or narrower mirror loads left vr 10 to 33 mV low, and most of their lower noise was the lower
current.

The replica, its 800 Ω resistor and the 11.6 kΩ resistor on vr were left as they are. Their noise,
relative to the replica's current, is set by the voltages across them, and the headroom at ss_hot
already stopped twice the degeneration (see the section on bias offsets in the DCO design note).
They are now 57 to 74% of the bias's noise.

Bench
-----

The noise bench read the bias's and the DAC's white level at 1 GHz, as it reads the ring's devices.
That point lies above the replica loop's band, where the level shifter's noise shows and the loop's
shaping of the rest differs from the band that is integrated. Nearly all of this term's jitter comes
from 1 to 100 MHz (0.5% of its variance lies below 1 MHz at tt), so the bench now takes the largest
white level at 1, 10 and 100 MHz. For the first cut that reading gives 5.19, 5.81 and 4.38 ps at tt,
ss_hot and ff_cold (loop gain 25% low) instead of 6.17, 5.47 and 4.84 ps, so the change alone would
not have met the row and makes ss_hot worse.

As a check, the bias deck was run at ten points a decade and its spectrum taken through the same
loop without a fit. For the first cut that gives a bias term of 4.69, 5.36 and 3.93 ps at tt,
ss_hot and ff_cold (loop gain 25% low), against 4.70, 5.37 and 3.94 ps from the new reading and
5.75, 5.03 and 4.43 ps from the old one. For the new bias it gives 3.64, 4.03 and 3.24 ps, 2 to 4%
below the fitted figures in the table below.

The kick run starts with ``uic`` and had a nodeset on vref. With the new capacitors ngspice adds the
supply's step at zero to that starting value, so vref began at 0.94 V and the filter needed
microseconds to bring it back, and the first kick run at tt failed its fit with a residual of 45 ps.
The nodeset on vref is gone from the DCO's noise deck. The wake-up and standby decks ramp the
supply and need no change. The loop's decks ramp it too but were not run. The tuning deck has no
nodeset on vref, and its ``uic`` runs at ff_cold held vr within 4 mV of vref.

Results
-------

The noise bench ran at the codes it used before (band 11, FINE 272 at tt, 5 and 305 at ss_hot,
21 and 274 at ff_cold). tt takes its model parameters from the blocks run's parameter file,
ss_hot and ff_cold from the blocks bench's fitted parameters kept with the tests, as in the note
on the jitter estimate. The figures before are the first cut's noise bench runs with their white
level read at 1 GHz. Integrated jitter from 10 kHz to 100 MHz, model estimate, nominal loop gain
and then 25% low, in ps:

==============================  ============  ============  ============  ============  ============  ============
Source                          Before                                    After
------------------------------  ----------------------------------------  ----------------------------------------
                                tt            ss_hot        ff_cold       tt            ss_hot        ff_cold
==============================  ============  ============  ============  ============  ============  ============
Ring                            1.72, 1.92    1.70, 1.89    1.41, 1.57    1.80, 2.00    1.66, 1.85    1.45, 1.60
TDC                             0.63, 0.46    0.86, 0.63    0.50, 0.36    0.63, 0.46    0.86, 0.63    0.50, 0.36
DAC and bias                    5.25, 5.84    4.57, 5.10    4.11, 4.56    3.48, 3.87    3.78, 4.21    3.19, 3.54
of which the bias's current     5.17, 5.75    4.52, 5.03    3.99, 4.43    3.36, 3.74    3.68, 4.10    3.05, 3.38
Reference                       0.14, 0.12    0.14, 0.12    0.14, 0.12    0.14, 0.12    0.14, 0.12    0.14, 0.12
Total                           5.57, 6.17    4.95, 5.47    4.38, 4.84    3.97, 4.39    4.22, 4.64    3.54, 3.91
==============================  ============  ============  ============  ============  ============  ============

The worst case is 4.64 ps at ss_hot with the loop gain 25% low, so the specification's 5 ps is met
in the estimate. The stretch target of 4 ps is met only at ff_cold, and the DAC and bias line is
still 3.5 to 4.2 times its 1.0 ps budget. The ring's ISF rms at tt came out at 0.748 ps/fC against
0.715 before, which moved the ring's term from 1.72 to 1.80 ps. The ring's devices did not change,
and the method's runs have differed by as much before (0.677 ps/fC in a run with 24 kicks).

Wake-up and tuning
------------------

The wake-up bench ran at each corner as in the note on the DCO wake-up bench. The tuning deck ran
one band at FINE 0, 511 and 256 in that order at each corner, with a long slot after the step
from 0 to 511, once with the new bias and once with the first cut's netlist. The settling time is
from the step until vtop stays within 1% of its value at the end of the slot.

=======================================  ==================  ==================  ==================
Figure                                   tt                  ss_hot              ff_cold
=======================================  ==================  ==================  ==================
Wake band                                11                  5                   20
Wake time, before and after (ns)         1.34, 1.42          1.62, 2.00          0.89, 0.95
Final frequency after wake (GHz)         4.039, 4.039        4.002, 3.985        4.103, 4.112
Tuning band                              11                  5                   21
FINE 0 (GHz), before and after           3.6053, 3.6049      3.6246, 3.6073      3.5644, 3.5721
FINE 256 (GHz), before and after         3.9773, 3.9785      3.9431, 3.9263      3.9677, 3.9766
FINE 511 (GHz), before and after         4.3161, 4.3162      4.2176, 4.1995      4.3414, 4.3514
Chord gain (MHz/LSB), before and after   1.391, 1.392        1.160, 1.159        1.521, 1.525
vtop settling after 0 to 511 (ns)        0.27, 0.28          0.54, 0.55          0.48, 0.37
=======================================  ==================  ==================  ==================

Every wake-up is within one reference period and far inside the logic's wait of 10 reference
cycles. With the filter alone the wake at tt took 1.34 ns, so the slower wake comes with the
amplifier's change. It was not run at ss_hot with the filter alone. The frequencies move with
vref, by 0.03% or less at tt, 0.43 to 0.48% down at ss_hot and 0.22 to 0.23% up at ff_cold, and
the gain by 0.3% or less. From the ring cycle that starts 0.61 to 0.69 ns after the step, every
period is within 0.7% of the final one, at every corner, before and after alike. The ff_cold runs
started with ``uic``, because their operating point did not converge, as in the band table. The
band table at the three corners and the bias offset run were not repeated.

Cost
----

==============================================================  ==================
Run                                                             CPU minutes
==============================================================  ==================
Noise bench, tt, ss_hot, ff_cold                                2.33, 1.85, 2.95
Noise bench at tt with the nodeset on vref (failed at the fit)  about 2.4
Wake-up, tt, ss_hot, ff_cold                                    1.22, 0.93, 1.29
Wake-up, tt with the filter alone, ff_cold repeated             1.32, 1.48
Tuning, three points and the step, new bias                     2.01, 1.48, 3.40
Tuning, the same with the first cut's netlist                   2.16, 1.31, 3.92
Tuning at tt with a short slot after the step                   1.38
Standby at tt                                                   0.46
Bias deck alone (31 runs) and a short kick-run start            about 0.5
Total                                                           about 32
==============================================================  ==================
