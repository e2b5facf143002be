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
Bands next to 3.5 and 4.25 GHz          8, 3               28, 17
Lowest top, band 0 at FINE 511 (GHz)    4.896 (seed 3)     6.568 (seed 3)
Highest bottom, band 31, FINE 0 (GHz)   1.906 (seed 2)     3.374 (seed 4)
Range 3.5 to 4.25 GHz covered           yes                yes
Spread of the top over seeds (σ)        4.3 %              6.3 %
Spread of the bottom over seeds (σ)     6.2 %              8.5 %
CPU minutes                             6.4                22.5
======================================  =================  =================

All five seeds cover the range at both corners. The margin that decides it is the bottom at
ff_cold, 3.6 % under 3.5 GHz at seed 4. Five seeds reach only about ±1.3 σ, so they do not show
the 3σ case. Taken at 3σ of the spread of these five seeds, the bottom at ff_cold would sit near
3.93 GHz (the seeds' mean of 3.129 GHz plus 25.6 %), about 11 % above 3.5 GHz, while the top at
ss_hot would stay near 4.58 GHz, above 4.25 GHz. The device-by-device estimate of 22 % at 3σ in
the DCO design note gives the same picture with a short top at ss_hot as well (5.26 GHz less
22 % is 4.10 GHz). To cover 3σ the slowest band at ff_cold has to come down by about 11 %
(band 31 at FINE 0 near 2.8 GHz without mismatch, against 2.99 GHz now), for instance with more
band capacitance, or the bias devices' sensitivity at low ring current has to fall by that much.

Both corners ran with the bench as it stands (chgtol 1e-16, 0.8 ns of settling after the jumps
between these bands) and the replica amplifier's 60 fF capacitor, two workers. A first pair of
runs, which settled only 0.3 ns after the jumps and took 2e-16 for three of the ff_cold seeds,
gave the same lowest top and highest bottom within 0.3 %. The seeded runs were not repeated with
the filtered reference and 75 fF of the second jitter attempt, which moved single points by 0.03 %
at tt, 0.45 % down at ss_hot and 0.23 % up at ff_cold.
