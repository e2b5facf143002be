Noise of one band scaled to the other ratios
============================================

The jitter row is judged for every output ratio, N = 14 to 17, and each N runs in its own band.
The blocks bench measures the ring's noise and impulse sensitivity, the supply's sensitivity to
current and the bias's and DAC's current noise once, at the lock codes of N = 16, and the model
carries them to the other bands. This note gives the law and the runs that check it.

Law
---

``scaled_noise`` in ``model/noise.py`` keeps the ring's white and flicker timing-rate noise, which
is its fractional frequency noise, so the ring's phase noise follows the carrier N f_ref squared.
It scales the frequency's sensitivity to current, K_I, in proportion to the carrier, so a current
noise moves every band's frequency by the same fraction. The bias's and the DAC's current noise and
the gated ring's jitter are kept. The loop gain, K_DCO for FINE's rounding and the carrier are each
N's own, from its band and lock code in the tuning table. A noise set records the ratio it was
measured at, and one without it is refused.

Second bands
------------

The noise bench (``python3 -m benches.noise --ratio N --params FILE``) ran at tt in the bands of
N = 14 and N = 17, and again in that of N = 16, all from the tuning table of the tt blocks run kept
as ``tests/cases/model_tt_fitted.json``.

===================================  ==========  ==========  ==========
Figure                               N = 14      N = 16      N = 17
===================================  ==========  ==========  ==========
Band, FINE                           16, 294     11, 272     9, 300
Ring frequency (GHz)                 3.5115      4.0001      4.2667
Ring current (mA)                    0.765       0.756       0.767
ISF rms, mean (ps/fC)                0.657,      0.748,      0.684,
                                     -0.349      -0.494      -0.410
White timing rate (1e-16 /Hz)        3.63        4.69        4.03
Flicker timing rate at 1 Hz (1e-12)  9.87        12.2        10.0
K_I (1e12 Hz/A)                      2.908       3.313       3.529
K_I against the carrier's law        +0.3%       0           +0.3%
Bias white current (1e-21 A²/Hz)     2.354       2.335       2.359
DAC white current (1e-23 A²/Hz)      6.75        6.27        6.89
noise_cpu_minutes                    1.71        1.60        1.43
===================================  ==========  ==========  ==========

K_I follows the carrier within 0.3% and the bias's current noise is the same within 1%. The ring's
timing rate is lower in both other bands than in N = 16's, by 23% at N = 14 and 14% at N = 17. A
rate that depends on the band would rise on one side of N = 16 and fall on the other, so most of
this is the scatter of the kick run, whose twenty kicks sample a peaked ISF (runs at one band have
read 0.677, 0.715 and 0.748 ps/fC before).

Integrated jitter at tt, 10 kHz to 100 MHz, in ps, from the noise of N = 16 scaled and from each
band's own runs, at the loop gain the band search leaves:

=====  ==========  ================  ================  ===============  ================
N      Loop gain   Total, scaled     Total, own band   Ring, scaled     Ring, own band
=====  ==========  ================  ================  ===============  ================
14     nominal     3.986             3.917 (+1.8%)     1.808            1.591 (+13.6%)
14     -25%        4.408             4.331 (+1.8%)     2.010            1.770 (+13.6%)
14     +25%        3.748             3.684 (+1.7%)     1.683            1.481 (+13.6%)
17     nominal     3.993             3.961 (+0.8%)     1.813            1.680 (+7.9%)
17     -25%        4.418             4.382 (+0.8%)     2.017            1.868 (+8.0%)
17     +25%        3.752             3.722 (+0.8%)     1.687            1.563 (+7.9%)
=====  ==========  ================  ================  ===============  ================

The DAC and bias term from the scaled noise is 0.8% under that of each band's own runs, and the TDC
and reference terms do not depend on the ring's noise. The scaled totals lie 0.8 to 1.8% above the
measured ones, so the blocks bench keeps the noise runs to the one band of N = 16. Running the three
other bands as well would add about 5 CPU-minutes at tt, which would take the bench over its
20 CPU-minute budget. The ring's term for one N carries the kick run's scatter of about ±10% either
way, whichever band it is measured in.
