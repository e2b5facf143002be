DCO DAC mismatch run
====================

The DAC mismatch run (``dac_mismatch``) takes 32 operating points of the whole DCO, with the phase
path and the lane loads, for each seed: both sides of every thermometer carry, and FINE 0 and 511.
Every operating point starts the ring from its metastable state and needs about 10 s, so one seed
took 315 s and the 40 seeds would need about 3.5 hours of one thread.

On the first DAC, whose legs were switched to ground by one-fin nMOS devices, the carries read
0.81 to 0.88 LSB instead of 1. The switch of a 32-LSB segment was about 1 % of the segment's
resistor, while the binary legs lost far less to theirs, so every segment was about 1 % short of
32 binary LSB.

The steered DAC sizes its switches with its legs (four fins for a segment, two for the 16-LSB leg,
one for the others) and takes each switch's on-resistance at tt off its resistor, so the nominal
carry is 1 LSB at tt and the residue at the other corners is a fraction of the switch's 1 % share.
The mismatch run has not been repeated on the steered DAC.
