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

Other bands at tt
-----------------

The noise bench (``python3 -m benches.noise --ratio N --params FILE``) ran at tt in the bands of
N = 14, 15 and 17, and again in that of N = 16, all from the tuning table of the tt blocks run kept
as ``tests/cases/model_tt_fitted.json``.

===================================  ==========  ==========  ==========  ==========
Figure                               N = 14      N = 15      N = 16      N = 17
===================================  ==========  ==========  ==========  ==========
Band, FINE                           16, 294     13, 245     11, 272     9, 300
Ring frequency (GHz)                 3.5115      3.7508      4.0001      4.2667
Ring current (mA)                    0.765       0.746       0.756       0.767
ISF rms (ps/fC)                      0.657       0.676       0.748       0.684
ISF mean (ps/fC)                     -0.349      -0.386      -0.494      -0.410
White timing rate (1e-16 /Hz)        3.63        3.83        4.69        4.03
Flicker timing rate at 1 Hz (1e-12)  9.87        9.68        12.2        10.0
K_I against the carrier's law        +0.3%       +2.6%       0           +0.3%
Bias white current (1e-21 A²/Hz)     2.354       2.311       2.335       2.359
DAC white current (1e-23 A²/Hz)      6.75        5.67        6.27        6.89
noise_cpu_minutes                    1.71        1.28        1.60        1.43
===================================  ==========  ==========  ==========  ==========

K_I follows the carrier within 2.6% and the bias's current noise is the same within 1%. The ring's
timing rate is lower in every other band than in that of N = 16, by 14 to 23% (white) and 18 to
21% (flicker), and it does not follow the frequency. The kick run repeated in N = 16's band with
every kick moved half a phase step read an ISF rms of 0.730 ps/fC and white and flicker rates 5%
and 9% lower, and the tt blocks run at FINE 271 read 0.727 ps/fC with both rates 5 to 6% lower.
The differences between bands are larger than that scatter, so they come from the bands themselves.

Integrated jitter at tt, 10 kHz to 100 MHz, in ps, from the noise of N = 16 scaled and from each
band's own runs, at the loop gain the band search leaves:

=====  ==========  ================  ================  ===============  ================
N      Loop gain   Total, scaled     Total, own band   Ring, scaled     Ring, own band
=====  ==========  ================  ================  ===============  ================
14     nominal     3.986             3.917 (+1.8%)     1.808            1.591 (+13.6%)
14     -25%        4.408             4.331 (+1.8%)     2.010            1.770 (+13.6%)
14     +25%        3.748             3.684 (+1.7%)     1.683            1.481 (+13.6%)
15     nominal     3.939             3.921 (+0.5%)     1.784            1.613 (+10.6%)
15     -25%        4.345             4.324 (+0.5%)     1.980            1.790 (+10.6%)
15     +25%        3.716             3.699 (+0.5%)     1.664            1.504 (+10.6%)
17     nominal     3.993             3.961 (+0.8%)     1.813            1.680 (+7.9%)
17     -25%        4.418             4.382 (+0.8%)     2.017            1.868 (+8.0%)
17     +25%        3.752             3.722 (+0.8%)     1.687            1.563 (+7.9%)
=====  ==========  ================  ================  ===============  ================

The DAC and bias term from the scaled noise is 0.8 to 1.8% under that of each band's own runs, and
the TDC and reference terms do not depend on the ring's noise.

ss_hot
------

At ss_hot the band of N = 14 (band 8, FINE 264) ran from the tuning table of the ss_hot blocks run,
whose noise was measured in band 4 at FINE 197. The white and flicker rates there are 8% and 5%
lower, K_I is 2.6% under the carrier's law and the bias's current noise 2% higher. The scaled
total is 4.901 ps against 4.819 ps from the band's own runs with the loop gain 25% low (+1.7%),
and 4.455 against 4.382 ps at nominal gain.

Decision and cost
-----------------

The scaled totals lie 0.5 to 1.8% above those from each band's own runs, so the blocks bench keeps
the noise runs to the one band of N = 16. Running the other three bands as well would add 4 to 5
CPU-minutes a corner (1.3 to 1.7 each), which would take the bench at tt from 16.5 to about
21 CPU-minutes, over its budget of 20.

Step window
-----------

The first run in N = 15's band failed on the current step: the frequency after it was read from a
fixed 0.5 ns, which holds only three crossings of a stage's output at 3.75 GHz against the four the
fit needs. The window is now two periods of the band's frequency, which is the same 0.5 ns at
N = 16. The runs of N = 14 at tt and ss_hot above had found four crossings in the fixed window.
