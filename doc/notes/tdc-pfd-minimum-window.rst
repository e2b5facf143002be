TDC window dead zone
====================

In the first PFD the window reached the ring's header and footer through an XOR2xp5 and XNOR2xp5
pair, a NAND2xp5 and NOR2xp33 pair, and two inverters per polarity that drove the 42 fins of gating
devices. In the first PFD deck at tt (pin skews from -8 ps to +32 ps in 4 ps steps) the ring's footer
gate never rose above 3 mV, so no window shorter than about 32 ps reached the ring. The minimum-size
kit gates and the heavily loaded drivers swallowed the short XOR pulse. Inside the dead zone a reading
gives D = 0, and the sign is still latched correctly. The locked window is held near 94 ps by the
logic's TARGET, well above this dead zone.

The PFD now has no kit cell. Each polarity of the window comes from one 1-fin complex gate of UP,
DN, their complements and the trim toggle, followed by a 4-fin driver for the seven 2-fin footers
or headers, so both window edges see one gate and one driver. The gate opens about 85 ps after
REF's pin and shuts about 108 ps after DIV's pin at tt, so the ring runs about 23 ps longer than the
pin skew while its gate is above half the supply. Part of that time is lost while the gate turns on
and off, and the shaping run at tt fits a net offset of about -15 ps a window (1.5 stages short of
the pin skew). The offset is constant and is absorbed by TARGET. The dead zone of the new PFD was not
measured.

The PFD's reset delay was left out in one run at tt (the clear taken from UP and DN before the four
delay inverters). The trim, locate and calibration runs read exactly what the complete PFD reads, so
the bench cannot see that slip: its shortest window is about 80 ps, far from the small skews where a
short reset pulse leaves a flip-flop's master half set. The deliberate test bug of the TDC bench is
therefore a counter clocked from the ring node s0 instead of its tap, which the window sweep reads as
a step of seven LSB.
