DCO bench start from an operating point
=======================================

The first tuning decks let ngspice compute the DC operating point of the enabled DCO and then ran
the transient. The operating point converged only after gmin stepping, with the ring at its
metastable point (every node near mid-supply), and the transient then advanced in steps of a few
femtoseconds, about 3 ps of simulated time in 10 minutes. With the KLU solver the operating point
failed outright with singular-matrix warnings.

The tuning decks now skip the operating point (``uic``), ramp the supply and the enables from zero
in 20 ps, and set one differential pair of ring nodes (r0p at 0.3 V, r0n at 0 V) as the initial
condition, so every run starts the same way. They run at about 1,000 steps per ns with the 1 ps
maximum step. A run started from all nodes at zero without that kick also started (band 16, FINE
256, oscillating within 0.5 ns), but only from numerical noise, so the bench keeps the kick. The DAC
mismatch run needs operating points and keeps them, since it has no transient.
