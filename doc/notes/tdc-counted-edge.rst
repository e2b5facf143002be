TDC counted edge in the window sweep
====================================

The window sweep looks for the window lengths at which s0's tap counts its second rising edge
(position 15) and falls for the second time (position 22). The first sweep at tt was centred on
the windows at which a 400 ps locate window's ring node s0 crossed mid-supply, less the latency from
DIV's pin to the gate's half level, and read 12 to 13 and 20 where 14 to 15 and 21 to 22 were
wanted. The ring keeps moving while its gate shuts, by about 10 ps after a 400 ps window and about
20 ps after a 150 ps one, so a latency taken from a long window misplaces short ones.

A second attempt took the effective stop from the locate window's own reading (a window about as
long as the swept ones) and still placed the rising edge about 9 ps early. Near the end of a window
the ring slows, so the parked level of s0 climbs only about 20 mV a picosecond of window, and the tap
counts at its upper threshold (about 0.45 V at tt), well above mid-supply. Interpolating the parked
level to the tap's thresholds misplaced the edges too, at ss by more than the sweep's span, because
the tap switches on the level before the gate's kick, not on the parked level. The bench now runs a
short calibration run of two windows 0.7 stage apart near each guessed edge, and centres each sweep
on the middle of the pair that brackets the count's step, or half their spacing beyond the pair.

Across the rising edge the sweep then read 14 and then 16 with no 15. The window that first lifts
s0 past the tap's upper threshold also leaves s1 past its buffer's threshold, because s1's stage
switches near mid-supply while the tap waits until 0.45 V. The decode gives 16 for that state, one
stage early, which is within the one-LSB limit of the sweep but adds a stage-sized residual to the
shaping run. A tap with 2-fin stacks against 1-fin feedback lowered the upper threshold by about
45 mV, but its switching kicks s0 through the larger input devices, so the parked level is no longer
monotonic in the window and the calibration misplaced both sweeps. The tap keeps 1-fin stacks.

The missing code also sets the park run's figure. A first window that leaves s0 just under the point
where the tap counts reads 14 where the ring has made about 15 transitions, and the known window
after it then reads 24 stages against 22.6 expected, 1.42 LSB over the limit of one. The total after
both windows read 38 at every parked level (391 to 420 mV at tt in steps of about 5 mV), so no edge
was counted twice. A smaller hysteresis (about 100 mV, still twice the largest kick measured) would
bring the tap's count closer to s1's switching and is the next change to try. Tapping every stage
with the same Schmitt tap was tried and made both figures worse at tt (1.50 and 1.41).

