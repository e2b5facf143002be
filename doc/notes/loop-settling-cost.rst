Loop runs: cost and convergence
===============================

The loop bench has two runs beside each other after a short band probe and TDC trim. The settling
run has the transistor TDC and reference path, the co-simulated logic and a behavioural oscillator
and divider fitted to the band in use. The transistor run is the whole IP with its 32 lane inputs,
started in lock, stepped by 60 ps after two locked readings and run for eight more cycles. Both
decks are plain files (``benches/loop_settle.sp`` and ``benches/loop_cycles.sp``) around which the
script writes the corner's header, the REF source and the logic's subcircuit.

Cost
----

All figures are CPU time of one ngspice thread at tt.

=========================================== ================================ ===============================
Run                                         First loop                       Now
=========================================== ================================ ===============================
Settling deck                               7,707 equations, 21 to 24 ms an  1,213 equations, 8.4 ms an
                                            iteration                        iteration
Settling run                                22 cycles in 75 minutes          46 cycles in 10 to 12 minutes
                                                                             (44,849 steps, 133,389
                                                                             iterations)
Whole-IP deck                               13,649 equations                 3,433 equations
Whole IP, per nanosecond with the ring      about 250 s                      about 23 s (205 steps, 4.8
running                                                                      iterations a step)
Transistor cycles with their start          about three hours (estimated)    17 to 19 minutes: two alignment
                                                                             runs of 9 ns and 53 ns of cycles
=========================================== ================================ ===============================

The kit cells left the loop's decks: every logic bit, the reference path and the bench drivers go
through the project's ``bit_buffer``, and the TDC and phase path have their own flip-flops. That
took the equations from 7,707 to 1,213 in the settling deck. The presets are forced onto the
register block at time zero, so no reference cycle is spent writing registers.

The transistor cycles meet their budget of 25 core-minutes, and the settling run is just over its
10: at tt the whole loop bench took 35 CPU-minutes, its two long runs side by side. The figures
that each run printed before were taken from the bench's children as a whole, so each long run
also counted the other's CPU if that one ended meanwhile (26 to 31 and 15 to 19 minutes were
printed then). Each run now reports its own ngspice's CPU, from the child's own accounting. Per step the cost is set
by the BSIM-CMG evaluations of about 450 devices in the settling deck and 1,100 in the whole IP, and
the step is held at 5 ps by the gated ring (below).

Step and tolerances
-------------------

The gated ring holds its state between windows and has no operating point, so both decks start
from a supply ramp with ``uic``. With a largest step of 10 or 20 ps both decks stopped with
"timestep too small" at a TDC event (the supply ramp, the reset release, a window), on either
solver and with gear integration. A 5 ps largest step runs. The settling deck runs on KLU and needs
a charge tolerance of 1e-16 to pass the windows. The whole IP runs on the Sparse solver at the
default tolerance, retried at 5e-16 and then at 1e-16. At a 5 ps step with the default tolerance the ring's period read 234.55 ps
against 234.0 ps at 1e-16 over the same 5 ns (0.23 %), which changes neither the cycle count nor the
sign of a correction.

A 10 ps largest step with ``chgtol=1e-16`` ran the settling run at tt in 9.2 CPU-minutes against
11.9 at 5 ps and the default tolerance, with the lock error at 10.32 against 10.34 ps and the TDC
offset at 30.91 ps in both. But 12 of its 43 windows read one stage away from the 5 ps run, and FINE
differed in 12 cycles, and no finer reference run was made to tell which of the two lies nearer, so
the 5 ps step stays. A 20 ps step with ``chgtol=1e-17`` cost more (12.8 CPU-minutes, 13,000
rejected steps) and read 18 windows one stage away.

A pacing source with a corner every 5 ps through each window, meant to let the step grow to 50 ps
in between, made the settling run slower (457 steps a nanosecond against 240), because ngspice cuts
its step at every breakpoint. It was removed.

First reading the logic acts on
-------------------------------

The filter acts from the second window after the PFD is armed, and the model and the settling run
are compared from there. The first loop compared them from the first DIV edge, two cycles early. A
later fault moved the start once more: the logic's gain from N_ref becomes valid at the ninth REF
edge after reset, and with the divider released at the seventh the baseline waited one cycle for
it, so the comparison read 39.8 %. The divider is now released at the thirteenth edge (RELEASE 8),
after the gain is valid.

Started in lock
---------------

The whole IP ran about 1.5 % faster than the DCO tuning bench gave for the same band and FINE
(4.057 GHz at band 10, FINE 200, where the tuning points gave 4.0 GHz). The cause was the alignment
run, not the tuning bench. It ended before the sequencer raised PH_EN, so the phase buffers drew no
bias and loaded the ring less than in lock, and FINE was retuned to a ring that was 1.4 % too fast
(doc/notes/dco-phase-enable-load.rst). The first alignment run now goes on for a third reference
cycle and measures the ring from 0.5 ns after PH_EN rises. The second alignment run, at the retuned
FINE, only places REF.

