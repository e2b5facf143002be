DCO first-cut ring
==================

The first-cut ring stage (4-fin inverters and a 2-fin cross-coupled pair at 20 nm) oscillated at
5 GHz at band 0 with vtop at 0.38 V and drew only 50 µA. A ring that light leaves vtop low and the
phase buffer load a large part of each node, and its phase noise at 4 GHz would take most of the
jitter budget. The current at a given vtop also turned out not to depend on the band (the same
536 µA at 0.5 V for bands 0, 16 and 31 in a sweep with an ideal vtop source), so the ring behaves
as a conductance whose value the replica bias sets, and the bands scale the frequency as 1/C at an
almost fixed vtop.

The stage now has 128-fin inverters and a 64-fin cross-coupled pair at twice the minimum length,
with a 1.3 fF band unit, which puts vtop near 0.47 V and the ring current near 0.75 mA at 4 GHz.
The replica mirror ratio was raised to 16 so that the DAC and bias current did not grow with it.
