TDC sweep against its placed positions
======================================

The planted counter_clocked_from_ring patch, run on junction areas with the TDC's sign arbiter,
was not caught. Its sweep read a departure of 7 LSB at tt and ss_hot, but at ff_cold the rising
sweep read position 2 in every window, and the bench stopped on the short-window LSB ("the sweep
did not cross position 15") before it printed any figure. The sign-off then had no value at
ff_cold and did not count the row as failed.

Two causes were found. The short-window LSB is a detail of the bench's log, not a row, and its
failure stopped the whole bench. The sweep's departure was also taken from the unit step that fits
the counts best at any level, so a sweep that read 2 throughout, twelve positions under the
counted edge it was placed across, read 0.

The short-window LSB is now written as not measured, with the reason, where the sweep does not
cross its positions, and the departure is taken from the unit step between the positions the
halves are placed across, 14 to 15 and 21 to 22. The planted sweep at ff_cold then reads 13 LSB.
The sign-off's own sweeps read as before: 0 at tt and ss_hot and 1 at ff_cold, whose last rising
windows read 16.