Two more faults of the start showed in a sign-off rehearsal at ss_hot, where the transistor run
read three corrections of the wrong sign. REF was placed from the source's edge times, while the
TDC sees REF after the reference path, 45 ps later at tt and 63 ps at ss_hot. And with FINE tuned
for the loaded ring, the one reference cycle before PH_EN rises runs unloaded and brings DIV about
57 ps early. DIV therefore sat about 30 ps before REF in the locked cycles, a large error that the
loop was still working off when the step came. REF is now placed from its buffered edge at the
TDC's pin, and from the third edge on it moves early by the advance that the first alignment run
measures across PH_EN's rise.

Target held by the logic
------------------------

The logic holds the TDC's reading at TARGET, so the pin skew it holds is the target less the TDC's
own offset. With the header and footer gates of the gated ring aligned, every window reads about
32 ps longer than its pin skew at tt (50 ps at ss_hot). The settling run now records the TDC's
state and count on each falling REF edge, decodes the stages of every window as the logic does,
and takes the offset as the mean of the reading less the skew over all windows. The lock error is
taken from the skew the logic holds, and the model runs with the same offset (``tdc_offset_s``),
so neither figure is fitted to the response.

Faults met in the sign-off run
------------------------------

Three faults of the loop bench showed first in a whole sign-off run and are mended:

- The band probe took the nearest of a few bands at FINE 256 between bands 4 and 14, and at
  ff_cold the band that holds 4 GHz is about 21. The probe now runs every fourth band, picks the
  band by interpolating the log of the frequency, and moves one band at a time until the target
  lies between the band's ends.
- The spur was taken over REF edges from the baseline window on, where the phases are still held
  low, so PH0 had one edge in the window and the measure stopped the bench. The phases run from the
  first acting reading, so the locked cycles are now three, and the spur and power are taken from
  that reading to the stepped REF edge. A spur that still cannot be measured is left unprinted so
  that its row alone fails.
- At ff_cold KLU reported a singular matrix in the divider's counter during the alignment run, so
  the whole IP now runs on the Sparse solver.

Sign of the correction
----------------------

The transistor run counted a cycle as wrong when FINE in that cycle lay on the wrong side of its
locked code. Once REF was placed right, the loop worked off the 60 ps step in about five cycles,
and FINE then came back to its locked code and one LSB under it (tt: 287, 287, 285, 283, 280, 278,
278 against 279.3), which read as two wrong cycles although the phase had been corrected the right
way throughout. The figure now counts the cycles in which the phase gained since the step, the
running sum of FINE's departures from its locked code, lacks the step's sign. The run of the first
rehearsal at ss_hot, which started 75 ps off its target, still reads four wrong cycles by this
count.

Largest step
------------

The settling deck sets ``chgtol=1e-16``, so truncation error sets the step across the edges of the
TDC and the reference path, and the 5 ps largest step bound only between windows: the tt run of
the sign-off rehearsal of 490c87c took 45,725 steps for its 185 ns, 4 ps on average. The same deck
was run again with a 10 ps and a 20 ps largest step, one thread each, beside each other.

======================================== ============ ============ ============
Figure, tt                               5 ps         10 ps        20 ps
======================================== ============ ============ ============
Time points                              51,627       36,359       28,666
TDC offset over every window (ps)        31.049       31.050       31.000
Mean error, last 16 cycles, change (ps)  —            −0.009       −0.095
Largest change of one cycle's error (ps) —            2.76         2.83
======================================== ============ ============ ============

The largest change of one cycle is one TDC reading that dithered the other way (8 and 9 stages);
the loop's path stays within a fraction of a picosecond before and after it. The settling run now
takes a 10 ps largest step, about 30 % fewer steps at the same figures.

At ff_cold the settling run at a 10 ps largest step ran in three sign-off rehearsals and stalled in
the rehearsals of commits fbd539e and ef6722e with "timestep too small" at 32.3 ns, 2.5 to 2.8
minutes into the run. Its deck differed from the others only in the band's three frequencies,
which the band runs measure in three runs with two workers and in two with one. The stall is the one that the whole IP meets at ff_cold
(note "Whole-IP convergence at ff_cold"): a fast edge inside one step turns an iterate into NaN.
A stalled settling run is now run again at 5 ps, which ran at ff_cold in every rehearsal before.
In the sign-off run of ef6722e the run at 5 ps ended 12.2 minutes after the start, before the locked
runs, and read a lock error of 8.1 ps and a model error of 4.4 %, as the runs at 5 ps before it.
