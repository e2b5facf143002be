Divider count run in the blocks bench
=====================================

The divider's count is checked in the blocks bench at the DCO's measured slowest and fastest
frequency of each corner, taken from the band table of the same run together with the ring's
swing there (``vtop`` of that point). Each frequency has one transient in which RATIO steps
through 14 to 17, and the divider is clocked through the divider clock buffer, wired as in the
phase path, from a differential source on ``r0p`` and ``r0n``. The source swings from 0 to the
ring's ``vtop`` with linear edges of a fifth of the period. In a tt tuning run the ring's own
edges took 0.14 of the period (10 to 90 %) at both ends of the range.

The first decks failed in three ways.

- The operating point did not converge (an iterate in the retiming flop turned NaN), so the run
  powers up from zero in 20 ps with ``div_run`` low, as the earlier kit-cell bench did.
- With the release on a falling clock edge the run stopped on "timestep too small" at the release
  at every largest step from 5 ps down to 1 ps. The release and the RATIO changes now come 0.3 of
  a period after a rising edge starts.
- A largest step of 8 ps or more stopped on "timestep too small" at the divider clock buffer's
  first output edge or in the power-up, whatever the charge tolerance, solver or iteration limit.
  5 ps ran through, so the runs take 5 ps and are run once more at 2.5 ps if they stall.

After the release and after each change two DIV periods are skipped, because the period in
flight and the next one may mix the old and the new ratio. Two periods are then counted at each
ratio and frequency, and a period missing from a segment counts as an error.

At 5 ps the step is set by the cap over most of the slow run, so a run costs in proportion to
its simulated time. The runs alone (``make divider``, one worker) took the following.

=======  =================  ==================  ===========  ============
Corner   Slow run           Fast run            CPU, slow    CPU, fast
=======  =================  ==================  ===========  ============
tt       2.29 GHz, 122 ns   6.15 GHz, 45 ns     164 s        95 s
ss_hot   1.75 GHz, 159 ns   5.16 GHz, 54 ns     268 s        99 s
ff_cold  3.00 GHz, 93 ns    7.12 GHz, 39 ns     208 s        78 s
=======  =================  ==================  ===========  ============

Every segment counted its ratio at all three corners, and the first period after a change
counted the old ratio, the new one or a third count (17 between 15 and 16), which is why two
periods are skipped. A known-answer run of the fast half at tt at 2.5 ps gave the same counts in
every segment and moved the DIV edges by 0.67 ps at most.
