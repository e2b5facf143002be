Phase path: resistive interpolation of the ring's phases
========================================================

To share each ring stage's timing error with its neighbours, the buffers were fed from a
network of ideal resistors in which every buffer input averaged three neighbouring ring
phases, weighted 1:2:1 (``ring_interp``, 20 kOhm and 10 kOhm to each output node, then
5 kOhm and 2.5 kOhm). Each node's error was meant to fall to about 0.6 of its value, the
square root of the weights' sum of squares.

At a fixed starving bias with the phase path and lane inputs, a 10 mV shift on one device
gave the following rms spacing shifts.

==================================  ===========  ============  ============  =============
Case                                Ring (GHz)   Ring pMOS     Buffer pair   First inverter
==================================  ===========  ============  ============  =============
128-fin ring, no network            2.96         1.91 ps       0.52 ps       1.06 ps
128-fin ring, 20 kOhm network       3.57         1.27 ps       0.80 ps       1.45 ps
32-fin slvt ring, no network        2.90         1.27 ps       0.71 ps       1.34 ps
32-fin slvt ring, 5 kOhm network    2.71         1.12 ps       1.41 ps       2.39 ps
==================================  ===========  ============  ============  =============

The ring's edges last about two thirds of a phase spacing, so the crossing of an averaged
node follows mostly its middle input and the ring's share fell far less than the weights
promise. The network's RC slowed the buffer inputs, and every device of the buffer cost more
than the network saved. With 5 kOhm the network also loaded the ring, which slowed it by
7 %. The network was removed.
