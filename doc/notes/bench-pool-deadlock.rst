Bench pools and threads
=======================

The loop bench runs the TDC's trim in a thread while its band probe runs the DCO's tuning points in
a pool of worker processes. With the probe spread over four workers, one sign-off rehearsal hung at
tt: the three workers of the band's own points had finished their runs and written their results,
but each waited on a futex, and the bench waited on them. A worker forked while the other thread
held a lock (the output stream's, most likely) starts with that lock held and never gets it. The
same pattern stood in the blocks bench, whose band table runs beside the trim thread, and had not
hung by chance.

Every pool of the benches now starts its workers fresh (``benches.common.process_pool``, the spawn
method), so no worker inherits a lock. A worker then imports the bench's modules again, which costs
about a second a worker.
