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
convergence note). A Newton iteration takes 4 to 5.5 ms of CPU, depending on the load on the shared
machine. Because the default charge tolerance leaves the step to the largest step, a plain run takes
800 steps a 4 ns reference period whether the TDC switches or not. The ring runs for only 22 ns of
the 283 ns that the six runs simulate at tt, so the time between windows was most of the cost.

Long steps between windows
--------------------------

The bench now runs each deck through ngspice's shared library and sets the next step itself
wherever the TDC is still. A run keeps ngspice's own step in busy spans: 30 ps before each source
edge to 200 ps after it, and from 30 ps before each window to 400 ps after it closes. Between them
the step doubles up to 40 ps, but only while every node of the deck, device-internal nodes aside,
moved by less than 0.1 V a nanosecond over the last step, and it never passes a corner of a source.
A tap parked near its threshold that resolves late in the hold is therefore followed at the bench's
step, and after a failed step the run keeps ngspice's step for 100 ps. Each log ends with the number
of steps lengthened.

Inside the busy spans the step sequence is that of a plain run, and the waveforms agree to the last
digit until the first idle span. The known-answer check is the stored runs of the plain bench at tt,
ss_hot and ff_cold: the bench with long steps must give the same slots, the same decoded position at
every sample of every run, the same trim counts, both LSBs within 0.01 %, and s0's parked level at
each sample within 1.5 mV. All six runs at all three corners met it. The largest differences in s0's
parked level were 0.97 mV at tt (shaping), 0.08 mV at ss_hot and 1.28 mV at ff_cold (sweep, at
292 mV). The short-window LSB moved from 9.6106 to 9.6107 ps at tt and from 7.5611 to 7.5614 ps at
ff_cold, because the pin skews are read from the waveforms. Samples taken while the ring still ran
differed by up to 9.5 mV (trim run at ff_cold, on a node then at 649 mV) but read the same positions,
and the trim run read 163, 398, 588 and 796 at tt as the plain run does.

.. list-table:: Cost at tt (steps and Newton iterations of each run)
   :header-rows: 1

   * - Run
     - Plain run
     - Long steps
   * - Trim, two windows of one 4 ns period
     - 3,611 and 11,756
     - 2,420 and 9,402
   * - Locate, then the six dead-zone windows
     - 4,466 and 11,893
     - 2,975 and 8,946
   * - Calibration, four windows
     - 2,791 and 7,690
     - 1,918 and 5,796
   * - Window sweep, 22 windows
     - 12,892 and 35,590
     - 9,298 and 28,540
   * - Shaping, 33 windows at 4 ns
     - 28,005 and 66,267
     - 13,146 and 36,912
   * - Park, seven pairs of windows
     - 8,394 and 22,673
     - 5,930 and 17,800
   * - Whole bench, CPU minutes
     - 13.3 with one worker
     - 8.3 with one worker

.. list-table:: Whole bench at each corner
   :header-rows: 1

   * - Corner
     - Plain run
     - Long steps
   * - tt
     - 155,900 iterations, 13.3 CPU minutes
     - 107,400 iterations, 8.3 CPU minutes
   * - ss_hot
     - 158,400 iterations, 10.8 CPU minutes
     - 116,700 iterations, 10.4 CPU minutes
   * - ff_cold
     - 174,100 iterations and the stalled first shaping and park runs, 15.5 CPU minutes
     - 105,500 iterations and 29,500 in the stalled first shaping and park runs, 8.5 CPU minutes

At ff_cold the shaping and park runs still stall at 5 ps about 55 ps after a REF edge, inside a busy
span, and run at 4 ps as the plain bench does. The stalled attempts now cost 19,000 and 10,500
iterations, since they also take long steps.

The runs at tt and ff_cold had one worker, those at ss_hot two. The figures of the three corners are
the plain runs' (TDC figures table below, before and after). The park run's parked levels moved by at
most 0.2 mV and the gating kick by at most 0.09 mV, which moves the tap margin at ss_hot from 168.3 to
168.2 mV.

The budget of about 6 CPU minutes a corner is still not met. Most of the remaining steps are in the
busy spans and in idle spans where some node drifts faster than 0.1 V a nanosecond, which at ss_hot's
leakage is most of the hold of the shaping run (5,239 of its 7,355 idle steps stayed at 5 ps). Long steps
also need more Newton iterations, 3.0 a step at tt against 2.6 in the plain runs.

.. list-table:: TDC figures before and after
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - tdc_sweep_step_lsb
     - 0, 0
     - 0, 0
     - 1, 1
   * - tdc_parked_error_lsb
     - 0.764, 0.764
     - 0.6293, 0.6293
     - 0.1184, 0.1184
   * - tdc_shaping_error_stages
     - 0.562, 0.562
     - 0.5613, 0.5613
     - 0.5118, 0.5118
   * - tdc_tap_margin_mv
     - 204, 204
     - 168.3, 168.2
     - 225.9, 225.9
   * - tdc_dead_zone_ps
     - 0, 0
     - 0, 0
     - 0, 0

Settings that did not keep the figures
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Known-answer run
     - Result
   * - A step pacer in the deck (two 1 nF charges driven by a sine and a cosine, on only in busy
       spans) holding the step near 4.5 ps by truncation error, 20 ps elsewhere
     - trim at tt, calibration at ss_hot
     - the trim read 398 and 399 stages against 398 and 398, since the pacer's steps (mean 4.2 ps)
       are not the plain run's 5 ps; the calibration stalled 200 ps after the first window, where
       the tap resolved slowly during a 20 ps step
   * - Busy spans of 50 ps after each edge and window, quiet slope 0.5 V/ns
     - park at ss_hot
     - stalled 90 ps after a reset edge, and again in the hold of a first window at ss_hot with
       100 ps steps; the 4 ps retry read a gating kick of 29.0 mV against 44.2 mV
   * - The present spans with a quiet slope of 0.5 V/ns and 100 ps steps
     - the whole bench at ss_hot
     - the park run stalled at 5 ps in the hold of its fourth first window, where s0 was parked near
       the tap's threshold

Cuts tried on the plain runs, most on the window path as it was before its pass gate was added,
also did not keep their figures:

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
The runs with a reset between windows keep their 2.6 ns period, since the logic samples 2 ns after
REF's rise and the reset pulse and its settling fill most of the rest. A shorter period was not tried.
The calibration run cannot share the locate run's deck, since its windows come from the locate
reading, and the trim keeps its two windows, whose mean is the trim's result (282 and 283 stages at
ss_hot). The time before the first REF edge now runs mostly at long steps, so starting the runs
nearer their operating state would save little. The stalled first attempts at ff_cold are about a
fifth of that corner's iterations and were not removed.
