Phase path: the enable on junction areas
========================================

On junction areas the phase gate bench read the first pulse after PH_EN rose at 66 % of a steady
pulse at ss_hot (ph2), against the 0.9 the bench's row asks, and at ff_cold it failed with every
phase running for 1.3 ns while ph_en was held low.

At ss_hot the second synchroniser flop drove the enable of the eight buffer latches from its 1-fin
output, and with the latches' junctions on that net it sat between 0.4 and 0.6 V for hundreds of
picoseconds. Each buffer's latch took the enable while its own phase was low and closed as the
phase rose, so the buffer whose latch closed while the enable was still rising started its first
pulse late. A bit buffer after the flop gave a clean edge, and the first pulse of ph5 still read
79 %: the enable arrives at a fixed point of the ring's cycle, and eight latches closing 31 ps
apart leave no point that is far from all of them at every corner and every band. Each buffer now
takes the enable through a master latch, open while its phase is high, into the latch that was
there, open while the phase is low. A level that changes as the master closes has half a ring
cycle to settle before the output's next rising edge, so the first and the last pulse are whole
wherever the enable lands. The first pulse then read 0.999, 0.9998 and 0.991 of a steady pulse at
ss_hot, tt and ff_cold, and the last 1.001, 1.000 and 1.000.

At ff_cold the bench's operating point fails and the run starts with ``uic``. The deck set the
synchroniser flops' outputs to zero, but their slave nodes started at zero too, which is the state
that drives the output high, so the enable rose at once and every phase ran until two divider
clock edges had passed. The deck now sets those slave nodes to the supply as well.
