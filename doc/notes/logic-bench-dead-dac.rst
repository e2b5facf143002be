Logic bench, dead DAC case
==========================

The calibration failure case was first planned as one dead thermometer segment. A dead segment
only leaves 32 codes with the same frequency, so FINE passes over it and no frequency is lost.
A fault that blocks FINE in one direction is not enough either, because the loop rails on that side
and the neighbouring band then needs FINE to move the other way.

The case now kills every thermometer segment, as an open bias line shared by the segments would,
so FINE keeps only the 1 % of its binary bits. The bench picks the ratio whose output lies furthest
from the reach of every band at those codes and runs the case only when that distance exceeds
0.2 %, where DIV slips by 8 ps a cycle and no lock window of 32 cycles can pass. With the typical
example this is N = 17 (0.26 % above band 6's top).

A single dead segment is kept as a case of its own (``dead_dac_segment``), which must lock. The
bench kills segment 8, the one FINE 256 switches on, so the band search reads and acquisition starts
32 codes low. With the default case the loop then locks at FINE 303 rather than 270, on the far side
of the repeated codes, and relocks after a 1 % drift in 198 ns.
