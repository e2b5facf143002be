Phase path enabled at the start of the whole-IP runs
====================================================

The alignment run of the loop bench at ff_cold (band 21, FINE 272) stalled at the 5 ps largest step
with "Timestep too small; time = 2.52675e-09, cause unrecorded", 0.55 ns after the logic left
reset. A cut-down run of the same deck to 3 ns stalls at the same instant in 30 CPU-seconds. With
ngspice's debug output on, every failed iteration reports a NaN at the supply's first free node
(``vbond``), as in the note "Whole-IP convergence at ff_cold".

Cause
-----

The wrapper of the co-simulated logic showed ``dco_en`` high from time zero. ``dco_en`` low is the
only reset of the phase path's two enable flops, and they are clocked by the divider clock, which
does not run until the ring's swing has grown with the bias, 0.7 ns after the supply ramp at
ff_cold and 1.2 ns after it at tt. Through the ramp the second flop settled with its output high,
at both corners, so the phase buffers' hold latches were open while ``ph_en`` was low.

The stall came in the step where the ring's swing first crossed the phase buffers' threshold. In
the failing step PH5 rose from 0 to 0.31 V into its four lane inputs, the divider clock buffer made
its first edge and flipped its hold latch, and REF's falling edge passed through the REF buffer.
At tt the same start drove PH2, PH3 and PH4 high before the first divider clock reset the flops,
and that run went on. The tails, the bias nodes, the TDC's gated ring (in reset, at the rails) and
the supply showed nothing else out of the ordinary. The off band switches' nodes swing down to
−0.35 V at ff_cold and to −0.33 V at tt, where the runs pass, so they are not the cause.

Fix
---

The wrapper now shows ``dco_en`` from the release of reset (``awake`` and ``rst_n``) and
``bias_en`` from time zero as before. The flops are held in reset through the ramp, the ring holds
its ``.ic`` pattern latched with vtop clamped until the enable, and it starts as the DCO does when
it leaves standby (wake-up bench). At ff_cold the enable flops' output stayed at 0 V and no phase
output passed 0.06 V up to 4 ns. Cut-down decks at tt (3.5 ns, 35 CPU-seconds) and ss_hot (5 ns,
47 CPU-seconds) ran with the same result, and the whole alignment deck at tt ran its 23.5 ns at
5 ps in 281 CPU-seconds.

What is left
------------

The fixed deck still stalls at 5 ps at ff_cold, at 3.787 ns, in the step where ring stage 0
crosses and the phase buffer and the divider clock buffer that read it switch (their inner
inverter moves 0.58 V in the step) while REF falls. Four earlier edges of the same size had
passed. With a 4 ps step, and with 5 ps and ``chgtol=2e-15``, the deck passed that point and
stalled at 9.38 and 9.48 ns, in the first TDC window after the divider's release while the gated
ring ran. Gear integration at 5 ps stalled at 5.72 ns. On KLU the 5 ps and 4 ps runs stalled at
the same instants as on the default solver, 3.787 and 9.377 ns, so here the failure is set by the
state and the step and not by the order of the linear solve. These are edges of normal operation,
and the TDC bench at ff_cold needs its own retry for the same reason (note "TDC bench
convergence"). The transistor runs at ff_cold therefore keep the retry at 2.5 ps. The fixed
alignment deck ran its 23.3 ns at 2.5 ps in 477 CPU-seconds, with the divider released 70 ps after
the first slow REF edge and FINE held at 272 until the baseline reading. The loop bench itself was
not run with the fix.
