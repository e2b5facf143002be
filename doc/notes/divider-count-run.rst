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
flight and the next one may mix the old and the new ratio. In the tt run the first period after
each change counted the old ratio and every later one the new. Two periods are then counted at
each ratio and frequency, and a period missing from a segment counts as an error.

At 5 ps the step is set by the cap, not by the truncation error, so a run costs in proportion to
its simulated time, about 1.8 CPU-seconds a nanosecond at tt. The slow run is the longer one.
