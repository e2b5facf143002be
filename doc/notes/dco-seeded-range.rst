DCO range under mismatch
========================

The bias devices' threshold offsets shift every band alike, so the range budget carries their
spread on top of the corners. ``make dco-seeded CORNER=...`` (``python3 -m benches.dco CORNER
FOLDER --seeded``) runs the tuning deck once for each of seeds 1 to 5 with delvtrand drawn at
σ = 10 mV on every transistor instance, the seed ahead of the corner's header. Each run holds the
range's ends (band 31 at FINE 0 and band 0 at FINE 511) and both ends of the bands nearest 3.5
and 4.25 GHz at FINE 256 in that corner's band table. It prints the lowest top and the highest
bottom over the seeds and whether 3.5 to 4.25 GHz stays covered.

======================================  =================  =================
Figure, five seeds                      ss_hot             ff_cold
======================================  =================  =================
Bands next to 3.5 and 4.25 GHz          7, 2               28, 17
Lowest top, band 0 at FINE 511 (GHz)    4.602 (seed 4)     6.326 (seed 4)
Highest bottom, band 31, FINE 0 (GHz)   1.847 (seed 2)     3.169 (seed 2)
Range 3.5 to 4.25 GHz covered           yes                yes
Spread of the top over seeds (σ)        3.9 %              6.0 %
Spread of the bottom over seeds (σ)     5.7 %              7.9 %
CPU minutes                             4.7                11.9
======================================  =================  =================

All five seeds cover the range at both corners, on the DCO sized on junction areas (24-fin lvt
cross-coupled pair, replica at 1:8). The margins that decide it are the top at ss_hot, 8.3 % over
4.25 GHz at seed 4, and the bottom at ff_cold, 9.5 % under 3.5 GHz at seed 2. Five seeds reach
only about ±1.3 σ, so they do not show the 3σ case. Taken at 3σ of the spread of these five seeds,
the bottom at ff_cold would sit near 3.63 GHz (the seeds' mean of 2.938 GHz plus 23.7 %), about 4 %
above 3.5 GHz, and the top at ss_hot near 4.25 GHz (the mean of 4.811 GHz less 11.7 %), at the limit.
The device-by-device estimate of 23.5 % at 3σ (``bias_shift`` at tt, the DCO design note) leaves
both ends short: the ss_hot top of 4.84 GHz less 23.5 % is 3.70 GHz, and the ff_cold bottom of
2.99 GHz plus 23.5 % is 3.69 GHz. So the range budget does not hold the bias devices' 3σ shift.

Both corners ran with ``make dco-seeded`` as it stands (chgtol 1e-16, two workers) on commit
da1fdb2, outside the sign-off.
