TDC window dead zone
====================

The PFD's window reaches the ring's header and footer through an XOR2xp5 and XNOR2xp5 pair, a
NAND2xp5 and NOR2xp33 pair, and two inverters per polarity that drive the 42 fins of gating devices.
In the first PFD deck at tt (PFD and gated ring alone, REF and DIV through kit inverters, 1 ns per
cycle, pin skews from -8 ps to +32 ps in 4 ps steps) the ring's footer gate never rose above 3 mV,
so no window shorter than about 32 ps reaches the ring. The minimum-size kit gates and the heavily
loaded drivers swallow the short XOR pulse.

The locked window is held near 94 ps by the logic's TARGET, well above this dead zone, so the loop
does not work inside it once locked. Inside the dead zone a reading gives D = 0, and the sign is still
latched correctly because the sign flip-flop samples DN with UP directly. Larger kit gates (XOR2x1,
NAND2x1) in the window path would shorten the dead zone and were not tried.

The same deck also shows the window's latency. From the REF pin to the footer gate takes about
132 ps, and from the DIV pin about 124 ps, so the ring runs about 8.5 ps less than the pin skew
(run e1 at tt: 372.8 ps at the pins, 364.4 ps at the gate). The offset is constant and is absorbed by
TARGET.
