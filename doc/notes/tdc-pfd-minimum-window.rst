TDC window dead zone
====================

In the first PFD the window reached the ring's header and footer through an XOR2xp5 and XNOR2xp5
pair, a NAND2xp5 and NOR2xp33 pair, and two inverters per polarity that drove the 42 fins of gating
devices. In the first PFD deck at tt (pin skews from -8 ps to +32 ps in 4 ps steps) the ring's footer
gate never rose above 3 mV, so no window shorter than about 32 ps reached the ring. The minimum-size
kit gates and the heavily loaded drivers swallowed the short XOR pulse. Inside the dead zone a reading
gives D = 0, and the sign is still latched correctly. The locked window is held near 94 ps by the
logic's TARGET, well above this dead zone.

The PFD now has no kit cell. One 2-fin complex gate of UP, DN, the delayed complements and the trim
toggle makes the window, and its output drives the footers through a pass gate and a 4-fin driver
and the headers through a 2-fin inverter and a 4-fin driver (TDC short windows at ss_hot). The
window opens on UP or DN and shuts on the other's complement three inverters late, so the ring
runs longer than the pin skew by a constant. The shaping run fits an offset of +32 ps a window at
tt, +50 ps at ss_hot and +22 ps at ff_cold, which TARGET absorbs. No window of the dead-zone sweep
(12 to 112 ps at the pins) reads 0 stages at any of the three corners, and the shortest reads 4
stages at each.

The PFD's reset delay left out (the clear taken from UP and DN before the four delay inverters) is
the deliberate test bug tdc_reset_delay. With the first PFD the bench could not see it, since its
shortest window was about 80 ps. With the present PFD the bench at tt with the bug fitted a window
offset of 25.9 ps against 31.6 ps, so the early clear cuts every window short, and read tdc_parked
at 1.34 LSB (limit 1), with tdc_sweep at 1 LSB and tdc_shaping at 0.51 stages. At ss_hot and ff_cold
the bug passes every row.

.. list-table:: TDC bench with the test bugs
   :header-rows: 1

   * - Test bug, corner
     - tdc_sweep (LSB)
     - tdc_parked (LSB)
     - tdc_shaping (stages)
     - CPU minutes
   * - Reset delay left out, tt
     - 1
     - 1.34
     - 0.51
     - 11.9
   * - Reset delay left out, ss_hot
     - 0
     - 0.02
     - 0.64
     - 9.9
   * - Reset delay left out, ff_cold
     - 1
     - 0.47
     - 0.51
     - 13.0
   * - Counter clocked from s0 instead of its tap, tt
     - 7
     - 14.9
     - 11.0
     - 10.9
