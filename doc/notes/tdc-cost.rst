TDC simulation cost
===================

The first TDC was 749 transistors: the PFD's kit cells 216, the gated ring 103, two counters 292
and 22 kit output buffers. Its extracted kit cells brought a deck to 7,700 equations and about 20 ms
a Newton iteration, the kit's ``DFFASRHQNx1`` needed ``chgtol=1e-17``, every step was under 2 ps while
the ring ran (about 125 s of CPU a nanosecond of window), and each REF edge cost about 100 steps
through the kit cells.

The present TDC has no kit cell and 427 transistors.

.. list-table::
   :header-rows: 1

   * - Part
     - Transistors
   * - PFD: window gates, reset delay and control
     - 62
   * - PFD: UP, DN and SIGN flip-flops (``reset_flop``, 26 each) and the trim toggle (24)
     - 102
   * - Gated ring with s0's counted tap (``schmitt_tap``, 8)
     - 45
   * - Cycle counter, six toggle flip-flops
     - 146
   * - Bit buffers, three from the logic and fifteen to it
     - 72

Its decks run at ngspice's default ``chgtol`` on KLU with a largest step of 5 ps (TDC bench
convergence note). A Newton iteration takes about 5 ms at tt (the whole bench, 130,000 iterations in
11.3 CPU minutes). Because the default charge tolerance leaves the step to the largest step, the idle time
between windows costs 800 steps a 4 ns reference period, and that, not the ring, is most of the cost.

.. list-table:: Cost at tt
   :header-rows: 1

   * - Run
     - First TDC
     - Present TDC
   * - Trim (the first: eight windows; the present: two)
     - about 67 CPU minutes from the figures above (32 ns of ring)
     - 3,611 steps, 11,731 iterations, about 60 CPU seconds
   * - Ten windows of about 100 ps at the reference rate
     - about 50 CPU minutes (five minutes a reference cycle in the settling deck)
     - about 8,500 steps and 20,000 iterations, about 100 CPU seconds (from the 33-window shaping run)
   * - Whole TDC bench (trim, locate, calibration, sweep, shaping, park, tap)
     - not run
     - 11.3 CPU minutes at tt, 12.2 at ss_hot (budget 6)

The shaping run is half of the bench, and the aim for the loop's settling run, under 1 CPU second a
reference cycle outside the windows, is not met: a reference cycle outside the windows costs about
10 CPU seconds at the 5 ps largest step. A
step set by truncation error would need ``chgtol`` near 1e-18, at which the deck crept through the
ring at about 55 s of CPU a nanosecond, and a largest step of 10 ps or more stalled. The bench keeps
the runs short instead: the sweep and calibration runs use a 1.5 ns reference period and the park
run 2 ns, because their windows start from reset or are read within two periods, while the trim and
shaping runs keep the 4 ns period, whose hold between windows is part of what they measure.
