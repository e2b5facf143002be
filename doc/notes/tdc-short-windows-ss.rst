TDC short windows at ss_hot
===========================

The shaping run at ss_hot (windows of 75 to 125 ps at the pins) read 0 stages for its first two
windows of 83 ps and then between 4 and 8 stages for windows of similar length, so the fitted
offset and the shaping figure (443 stages) meant nothing there. At tt the same PFD and ring read
every window of the run. The closed loop at ss_hot sat in the same dead zone, with a lock error of
23.3 ps.

Internal nodes of a run at ss_hot gave the cause. The footers' gate came from a complex gate that
opened on UP and closed on the complement of DN, and the headers' gate from a second complex gate
that opened on the complement of UP and closed on DN. Each complement lags its flop output by one
inverter, so the headers' pulse was two inverter delays shorter than the footers' (about 68 ps at
ss_hot for a window of 112 ps at the pins). Both gates were 1-fin devices in stacks of two and
three, driving 8 fins, and the headers' gate reached only 0.27 V for a window of 68 ps at the flops.
The ring runs only while both gates are on.

The window path now has one complex gate. The headers' gate is that gate's output inverted by a
2-fin inverter, and the footers' gate passes through an always-on pass gate of about the same delay,
so headers and footers switch within 2 ps of each other at tt and ss_hot. The complex gate has
2-fin devices, the flops' output NOR has 2 fins, and the complements that end a window pass two
more 1-fin inverters, so a window of 20 ps at the source still brings the gate to a full level at
ss_hot. The window path now stretches every window by a constant, which the shaping run fits as
+32 ps a window at tt, +50 ps at ss_hot and +22 ps at ff_cold, and TARGET absorbs it. The TDC has 429
transistors, two more than before.

A first version without the pass gate let the headers lag the footers by an inverter. After the
footers shut, a rising node could still finish its transition but a falling one could not, so the
dead-zone sweep at tt read only odd stage counts (3, 5, 5, 7, 7 and so on) and the shaping figure
rose to 1.40 stages.

The bench now sweeps six windows from 20 to 120 ps at the source (12.1 to 112.1 ps at the pins),
each from reset, after the locate window, and prints tdc_dead_zone_ps, the longest pin skew that
reads no stage (0 when every window reads one or more).

.. list-table:: Windows at ss_hot, stages read from reset
   :header-rows: 1

   * - Pin skew (ps)
     - 12.1
     - 32.1
     - 52.1
     - 72.1
     - 92.1
     - 112.1
   * - Two 1-fin complex gates
     - 0
     - 0
     - 0
     - 0
     - 2
     - 6
   * - Present window path
     - 4
     - 5
     - 7
     - 8
     - 10
     - 11

The first row comes from a run of ten windows before the change, whose longest window to read no
stage was 82.1 ps at the pins (tdc_dead_zone_ps 82.1), and the second from the TDC bench
(tdc_dead_zone_ps 0).
