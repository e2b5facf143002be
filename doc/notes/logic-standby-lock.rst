Logic, LOCK in standby
======================

The lock detector runs on the gated clock, which stops once the sequencer parks in standby. The
first standby run of the calibrated path left LOCK high through standby, because the detector's
flip-flop kept its last value. LOCK is now the detector's output while the sequencer is in RUN,
so it falls on the edge that parks the enables.
