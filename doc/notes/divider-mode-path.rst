Divide-by-3 path limits the top frequency
=========================================

With the first sizing the bench found N = 14 counting up to the search ceiling at tt and ss_hot, but
N = 17 only up to 10.6 GHz at tt and 7.2 GHz at ss_hot. Probing the failing tt run at 11.4 GHz
(``count_n17_11375mhz``) showed the prescaler taking the divide-by-2 path in a cycle where ``mcb`` asked
for divide by 3. After a decision edge, ``mcb`` must settle through the output inverter, the counter's
clock phases, a counter flop and the AOI33, and ``xa`` must then rise through three series pMOS in the
half period that the clock is low. The counter's clock phases were 1 and 2 fins driving sixteen gates
each, and ``xa``'s three-high pull-up had 2 fins. The phases are now 3 and 4 fins, the AOI33 2 fins,
the three-high pull-up 3 fins and the prescaler's output inverter 4 fins. N = 17 then counts up to
8.75 GHz at ss_hot and to the search ceiling (12.6 GHz) at tt, and the power at 4 GHz with N = 16 rose
from 13.7 µW to 14.8 µW at tt.
