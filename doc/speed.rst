Simulation speed
================

The closed loop's form was chosen from a measured cost per time step, taken on the
phase path with the first-cut ring before the loop was built.

Run
---

The run is a transient at tt (0.7 V, 25 C) of four first-cut ring stages (4-fin
inverters and a 2-fin cross-coupled pair, 20 nm) starved by an 8-fin pMOS at a fixed
gate voltage of 0.25 V, with 1 fF on each ring node, which oscillates at 3.94 GHz.
The ring drives the phase path of ``spice/phases.sp`` (nine phase buffers, three
dummy inputs, the averaging network, the bias cells and the enable flip-flops), and
each phase output carries four ``lane_input`` cells and 2 fF of wire. The transient
runs for 3 ns (start-up in about 1 ns, then 2 ns of steady oscillation) with trap
integration, a 1 ps maximum step and one thread. The time is the transient analysis
time that ngspice reports with ``rusage``.

Results
-------

============================================  ==========================
Quantity                                      Value
============================================  ==========================
Transistors                                   417
Of these, in the phase path                   318 (72 in kit cells)
Resistors and capacitors (mostly kit cells)   about 2,500
Accepted time steps                           3,023
Transient analysis time                       66.7 s
Time per accepted step                        22.1 ms
Steps per DCO period (254 ps)                 254
============================================  ==========================

The step is held at the 1 ps maximum throughout, so the step count is set by the
maximum step and not by the edges. With a 2 ps maximum the same run took 1,523 steps
at 23.1 ms each, and the period moved by 0.03 %. A 10 ps maximum step failed with
"timestep too small" at the release of ``ph_en``. The KLU solver was about 1.5 times
faster, but it reports singular-matrix warnings on internal nodes of the kit cells,
which the bench's log check treats as a failure, so the benches keep the default
solver. About three quarters of the time goes into loading the BSIM-CMG devices, so
the cost scales with the transistor count.

The phase path was redesigned after this run (see the phase path budget note), and
the ring stage grew to 128-fin inverters. The same kind of run on the final cells,
``benches.phases.measure_phase_path`` at tt with the ring tuned to 3.96 GHz, counts
371 transistors (272 in the phase path, 74 of them in kit cells) and about 2,700
resistors and capacitors, and took 3,017 steps at 20.4 ms each, 254 steps per
period. The cost per transistor and step is the same as in the first cut, about
0.053 ms. A mismatch seed with the whole DCO (642 transistors, about 7,300
resistors and capacitors) took 3,473 steps in 211 s to 289 s, 61 ms to 83 ms a step
with other runs sharing the machine. That is about twice the cost per transistor of
the phase path runs, so the estimate below may be low by up to that factor. The
whole 40-seed mismatch bench (band search
and 40 seeds on two workers) took about 60 minutes of wall time, against the plan's
10 minutes.

Estimate for the closed loop
----------------------------

Scaled to about 1,000 transistors in the whole IP, a step costs about 53 ms. The
closed loop of 75 reference cycles (300 ns) takes 300,000 steps at a 1 ps maximum
step, about 4.4 hours a corner, and about 2.2 hours at a 2 ps maximum step.

=====================================  ===========  ===========
Run, whole IP (about 1,000 devices)     1 ps step    2 ps step
=====================================  ===========  ===========
Closed loop, 75 reference cycles        4.4 h        2.2 h
Ten reference cycles on transistors     35 min       18 min
=====================================  ===========  ===========

Both are far beyond 30 minutes a corner, so the loop bench uses the two-run form: the
settling run with a behavioural oscillator and divider fitted at the corner, and ten
reference cycles on transistors started in lock. Even the ten-cycle run exceeds
30 minutes at a 1 ps maximum step, so it needs the 2 ps step (checked above on the
phase path to change the period by 0.03 %) or fewer devices.

Sharing the cores
-----------------

The machine has eight cores. The same deck, the first 15 ns of the held run of the whole IP at tt
from the sign-off rehearsal of commit 490c87c (3,222 time steps on the Sparse solver), was run as
copies started together, one ngspice thread each:

=====================================  ==========================
Copies at once                          CPU seconds each
=====================================  ==========================
2 (one of them on KLU, 106 s)          117
8                                      148 to 158
16                                     193 (mean)
=====================================  ==========================

Eight copies cost each about 30 % more than one run alone, because the cores share the cache and
memory, and sixteen cost 27 % more again than eight, because two runs on one core evict each
other's data at every switch. Sixteen copies therefore took as long as two rounds of eight and
more. The TDC bench at tt took 5.96 CPU-minutes alone and 9.24 in that rehearsal, where every
bench ran two workers. A rehearsal with one worker a bench (commit b4993fb) left the blocks and
mismatch benches, whose runs then follow one another and which yield to the loop bench, far behind:
when it was stopped, 8 minutes after the last loop bench had ended, the blocks bench at ff_cold was
still in its third of six stages and the mismatch bench at its 24th seed of 40. CI runs two workers
a bench again. KLU took 10 % less time than
Sparse on this deck, but it reported a singular matrix in the divider's counter at ff_cold, so the
whole IP stays on Sparse.
