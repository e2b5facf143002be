DCO DAC mismatch run time
=========================

The DAC mismatch run takes 32 operating points of the whole DCO, with the phase path and the lane
loads, for each seed. Every operating point starts the ring from its metastable state and needs
about 10 s, so one seed took 315 s and the 40 seeds of ``dac_mismatch`` would need about 3.5 hours
of one thread. Only the first seeds were run (see the DCO core note for their count and figures).

The operating points also show a systematic carry step of about 0.82 LSB instead of 1, growing to
0.88 LSB towards the top of the range. The one-fin switch of a 32-LSB segment has about 1 % of the
segment's 753 kΩ, while the binary legs lose far less to their switches, so every segment is about
1 % short of 32 binary LSB. The DAC stays monotonic. A two-fin segment switch would halve the
deficit and was not tried.
