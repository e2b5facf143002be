DCO replica loop ringing at ff_cold
===================================

The first wake-up run at ff_cold (band 20, FINE 256, ph_en low) never settled. From 0.8 ns after
the enable the ring's frequency swung between 4.076 and 4.136 GHz, about ±0.7 %, with a period near
1.6 ns (six to seven ring cycles), and a 12 ns run showed no decay. vr moved between 0.482 and
0.493 V against a vref of 0.492 V, and vbp between 0.255 and 0.259 V. The start-up gate stayed
below 3 mV throughout, so the replica loop itself held a limit cycle near 620 MHz. At tt and
ss_hot the same loop settled.

The band table at ff_cold showed it too. Its drift from the first half of a window to the second
reached 1.7 % at FINE 511 (bands 0, 2, 15, 17 and 19), where the ring draws the most current,
against 0.14 % at tt. Those frequencies carry errors of up to about 0.7 %, and in the IP the
ring would have carried phase modulation at 620 MHz.

The amplifier's output capacitor is now 60 fF instead of 20 fF, which lowers the loop's crossover
below the poles at vbp and vr. With it the same run at ff_cold settled within 0.9 ns and then
held its period within 0.03 %, FINE 511 settled within 1.0 ns, and at tt the wake-up took 1.34 ns
instead of 1.18 ns, with the final frequency within 0.04 % of the 20 fF run. The start-up concern
that had led to 20 fF (the amplifier slewing on a few microamperes) no longer applies, because its
tail is now a 30 µA mirror.

The band table at ff_cold has to be measured again with the new capacitor.

The capacitor is now 75 fF, since the amplifier's input pair went from 8 to 16 fins for its noise,
which keeps the crossover where 60 fF had it (see the note on the second jitter attempt).
