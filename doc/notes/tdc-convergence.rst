TDC bench convergence
=====================

The first TDC decks stopped with "timestep too small", either in the operating point or a few
nanoseconds into the transient, and always at a node inside one of the kit's ``DFFASRHQNx1``
flip-flops of the PFD.

The full TDC has no operating point under either solver (the parked ring and the flip-flops leave
nodes that only leakage defines), so every TDC deck starts with ``uic`` and a 300 ps supply ramp
while tdc_reset is held high, which puts the ring, the counters and the flip-flops in their reset
states.

Before the kit's 10 µΩ shorts were raised to 1 mΩ in ``kit_netlist``, a lone ``DFFASRHQNx1`` needed
13 Newton iterations per time point on the default Sparse solver and only 2 on KLU, so the decks
were moved to KLU. With KLU the transient then failed at the release of the flip-flops' RESETN
whenever the step before it was longer than about 3 ps, and, at a 1 ps step, both long runs at tt
(trim and noise shaping) failed at the same instant, the REF falling edge at 9 ns, in the DN
flip-flop. The same trim deck on the Sparse solver, with the shorts at 1 mΩ, ran through that edge,
so the TDC decks use the default solver again. Sparse costs about 60 s of CPU per simulated
nanosecond against 36 s on KLU.

A piecewise-linear source with a corner every picosecond was tried, to hold 1 ps only around the
windows and allow longer steps in between. ngspice cuts the step after every breakpoint, so the ring
ran at 0.22 ps steps. The source was removed, and the step is held at 1 ps for the whole run.

In batch mode ngspice runs the deck's ``.tran`` once for the batch and again for the ``run`` in the
``.control`` block that writes the waveforms, which doubled every TDC run (two "Total analysis time"
lines in one log). The control block now ends with ``quit 0`` after ``wrdata``.
