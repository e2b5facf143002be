Relock at ss_hot and the FINE range
===================================

The relock row read no time at all at ss_hot on the blocks bench's parameter set. The model took
the −25% loop gain case as a DAC gain of 0.75 on top of the 20% low DAC, 0.6 of nominal in all. At
ss_hot the band holds 15.2% of frequency over FINE at nominal DAC gain, so 0.6 of it leaves ±4.7%
about mid-scale. With N = 16 kept on the slower band at the worst point of a 4.1% step and a drift
of −1%, FINE had to settle at 503.7 of 511. The boosted transient ran onto the top rail, and the
loop still stood 220 ps off after 160 cycles.

With gain scaling the logic measures D on the DCO as it is, so a low DAC gain is scaled out and no
longer stands for a low loop gain. The relock case now keeps the DAC at 0.8 for the range and takes
the ±25% loop gain as a reading D off by that factor, which moves GAIN_SCALE and the drift preload
together, as in the logic. FINE at a rail for 64 cycles tries the neighbouring band in relock as in
cold lock.

FINE needed against the DAC's reach
-----------------------------------

The need is the settled frequency's distance from the band's mid-scale code in the worst case
(target at the worst point of a band step, the search's measurement error, 1% drift toward the rail),
against half the band's FINE span at 0.8 of the DAC gain.

=========================  =========  =========  =========
Case, N = 16               tt         ss_hot     ff_cold
=========================  =========  =========  =========
Largest band step          3.1%       4.8%       2.1%
Settled need               3.0%       3.9%       2.4%
Half span, DAC at 0.8      7.3%       6.2%       8.0%
Half span, DAC at 0.6      5.6%       4.7%       6.3%
Settled code, worst        362        416        333
=========================  =========  =========  =========

The restart offset of up to 0.6 ns drives FINE onto a rail for a few cycles in every corner (at most
9 cycles at ss_hot over the 200 trials), while the integrator holds. No trial stays there for 64
cycles or moves band. The worst of 200 trials now reads 204 ns at tt and ss_hot and 196 ns at
ff_cold, with the wake wait of 10 cycles.

The row holds at every corner, so the DCO needs no change for it. Its FINE span must keep covering
half the largest band step plus 1.6% (the search's measurement error and the drift) at 0.8 of the
DAC gain.
