TDC simulation cost
===================

The first TDC was 749 transistors: the PFD's kit cells 216, the gated ring 103, two counters 292
and 22 kit output buffers. Its extracted kit cells brought a deck to 7,700 equations and about 20 ms
a Newton iteration, the kit's ``DFFASRHQNx1`` needed ``chgtol=1e-17``, every step was under 2 ps while
the ring ran (about 125 s of CPU a nanosecond of window), and each REF edge cost about 100 steps
through the kit cells.

The present TDC has no kit cell and 429 transistors.

.. list-table::
   :header-rows: 1

   * - Part
     - Transistors
   * - PFD: window gate, its late complements, drivers, reset delay and control
     - 64
   * - PFD: UP, DN and SIGN flip-flops (``reset_flop``, 26 each) and the trim toggle (24)
     - 102
   * - Gated ring with s0's counted tap (``schmitt_tap``, 8)
     - 45
   * - Cycle counter, six toggle flip-flops
     - 146
   * - Bit buffers, three from the logic and fifteen to it
     - 72

Its decks run at ngspice's default ``chgtol`` on KLU with a largest step of 5 ps (TDC bench
convergence note). A Newton iteration takes about 4 ms. Because the default charge tolerance leaves
the step to the largest step, the idle time between windows costs 800 steps a 4 ns reference period,
and that, not the ring, is most of the cost.

.. list-table:: Cost of the TDC bench (steps and Newton iterations of each run)
   :header-rows: 1

   * - Run
     - Before (tt)
     - Present (tt)
   * - Trim, two windows of one 4 ns period
     - 3,611 and 11,731
     - 3,611 and 11,756
   * - Locate, then the six dead-zone windows
     - 848 and 2,206 (locate only)
     - 4,466 and 11,893
   * - Calibration, four windows
     - 1,872 and 5,575
     - 2,791 and 7,690
   * - Window sweep, 22 windows
     - 8,010 and 25,854
     - 12,892 and 35,590
   * - Shaping, 33 windows at 4 ns
     - 28,005 and 65,927
     - 28,005 and 66,267
   * - Park, seven pairs of windows
     - 6,622 and 18,879
     - 8,394 and 22,673
   * - Whole bench
     - 11.3 CPU minutes (12.2 at ss_hot)
     - 13.3 CPU minutes with one worker (10.8 at ss_hot with two, 15.5 at ff_cold with two, where
       the shaping and park runs stalled at 5 ps and ran at 4 ps)

The budget of about 6 CPU minutes a corner is not met. Two changes made the bench longer. The
dead-zone sweep adds six windows, and every run now samples 2 ns after REF's rise, as the logic does,
so the runs that used 1.5 ns and 2 ns periods use 2.6 ns (TDC counted tap resolving after the
sample). The whole bench takes about 156,000 Newton iterations against 130,000 before, and a
Newton iteration took 4.1 to 5.1 ms of CPU with the load on the shared machine.

These cuts were tried, most on the window path as it was before its pass gate was added, and none
kept its figures:

.. list-table::
   :header-rows: 1

   * - Change
     - Known-answer run
     - Result
   * - Shaping run at a 2 ns period
     - the 33 shaping windows at ss_hot, 4 ns against 2 ns
     - 40,566 against 67,134 iterations, but 0.91 stages against 0.76 (offset fitted within eight stages)
   * - ``chgtol=1e-16`` with a 20 ps largest step
     - ten windows of 20 to 120 ps at ss_hot
     - stalled at a REF edge ("timestep too small")
   * - ``chgtol=1e-17`` with a 20 ps largest step
     - the same ten windows
     - the same readings, but 4,297 steps against 3,910 and 64 against about 60 CPU seconds
   * - ``chgtol=1e-16`` with a 10 ps largest step
     - the same ten windows
     - 2,912 steps and 41 CPU seconds, but two of the ten readings one stage away
   * - A window sweep of seven windows an edge instead of eleven
     - the sweeps of the earlier TDC at tt, ss_hot and ff_cold
     - the count stepped up to four windows from the centre, outside seven windows

The shaping run keeps its 4 ns period because the hold between windows is part of what it measures.
