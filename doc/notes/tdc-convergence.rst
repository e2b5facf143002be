TDC bench convergence
=====================

The first TDC decks stopped with "timestep too small", either in the operating point or a few
nanoseconds into the transient, and always at a node inside one of the kit's ``DFFASRHQNx1``
flip-flops of the PFD. They ran with ``chgtol=1e-17`` at a 1 ps step on the default solver, at about
60 s of CPU per simulated nanosecond.

The TDC now has no kit cell, and its decks run at the default ``chgtol``. That alone did not make them
converge. With a 20 ps largest step the bench deck stalled at 0.2 ns during a supply ramp, at the
release of tdc_reset, or at the first REF edge, whatever the solver, gear integration, gmin or shunt
resistance. The default charge tolerance (10 fC) is far above the charge on any node of the TDC
(well under 1 fC), so the truncation-error estimate never limits the step. A step that jumps over a
whole gate transition then leaves a state from which Newton does not converge at any smaller step.
With ``chgtol`` at 1e-16 or 1e-17 the supply ramp still stalled, and at 1e-18 the run crept through the
ring at about 55 s of CPU per nanosecond.

The bench deck therefore runs on KLU with the supplies at full value from the start (``uic``,
tdc_reset high), so no latch passes through its balanced point during a ramp, and with a largest
step of 5 ps, which the ring's stage delay of about 10 ps tolerates (2 ps and 5 ps runs of the same
windows differed by at most one stage in a short window and by 1 % over a trim period). A run that
stalls is repeated once at 2 ps, and the step each run used is printed with its cost. Because the
step is bounded by the largest step rather than by truncation error, the idle time between windows
costs as many steps as the ring's running time, which dominates the bench's cost (TDC cost note).

A REF edge without a DIV edge or trim opens a window that only the next DIV edge closes, so every
slot of a bench run has a DIV edge or trim, and the reading before the first REF edge is the baseline.

In batch mode ngspice runs the deck's ``.tran`` once for the batch and again for the ``run`` in the
``.control`` block that writes the waveforms, so the control block ends with ``quit 0`` after
``wrdata``.
