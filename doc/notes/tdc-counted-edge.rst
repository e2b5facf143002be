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

The missing code also set the park run's figure. A first window that left s0 just under the point
where the tap counts read 14 where the ring had made about 15 transitions, and the known window
after it then read 24 stages against 22.6 expected, 1.42 LSB over the limit of one. The total after
both windows read 38 at every parked level (391 to 420 mV at tt in steps of about 5 mV), so no edge
was counted twice. Tapping every stage with the same Schmitt tap was tried and made both figures
worse at tt (1.50 and 1.41).

The missing code went away with the change to the window path, not to the tap. The headers' gate
had opened late and shut early against the footers' (TDC short windows at ss_hot), so at the end of
a window a falling node could keep moving after the rising ones had stopped, which is the likely
way s1 passed its buffer's threshold while s0 still climbed towards the tap's. With headers and
footers switching within 2 ps of each other, the same tap reads every code across the rising edge. The rising sweep reads 14 and then 15
at tt and ss_hot, and 14, then 15 for five windows, then 16 at ff_cold. The park run reads 0.76 LSB at tt
and 0.63 LSB at ss_hot, and the shaping run 0.56, 0.56 and 0.51 stages at tt, ss_hot and ff_cold.

At ff_cold the park run stalled at the 5 ps step and ran at 4 ps (TDC bench convergence note). Its
seven first windows, placed 1 ps apart from the sweep at 5 ps, all parked s0 under the tap's
threshold (454 to 496 mV against 496 mV), so its figure of 0.12 LSB did not test the parked edge
at that corner. The park levels are now placed as the TDC parked levels note describes.

The smaller hysteresis was not needed and was not put in. The sharper gate edges raised the largest
gating kick from about 5 to 20 mV to about 45 to 50 mV, so a tap of about 100 mV would have kept
only half its margin. Two and three feedback devices in series lowered the hysteresis at tt from
242 mV to 183 and 153 mV (tap deck only), for two and four more transistors.
