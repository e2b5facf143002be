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
stalls is repeated at 4 ps and then at 2 ps, and the step each run used is printed with its cost. The
log of a stalled attempt is kept beside the deck with its step in the name. Because the step is bounded
by the largest step rather than by truncation error, a plain run spends as many steps on the time
between windows as on the ring's running time.

The bench therefore runs its decks through ngspice's shared library and lengthens the step itself
between windows, keeping ngspice's own step around each source edge and window (TDC cost note). A
long step is safe only while nothing in the TDC moves. With a quiet slope of 0.5 V/ns, or with only
50 ps kept after each reset edge, the park run at ss_hot stalled with "timestep too small" in the
same way as before: once about 90 ps after a reset edge, once in the hold of a first window whose s0
was parked near the tap's threshold. A step pacer that held the step by the truncation error of a
sine-driven charge stalled the calibration run at ss_hot where the tap resolved during a 20 ps step.
The present limits (0.1 V/ns on every node, 200 ps after each edge, 400 ps after each window, steps
of at most 40 ps) ran every run of the bench at tt and ss_hot at 5 ps, and at ff_cold the same runs
as before needed the retry.

A REF edge without a DIV edge or trim opens a window that only the next DIV edge closes, so every
slot of a bench run has a DIV edge or trim, and the reading before the first REF edge is the baseline.

In batch mode ngspice runs the deck's ``.tran`` once for the batch and again for the ``run`` in the
``.control`` block that writes the waveforms, so the control block ends with ``quit 0`` after
``wrdata``.

With the present window path the shaping and park runs at ff_cold stalled at 5 ps, each about 55 ps
after a REF edge, while the window's gate opened on a ring whose s0 was parked at 0.46 V, just under
the tap's threshold. Repeated at 2 ps they ran, but the park windows, placed 1 ps apart from a
sweep run at 5 ps, then all fell on the counted side of the tap, so that park run did not straddle
the threshold. The same park deck ran at 4 ps without a stall (10,376 steps against 20,225 at
2 ps), so 4 ps is now the first retry. The bench at ff_cold with that retry still placed all seven
park windows on one side of the threshold, so a run that needs the retry should take its sweep at
the same step. A park run now takes only the sweep's step, and if it stalls the rising sweep is
run again at the next step and the park placed from it (TDC parked levels note).

A run of the reset-delay test bug at ff_cold stalled the same way after five singular-matrix
warnings, and the bench gave up because the error it was handed named the warning. It now decides
on a retry from the run's log.
