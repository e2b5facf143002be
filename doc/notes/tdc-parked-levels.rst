TDC parked levels
=================

The park run once placed its seven first windows evenly between the last swept window that left s0
uncounted and the first that counted it. At ff_cold the sweep ran at 5 ps, and the park run stalled
there and ran at 4 ps. All seven windows counted, their parked levels of 454 to 496 mV lay under the
tap's threshold of 496 mV, and the figure of 0.12 LSB came from pairs that had not parked s0 on the
uncounted side of the counted edge.

Two causes were found in the runs at ff_cold. The step moves the counted edge by about 1 ps of
window between the 5 ps and the 4 ps run, and the same window parked s0 up to 70 mV apart in the two.
The gating kick and the tap's own switching also pull a node that was just counted well under the
threshold. The 5 ps sweep parked its last uncounted window at 444 mV and its first counted one at
428 mV, so levels across the threshold alone all count.

Placement
---------

The park run now places its first windows from the rising sweep's parked levels.

.. list-table::
   :header-rows: 1

   * - First windows
     - Side of the counted edge
   * - Seven, 5 mV apart, from 15 mV under to 15 mV over the rising threshold that the tap deck
       measures
     - Counted where the counted windows reach the level, else uncounted, else across the edge
   * - Three, 5 mV apart, down from the last uncounted window's level
     - Uncounted
   * - Three, 5 mV apart, up from the first counted window's level
     - Counted
   * - Three, splitting the swept picosecond in which the count steps
     - Either

A level that two sets share is placed once. The last three windows keep the part of the edge where
the tap switches as the gate shuts, whose levels the sweep does not give. The park run takes only
the sweep's step. If it stalls, the rising sweep is run
again at the next step, centred on the edge it found, and the park run is placed from that sweep.
A sweep whose windows do not reach every level is run again centred on the edge at its own step.
At tt and ss_hot the sweep found the edge at its tenth window of eleven, so both corners take that
extra sweep.

The bench fails, and prints no parked figure, when the park run's first windows all read one count
or when fewer than three parked levels lie on either side of the threshold. A rising sweep whose
count falls as the window grows has no single edge to park on. The bench then leaves the park run
out, says so, and prints its other figures, so the sweep's own row still reports the fault.

Results
-------

.. list-table:: Park runs of the bench (one worker, with other runs sharing the machine)
   :header-rows: 1

   * - Corner
     - Step
     - Parked levels
     - First windows reading 14 and 15
     - tdc_parked_error_lsb
     - Largest kick
     - tdc_tap_margin_mv
   * - tt
     - 5 ps
     - 408 to 494 mV
     - 5 and 11
     - 0.764
     - 47.8 mV
     - 194.2
   * - ss_hot
     - 5 ps
     - 389 to 466 mV
     - 2 and 14
     - 0.629
     - 27.5 mV
     - 185.0
   * - ff_cold
     - 4 ps
     - 426 to 518 mV
     - 6 and 10
     - 1.118
     - 40.0 mV
     - 221.9

The trim, dead-zone, sweep and shaping figures are unchanged from the earlier runs at each corner.

At ff_cold the known window read 36 stages after each uncounted first window and 35 after each
counted one, errors of 1.118 and 0.118 LSB, so the row is missed there. The first window and the
known window together read 50 stages in every pair, and no count was lost or made twice. The known
window reads the residue that an uncounted first window leaves, and with the hysteresis that residue
exceeds a stage. A node parked at 430 mV was counted in one pair and not in another, since whether
the tap counted depends on the level before the kick. At tt and ss_hot the known window's
fractional stage puts the same two readings at 0.764 and -0.236 LSB, and at 0.371 and -0.629 LSB.

The largest kick at ss_hot is 27.5 mV, where the earlier seven windows inside the swept picosecond
of the edge saw 44.2 mV. At ss_hot all three windows that now split the edge's picosecond counted,
so those pairs did not park s0 where the earlier ones did, and the tap margin there reads 185.0 mV
in place of 168.2 mV.

The placed levels land up to 9 mV from their targets. The level climbs unevenly within a swept
picosecond, and the park run parks s0 2 to 4 mV above a sweep at the same window and step.

The park run has 16 pairs in place of 7, and the extra sweep has 11 windows. The bench's Newton
iterations rose from 107,400 to 142,900 at tt, from 116,700 to 154,600 at ss_hot and from 135,100 to
169,300 at ff_cold, stalled attempts included. These runs took 8.4, 9.6 and 7.7 CPU minutes at tt,
ss_hot and ff_cold with other runs sharing the machine. The earlier bench took 6.2 at ff_cold on an
idle machine.

A planted counter fault (``tests/faults/tdc_counter_clock.patch``) turns the sweep's count
non-monotonic, and at ss_hot the re-centred sweep then reached only 375 to 428 mV on its counted
side, short of the 431 mV level. The bench stopped there and printed nothing, so the sign-off saw no
value for tdc_sweep and counted no catch. A park whose levels the sweep cannot reach now leaves the
park's rows unmeasured, as a sweep without a counted edge does, and the sweep's figures are still
printed (7 LSB at ss_hot under the fault, ``signoff sim`` of commit 27180d0).
